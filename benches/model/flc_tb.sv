// ----------------------------------------------------------------------------
// flc_tb.sv   low cutoff of the channel model at one code
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module flc_tb;

    localparam real STEP_NS   = 10000.0;
    localparam real AMPLITUDE = 10e-6;
    localparam real MID_HZ    = 1000.0;
    localparam real PI        = 3.14159265358979;
    localparam int  TRIES     = 12;

    logic       rst_n;
    real        vin;
    real        vout;
    logic [4:0] code;
    real        now_s;

    selkie_channel #(.STEP_NS(STEP_NS), .NOISE(1'b0)) channel (
        .rst_n (rst_n),
        .fs    (1'b0),
        .vin   (vin),
        .code  (code),
        .vout  (vout)
    );

    // ------------------------------------------------------------------------
    // Gain at one frequency
    // ------------------------------------------------------------------------
    // The input moves half a step away from the model's own steps, so the
    // order of the two processes never matters. The response is fitted with
    // a constant and two quadratures over whole periods.
    task automatic gain_at(input real freq, input real settle_s, output real gain);
        real    period_s, sum [3][3], rhs [3], basis [3], det, a, b;
        longint settle_steps, steps;
        period_s     = 1.0 / freq;
        settle_steps = longint'(settle_s / (STEP_NS * 1e-9));
        steps        = longint'(4.0 * period_s / (STEP_NS * 1e-9));
        for (int i = 0; i < 3; i++) begin
            rhs[i] = 0.0;
            for (int j = 0; j < 3; j++) sum[i][j] = 0.0;
        end
        for (longint n = 0; n < settle_steps + steps; n++) begin
            #(STEP_NS);
            now_s += STEP_NS * 1e-9;
            vin = AMPLITUDE * $sin(2.0 * PI * freq * now_s);
            if (n >= settle_steps) begin
                basis[0] = 1.0;
                basis[1] = $sin(2.0 * PI * freq * (now_s - 0.5 * STEP_NS * 1e-9));
                basis[2] = $cos(2.0 * PI * freq * (now_s - 0.5 * STEP_NS * 1e-9));
                for (int i = 0; i < 3; i++) begin
                    rhs[i] += basis[i] * vout;
                    for (int j = 0; j < 3; j++) sum[i][j] += basis[i] * basis[j];
                end
            end
        end

        // normal equations by Cramer's rule
        det = sum[0][0] * (sum[1][1] * sum[2][2] - sum[1][2] * sum[2][1])
            - sum[0][1] * (sum[1][0] * sum[2][2] - sum[1][2] * sum[2][0])
            + sum[0][2] * (sum[1][0] * sum[2][1] - sum[1][1] * sum[2][0]);
        a = (sum[0][0] * (rhs[1] * sum[2][2] - sum[1][2] * rhs[2])
           - rhs[0] * (sum[1][0] * sum[2][2] - sum[1][2] * sum[2][0])
           + sum[0][2] * (sum[1][0] * rhs[2] - rhs[1] * sum[2][0])) / det;
        b = (sum[0][0] * (sum[1][1] * rhs[2] - rhs[1] * sum[2][1])
           - sum[0][1] * (sum[1][0] * rhs[2] - rhs[1] * sum[2][0])
           + rhs[0] * (sum[1][0] * sum[2][1] - sum[1][1] * sum[2][0])) / det;
        gain = $sqrt(a * a + b * b) / AMPLITUDE;
    endtask

    // ------------------------------------------------------------------------
    // -3 dB point
    // ------------------------------------------------------------------------
    // Each try moves the frequency to where a first-order high-pass with the
    // measured ratio would sit, so the fixed point is exactly the -3 dB point.
    initial begin
        int  code_value;
        real guess, mid_gain, gain, ratio, estimate, settle_s;
        bit  found;
        if (!$value$plusargs("code=%d", code_value)) $fatal(1, "flc_tb: +code= is missing");
        if (!$value$plusargs("flc_guess=%f", guess)) $fatal(1, "flc_tb: +flc_guess= is missing");
        if (guess <= 0.0) $fatal(1, "flc_tb: the fit gives no cutoff at code %0d", code_value);
        code  = code_value[4:0];
        rst_n = 1'b1;
        found = 1'b0;
        vin   = 0.0;
        now_s = 0.0;
        #(STEP_NS / 2.0);

        settle_s = 8.0 / (2.0 * PI * guess);
        gain_at(MID_HZ, settle_s, mid_gain);
        $display("gain_mid %g", mid_gain);

        for (int attempt = 0; attempt < TRIES; attempt++) begin
            gain_at(guess, settle_s + 2.0 / guess, gain);
            ratio = gain / mid_gain;
            if (ratio <= 0.0)
                $fatal(1, "flc_tb: no response at %g Hz", guess);

            // A try in the pass band, where the upper pole can lift the
            // ratio to one, only says that the cutoff lies lower.
            if (ratio > 0.99) estimate = guess / 4.0;
            else              estimate = guess * $sqrt(1.0 / (ratio * ratio) - 1.0);
            $display("try %0d %g %g", attempt, guess, ratio);
            found = estimate / guess - 1.0 < 1e-4 && guess / estimate - 1.0 < 1e-4;
            guess = estimate;
            if (found) break;
        end
        if (!found) $fatal(1, "flc_tb: the cutoff did not settle in %0d tries", TRIES);
        $display("flc_hz %g", guess);
        $finish;
    end

endmodule
