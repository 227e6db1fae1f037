# ----------------------------------------------------------------------------
# reset_leakage.py   open reset's leakage and the tune step it leaves
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from .codes import load_sweep, print_left_out, usable
from .cutoff import tune_figures
from .model_bench import ROOT, environment, run_deck
from .waveform import MeasurementError, figure, run_folder

# the OTA's offset at 3 sigma
OFFSET_V = 1.5e-3
LEAKAGE_FIGURES = ("out_low_fa", "out_mid_fa", "out_high_fa", "offset_above_fa", "offset_below_fa")
SWITCH_FINGERS = 2
FLAT_NODE = "xota_second"


def offset_netlist(source, target):
    """Copy of the netlist in which the reset's p-well is moved off VREF by
    the parameter well_offset. The switch is the only device in the channel
    with its body on VREF, so SUM then sits well_offset below the well, as
    an OTA offset of the opposite sign would put it."""
    lines = Path(source).read_text().splitlines()
    out = []
    inside = False
    moved = 0
    for line in lines:
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", "channel"]:
            inside = True
        elif inside and lower[:1] == [".ends"]:
            out.append("Vreset_well reset_well VREF {well_offset}")
            inside = False
        elif inside and len(words) > 5 and words[0][0] in "xXmM" \
                and lower[5].startswith("sky130_fd_pr__nfet_01v8") and words[4] == "VREF":
            words[4] = "reset_well"
            line = " ".join(words)
            moved += 1
        out.append(line)
    if moved != SWITCH_FINGERS:
        raise MeasurementError(f"found {moved} devices with their body on the channel's VREF, "
                               f"expected the reset's {SWITCH_FINGERS} fingers")
    Path(target).write_text("\n".join(out) + "\n")


def corner():
    return {"vdd": environment("SIGNOFF_VDD"), "vref": environment("SIGNOFF_VREF")}


def leakage(folder):
    run_deck(folder, "benches/fs_leakage.sp", corner())
    text = (folder / "run.log").read_text(errors="replace")
    for name in LEAKAGE_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"fs_leakage.sp printed {name} {len(found)} times, expected once")
        figure(name, float(found[0]))


def tune_step(folder, offset, deck):
    run_deck(folder, deck, {**corner(), "well_offset": f"{offset:.6g}"})
    results = load_sweep(folder)
    print_left_out(results)
    return tune_figures(usable(results))[2]


def main():
    folder = run_folder()
    leakage(folder / "leakage")

    netlist = folder / "offset_netlist.spice"
    offset_netlist(environment("SIGNOFF_NETLIST"), netlist)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)

    # signoff names a flat channel's inner nodes for a deck it runs itself,
    # as in xch.xota_tail; this command runs the deck, so it does the same.
    deck = ROOT / "benches/ac.sp"
    if FLAT_NODE in netlist.read_text():
        deck = folder / "ac.sp"
        deck.write_text((ROOT / "benches/ac.sp").read_text().replace("xch.xota.", "xch.xota_"))
    for name, offset in (("above", OFFSET_V), ("below", -OFFSET_V)):
        figure(f"step_ratio_sum_{name}", tune_step(folder / name, -offset, deck))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"reset_leakage: {error}")
