// ----------------------------------------------------------------------------
// selkie_model.sv   real-number model of channel and multiplexer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Fit file
// ----------------------------------------------------------------------------
// Every module that reads the fit calls load() and copies what it needs
// before it waits for anything, so one set of tables serves them all. The
// tables are package variables because Icarus passes no unpacked array
// through a task port.
package selkie_fit;

    localparam int CODES      = 32;
    localparam int STACK_ROWS = 1024;
    localparam int SCALARS    = 21;

    localparam int UT            = 0;
    localparam int CIN           = 1;
    localparam int CF            = 2;
    localparam int I_LEAK        = 3;
    localparam int V_S0          = 4;
    localparam int RAIL_HIGH     = 5;
    localparam int RAIL_LOW      = 6;
    localparam int F_POLE        = 7;
    localparam int NOISE_WHITE   = 8;
    localparam int NOISE_FLICKER = 9;
    localparam int MUX_TAU_RISE  = 10;
    localparam int MUX_TAU_FALL  = 11;
    localparam int MUX_SLEW_RISE = 12;
    localparam int MUX_SLEW_FALL = 13;
    localparam int MUX_DELAY_RISE = 14;
    localparam int MUX_HOLD       = 15;
    localparam int MUX_HOLD_GAIN  = 16;
    localparam int MUX_HOLD_CURVE = 17;
    localparam int MUX_HOLD_CUBE  = 18;
    localparam int RESET_LEVEL    = 19;
    localparam int RESET_RESIDUAL = 20;

    // level about which the held charge is expanded, V
    localparam real HOLD_CENTRE = 0.6;

    real scalar     [SCALARS];
    real vtune      [CODES];
    real stack_vg   [STACK_ROWS];
    real stack_ln_i [STACK_ROWS];
    int  stack_rows;

    int  scalar_seen [SCALARS];
    int  vtune_seen  [CODES];
    int  vg_seen     [STACK_ROWS];
    int  ln_i_seen   [STACK_ROWS];

    function automatic string scalar_name(input int index);
        if (index == UT)            return "ut";
        if (index == CIN)           return "cin";
        if (index == CF)            return "cf";
        if (index == I_LEAK)        return "i_leak";
        if (index == V_S0)          return "v_s0";
        if (index == RAIL_HIGH)     return "rail_high";
        if (index == RAIL_LOW)      return "rail_low";
        if (index == F_POLE)        return "f_pole";
        if (index == NOISE_WHITE)   return "noise_white";
        if (index == NOISE_FLICKER) return "noise_flicker";
        if (index == MUX_TAU_RISE)  return "mux_tau_rise";
        if (index == MUX_TAU_FALL)  return "mux_tau_fall";
        if (index == MUX_SLEW_RISE) return "mux_slew_rise";
        if (index == MUX_SLEW_FALL) return "mux_slew_fall";
        if (index == MUX_DELAY_RISE) return "mux_delay_rise";
        if (index == MUX_HOLD)      return "mux_hold";
        if (index == MUX_HOLD_GAIN) return "mux_hold_gain";
        if (index == MUX_HOLD_CURVE) return "mux_hold_curve";
        if (index == MUX_HOLD_CUBE) return "mux_hold_cube";
        if (index == RESET_LEVEL)    return "reset_level";
        if (index == RESET_RESIDUAL) return "reset_residual";
        return "";
    endfunction

    function automatic int scalar_index(input string key);
        for (int index = 0; index < SCALARS; index++)
            if (key == scalar_name(index)) return index;
        return -1;
    endfunction

    // A key that is given twice, left out, unknown or out of its range
    // stops the simulation with the key's name, because a wrong number here
    // gives a plausible but wrong channel.
    task automatic load(input string path, input string who);
        int    file, index;
        string line, key, word, extra;
        real   value;

        for (int k = 0; k < SCALARS; k++) scalar_seen[k] = 0;
        for (int k = 0; k < CODES; k++) vtune_seen[k] = 0;
        for (int k = 0; k < STACK_ROWS; k++) begin
            vg_seen[k]   = 0;
            ln_i_seen[k] = 0;
        end

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open %s", who, path);
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s", key) != 1) continue;
            if (key.len() > 0 && key[0] == "#") continue;
            if ($sscanf(line, "%s %s", key, word) != 2 || $sscanf(line, "%s %s %s", key, word, extra) == 3
                || $sscanf(word, "%f", value) != 1 || $sscanf(word, "%f%s", value, extra) == 2)
                $fatal(1, "%s: %s: key %s is not one key and one number", who, path, key);
            index = scalar_index(key);
            if (index >= 0) begin
                scalar[index] = value;
                scalar_seen[index]++;
            end
            else if ($sscanf(key, "vtune_%d", index) == 1) begin
                if (index < 0 || index >= CODES) $fatal(1, "%s: %s: key %s has no such code", who, path, key);
                vtune[index] = value;
                vtune_seen[index]++;
            end
            else if ($sscanf(key, "stack_vg_%d", index) == 1) begin
                if (index < 0 || index >= STACK_ROWS) $fatal(1, "%s: %s: key %s is past the table", who, path, key);
                stack_vg[index] = value;
                vg_seen[index]++;
            end
            else if ($sscanf(key, "stack_ln_i_%d", index) == 1) begin
                if (index < 0 || index >= STACK_ROWS) $fatal(1, "%s: %s: key %s is past the table", who, path, key);
                stack_ln_i[index] = value;
                ln_i_seen[index]++;
            end
            else $fatal(1, "%s: %s: unknown key %s", who, path, key);
        end
        $fclose(file);

        // each key exactly once
        for (int k = 0; k < SCALARS; k++)
            if (scalar_seen[k] != 1)
                $fatal(1, "%s: %s: key %s appears %0d times, once expected", who, path,
                       scalar_name(k), scalar_seen[k]);
        for (int k = 0; k < CODES; k++)
            if (vtune_seen[k] != 1)
                $fatal(1, "%s: %s: key vtune_%02d appears %0d times, once expected", who, path,
                       k, vtune_seen[k]);
        stack_rows = 0;
        while (stack_rows < STACK_ROWS && vg_seen[stack_rows] > 0) stack_rows++;
        for (int k = 0; k < STACK_ROWS; k++) begin
            if (vg_seen[k] > 1 || (k < stack_rows && vg_seen[k] != 1) || (k >= stack_rows && vg_seen[k] != 0))
                $fatal(1, "%s: %s: key stack_vg_%0d appears %0d times, rows 0 to %0d expected once each",
                       who, path, k, vg_seen[k], stack_rows - 1);
            if ((k < stack_rows) != (ln_i_seen[k] == 1) || ln_i_seen[k] > 1)
                $fatal(1, "%s: %s: key stack_ln_i_%0d appears %0d times, rows 0 to %0d expected once each",
                       who, path, k, ln_i_seen[k], stack_rows - 1);
        end
        if (stack_rows < 2) $fatal(1, "%s: %s: the stack table has %0d rows, at least 2 needed", who, path, stack_rows);
        for (int k = 1; k < stack_rows; k++)
            if (stack_vg[k] <= stack_vg[k - 1])
                $fatal(1, "%s: %s: key stack_vg_%0d does not rise", who, path, k);

        // ranges
        for (int k = 0; k < SCALARS; k++)
            if ((k == UT || k == CIN || k == CF || k == F_POLE || k == MUX_TAU_RISE
                 || k == MUX_TAU_FALL || k == MUX_SLEW_RISE || k == MUX_SLEW_FALL)
                && !(scalar[k] > 0.0))
                $fatal(1, "%s: %s: key %s is %g, it must be positive", who, path, scalar_name(k), scalar[k]);
        for (int k = 0; k < SCALARS; k++)
            if ((k == NOISE_WHITE || k == NOISE_FLICKER || k == MUX_DELAY_RISE) && scalar[k] < 0.0)
                $fatal(1, "%s: %s: key %s is %g, it must not be negative", who, path, scalar_name(k), scalar[k]);
        if (!(scalar[RAIL_HIGH] > scalar[RAIL_LOW]))
            $fatal(1, "%s: %s: key rail_high (%g) must lie above rail_low (%g)", who, path,
                   scalar[RAIL_HIGH], scalar[RAIL_LOW]);
        if (!(scalar[RESET_LEVEL] > scalar[RAIL_LOW] && scalar[RESET_LEVEL] < scalar[RAIL_HIGH]))
            $fatal(1, "%s: %s: key reset_level (%g) must lie between the rails", who, path,
                   scalar[RESET_LEVEL]);
    endtask

endpackage

// ----------------------------------------------------------------------------
// Multiplexer and output buffer
// ----------------------------------------------------------------------------
// MUXOUT follows the closed gate. When the last gate opens, MUXOUT keeps its
// charge, shifted by the gates' own charge as fitted: a cubic in the level
// about 0.6 V (mux_hold, mux_hold_gain, mux_hold_curve, mux_hold_cube). OUT
// falls toward MUXOUT at once and rises toward it mux_delay_rise later,
// slewing while the error exceeds the slew rate times the time constant and
// settling exponentially below that, each with its own rising and falling
// value. Both parts are solved exactly over a step.
module selkie_mux #(
    parameter string PARAMS  = "selkie_fit.txt",
    parameter real   STEP_NS = 10.0
) (
    input  real        ch0,
    input  real        ch1,
    input  real        ch2,
    input  real        ch3,
    input  logic [3:0] en,
    output real        muxout,
    output real        out
);
    import selkie_fit::*;

    real tau_rise, tau_fall, slew_rise, slew_fall, start_v;
    real hold [4];
    int  rise_steps;
    int  depth;
    real history [];
    int  head;
    bit  started;
    bit  was_closed;

    initial begin
        string path;
        if (!$value$plusargs("selkie_params=%s", path)) path = PARAMS;
        load(path, "selkie_mux");
        tau_rise    = scalar[MUX_TAU_RISE] * 1e9;
        tau_fall    = scalar[MUX_TAU_FALL] * 1e9;
        slew_rise   = scalar[MUX_SLEW_RISE] * 1e-9;
        slew_fall   = scalar[MUX_SLEW_FALL] * 1e-9;
        hold[0]     = scalar[MUX_HOLD];
        hold[1]     = scalar[MUX_HOLD_GAIN];
        hold[2]     = scalar[MUX_HOLD_CURVE];
        hold[3]     = scalar[MUX_HOLD_CUBE];
        start_v     = scalar[V_S0];
        rise_steps  = int'(scalar[MUX_DELAY_RISE] * 1e9 / STEP_NS);

        // delay line, one step longer than the fitted delay
        depth   = rise_steps + 1;
        history = new[depth];
        muxout  = start_v;
        out     = start_v;
        started = 1'b0;
    end

    // OUT moves toward target over dt ns.
    function automatic real settle_out(input real value, input real target, input real dt);
        real error, slew, tau, linear_ns;
        error = target - value;
        slew  = (error > 0.0) ? slew_rise : slew_fall;
        tau   = (error > 0.0) ? tau_rise : tau_fall;
        if ((error < 0.0 ? -error : error) > slew * tau) begin
            linear_ns = ((error < 0.0 ? -error : error) - slew * tau) / slew;
            if (dt <= linear_ns)
                return value + (error > 0.0 ? slew : -slew) * dt;
            return target - (error > 0.0 ? slew : -slew) * tau * $exp(-(dt - linear_ns) / tau);
        end
        return target - error * $exp(-dt / tau);
    endfunction

    // OUT heads down for MUXOUT at once, or up for MUXOUT as it was one
    // rising delay ago, and holds while neither leads it away.
    function automatic real target(input real value);
        real rising;
        rising = history[(head - rise_steps + depth) % depth];
        if (muxout < value) return muxout;
        if (rising > value) return rising;
        return value;
    endfunction

    function automatic real held(input real level);
        real x;
        x = level - HOLD_CENTRE;
        return level + hold[0] + x * (hold[1] + x * (hold[2] + x * hold[3]));
    endfunction

    // Two closed gates short their channels, so MUXOUT takes their mean.
    always #(STEP_NS) begin
        real sum;
        int  closed;
        sum    = 0.0;
        closed = 0;
        if (en[0] === 1'b1) begin sum += ch0; closed++; end
        if (en[1] === 1'b1) begin sum += ch1; closed++; end
        if (en[2] === 1'b1) begin sum += ch2; closed++; end
        if (en[3] === 1'b1) begin sum += ch3; closed++; end
        if (closed > 0)
            muxout = sum / closed;
        else if (was_closed)
            muxout = held(muxout);
        was_closed = closed > 0;

        if (!started) begin
            out = muxout;
            for (int k = 0; k < depth; k++) history[k] = muxout;
            head    = 0;
            started = 1'b1;
        end
        head          = (head + 1) % depth;
        history[head] = muxout;
        out = settle_out(out, target(out), STEP_NS);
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
//
// The OTA's bandwidth and the stack share one loop whose two poles sum to
// 2 pi f_pole, so the stack's pole lies above G/Cf by the factor
// 1/(1 - w_low/(2 pi f_pole)). The stack is solved against Cf divided by
// that factor, and the upper pole is what remains of the sum.
//
// FS closes the reset across Cf. The OTA then holds SUM and OUT together at
// RESET_LEVEL, VREF plus its own offset, and Cf holds no charge. When FS
// falls the switch leaves its channel charge on Cf, and OUT steps by
// RESET_RESIDUAL from the reset level; from there the stack carries it like
// any charge at SUM.
module selkie_channel #(
    parameter string PARAMS  = "selkie_fit.txt",
    parameter real   STEP_NS = 1000.0,
    parameter int    SEED    = 1,
    parameter bit    NOISE   = 1'b1
) (
    input  logic       rst_n,
    input  logic       fs,
    input  real        vin,
    input  logic [4:0] code,
    output real        vout
);
    import selkie_fit::*;

    localparam int  FLICKER = 7;
    localparam real PI      = 3.14159265358979;

    // fitted parameters
    real ut, cin, cf, i_leak, v_s0, rail_high, rail_low, f_pole;
    real noise_white, noise_flicker;
    real reset_level, reset_residual;
    real code_vtune [CODES];
    real table_vg   [STACK_ROWS];
    real table_ln_i [STACK_ROWS];
    int  table_rows;

    // loop at the present code
    real i_fn;
    int  i_fn_code;
    real cf_loop;       // Cf as the stack's pole sees it
    real ctot;
    real upper_decay;

    // state
    real u;             // V_OUT - V_SUM across the feedback
    real s;             // V_SUM - V_S0, nonzero only at a rail
    int  rail;          // 0 in range, +1 high, -1 low
    real vout_raw;
    real vin_last;
    bit  started;
    bit  reset_closed;

    // noise
    longint unsigned state;
    real flicker_level [FLICKER];
    real flicker_decay [FLICKER];
    real flicker_sigma;
    real white_sigma;

    function automatic real stack_current(input real gate);
        int k;
        if (gate <= table_vg[0]) return $exp(table_ln_i[0]);
        for (k = 1; k < table_rows; k++)
            if (gate <= table_vg[k])
                return $exp(table_ln_i[k - 1] + (table_ln_i[k] - table_ln_i[k - 1])
                            * (gate - table_vg[k - 1]) / (table_vg[k] - table_vg[k - 1]));
        return $exp(table_ln_i[table_rows - 1]);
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

    // A code with an X or Z bit has no stack current. Verilator has no such
    // value, so there the code in force at reset release is the one used.
    function automatic bit code_unknown();
        return (^code) === 1'bx;
    endfunction

    // An unknown FS leaves the reset's state unknown, so it stops the run.
    function automatic bit fs_unknown();
        return fs !== 1'b0 && fs !== 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Loop at the present code
    // ------------------------------------------------------------------------
    // Codes whose stack pole would reach a quarter of the pole sum have a
    // complex pair in the transistors and no cutoff in the pass band. There
    // the two poles are held together at half the sum.
    task automatic set_code();
        real sum, conductance, low, ratio;
        i_fn      = stack_current(code_vtune[code]);
        i_fn_code = code;
        sum         = 2.0 * PI * f_pole;
        conductance = (i_fn - i_leak) / (ut * cf);
        ratio       = 4.0 * conductance / sum;
        if (ratio <= 0.0)     low = 0.0;
        else if (ratio < 1.0) low = sum * (1.0 - $sqrt(1.0 - ratio)) / 2.0;
        else                  low = sum / 2.0;
        cf_loop     = cf * (1.0 - low / sum);
        ctot        = cin + cf_loop;
        upper_decay = $exp(-(sum - low) * STEP_NS * 1e-9);
    endtask

    // ------------------------------------------------------------------------
    // Operating point
    // ------------------------------------------------------------------------
    // A code whose forward current does not exceed the leakage has no
    // operating point in range, so the output starts at the high rail with
    // SUM pulled down until the saturated stack carries the leakage.
    task automatic settle();
        set_code();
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
        load(path, "selkie_channel");
        ut            = scalar[UT];
        cin           = scalar[CIN];
        cf            = scalar[CF];
        i_leak        = scalar[I_LEAK];
        v_s0          = scalar[V_S0];
        rail_high     = scalar[RAIL_HIGH];
        rail_low      = scalar[RAIL_LOW];
        f_pole        = scalar[F_POLE];
        noise_white   = scalar[NOISE_WHITE];
        noise_flicker = scalar[NOISE_FLICKER];
        reset_level    = scalar[RESET_LEVEL];
        reset_residual = scalar[RESET_RESIDUAL];
        for (int k = 0; k < CODES; k++) code_vtune[k] = vtune[k];
        table_rows = stack_rows;
        for (int k = 0; k < table_rows; k++) begin
            table_vg[k]   = stack_vg[k];
            table_ln_i[k] = stack_ln_i[k];
        end

        state = 64'd88172645463325252 + 64'(SEED) * 64'd2654435761;
        white_sigma   = $sqrt(noise_white / (2.0 * STEP_NS * 1e-9));
        flicker_sigma = $sqrt(noise_flicker * $ln(10.0));
        for (int k = 0; k < FLICKER; k++) begin
            flicker_decay[k] = $exp(-2.0 * PI * (10.0 ** (k - 1)) * STEP_NS * 1e-9);
            flicker_level[k] = flicker_sigma * gaussian();
        end
        started = 1'b0;
        vout    = v_s0;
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
        v_in = vin + noise;

        // Reset holds OUT at V_S0. The first step after release settles at
        // the code then present, so a testbench sets TUNE before it releases
        // RST_N, and pulses RST_N to settle again.
        if (rst_n !== 1'b1) begin
            started = 1'b0;
            vout    = v_s0;
        end else begin
            if (code_unknown())
                $fatal(1, "selkie_channel: TUNE is %b out of reset at %0t", code, $time);
            if (fs_unknown())
                $fatal(1, "selkie_channel: FS is %b out of reset at %0t", fs, $time);
            if (!started) begin
                settle();
                vin_last     = v_in;
                reset_closed = 1'b0;
                started      = 1'b1;
            end
            step_in  = v_in - vin_last;
            vin_last = v_in;
            if (code != i_fn_code) set_code();

            // Reset closed: OUT at the reset level, the stack shorted, and Cin
            // charged from OUT through the switch. SUM is left at V_S0, which
            // the fitted reset level matches to about 10 uV.
            if (fs === 1'b1) begin
                reset_closed = 1'b1;
                rail         = 0;
                s            = 0.0;
                u            = reset_level - v_s0;
                vout_raw     = reset_level;
                vout         = reset_level;
            end else begin
                // Release. The follower's boost also kicks OUT for some tens
                // of microseconds here; the model leaves the kick out, because
                // it has faded well before 0.5 ms after the step, where the
                // model is compared with the transistors.
                if (reset_closed) begin
                    reset_closed = 1'b0;
                    u            = reset_level + reset_residual - v_s0;
                end

                // Charge through Cin first, then the stack over the step. A
                // large input step would otherwise overflow the exponential
                // solution.
                if (rail == 0) begin
                    u = u - cin * step_in / cf_loop;
                    if (v_s0 + u > rail_high || v_s0 + u < rail_low) begin
                        rail   = (v_s0 + u > rail_high) ? 1 : -1;
                        rail_v = (rail > 0) ? rail_high : rail_low;
                        s      = -cf_loop * (u - (rail_v - v_s0)) / ctot;
                        u      = rail_v - v_s0 - s;
                    end
                end else begin
                    rail_v = (rail > 0) ? rail_high : rail_low;
                    s = s + cin * step_in / ctot;
                    u = rail_v - v_s0 - s;
                end
                if (rail != 0 && ((rail > 0 && s >= 0.0) || (rail < 0 && s <= 0.0))) begin
                    u    = rail_v - v_s0 - ctot * s / cf_loop;
                    s    = 0.0;
                    rail = 0;
                end

                if (rail == 0) begin
                    // SUM held, y = exp(u/U_T)
                    u = ut * $ln(exp_linear($exp(u / ut), (i_leak - i_fn) / cf_loop, i_fn / cf_loop, dt));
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
                vout     = vout_raw + (vout - vout_raw) * upper_decay;
            end
        end
    end

endmodule
