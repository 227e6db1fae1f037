# ----------------------------------------------------------------------------
# test_op_check.py   operating point check on true and false points
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIMIT_V = 1e-3

# SKY130 at tt, as signoff's header loads it
KIT = "sky130A/libs.tech/combined"
HEADER = """.param MC_MM_SWITCH=0 MC_PR_SWITCH=0
.param corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.option seed=1 gmin=1e-15
.temp 27
"""


def run(case, folder):
    """ngspice on a case deck with the tt header, from a folder that sees the
    project's cells, benches and tests and its .spiceinit."""
    for name in ("cells", "benches", "tests"):
        (folder / name).symlink_to(ROOT / name)
    shutil.copy(ROOT / ".spiceinit", folder / ".spiceinit")
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    deck = folder / "run.sp"
    deck.write_text(f"* {case}\n" + HEADER.format(kit=kit) + (ROOT / "tests/cases" / case).read_text())
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)


def verdict(result):
    lines = re.findall(r"^operating point check: .*$", result.stdout, re.M)
    assert len(lines) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    return lines[0]


def test_true_point_passes(tmp_path):
    result = run("op_check_wells.sp", tmp_path)
    line = verdict(result)
    assert result.returncode == 0, line
    largest = float(re.search(r"largest movement (\S+) V", line)[1])
    assert 0 <= largest < LIMIT_V / 100


def test_planted_false_point_fails(tmp_path):
    result = run("op_check_planted.sp", tmp_path)
    line = verdict(result)
    assert result.returncode == 1, line
    moved = re.fullmatch(r"operating point check: (\S+) moved (\S+) V in 10 us from .*", line)
    assert moved, line
    assert moved[1] == "out"
    assert float(moved[2]) > LIMIT_V

    # ngspice converged without its transient fallback, on OUT above VDD
    assert "Transient op" not in result.stdout + result.stderr
    initial = re.search(r"^out\s+(\S+)$", result.stdout, re.M)
    assert initial and float(initial[1]) > 1.8


def test_missing_node_fails(tmp_path):
    result = run("op_check_missing.sp", tmp_path)
    line = verdict(result)
    assert result.returncode == 1
    assert line == "operating point check: no node xch.xota_second at the deck's operating point"


def inlined(path, files):
    """A deck with every project file that it includes read in, each added to files."""
    lines = []
    for line in path.read_text().split("\n"):
        included = re.match(r"\.include\s+(\S+)", line)
        if included and (ROOT / included[1]).is_file() and included[1] not in files:
            files.append(included[1])
            lines.append(inlined(ROOT / included[1], files))
        else:
            lines.append(line)
    return "\n".join(lines)


def channels_of(deck, files=None):
    text = inlined(ROOT / deck, [] if files is None else files)
    return text, re.findall(r"(?im)^x\S*\s.*\schannel\s*$", text)


DECKS = sorted(path.relative_to(ROOT).as_posix() for path in (ROOT / "benches").rglob("*.sp"))
CHANNEL_DECKS = [deck for deck in DECKS if channels_of(deck)[1]]


def test_channel_decks_are_found():
    assert {"benches/ac.sp", "benches/system.sp", "benches/fs_step.sp"} <= set(CHANNEL_DECKS)


@pytest.mark.parametrize("deck", CHANNEL_DECKS)
def test_every_channel_deck_holds_its_wells_and_the_check(deck):
    files = []
    text, channels = channels_of(deck, files)
    wells = re.findall(r"(?im)^x\S*\s.*\schannel_wells\s*$", text)
    assert len(wells) == len(channels)
    assert "benches/op_check.spice" in files
