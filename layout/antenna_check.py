# ----------------------------------------------------------------------------
# antenna_check.py   Magic's antenna check on a drawn GDS
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
antennacheck debug
antennacheck
quit -noprompt
"""


class AntennaError(Exception):
    pass


def violations(log):
    """Violation lines of a Magic log. The log must show that the check ran
    to its end."""
    if "antennacheck finished" not in log:
        raise AntennaError("Magic's log does not show the antenna check finishing")
    return [line.strip() for line in log.splitlines() if "Antenna violation detected" in line]


def run(gds, cell, rcfile):
    with tempfile.TemporaryDirectory(prefix="antenna_") as folder:
        script = Path(folder) / "antenna.tcl"
        script.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                cwd=folder, capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser(description="Magic's antenna check on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, by default the file's stem")
    parser.add_argument("--log", help="read this Magic log instead of running Magic")
    arguments = parser.parse_args()
    cell = arguments.cell or Path(arguments.gds).stem
    try:
        if arguments.log:
            log = Path(arguments.log).read_text(errors="replace")
        else:
            if not Path(arguments.gds).is_file():
                raise AntennaError(f"{arguments.gds}: no such file")
            rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
            if not rcfile.is_file():
                raise AntennaError(f"{rcfile}: the kit's magicrc is missing")
            log = run(arguments.gds, cell, rcfile)
        if not re.search(rf'Reading "{re.escape(cell)}"', log) and not arguments.log:
            raise AntennaError(f"Magic did not read cell {cell}")
        found = violations(log)
    except (AntennaError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"antenna_check: {error}")
    for line in found:
        print(line)
    print(f"antenna_violations_{cell} = {len(found)}")
    if found:
        sys.exit(1)


if __name__ == "__main__":
    main()
