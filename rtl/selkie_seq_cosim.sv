// ----------------------------------------------------------------------------
// selkie_seq_cosim.sv   sequencer wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
// vlnggen reorders scalar ports, so the wrapper has one input vector
// {rst_n, clk} and one output vector {sync, en[3:0]}.
module selkie_seq_cosim (
    input  logic [1:0] digital_in,
    output logic [4:0] digital_out
);

    selkie_seq #(.CHANNELS(4), .PHASES(8)) sequencer (
        .clk   (digital_in[0]),
        .rst_n (digital_in[1]),
        .en    (digital_out[3:0]),
        .sync  (digital_out[4])
    );

endmodule
