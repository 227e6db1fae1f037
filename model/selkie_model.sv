// ----------------------------------------------------------------------------
// selkie_model.sv   real-number model of channel and multiplexer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Multiplexer and output buffer
// ----------------------------------------------------------------------------
// MUXOUT follows the one closed gate and holds on the buffer's input
// capacitance while every gate is open. OUT settles on MUXOUT with the
// buffer's closed-loop time constant, and the exponential update is exact
// for any step.
module selkie_mux #(
    parameter real TAU_NS  = 160.0,
    parameter real STEP_NS = 20.0,
    parameter real START_V = 0.6
) (
    input  real        ch0,
    input  real        ch1,
    input  real        ch2,
    input  real        ch3,
    input  logic [3:0] en,
    output real        muxout,
    output real        out
);

    real decay;
    real sum;
    int  closed;

    initial begin
        decay  = $exp(-STEP_NS / TAU_NS);
        muxout = START_V;
        out    = START_V;
    end

    // Two closed gates short their channels, so MUXOUT takes their mean.
    always #(STEP_NS) begin
        sum    = 0.0;
        closed = 0;
        if (en[0] === 1'b1) begin sum += ch0; closed++; end
        if (en[1] === 1'b1) begin sum += ch1; closed++; end
        if (en[2] === 1'b1) begin sum += ch2; closed++; end
        if (en[3] === 1'b1) begin sum += ch3; closed++; end
        if (closed > 0)
            muxout = sum / closed;
        out = muxout + (out - muxout) * decay;
    end

endmodule
