// ----------------------------------------------------------------------------
// selkie_reset_tb.sv   sequencer under seeded resets, unknown-output count
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module selkie_reset_tb;

    localparam int      CHANNELS = 4;
    localparam int      PHASES   = 8;
    localparam int      CYCLES   = 24;
    localparam int      SEED     = 1729;
    localparam realtime HALF     = 520.833;
    localparam realtime PERIOD   = 2 * HALF;
    localparam int      STDERR   = 32'h8000_0002;

    logic                clk   = 1'b0;
    logic                rst_n = 1'b1;
    logic [CHANNELS-1:0] en;
    logic                sync;

    // ------------------------------------------------------------------------
    // Design and checker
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

    realtime last_rise = 0.0;

    always @(posedge clk) last_rise = $realtime;

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    // Counting starts on the first rising edge after reset is first
    // asserted. Every X or Z bit is counted at each sample.
    logic asserted = 1'b0;
    logic counting = 1'b0;
    int   unknown_outputs = 0;

    function automatic int unknown_bits();
        int bits = 0;
        for (int k = 0; k < CHANNELS; k++)
            if ($isunknown(en[k])) bits++;
        if ($isunknown(sync)) bits++;
        return bits;
    endfunction

    always @(negedge rst_n) asserted = 1'b1;
    always @(posedge clk)   if (asserted) counting = 1'b1;

    // samples just after every clock edge, every reset edge and every change
    always @(posedge clk or negedge clk) begin
        #0.001;
        if (counting) unknown_outputs += unknown_bits();
    end

    always @(posedge rst_n or negedge rst_n) begin
        #0.001;
        if (counting) unknown_outputs += unknown_bits();
    end

    always @(en or sync)
        if (counting) unknown_outputs += unknown_bits();

    // ------------------------------------------------------------------------
    // Reset points
    // ------------------------------------------------------------------------
    // A reset edge is placed at least 1 ps from every clock edge, never on
    // one. In zero-delay simulation the order of two coincident events is
    // arbitrary, and recovery and removal are left to timing analysis.
    int seed     = SEED;
    int releases = 0;

    function automatic int pick(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic realtime margin();
        case (pick(0, 3))
            0:       return 0.001;
            1:       return 0.010;
            2:       return 0.100;
            default: return 1.0;
        endcase
    endfunction

    // offset from the latest rising edge, named in place for the log
    string place;

    function automatic realtime offset();
        case (pick(0, 3))
            0: begin place = "mid-period";         return 2.0 + pick(0, 1037000) / 1000.0; end
            1: begin place = "after rising edge";  return margin(); end
            2: begin place = "before rising edge"; return PERIOD - margin(); end
            default: begin
                place = "at falling edge";
                return HALF + ((pick(0, 1) == 1) ? margin() : -margin());
            end
        endcase
    endfunction

    task automatic wait_point(int edges);
        realtime delay;
        repeat (edges) @(posedge clk);
        delay = offset();
        #(delay);
    endtask

    // a pulse that may end before the next rising edge
    task automatic wait_short();
        realtime delay;
        realtime next_rise;
        delay     = 2.0 + pick(0, 300000) / 1000.0;
        next_rise = last_rise + PERIOD;
        if ($realtime + delay > next_rise - 0.002 && $realtime + delay < next_rise + 0.002)
            delay += 5.0;
        place = "short pulse";
        #(delay);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        logic [4:0] count;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            wait_point(pick(2, 100));
            count = sequencer.count;
            rst_n = 1'b0;
            $display("cycle %0d: reset asserted at %0.3f us, %s, channel %0d phase %0d",
                     cycle, $realtime / 1000.0, place, count[4:3], count[2:0]);

            if (pick(0, 3) == 0) wait_short();
            else                 wait_point(pick(1, 20));
            rst_n = 1'b1;
            releases++;
            $display("cycle %0d: reset released at %0.3f us, %s",
                     cycle, $realtime / 1000.0, place);
        end

        repeat (2 * CHANNELS * PHASES) @(posedge clk);
        @(negedge clk);
        #1;

        check.report("reset");
        if (check.restarts != releases)
            $fdisplay(STDERR, "reset: %0d releases, %0d restarts checked",
                      releases, check.restarts);
        if (unknown_outputs > 0)
            $fdisplay(STDERR, "reset: %0d unknown output bits", unknown_outputs);
        $display("reset: %0d releases, %0d slots checked", releases, check.slots);
        $display("sequence_failures = %0d",
                 check.failures() + (check.restarts != releases));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
