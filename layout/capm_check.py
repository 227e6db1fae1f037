# ----------------------------------------------------------------------------
# capm_check.py   capm.10 query over drawn GDS files
# ----------------------------------------------------------------------------
# SkyWater's capm.10 forbids a capm that straddles nwell, diff, tap, poly, li1
# or met1. A shape straddles when it overlaps a capm without lying wholly
# inside it. Shapes wholly inside are legal and are only counted.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import GdsError as CheckError, flat, read  # noqa: E402

CAPM = (89, 44)
LOWER = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "li":    (67, 20),
    "met1":  (68, 20),
}


def check(path):
    """Counts of straddling and of wholly covered shapes, by layer."""
    layout, cell = read(path)
    capm = flat(layout, cell, CAPM)
    result = {"capm": capm.count(), "straddling": {}, "under": {}}
    for name, layer in LOWER.items():
        shapes = flat(layout, cell, layer)
        touching = shapes.overlapping(capm)
        result["straddling"][name] = touching.not_inside(capm).count()
        result["under"][name] = touching.inside(capm).count()
    return result


def main(paths):
    if not paths:
        sys.exit("usage: capm_check.py FILE.gds [FILE.gds ...]")
    failed = False
    for path in paths:
        try:
            result = check(path)
        except CheckError as error:
            print(f"capm_check: {error}")
            failed = True
            continue
        straddling = sum(result["straddling"].values())
        under = sum(result["under"].values())
        detail = ", ".join(f"{name} {count}" for name, count in result["straddling"].items() if count)
        inside = ", ".join(f"{name} {count}" for name, count in result["under"].items() if count)
        print(f"{path}: {result['capm']} capm, {straddling} straddling shapes"
              + (f" ({detail})" if detail else "")
              + f", {under} shapes wholly under a capm" + (f" ({inside})" if inside else ""))
        failed |= straddling > 0
    print("capm.10: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
