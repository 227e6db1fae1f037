// ----------------------------------------------------------------------------
// mux_tb.sv   multiplexer model on the fit's own slot sequence
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mux_tb;

    // A fine step keeps the fitted delay of a few tens of ns from being
    // rounded by a whole step.
    localparam real STEP_NS = 1.0;
    localparam real DUMP_NS = 5.0;

    real        level [4];
    real        muxout;
    real        out;
    logic [3:0] en;

    selkie_mux #(.STEP_NS(STEP_NS)) mux (
        .ch0    (level[0]),
        .ch1    (level[1]),
        .ch2    (level[2]),
        .ch3    (level[3]),
        .en     (en),
        .muxout (muxout),
        .out    (out)
    );

    // ------------------------------------------------------------------------
    // Slots
    // ------------------------------------------------------------------------
    // Channel 0 is closed from the start. Each later channel closes one
    // dead phase after the previous one opens and stays closed to the end of
    // its slot, as in the transistor deck.
    real tclk_ns, first_ns, stop_ns;

    initial begin
        string  path;
        integer file;
        real    value;
        if (!$value$plusargs("tclk=%f", tclk_ns))    $fatal(1, "mux_tb: +tclk= is missing");
        if (!$value$plusargs("tfirst=%f", first_ns)) $fatal(1, "mux_tb: +tfirst= is missing");
        if (!$value$plusargs("tstop=%f", stop_ns))   $fatal(1, "mux_tb: +tstop= is missing");
        for (int k = 0; k < 4; k++)
            if (!$value$plusargs($sformatf("level%0d=%%f", k), value))
                $fatal(1, "mux_tb: +level%0d= is missing", k);
            else
                level[k] = value;
        if (!$value$plusargs("out=%s", path)) path = "mux_model.data";
        file = $fopen(path, "w");
        $fdisplay(file, "time out muxout");

        en = 4'b0001;
        fork
            begin
                #(first_ns) en = 4'b0000;
                for (int k = 1; k < 4; k++) begin
                    #(tclk_ns) en = 4'b0001 << k;
                    #(7.0 * tclk_ns) en = 4'b0000;
                end
            end
            // half a step off the model's own steps
            begin
                #(STEP_NS / 2.0);
                while ($realtime <= stop_ns) begin
                    $fdisplay(file, "%.6e %.9f %.9f", $realtime * 1e-9, out, muxout);
                    #(DUMP_NS);
                end
            end
        join
        $fclose(file);
        $finish;
    end

endmodule
