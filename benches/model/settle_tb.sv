// ----------------------------------------------------------------------------
// settle_tb.sv   channel model through reset and unknown tune codes
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module settle_tb;

    localparam real STEP_NS = 1000.0;
    localparam real DUMP_NS = 100000.0;
    localparam real STOP_NS = 60e6;

    logic       rst_n;
    real        vin;
    real        vout;
    logic [4:0] code;

    selkie_channel #(.STEP_NS(STEP_NS), .NOISE(1'b0)) channel (
        .rst_n (rst_n),
        .fs    (1'b0),
        .vin   (vin),
        .code  (code),
        .vout  (vout)
    );

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // TUNE is unknown through most of reset and known from 5 us. After
    // release at 10 us the code moves at 20 ms, and a reset pulse at 40 ms
    // settles the channel at the new code. With +unknown the code turns
    // unknown again at 30 ms, which must stop the run.
    initial begin
        int     first, second;
        string  path;
        integer file;
        if (!$value$plusargs("first=%d", first))   $fatal(1, "settle_tb: +first= is missing");
        if (!$value$plusargs("second=%d", second)) $fatal(1, "settle_tb: +second= is missing");
        if (!$value$plusargs("out=%s", path)) path = "settle.data";
        file = $fopen(path, "w");
        $fdisplay(file, "time v(out)");
        rst_n = 1'b0;
        vin   = 0.0;
        code  = 5'bx;

        fork
            begin
                #5000.0     code  = first[4:0];
                #5000.0     rst_n = 1'b1;
                #19990e3    code  = second[4:0];
                if ($test$plusargs("unknown")) #10e6 code = 5'bx;
                else                           #10e6;
                #10e6       rst_n = 1'b0;
                #(2.0 * STEP_NS) rst_n = 1'b1;
            end
            // half a step off the model's own steps
            begin
                #(STEP_NS / 2.0);
                while ($realtime <= STOP_NS) begin
                    $fdisplay(file, "%.6e %.12f", $realtime * 1e-9, vout);
                    #(DUMP_NS);
                end
            end
        join
        $fclose(file);
        $finish;
    end

endmodule
