// ----------------------------------------------------------------------------
// fs_tb.sv   channel model through a fast-settle pulse
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fs_tb;

    localparam real STEP_NS = 1000.0;

    logic       rst_n;
    logic       fs;
    real        vin;
    real        vout;
    logic [4:0] code;

    // Transistors are silent in a transient, so the model is too.
    selkie_channel #(.STEP_NS(STEP_NS), .NOISE(1'b0)) channel (
        .rst_n (rst_n),
        .fs    (fs),
        .vin   (vin),
        .code  (code),
        .vout  (vout)
    );

    // ------------------------------------------------------------------------
    // Stimulus table
    // ------------------------------------------------------------------------
    // One header line, then rows of time (s), input (V) and FS (0 or 1) at
    // rising times. The input is interpolated between rows and FS holds the
    // value of the last row reached, so a few rows make a step and a pulse,
    // and a transistor run's own rows replay its input. Those rows must be
    // dense where FS falls: IN answers the release, and a sparse table would
    // feed that answer to the model while its reset is still closed.
    real row_time [$];
    real row_vin  [$];
    bit  row_fs   [$];

    task automatic read_stimulus(input string path);
        integer file;
        string  line;
        real    time_s, level;
        int     fs_level, fields;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fs_tb: cannot open %s", path);
        if ($fgets(line, file) == 0) $fatal(1, "fs_tb: %s is empty", path);
        while ($fgets(line, file) != 0) begin
            fields = $sscanf(line, "%f %f %d", time_s, level, fs_level);
            if (fields <= 0) continue;
            if (fields != 3 || (fs_level != 0 && fs_level != 1))
                $fatal(1, "fs_tb: %s: row %0d is not time, input and FS", path, row_time.size() + 1);
            if (row_time.size() > 0 && time_s <= row_time[row_time.size() - 1])
                $fatal(1, "fs_tb: %s: time does not rise at row %0d", path, row_time.size() + 1);
            row_time.push_back(time_s);
            row_vin.push_back(level);
            row_fs.push_back(fs_level == 1);
        end
        $fclose(file);
        if (row_time.size() < 2) $fatal(1, "fs_tb: %s holds fewer than 2 rows", path);
        if (row_time[0] != 0.0) $fatal(1, "fs_tb: %s does not start at time 0", path);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        int     code_value, row;
        string  stimulus, path;
        integer file;
        real    now_s, stop_s, weight;
        if (!$value$plusargs("code=%d", code_value)) $fatal(1, "fs_tb: +code= is missing");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "fs_tb: +stimulus= is missing");
        if (!$value$plusargs("out=%s", path)) path = "fs.data";
        read_stimulus(stimulus);
        stop_s = row_time[row_time.size() - 1];
        row    = 0;
        code   = code_value[4:0];
        vin    = row_vin[0];
        fs     = row_fs[0];
        rst_n  = 1'b1;
        file = $fopen(path, "w");
        $fdisplay(file, "time v(out)");

        // half a step off the model's own steps
        #(STEP_NS / 2.0);
        while ($realtime * 1e-9 + STEP_NS * 1e-9 <= stop_s) begin
            #(STEP_NS);
            now_s = $realtime * 1e-9;
            while (row + 1 < row_time.size() && row_time[row + 1] <= now_s) row++;
            if (row + 1 < row_time.size()) begin
                weight = (now_s - row_time[row]) / (row_time[row + 1] - row_time[row]);
                vin    = row_vin[row] + weight * (row_vin[row + 1] - row_vin[row]);
            end else
                vin = row_vin[row];
            fs = row_fs[row];
            $fdisplay(file, "%.9f %.9f", now_s, vout);
        end
        $fclose(file);
        $finish;
    end

endmodule
