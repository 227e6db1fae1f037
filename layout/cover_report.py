# ----------------------------------------------------------------------------
# cover_report.py   metal cover over the pseudo-resistor's diffusion
# ----------------------------------------------------------------------------
# The stack is every diffusion shape of the cells named pseudores. Its
# surroundings are that diffusion grown by 5 um. Any metal from met1 to met5
# counts as cover; the plate figure counts met3 and met4 alone.
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import GdsError as ReportError, flat, read  # noqa: E402

DIFF   = (65, 20)
METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
PLATE  = ("met3", "met4")
MARGIN = 5.0


def stack_diffusion(layout, top, name):
    """Diffusion of every placement of the cells called name, in top's frame."""
    index = layout.find_layer(*DIFF)
    found = db.Region()
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.cell().name == name:
            found.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return found.merged()


def cover(path, cell_name="pseudores", margin=MARGIN):
    layout, top = read(path)
    diffusion = stack_diffusion(layout, top, cell_name)
    if diffusion.is_empty():
        raise ReportError(f"{path}: no diffusion in a cell named {cell_name}")
    around = diffusion.sized(round(margin / layout.dbu))
    metal = db.Region()
    plate = db.Region()
    for name, layer in METALS.items():
        shapes = flat(layout, top, layer)
        metal += shapes
        if name in PLATE:
            plate += shapes

    def share(area, over):
        return 100.0 * (area & over.merged()).area() / area.area()

    return {
        "stack_diffusion_cover_pct": share(diffusion, metal),
        "stack_cover_pct": share(around, metal),
        "stack_plate_pct": share(around, plate),
        "stack_bare_um2": (around - metal.merged()).area() * layout.dbu ** 2,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Metal cover over the pseudo-resistor.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="pseudores")
    parser.add_argument("--min", type=float, help="fail when stack_cover_pct is below this")
    args = parser.parse_args(argv)
    try:
        result = cover(args.gds, args.cell)
    except ReportError as error:
        print(f"cover_report: {error}")
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    if args.min is not None and result["stack_cover_pct"] < args.min:
        print(f"cover_report: FAIL, under {args.min:g} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
