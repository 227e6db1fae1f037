// ----------------------------------------------------------------------------
// selkie_seq.sv   channel sequencer with break-before-make enables
// ----------------------------------------------------------------------------
module selkie_seq #(
    parameter int CHANNELS = 4,
    parameter int PHASES   = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    output logic [CHANNELS-1:0] en,
    output logic                sync
);

    localparam int CHANNEL_BITS = $clog2(CHANNELS);
    localparam int PHASE_BITS   = $clog2(PHASES);
    localparam int COUNT_BITS   = CHANNEL_BITS + PHASE_BITS;

    logic [COUNT_BITS-1:0]   count;
    logic [COUNT_BITS-1:0]   count_next;
    logic [CHANNEL_BITS-1:0] channel_next;
    logic [PHASE_BITS-1:0]   phase_next;

    assign count_next   = count + 1'b1;
    assign channel_next = count_next[COUNT_BITS-1:PHASE_BITS];
    assign phase_next   = count_next[PHASE_BITS-1:0];

    // slot counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= count_next;
    end

    // registered enables and sync
    // Phase 0 of every slot is the dead phase, so no two gates are ever
    // closed together.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en   <= '0;
            sync <= 1'b0;
        end else begin
            for (int k = 0; k < CHANNELS; k++)
                en[k] <= (channel_next == CHANNEL_BITS'(k)) && (phase_next != '0);
            sync <= (channel_next == '0);
        end
    end

endmodule
