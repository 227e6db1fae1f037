# ----------------------------------------------------------------------------
# model_bench.py   model fitted from block runs, against the transistors
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_fit as fit
from . import model_fs
from . import mux_fit
from .codes import OUT_MAX_V, OUT_MIN_V, load_sweep, print_left_out, usable
from .cutoff import band, nearest_code
from .multiplex import fit_tones, gains_and_crosstalk
from .waveform import MeasurementError, check_time_axis, figure, read_columns, read_table, run_folder

ROOT = Path(__file__).resolve().parent.parent
STACK_VDS = 0.005
ELECTRODE_R = 10e3
NOMINAL_CF = 206e-15     # one 10 x 10 um unit, only to pick the band's code
SPAN_HZ = (12.0, 200.0)
SAMPLE_DELAY_S = 4.51e-6

# Levels of the multiplexer transients. The fit reads steps across 0.25 to
# 0.95 V and a second set that starts on the channel's high rail at the
# corner (RAIL) and falls to mid-scale, and the model is judged on levels
# inside that range that the fit never reads. Rising steps end at 0.95 V,
# the top of the range that the buffer is specified for: above it, rising
# steps at slow_cold settle with a tail that the model does not follow.
RAIL = "rail"
MUX_FIT_LEVELS = ((0.45, 0.95, 0.25, 0.70), (RAIL, 0.55, 0.95, 0.40))
MUX_COMPARE_LEVELS = (0.30, 0.90, 0.35, 0.60)

# Tones of the crosstalk run, as in the system bench and at its code. The
# stack's rectification lifts each channel's DC with the high-pass's time
# constant, and what the baseline fit leaves of that drift reads as
# crosstalk, more at a higher cutoff (0.04 % at code 8 and 0.5 % at code 13
# on the tt fit), so the code must be the transistors' own.
TONE_CODE = 8
TONE_AMPLITUDE_V = 1e-3
TONE_A_HZ = 1e3
TONE_B_HZ = 1.5e3
TONE_WINDOW_S = (0.5e-3, 2.5e-3)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; the model bench runs under signoff")
    return value


def run_deck(folder, deck, params):
    """Run a project deck with the corner's header and netlist in front and
    the parameters after its own, since the last .param wins."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / deck).read_text().splitlines()
    control = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    text = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]
    text += lines[1:control]
    text += [f".param {name}={value}" for name, value in params.items()]
    text += lines[control:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"{deck} failed, see {folder / 'run.log'}")
    errors = [line for line in (folder / "run.log").read_text(errors="replace").splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise MeasurementError(f"{deck}: {errors[0].strip()}")


def build_model(folder, top, sources):
    """Verilator build of the model with one testbench."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", top, "-Mdir", str(folder / "obj"), "-o", top,
               str(ROOT / "model/selkie_model.sv")] + [str(ROOT / source) for source in sources]
    with open(folder / "build.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    binary = folder / "obj" / top
    if result.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"model build failed, see {folder / 'build.log'}")
    return binary


def run_model(binary, arguments, log_path):
    result = subprocess.run([str(binary)] + arguments, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"model run failed, see {log_path}")
    return result.stdout


def model_fs_run(binary, parameters, meta, stimulus, wave_path):
    """The model through the transistors' fast-settle stimulus, as (time,
    out)."""
    run_model(binary, [f"+selkie_params={parameters}", f"+code={meta['code']}", f"+stimulus={stimulus}",
                       f"+out={wave_path}"], wave_path.with_suffix(".log"))
    wave = read_table(wave_path, names=["time", "v(out)"], min_rows=1000)
    check_time_axis(wave["time"], meta["tstop"] - 1e-6, str(wave_path))
    return wave["time"], wave["v(out)"]


def model_cutoff(binary, parameters, code, guess_hz, log_path):
    result = subprocess.run([str(binary), f"+selkie_params={parameters}", f"+code={code}",
                             f"+flc_guess={guess_hz:.9g}"], capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    found = re.findall(r"^flc_hz (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise MeasurementError(f"model run at code {code} failed, see {log_path}")
    return float(found[0])


def channel_source(text):
    """How the netlist gives the channel, from the comment ahead of it."""
    match = re.search(r"^\*\s*channel,\s*(.+)$", text, re.MULTILINE)
    return match.group(1).strip() if match else "schematic"


def mux_transient(folder, corner, levels):
    """mux4 and outbuf transient at the given channel levels, as
    (time, out, muxout, meta)."""
    run_deck(folder, "benches/model/mux.sp",
             {**corner, **{f"level{k}": f"{v:.6g}" for k, v in enumerate(levels)}})
    meta = mux_fit.read_meta(folder / "mux.meta")
    time, out, muxout = mux_fit.read_transient(folder / "mux.data", meta["tstop"])
    return time, out, muxout, meta


def replace_scalars(text, values):
    """A fit file's text with the named scalars set to new values."""
    lines = text.splitlines()
    for name, value in values.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1:
            raise MeasurementError(f"the fit file holds {name} {len(found)} times, once expected")
        lines[found[0]] = f"{name} {value:.12g}"
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_vtune(path):
    table = read_table(path, names=["code", "vtune"], min_rows=32)
    if list(table["code"].astype(int)) != list(range(32)):
        raise MeasurementError(f"{path}: codes 0 to 31 expected in order")
    return {code: float(value) for code, value in enumerate(table["vtune"])}


def read_complex(path, names, min_rows=20):
    _, data = read_columns(path, names=["frequency"] + [n for name in names for n in (name, name)],
                           min_rows=min_rows)
    columns = [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(len(names))]
    return data[:, 0], columns


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder = run_folder()
    temp = float(environment("SIGNOFF_TEMP"))
    corner = {"vdd": environment("SIGNOFF_VDD"), "vref": environment("SIGNOFF_VREF")}
    ut = fit.thermal_voltage(temp)

    # tune generator, and the channel at every code
    run_deck(folder / "tune", "benches/model/tune.sp", corner)
    vtune = read_vtune(folder / "tune" / "vtune.data")
    run_deck(folder / "sweep", "benches/model/sweep.sp", corner)
    sweep = load_sweep(folder / "sweep")
    vout = {result.code: result.vout for result in sweep}
    in_range = {result.code: OUT_MIN_V <= result.vout <= OUT_MAX_V for result in sweep}

    # stack at the summing node's voltage
    top = max((code for code in vout if in_range[code]), default=None)
    if top is None:
        raise MeasurementError("no code has an output DC in range")
    source_v = vout[top]
    run_deck(folder / "stack", "benches/model/stack.sp", {"vsum": f"{source_v:.9g}", "vds": STACK_VDS})
    above = read_table(folder / "stack" / "stack_above.data", names=["v-sweep", "stack_current"], min_rows=100)
    below = read_table(folder / "stack" / "stack_below.data", names=["v-sweep", "stack_current"], min_rows=100)
    if not np.array_equal(above["v-sweep"], below["v-sweep"]):
        raise MeasurementError("the two stack sweeps differ in gate voltage")
    gate_table, forward_table = fit.forward_current(above["v-sweep"], above["stack_current"],
                                                    below["stack_current"], STACK_VDS, ut)
    block_leakage = -(above["stack_current"][0] + below["stack_current"][0]) / 2

    # leakage and summing node from the operating points
    v_sum, leakage, leak_code = fit.fit_leakage(vout, vtune, in_range, gate_table, forward_table,
                                                source_v, ut)
    forward_table = fit.shift_source(forward_table, source_v, v_sum, ut)

    def forward(code):
        return fit.interpolate_current(gate_table, forward_table, vtune[code])

    # band, noise and rails at the code the fit puts nearest 10 Hz
    estimate = {code: fit.model_flc(forward(code), leakage, ut, NOMINAL_CF)
                for code in vout if in_range[code] and forward(code) > leakage}
    band_code = nearest_code(estimate, 10.0)
    run_deck(folder / "band", "benches/model/band.sp", {**corner, "code": band_code})
    freq, (v_out, v_in, v_el) = read_complex(folder / "band" / "band.data", ["v(out)", "v(in)", "v(el)"])

    # The input's own couplings carry part of the electrode current, the
    # one to OUT times the gain, so they are taken out of Cin by value.
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text(errors="replace")
    couplings = fit.input_couplings(netlist)
    cin = fit.input_capacitance(freq, v_in, v_el, ELECTRODE_R, couplings=couplings, v_out=v_out)
    gain = fit.midband_gain(v_out, v_in)
    cf = cin / gain
    gain_db, _, fhc_hz = band(freq, v_out.real, v_out.imag)
    _, noise = read_columns(folder / "band" / "noise.data", names=["frequency", "inoise_spectrum"])
    white, flicker = fit.fit_noise(noise[:, 0], noise[:, 1])
    rails = read_table(folder / "band" / "rails.data", names=["rail_high", "rail_low"], min_rows=1)

    # Fast settle at the code nearest 10 Hz. The model is driven with the
    # transistors' own IN, because the electrode's 2 nF and 100 MOhm keep
    # moving IN after the step, by about 1.4 mV per ms at OUT at tt, and the
    # model has no electrode.
    run_deck(folder / "fs", "benches/model/fs.sp", corner)
    fs_meta = model_fs.read_meta(folder / "fs" / "fs.meta")
    fs_time, fs_out, fs_in, fs_gate = model_fs.read_transient(folder / "fs" / "fs.data", fs_meta)
    fs_stimulus = folder / "fs" / "stimulus.data"
    fs_stimulus.write_text("\n".join(model_fs.stimulus_lines(fs_time, fs_in, fs_gate, fs_meta["vdd"])) + "\n")
    reset_level = model_fs.reset_level(fs_time, fs_out, fs_meta)

    # multiplexer and buffer
    rail = float(rails["rail_high"][0])
    mux_runs = [mux_transient(folder / f"mux_fit{index}", corner,
                              [rail if level == RAIL else level for level in levels])
                for index, levels in enumerate(MUX_FIT_LEVELS)]
    mux = mux_fit.fit_transients(mux_runs)
    mux_compare = mux_transient(folder / "mux_compare", corner, MUX_COMPARE_LEVELS)

    # reset_residual is fitted once the file exists, by running the model
    scalars = {"ut": ut, "cin": cin, "cf": cf, "i_leak": leakage, "v_s0": v_sum,
               "rail_high": rails["rail_high"][0], "rail_low": rails["rail_low"][0],
               "f_pole": fit.pole_for_cutoff(fhc_hz), "noise_white": white, "noise_flicker": flicker,
               **mux, "reset_level": reset_level, "reset_residual": 0.0}
    header = [f"selkie_fit.txt  real-number model fit at corner {environment('SIGNOFF_CORNER')}",
              f"written by measure/model_bench.py, the command of bench model;"
              f" process {environment('SIGNOFF_PROCESS')}, vdd {corner['vdd']} V, {temp:g} C;"
              f" channel {channel_source(netlist)}"]
    parameters = folder / "selkie_fit.txt"
    parameters.write_text("\n".join(fit.parameter_lines(scalars, vtune, gate_table, forward_table,
                                                         header)) + "\n")

    # residual step at release, fitted by running the model
    fs_binary = build_model(folder / "fs_model", "fs_tb", ["benches/model/fs_tb.sv"])

    def fs_pass(residual):
        parameters.write_text(replace_scalars(parameters.read_text(), {"reset_residual": residual}))
        return model_fs_run(fs_binary, parameters, fs_meta, fs_stimulus, folder / "fs_model" / "pass.data")

    residual = model_fs.fit_residual(fs_time, fs_out, fs_meta, reset_level, fs_pass)
    parameters.write_text(replace_scalars(parameters.read_text(), {"reset_residual": residual}))

    # model's fast settle as fitted, then with the residual left out and doubled
    def fs_error(fit_path, name):
        model_time, model_out = model_fs_run(fs_binary, fit_path, fs_meta, fs_stimulus,
                                             folder / "fs_model" / f"{name}.data")
        return model_fs.error_mv(fs_time, fs_out, model_time, model_out, fs_meta)

    fs_error_mv = fs_error(parameters, "fitted")
    fs_perturbed = {}
    for label, factor in (("left out", 0.0), ("doubled", 2.0)):
        variant = folder / "fs_model" / f"selkie_fit_residual_x{factor:g}.txt"
        variant.write_text(replace_scalars(parameters.read_text(), {"reset_residual": factor * residual}))
        fs_perturbed[label] = fs_error(variant, f"residual_x{factor:g}")

    # model's multiplexer on the fitted transients and on the levels that the
    # fit never read, then with each fitted parameter alone doubled and halved
    mux_binary = build_model(folder / "mux_model", "mux_tb", ["benches/model/mux_tb.sv"])

    def mux_error(fit_path, name):
        worst = 0.0
        for index, (time, out, _, meta) in enumerate(mux_runs + [mux_compare]):
            wave_path = folder / "mux_model" / f"{name}_{index}.data"
            run_model(mux_binary, [f"+selkie_params={fit_path}", f"+tclk={meta['tclk'] * 1e9:.9g}",
                                   f"+tfirst={meta['tfirst'] * 1e9:.9g}", f"+tstop={meta['tstop'] * 1e9:.9g}",
                                   *(f"+level{k}={level:.9g}" for k, level in enumerate(mux_fit.levels(meta))),
                                   f"+out={wave_path}"], wave_path.with_suffix(".log"))
            wave = read_table(wave_path, names=["time", "out", "muxout"], min_rows=1000)
            check_time_axis(wave["time"], meta["tstop"] - 5e-9, str(wave_path))
            worst = max(worst, mux_fit.window_error_mv(time, out, wave["time"], wave["out"],
                                                       mux_fit.compare_windows(meta)))
        return worst

    mux_error_mv = mux_error(parameters, "fitted")
    perturbed = {}
    for name, factor, changed in mux_fit.perturbations({key: mux[key] for key in mux_fit.FITTED}):
        label = f"{name}_x{factor:g}"
        variant = folder / "mux_model" / f"selkie_fit_{label}.txt"
        variant.write_text(replace_scalars(parameters.read_text(), changed))
        perturbed[label] = mux_error(variant, label)

    # model's crosstalk, sampled as the system bench samples
    crosstalk_binary = build_model(folder / "crosstalk", "crosstalk_tb",
                                   ["rtl/selkie_seq.sv", "benches/model/crosstalk_tb.sv"])
    crosstalk_path = folder / "crosstalk.data"
    run_model(crosstalk_binary, [f"+selkie_params={parameters}", f"+code={TONE_CODE}",
                                 f"+out={crosstalk_path}"], folder / "crosstalk.log")
    wave = read_table(crosstalk_path, names=["time", "v(out)", "v(sync)"], min_rows=1000)
    check_time_axis(wave["time"], TONE_WINDOW_S[1] - 100e-9, str(crosstalk_path))
    coefficients = fit_tones(wave["time"], wave["v(out)"], wave["v(sync)"], 0.5, TONE_A_HZ, TONE_B_HZ,
                             *TONE_WINDOW_S)
    _, crosstalk = gains_and_crosstalk(coefficients, TONE_AMPLITUDE_V)

    # transistors at every usable code in the span, and the model there
    print_left_out(sweep)
    transistor = usable(sweep)
    codes = fit.compared_codes(transistor)
    span = sorted(code for code, value in transistor.items() if SPAN_HZ[0] <= value <= SPAN_HZ[1])
    binary = build_model(folder / "model", "flc_tb", ["benches/model/flc_tb.sv"])
    model = {}
    for code in sorted(set(codes) | set(span)):
        predicted = fit.model_flc(forward(code), leakage, ut, cf)
        model[code] = (model_cutoff(binary, parameters, code, predicted, folder / f"model_{code}.log")
                       if predicted > 0 else 0.0)
        error = 100 * (model[code] / transistor[code] - 1)
        print(f"code {code}: transistors {transistor[code]:.4g} Hz, model {model[code]:.4g} Hz"
              f" ({error:+.2f} %), equation {predicted:.4g} Hz")

    coupling_text = ", ".join(f"{net} {value * 1e15:.2f} fF" for net, value in sorted(couplings.items()))
    print(f"fit: SUM {v_sum:.6f} V, leakage {leakage * 1e15:.3f} fA at code {leak_code}"
          f" (stack block alone {block_leakage * 1e15:.3f} fA), Cin {cin * 1e12:.4f} pF"
          f" (input couplings taken out: {coupling_text or 'none'}),"
          f" Cf {cf * 1e15:.2f} fF, gain {gain_db:.3f} dB, fhc {fhc_hz:.0f} Hz,"
          f" rails {rails['rail_low'][0]:.3f} to {rails['rail_high'][0]:.3f} V")
    print(f"mux fit: rising delay {mux['mux_delay_rise'] * 1e9:.1f} ns; rising {mux['mux_tau_rise'] * 1e9:.1f} ns,"
          f" {mux['mux_slew_rise'] * 1e-6:.3f} V/us; falling {mux['mux_tau_fall'] * 1e9:.1f} ns,"
          f" {mux['mux_slew_fall'] * 1e-6:.3f} V/us; held level shifted by {mux['mux_hold'] * 1e3:.2f} mV"
          f" at 0.6 V, {mux['mux_hold_gain'] * 1e3:.2f} mV/V, {mux['mux_hold_curve'] * 1e3:.2f} mV/V2,"
          f" {mux['mux_hold_cube'] * 1e3:.2f} mV/V3 about it")
    for target, code in zip(fit.TARGETS_HZ, codes):
        label = f"{target:.0f}hz"
        figure(f"code_{label}", code)
        figure(f"flc_{label}_transistor_hz", transistor[code])
        figure(f"flc_{label}_model_hz", model[code])
    figure("leakage_fa", leakage * 1e15)
    figure("leakage_offset_hz", fit.leakage_offset_hz(leakage, 0.0, ut, cf))
    figure("cf_ff", cf * 1e15)
    figure("noise_fit_uvrms", fit.noise_rms(white, flicker) * 1e6)
    figure("flc_error_pct", fit.worst_error_pct({code: transistor[code] for code in codes}, model))
    if not span:
        raise MeasurementError(f"no usable code lies between {SPAN_HZ[0]:g} and {SPAN_HZ[1]:g} Hz")
    figure("flc_span_codes", len(span))
    figure("flc_worst_error_pct", fit.worst_error_pct({code: transistor[code] for code in span}, model))
    figure("mux_tau_rise_ns", mux["mux_tau_rise"] * 1e9)
    figure("mux_tau_fall_ns", mux["mux_tau_fall"] * 1e9)
    figure("mux_slew_rise_v_per_us", mux["mux_slew_rise"] * 1e-6)
    figure("mux_slew_fall_v_per_us", mux["mux_slew_fall"] * 1e-6)
    print("mux window error with one parameter off: "
          + ", ".join(f"{label} {value:.2f} mV" for label, value in perturbed.items()))
    figure("mux_error_mv", mux_error_mv)
    figure("mux_perturbed_min_mv", min(perturbed.values()))
    figure("mux_sample_residual_uv", mux_fit.residual_at(mux_compare[0], mux_compare[1], mux_compare[3],
                                                          SAMPLE_DELAY_S) * 1e6)
    print(f"fs fit: code {fs_meta['code']}, reset level {reset_level:.6f} V, residual {residual * 1e3:.3f} mV;"
          " error with the residual "
          + ", ".join(f"{label} {value:.2f} mV" for label, value in fs_perturbed.items()))
    figure("fs_reset_level_v", reset_level)
    figure("fs_residual_mv", residual * 1e3)
    figure("fs_error_mv", fs_error_mv)
    figure("fs_perturbed_min_mv", min(fs_perturbed.values()))
    figure("crosstalk_pct", 100 * crosstalk.max())

if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
