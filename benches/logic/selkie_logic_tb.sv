// ----------------------------------------------------------------------------
// selkie_logic_tb.sv   sequencer and multiplexer model, self-checking
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module selkie_logic_tb;

    localparam int      CHANNELS  = 4;
    localparam int      PHASES    = 8;
    localparam int      FRAMES    = 300;
    localparam realtime HALF      = 520.833;
    localparam realtime PERIOD    = 2 * HALF;
    localparam real     TOLERANCE = 1.0e-3;
    localparam int      STDERR    = 32'h8000_0002;

    logic                clk   = 1'b0;
    logic                rst_n = 1'b1;
    logic [CHANNELS-1:0] en;
    logic                sync;
    real                 level [CHANNELS];
    real                 muxout;
    real                 out;

    // ------------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------------
    selkie_seq #(
        .CHANNELS (CHANNELS),
        .PHASES   (PHASES)
    ) sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .sync  (sync)
    );

    // The bench runs at no analog corner, so the multiplexer takes the tt fit.
    selkie_mux #(
        .PARAMS ("model/selkie_fit_tt.txt")
    ) mux (
        .ch0    (level[0]),
        .ch1    (level[1]),
        .ch2    (level[2]),
        .ch3    (level[3]),
        .en     (en),
        .muxout (muxout),
        .out    (out)
    );

    selkie_seq_check #(
        .CHANNELS (CHANNELS),
        .PHASES   (PHASES)
    ) check (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .sync  (sync)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Channel levels
    // ------------------------------------------------------------------------
    // Channels sit 0.35 V apart and every level steps by 40 or 60 mV each
    // frame, so a swapped or a stale channel misses the 1 mV tolerance.
    int tick  = 0;
    int frame = 0;

    function automatic void set_levels(int frame_number);
        for (int k = 0; k < CHANNELS; k++)
            level[k] = 0.25 + 0.35 * k + 0.02 * ((3 * frame_number + k) % 5);
    endfunction

    initial set_levels(0);

    always @(posedge clk or negedge rst_n)
        if (!rst_n) tick <= 0;
        else        tick <= tick + 1;

    // new levels in channel 0's dead phase, while every gate is open
    always @(negedge clk)
        if (rst_n && tick > 0 && tick % (CHANNELS * PHASES) == 0) begin
            frame++;
            set_levels(frame);
        end

    // ------------------------------------------------------------------------
    // Output samples
    // ------------------------------------------------------------------------
    // The sample two thirds into the slot is timed from the bench's own clock
    // count and not from the enables, so a missing enable shows as a stale
    // output.
    int      samples         = 0;
    int      sample_failures = 0;
    realtime sample_first;
    real     sample_error;

    always @(posedge clk) begin
        #(PERIOD / 3.0);
        if (rst_n && tick % PHASES == 5) begin
            int channel;
            channel = (tick / PHASES) % CHANNELS;
            samples++;
            if (!(out > level[channel] - TOLERANCE && out < level[channel] + TOLERANCE)) begin
                if (sample_failures == 0) begin
                    sample_first = $realtime;
                    sample_error = out - level[channel];
                end
                sample_failures++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // Reset falls after time zero so that the flip-flops see its edge.
    initial begin
        #(HALF / 4.0) rst_n = 1'b0;
        #(2.5 * PERIOD) rst_n = 1'b1;

        repeat (FRAMES * CHANNELS * PHASES) @(posedge clk);
        @(negedge clk);
        #1;

        if (samples != FRAMES * CHANNELS) begin
            $fdisplay(STDERR, "logic: %0d output samples taken, %0d expected",
                      samples, FRAMES * CHANNELS);
            $fatal(1, "logic: bench stopped early");
        end
        check.report("logic");
        if (sample_failures > 0)
            $fdisplay(STDERR, "logic: output off its channel, %0d of %0d samples, first at %0.3f us by %0.4f V",
                      sample_failures, samples, sample_first / 1000.0, sample_error);
        $display("logic: %0d frames, %0d output samples", frame, samples);
        $display("failures = %0d", check.failures() + sample_failures);
        $finish;
    end

endmodule
