// ----------------------------------------------------------------------------
// selkie_seq_check.sv   sequence checker shared by the sequencer benches
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module selkie_seq_check #(
    parameter int CHANNELS = 4,
    parameter int PHASES   = 8
) (
    input logic                clk,
    input logic                rst_n,
    input logic [CHANNELS-1:0] en,
    input logic                sync
);

    localparam int STDERR = 32'h8000_0002;

    // failure counts and first times, by kind
    typedef enum int {
        UNKNOWN, OVERLAP, ORDER, DEAD_PHASE, SLOT_LENGTH, SYNC_SLOT, RESTART, RESET_HOLD, KINDS
    } kind_t;

    int      count [KINDS];
    realtime first [KINDS];

    // sequence state
    logic armed   = 1'b0;
    logic started = 1'b0;
    logic fresh   = 1'b0;
    int   active;
    int   previous;
    int   run;
    int   gap;
    int   restarts = 0;
    int   slots    = 0;

    initial
        for (int k = 0; k < KINDS; k++) count[k] = 0;

    function automatic void fail(kind_t kind);
        if (count[kind] == 0) first[kind] = $realtime;
        count[kind]++;
    endfunction

    function automatic int failures();
        int total = 0;
        for (int k = 0; k < KINDS; k++) total += count[k];
        return total;
    endfunction

    function automatic string describe(kind_t kind);
        case (kind)
            UNKNOWN:     return "enable or sync unknown";
            OVERLAP:     return "two enables high together";
            ORDER:       return "channel out of order";
            DEAD_PHASE:  return "dead phase missing or longer than one clock";
            SLOT_LENGTH: return $sformatf("enable not high for exactly %0d clocks", PHASES - 1);
            SYNC_SLOT:   return "sync does not mark channel 0's slot";
            RESTART:     return "sequence does not restart in channel 0's slot";
            RESET_HOLD:  return "output not low while reset holds the sequencer";
            default:     return "unknown kind";
        endcase
    endfunction

    // one stderr line for each kind seen
    task automatic report(string bench);
        for (int k = 0; k < KINDS; k++)
            if (count[k] > 0)
                $fdisplay(STDERR, "%s: %s, %0d times, first at %0.3f us",
                          bench, describe(kind_t'(k)), count[k], first[k] / 1000.0);
    endtask

    function automatic int channel_of(logic [CHANNELS-1:0] value);
        for (int k = 0; k < CHANNELS; k++)
            if (value[k]) return k;
        return -1;
    endfunction

    function automatic void check_hold();
        if (en !== '0 || sync !== 1'b0) fail(RESET_HOLD);
    endfunction

    // reset and its release
    always @(negedge rst_n) begin
        armed   = 1'b1;
        started = 1'b0;
        fresh   = 1'b0;
        #0.001 check_hold();
    end

    // The sequencer leaves reset on the first rising edge that sees RST_N
    // high, and the dead phase of that first slot is spent in reset.
    always @(posedge clk)
        if (armed && rst_n === 1'b1 && !started) begin
            started  = 1'b1;
            fresh    = 1'b1;
            active   = -1;
            previous = CHANNELS - 1;
            gap      = 1;
            run      = 0;
        end

    // Outputs change on the rising edge only, so they are judged on the
    // falling edge, half a clock away from any change. Icarus 13 reports
    // $isunknown of a concatenation as true, so each signal is tested alone.
    always @(negedge clk) begin
        int now;
        int slot;

        if (armed && !started) begin
            check_hold();
        end else if (armed && ($isunknown(en) || $isunknown(sync))) begin
            fail(UNKNOWN);
        end else if (armed) begin
            if ($countones(en) > 1) fail(OVERLAP);
            now = channel_of(en);

            if (fresh) begin
                restarts++;
                if (en !== CHANNELS'(1) || sync !== 1'b1) fail(RESTART);
            end

            // runs of one enable and the gaps between them
            if (now >= 0 && now == active) begin
                run++;
                if (run == PHASES) fail(SLOT_LENGTH);
            end else if (now < 0 && active < 0) begin
                gap++;
                if (gap == 2) fail(DEAD_PHASE);
            end else if (now < 0) begin
                if (run < PHASES - 1) fail(SLOT_LENGTH);
                gap = 1;
            end else begin
                if (active >= 0) begin
                    fail(DEAD_PHASE);
                    if (run < PHASES - 1) fail(SLOT_LENGTH);
                end
                if (now != (previous + 1) % CHANNELS && !fresh) fail(ORDER);
                previous = now;
                run      = 1;
                gap      = 0;
                slots++;
            end
            active = now;

            // the dead phase belongs to the slot that follows it
            slot = (now >= 0) ? now : (previous + 1) % CHANNELS;
            if (sync !== (slot == 0)) fail(SYNC_SLOT);

            fresh = 1'b0;
        end
    end

endmodule
