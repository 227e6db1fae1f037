// ----------------------------------------------------------------------------
// record_tb.sv   two-second record through the model and sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module record_tb;

    localparam real CLOCK_NS   = 1041.666;
    localparam real RECORD_S   = 2.0;
    localparam real BASELINE_V = 0.3;
    localparam real DRIFT_V    = 1e-3;     // 3.1 mV/s at most, under the stack's limit
    localparam real DRIFT_HZ   = 0.5;
    localparam real SPIKE_S    = 1e-3;
    localparam real PI         = 3.14159265358979;
    localparam int  CHANNELS   = 4;

    logic       clk;
    logic       rst_n;
    logic [3:0] en;
    logic       sync;
    real        vin     [CHANNELS];
    real        vout    [CHANNELS];
    real        muxout;
    real        out;
    logic [4:0] code;

    selkie_seq sequencer (.clk(clk), .rst_n(rst_n), .en(en), .sync(sync));

    for (genvar k = 0; k < CHANNELS; k++) begin : channels
        selkie_channel #(.STEP_NS(1000.0), .SEED(k + 1)) channel (
            .rst_n (rst_n),
            .fs    (1'b0),
            .vin   (vin[k]),
            .code  (code),
            .vout  (vout[k])
        );
    end

    selkie_mux #(.STEP_NS(CLOCK_NS / 8.0)) mux (
        .ch0    (vout[0]),
        .ch1    (vout[1]),
        .ch2    (vout[2]),
        .ch3    (vout[3]),
        .en     (en),
        .muxout (muxout),
        .out    (out)
    );

    // ------------------------------------------------------------------------
    // Electrodes
    // ------------------------------------------------------------------------
    // Each channel fires biphasic spikes at its own seeded times and size on
    // a 300 mV offset that drifts in its own phase.
    real    next_spike [CHANNELS];
    real    spike_at   [CHANNELS];
    real    spike_size [CHANNELS];
    int     spike_seed;
    integer spikes_file;

    function automatic real spike_shape(input real age);
        real x;
        if (age < 0.0 || age > SPIKE_S) return 0.0;
        x = age / SPIKE_S;
        return -$sin(2.0 * PI * x) * $exp(-4.0 * x);
    endfunction

    always #(500.0) begin
        real now_s;
        now_s = $realtime * 1e-9;
        for (int k = 0; k < CHANNELS; k++) begin
            if (now_s >= next_spike[k]) begin
                spike_at[k]   = now_s;
                spike_size[k] = (60.0 + 15.0 * ($urandom(spike_seed) % 8)) * 1e-6;
                next_spike[k] = now_s + 0.02 + 0.001 * ($urandom(spike_seed) % 120);
                $fdisplay(spikes_file, "%.6f %0d %.3e", now_s, k, spike_size[k]);
            end
            vin[k] = BASELINE_V + DRIFT_V * $sin(2.0 * PI * DRIFT_HZ * now_s + k * PI / 2.0)
                   + spike_size[k] * spike_shape(now_s - spike_at[k]);
        end
    end

    // ------------------------------------------------------------------------
    // Clock, reset and samples
    // ------------------------------------------------------------------------
    // OUT is sampled two thirds into each slot, 5.56 us after the slot
    // starts. The channel comes from the count of clocks since reset, which
    // runs with the sequencer's own counter, so SYNC is not read.
    integer samples_file;
    int     clocks;
    int     code_value;
    string  path;

    initial begin
        if (!$value$plusargs("code=%d", code_value)) $fatal(1, "record_tb: +code= is missing");
        if (!$value$plusargs("out=%s", path)) path = "record";
        code       = code_value[4:0];
        spike_seed = 20261;
        for (int k = 0; k < CHANNELS; k++) begin
            vin[k]        = BASELINE_V + DRIFT_V * $sin(k * PI / 2.0);
            next_spike[k] = 0.05 + 0.013 * k;
            spike_at[k]   = -1.0;
            spike_size[k] = 0.0;
        end
        samples_file = $fopen({path, ".data"}, "w");
        spikes_file  = $fopen({path, "_spikes.data"}, "w");
        $fdisplay(samples_file, "time channel out vin vout");
        $fdisplay(spikes_file, "time channel size");

        clk    = 1'b0;
        rst_n  = 1'b0;
        clocks = 0;
        #(3.0 * CLOCK_NS) rst_n = 1'b1;
        #(RECORD_S * 1e9);
        $fclose(samples_file);
        $fclose(spikes_file);
        $finish;
    end

    always #(CLOCK_NS / 2.0) clk = ~clk;

    always @(posedge clk) begin
        int slot_clock, channel;
        if (rst_n) begin
            clocks++;
            slot_clock = clocks % 8;
            channel    = (clocks / 8) % CHANNELS;
            if (slot_clock == 5)
                #(5560.0 - 5.0 * CLOCK_NS)
                $fdisplay(samples_file, "%.9f %0d %.9f %.9f %.9f", $realtime * 1e-9, channel,
                          out, vin[channel], vout[channel]);
        end
    end

endmodule
