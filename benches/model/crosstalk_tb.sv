// ----------------------------------------------------------------------------
// crosstalk_tb.sv   four tones through the model and the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module crosstalk_tb;

    localparam real CLOCK_NS  = 1041.667;
    localparam real AMPLITUDE = 1e-3;
    localparam real RAMP_S    = 0.5e-3;
    localparam real FA_HZ     = 1000.0;
    localparam real FB_HZ     = 1500.0;
    localparam real START_S   = 0.5e-3;
    localparam real STOP_S    = 2.5e-3;
    localparam real DUMP_NS   = 50.0;
    localparam real PI        = 3.14159265358979;
    localparam int  CHANNELS  = 4;

    logic       clk;
    logic       rst_n;
    logic [3:0] en;
    logic       sync;
    real        vin  [CHANNELS];
    real        vout [CHANNELS];
    real        muxout;
    real        out;
    logic [4:0] code;

    selkie_seq sequencer (.clk(clk), .rst_n(rst_n), .en(en), .sync(sync));

    // Transistors are silent in a transient, so the model is too.
    for (genvar k = 0; k < CHANNELS; k++) begin : channels
        selkie_channel #(.STEP_NS(1000.0), .NOISE(1'b0)) channel (
            .rst_n (rst_n),
            .fs    (1'b0),
            .vin   (vin[k]),
            .code  (code),
            .vout  (vout[k])
        );
    end

    selkie_mux #(.STEP_NS(10.0)) mux (
        .ch0    (vout[0]),
        .ch1    (vout[1]),
        .ch2    (vout[2]),
        .ch3    (vout[3]),
        .en     (en),
        .muxout (muxout),
        .out    (out)
    );

    // ------------------------------------------------------------------------
    // Tones
    // ------------------------------------------------------------------------
    // 1 kHz on channels 0 and 2 and 1.5 kHz on 1 and 3, each pair in
    // quadrature, ramped in over 0.5 ms as in the transistor bench.
    always #(250.0) begin
        real now_s, ramp;
        now_s  = $realtime * 1e-9;
        ramp   = (now_s < RAMP_S) ? now_s / RAMP_S : 1.0;
        vin[0] = AMPLITUDE * ramp * $sin(2.0 * PI * FA_HZ * now_s);
        vin[1] = AMPLITUDE * ramp * $sin(2.0 * PI * FB_HZ * now_s);
        vin[2] = AMPLITUDE * ramp * $cos(2.0 * PI * FA_HZ * now_s);
        vin[3] = AMPLITUDE * ramp * $cos(2.0 * PI * FB_HZ * now_s);
    end

    // ------------------------------------------------------------------------
    // Clock, reset and waveform
    // ------------------------------------------------------------------------
    initial begin
        int     code_value;
        string  path;
        integer file;
        if (!$value$plusargs("code=%d", code_value)) $fatal(1, "crosstalk_tb: +code= is missing");
        if (!$value$plusargs("out=%s", path)) path = "crosstalk.data";
        code = code_value[4:0];
        for (int k = 0; k < CHANNELS; k++) vin[k] = 0.0;
        clk   = 1'b0;
        rst_n = 1'b0;
        file  = $fopen(path, "w");
        $fdisplay(file, "time v(out) v(sync)");

        #3000.0 rst_n = 1'b1;
        #(START_S * 1e9 - 4.0 * 8.0 * CLOCK_NS - 3000.0 + DUMP_NS / 4.0);
        while ($realtime * 1e-9 <= STOP_S) begin
            $fdisplay(file, "%.9e %.9f %0d", $realtime * 1e-9, out, sync);
            #(DUMP_NS);
        end
        $fclose(file);
        $finish;
    end

    initial #(CLOCK_NS / 2.0) forever #(CLOCK_NS / 2.0) clk = ~clk;

endmodule
