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

// ----------------------------------------------------------------------------
// Recording channel
// ----------------------------------------------------------------------------
// Cin couples the electrode into the summing node, and Cf with the
// pseudo-resistor stack closes the loop to OUT. The stack is bulk-referenced,
// so its current from OUT into SUM is
//
//     i = I_FN(VTUNE) * (exp(-(V_SUM - V_S0)/U_T) - exp(-(V_OUT - V_S0)/U_T))
//
// with I_FN the forward current of the stack (I_F/N) at source V_S0. A
// leakage I_LEAK = I_A + I_M/2 leaves the summing node. While the OTA holds
// SUM at V_S0 the output follows, and once OUT sits at a rail SUM moves with
// the charge instead, until the stack brings it back. Both regimes are solved
// exactly over a step, because the substitution y = exp(v/U_T) makes each of
// them linear.
module selkie_channel #(
    parameter string PARAMS  = "selkie_fit.txt",
    parameter real   STEP_NS = 1000.0,
    parameter int    SEED    = 1,
    parameter bit    NOISE   = 1'b1
) (
    input  real        vin,
    input  logic [4:0] code,
    output real        vout
);

    localparam int CODES       = 32;
    localparam int STACK_ROWS  = 1024;
    localparam int FLICKER     = 7;
    localparam real PI         = 3.14159265358979;

    // fitted parameters
    real ut, cin, cf, ctot, i_leak, v_s0, rail_high, rail_low, f_pole;
    real noise_white, noise_flicker;
    real vtune [CODES];
    real stack_vg [STACK_ROWS];
    real stack_ln_i [STACK_ROWS];
    int  stack_rows;

    // state
    real u;             // V_OUT - V_SUM across the feedback
    real s;             // V_SUM - V_S0, nonzero only at a rail
    int  rail;          // 0 in range, +1 high, -1 low
    real vout_raw;
    real vin_last;
    bit  started;
    real i_fn;
    int  i_fn_code;

    // noise
    longint unsigned state;
    real flicker_level [FLICKER];
    real flicker_decay [FLICKER];
    real flicker_sigma;
    real white_sigma;

    function automatic real stack_current(input real gate);
        int k;
        if (gate <= stack_vg[0]) return $exp(stack_ln_i[0]);
        for (k = 1; k < stack_rows; k++)
            if (gate <= stack_vg[k])
                return $exp(stack_ln_i[k - 1] + (stack_ln_i[k] - stack_ln_i[k - 1])
                            * (gate - stack_vg[k - 1]) / (stack_vg[k] - stack_vg[k - 1]));
        return $exp(stack_ln_i[stack_rows - 1]);
    endfunction

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // y' = (rate * y + drive) / U_T, solved over dt
    function automatic real exp_linear(input real y, input real rate, input real drive,
                                       input real dt);
        if ((rate < 0.0 ? -rate : rate) * dt < 1e-12 * ut) return y + drive * dt / ut;
        return (y + drive / rate) * $exp(rate * dt / ut) - drive / rate;
    endfunction

    // ------------------------------------------------------------------------
    // Parameters from the fit
    // ------------------------------------------------------------------------
    task automatic load(input string path);
        int    file, index, count;
        string key;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "selkie_channel: cannot open %s", path);
        stack_rows = 0;
        count      = 0;
        while ($fscanf(file, "%s %f", key, value) == 2) begin
            count++;
            if      (key == "ut")            ut            = value;
            else if (key == "cin")           cin           = value;
            else if (key == "cf")            cf            = value;
            else if (key == "i_leak")        i_leak        = value;
            else if (key == "v_s0")          v_s0          = value;
            else if (key == "rail_high")     rail_high     = value;
            else if (key == "rail_low")      rail_low      = value;
            else if (key == "f_pole")        f_pole        = value;
            else if (key == "noise_white")   noise_white   = value;
            else if (key == "noise_flicker") noise_flicker = value;
            else if ($sscanf(key, "vtune_%d", index) == 1 && index >= 0 && index < CODES)
                vtune[index] = value;
            else if ($sscanf(key, "stack_vg_%d", index) == 1 && index == stack_rows)
                stack_vg[index] = value;
            else if ($sscanf(key, "stack_ln_i_%d", index) == 1 && index == stack_rows) begin
                stack_ln_i[index] = value;
                stack_rows++;
            end
            else $fatal(1, "selkie_channel: unknown line %s in %s", key, path);
        end
        $fclose(file);
        if (count != 10 + CODES + 2 * stack_rows || stack_rows < 2)
            $fatal(1, "selkie_channel: %s holds %0d lines, incomplete", path, count);
        ctot = cin + cf;
    endtask

    // ------------------------------------------------------------------------
    // Operating point
    // ------------------------------------------------------------------------
    // A code whose forward current does not exceed the leakage has no
    // operating point in range, so the output starts at the high rail with
    // SUM pulled down until the saturated stack carries the leakage.
    task automatic settle();
        i_fn      = stack_current(vtune[code]);
        i_fn_code = code;
        if (i_leak < i_fn) begin
            rail = 0;
            s    = 0.0;
            u    = -ut * $ln(1.0 - i_leak / i_fn);
        end else begin
            rail = 1;
            u    = rail_high - v_s0;
            s    = -ut * $ln(i_leak / i_fn + $exp(-u / ut));
            u    = u - s;
        end
        vout_raw = v_s0 + s + u;
        vout     = vout_raw;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("selkie_params=%s", path)) path = PARAMS;
        load(path);

        state = 64'd88172645463325252 + 64'(SEED) * 64'd2654435761;
        white_sigma   = $sqrt(noise_white / (2.0 * STEP_NS * 1e-9));
        flicker_sigma = $sqrt(noise_flicker * $ln(10.0));
        for (int k = 0; k < FLICKER; k++) begin
            flicker_decay[k] = $exp(-2.0 * PI * (10.0 ** (k - 1)) * STEP_NS * 1e-9);
            flicker_level[k] = flicker_sigma * gaussian();
        end
        started = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------
    always #(STEP_NS) begin
        real dt, step_in, v_in, rail_v, noise;
        dt = STEP_NS * 1e-9;

        // input-referred noise, white and 1/f
        noise = 0.0;
        if (NOISE) begin
            noise = white_sigma * gaussian();
            for (int k = 0; k < FLICKER; k++) begin
                flicker_level[k] = flicker_level[k] * flicker_decay[k]
                    + flicker_sigma * $sqrt(1.0 - flicker_decay[k] ** 2) * gaussian();
                noise += flicker_level[k];
            end
        end
        // The operating point waits for the first step, by which time the
        // testbench has set the code and the input.
        v_in = vin + noise;
        if (!started) begin
            settle();
            vin_last = v_in;
            started  = 1'b1;
        end
        step_in  = v_in - vin_last;
        vin_last = v_in;
        if (code != i_fn_code) begin
            i_fn      = stack_current(vtune[code]);
            i_fn_code = code;
        end

        // Charge through Cin first, then the stack over the step. A large
        // input step would otherwise overflow the exponential solution.
        if (rail == 0) begin
            u = u - cin * step_in / cf;
            if (v_s0 + u > rail_high || v_s0 + u < rail_low) begin
                rail   = (v_s0 + u > rail_high) ? 1 : -1;
                rail_v = (rail > 0) ? rail_high : rail_low;
                s      = -cf * (u - (rail_v - v_s0)) / ctot;
                u      = rail_v - v_s0 - s;
            end
        end else begin
            rail_v = (rail > 0) ? rail_high : rail_low;
            s = s + cin * step_in / ctot;
            u = rail_v - v_s0 - s;
        end
        if (rail != 0 && ((rail > 0 && s >= 0.0) || (rail < 0 && s <= 0.0))) begin
            u    = rail_v - v_s0 - ctot * s / cf;
            s    = 0.0;
            rail = 0;
        end

        if (rail == 0) begin
            // SUM held, y = exp(u/U_T)
            u = ut * $ln(exp_linear($exp(u / ut), (i_leak - i_fn) / cf, i_fn / cf, dt));
        end else begin
            // OUT at the rail, y = exp(s/U_T)
            s = ut * $ln(exp_linear($exp(s / ut),
                                    -(i_fn * $exp(-(rail_v - v_s0) / ut) + i_leak) / ctot,
                                    i_fn / ctot, dt));
            u = rail_v - v_s0 - s;
            if ((rail > 0 && s >= 0.0) || (rail < 0 && s <= 0.0)) begin
                u    = rail_v - v_s0;
                s    = 0.0;
                rail = 0;
            end
        end

        // upper pole
        vout_raw = v_s0 + s + u;
        vout     = vout_raw + (vout - vout_raw) * $exp(-2.0 * PI * f_pole * dt);
    end

endmodule
