// ----------------------------------------------------------------------------
// step_tb.sv   channel model after a falling electrode step
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module step_tb;

    localparam real STEP_NS  = 1000.0;
    localparam real VIN_V    = 0.3;
    localparam real FALL_V   = 0.3;
    localparam real EDGE_S   = 10e-6;
    localparam real START_S  = 0.2;
    localparam real STOP_S   = 5.0;
    localparam real DUMP_S   = 100e-6;

    logic       rst_n;
    real        vin;
    real        vout;
    logic [4:0] code;

    // Transistors are silent in a transient, so the model is too.
    selkie_channel #(.STEP_NS(STEP_NS), .NOISE(1'b0)) channel (
        .rst_n (rst_n),
        .fs    (1'b0),
        .vin   (vin),
        .code  (code),
        .vout  (vout)
    );

    initial begin
        int     code_value;
        string  path;
        integer file;
        real    now_s;
        if (!$value$plusargs("code=%d", code_value)) $fatal(1, "step_tb: +code= is missing");
        if (!$value$plusargs("out=%s", path)) path = "step.data";
        code  = code_value[4:0];
        vin   = VIN_V;
        rst_n = 1'b1;
        file = $fopen(path, "w");
        $fdisplay(file, "time v(out)");

        // half a step off the model's own steps
        #(STEP_NS / 2.0);
        for (longint n = 1; n * STEP_NS * 1e-9 <= STOP_S; n++) begin
            #(STEP_NS);
            now_s = $realtime * 1e-9;
            if (now_s <= START_S)               vin = VIN_V;
            else if (now_s >= START_S + EDGE_S) vin = VIN_V - FALL_V;
            else                                vin = VIN_V - FALL_V * (now_s - START_S) / EDGE_S;
            if (n % longint'(DUMP_S / (STEP_NS * 1e-9)) == 0)
                $fdisplay(file, "%.9f %.9f", now_s, vout);
        end
        $fclose(file);
        $finish;
    end

endmodule
