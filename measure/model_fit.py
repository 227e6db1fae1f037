# ----------------------------------------------------------------------------
# model_fit.py   channel model parameters from block runs
# ----------------------------------------------------------------------------
import re

import numpy as np

from .cutoff import nearest_code
from .waveform import MeasurementError

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
STACK_N   = 2
TARGETS_HZ = (12.0, 50.0, 200.0)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------------
def forward_current(gate, above, below, vds, ut, floor=1e-18):
    """I_F/N of the stack against gate voltage, from its currents with the
    drain held vds above and below the source.

    For a stack carrying I_F/N (1 - exp(-V/U_T)) the difference of the two
    is I_F/N 2 sinh(vds/U_T), and the junction leakage, equal in both,
    drops out. Rows below the floor, or not rising, are dropped.
    """
    gate = np.asarray(gate, dtype=float)
    above = np.asarray(above, dtype=float)
    below = np.asarray(below, dtype=float)
    if gate.size < 10 or np.any(np.diff(gate) <= 0) or below.shape != gate.shape:
        raise MeasurementError("stack sweeps must hold at least 10 rising gate voltages each")
    forward = (above - below) / (2 * np.sinh(vds / ut))
    keep = []
    for index in range(gate.size):
        if forward[index] > floor and (not keep or forward[index] > forward[keep[-1]]):
            keep.append(index)
    if len(keep) < 10:
        raise MeasurementError("stack sweep has fewer than 10 usable points")
    return gate[keep], forward[keep]


def interpolate_current(gate_table, current_table, gate):
    """Log-linear interpolation of I_F/N at gate, held at the table's ends."""
    return float(np.exp(np.interp(gate, gate_table, np.log(current_table))))


def shift_source(current, from_v, to_v, ut):
    """Bulk-referenced forward current follows exp(-V_S/U_T)."""
    return current * np.exp(-(to_v - from_v) / ut)


# ----------------------------------------------------------------------------
# Leakage and summing node
# ----------------------------------------------------------------------------
def stack_leakage(forward, drop, ut):
    """Current that holds the stack's DC drop: I_A + I_M/2 of a stack
    carrying I_F/N (1 - exp(-V/U_T))."""
    return forward * (1 - np.exp(-drop / ut))


def stack_drop(forward, leakage, ut):
    """DC drop from OUT to SUM for a leakage below the forward current."""
    if leakage >= forward:
        raise MeasurementError("leakage reaches the stack's forward current, no operating point")
    return -ut * np.log(1 - leakage / forward)


def leakage_offset_hz(i_a, i_m, ut, cf):
    """Fall of every code's f_lc for leakage I_A from the summing node and
    I_M from the stack's middle node."""
    return (i_a + i_m / 2) / (ut * 2 * np.pi * cf)


def offset_from_codes(f_low, f_mid, f_high):
    """Offset c of f = f0 r^k - c through three adjacent codes."""
    denominator = f_low + f_high - 2 * f_mid
    if denominator <= 0:
        raise MeasurementError("the three cutoffs do not grow geometrically")
    return (f_mid ** 2 - f_low * f_high) / denominator


def leakage_code(drops, ut):
    """Code whose drop lies nearest U_T on a log scale, where the drop says
    most about the leakage. Codes with no positive drop are skipped."""
    usable = {code: drop for code, drop in drops.items() if drop > 0}
    if not usable:
        raise MeasurementError("no code in range has a positive drop across the stack")
    return min(usable, key=lambda code: (abs(np.log(usable[code] / ut)), code))


def fit_leakage(vout, vtune, in_range, gate_table, current_table, table_source_v, ut):
    """Summing-node voltage and stack leakage from the channel's operating
    points at every code.

    At the highest code in range the stack's drop is negligible, so SUM sits
    at its output less that drop. The drop is refined with the leakage, which
    settles in three passes because it is a small correction.
    """
    codes = [code for code in sorted(vout) if in_range[code]]
    if len(codes) < 2:
        raise MeasurementError("fewer than two codes have an output DC in range")
    top = codes[-1]

    def forward_at(code, v_sum):
        return shift_source(interpolate_current(gate_table, current_table, vtune[code]),
                            table_source_v, v_sum, ut)

    v_sum = vout[top]
    for _ in range(3):
        drops = {code: vout[code] - v_sum for code in codes}
        code = leakage_code(drops, ut)
        leakage = stack_leakage(forward_at(code, v_sum), drops[code], ut)
        v_sum = vout[top] - stack_drop(forward_at(top, v_sum), max(leakage, 0.0), ut)
    return v_sum, leakage, code


def model_flc(forward, leakage, ut, cf):
    """Small-signal low cutoff of the stack against Cf."""
    return (forward - leakage) / (ut * 2 * np.pi * cf)


# ----------------------------------------------------------------------------
# Band and noise
# ----------------------------------------------------------------------------
def input_capacitance(freq, v_in, v_el, resistance, at_hz=100.0, couplings=None, v_out=None):
    """Capacitance from the channel's input to its summing node, from the
    current through the electrode's series resistor, at a frequency where
    SUM is held.

    The input also drives its own couplings to other nets, which the current
    carries as well: C (1 - V_net/V_in) each, where only OUT moves and moves
    by the gain. couplings maps a net to its capacitance from the input.
    """
    freq = np.asarray(freq, dtype=float)
    current = (1.0 - np.asarray(v_el)) / resistance
    admittance = current / np.asarray(v_in)
    susceptance = np.interp(np.log10(at_hz), np.log10(freq), admittance.imag)
    if susceptance <= 0:
        raise MeasurementError("input admittance is not capacitive")
    capacitance = susceptance / (2 * np.pi * at_hz)
    for net, value in (couplings or {}).items():
        if net.upper() == "OUT":
            if v_out is None:
                raise MeasurementError("a coupling to OUT needs the output's response")
            ratio = np.asarray(v_out) / np.asarray(v_in)
            moved = np.interp(np.log10(at_hz), np.log10(freq), ratio.real)
            capacitance -= value * (1.0 - moved)
        else:
            capacitance -= value
    if capacitance <= 0:
        raise MeasurementError("the input's couplings exceed its capacitance")
    return float(capacitance)


# ----------------------------------------------------------------------------
# Input couplings of the netlist
# ----------------------------------------------------------------------------
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with its scale suffix (10f, 2.5meg, 1e-15)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    number, suffix = float(match.group(1)), match.group(2).lower()
    for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(name):
            return number * SUFFIXES[name]
    if suffix:
        raise MeasurementError(f"{text!r} has an unknown scale")
    return number


def subcircuit_lines(text, cell):
    """Lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            if inside or body:
                raise MeasurementError(f"subcircuit {cell} is defined twice")
            inside = True
            body.append(line)
        elif inside:
            body.append(line)
            if keyword == ".ends":
                inside = False
    if not body or inside:
        raise MeasurementError(f"no complete subcircuit {cell} in the netlist")
    return body


def input_couplings(text, cell="channel", port="IN", mim="sky130_fd_pr__cap_mim_m3_1"):
    """Capacitors from the port to every net but the summing node, by net.

    The summing node is the net that shares the most MIM units with the
    port. A schematic keeps its input array in a subcircuit of its own and
    has no such capacitors, so it gives none.
    """
    lines = subcircuit_lines(text, cell)
    ports = lines[0].split()[2:]
    if port not in ports:
        raise MeasurementError(f"subcircuit {cell} has no port {port}")
    units = {}
    capacitors = []
    for line in lines[1:]:
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("x") and mim in fields:
            nodes = fields[1:fields.index(mim)]
            if len(nodes) == 2 and port in nodes and nodes[0] != nodes[1]:
                other = nodes[1] if nodes[0] == port else nodes[0]
                units[other] = units.get(other, 0) + 1
        elif name.startswith("c"):
            if len(fields) < 4:
                raise MeasurementError(f"capacitor line {line.strip()!r} is short")
            capacitors.append((fields[1], fields[2], spice_number(fields[3])))
    touching = [(a, b, value) for a, b, value in capacitors if port in (a, b) and a != b]
    if not touching:
        return {}
    if not units:
        raise MeasurementError(f"{cell} has capacitors on {port} but no MIM unit to find its summing node by")
    summing = max(units, key=units.get)
    couplings = {}
    for a, b, value in touching:
        other = b if a == port else a
        if other != summing:
            couplings[other] = couplings.get(other, 0.0) + value
    return couplings


def midband_gain(v_out, v_in):
    """Peak of |V(out)/V(in)|, the closed-loop Cin/Cf."""
    return float(np.max(np.abs(np.asarray(v_out) / np.asarray(v_in))))


def pole_for_cutoff(fhc_hz, mid_hz=1e3):
    """Single pole whose -3 dB point against the gain at mid_hz is fhc_hz."""
    if fhc_hz <= np.sqrt(2) * mid_hz:
        raise MeasurementError(f"upper cutoff {fhc_hz:.4g} Hz is too close to {mid_hz:g} Hz")
    return float(np.sqrt(fhc_hz ** 2 - 2 * mid_hz ** 2))


def fit_noise(freq, density, low_hz=100.0, high_hz=10e3):
    """White and 1/f parts, S(f) = white + flicker/f in V^2/Hz, fitted on
    relative error over the binding band."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    band = (freq >= low_hz * (1 - 1e-9)) & (freq <= high_hz * (1 + 1e-9))
    if band.sum() < 5:
        raise MeasurementError("noise sweep holds fewer than 5 points in the band")
    matrix = np.column_stack([1 / power[band], 1 / (freq[band] * power[band])])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(band.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasurementError("noise density does not fit white plus 1/f")
    return float(white), float(flicker)


def noise_rms(white, flicker, low_hz=100.0, high_hz=10e3):
    return float(np.sqrt(white * (high_hz - low_hz) + flicker * np.log(high_hz / low_hz)))


# ----------------------------------------------------------------------------
# Codes compared
# ----------------------------------------------------------------------------
def compared_codes(flc_by_code, targets=TARGETS_HZ):
    """Codes whose transistor f_lc lies nearest each target."""
    return [nearest_code(flc_by_code, target) for target in targets]


def worst_error_pct(transistor, model):
    """Largest relative error of the model over the compared codes. A code
    where the model has no cutoff counts as 100 %."""
    if not transistor:
        raise MeasurementError("no code to compare")
    errors = []
    for code, reference in transistor.items():
        value = model[code]
        errors.append(100.0 if value <= 0 else 100 * abs(value - reference) / reference)
    return max(errors)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
SCALARS = ("ut", "cin", "cf", "i_leak", "v_s0", "rail_high", "rail_low", "f_pole",
           "noise_white", "noise_flicker", "mux_tau_rise", "mux_tau_fall", "mux_slew_rise",
           "mux_slew_fall",
           "mux_delay_rise", "mux_hold", "mux_hold_gain", "mux_hold_curve", "mux_hold_cube",
           "reset_level", "reset_residual")


def parameter_lines(scalars, vtune, gate_table, current_table, header=()):
    """Lines of the file that the model reads, after comment lines."""
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    unknown = [name for name in scalars if name not in SCALARS]
    if unknown:
        raise MeasurementError(f"model parameters unknown: {', '.join(unknown)}")
    if sorted(vtune) != list(range(32)):
        raise MeasurementError("VTUNE must be known at all 32 codes")
    lines = [f"# {line}" for line in header]
    lines += [f"{name} {scalars[name]:.12g}" for name in SCALARS]
    lines += [f"vtune_{code:02d} {vtune[code]:.12g}" for code in range(32)]
    for index, (gate, current) in enumerate(zip(gate_table, current_table)):
        lines.append(f"stack_vg_{index} {gate:.12g}")
        lines.append(f"stack_ln_i_{index} {np.log(current):.12g}")
    return lines
