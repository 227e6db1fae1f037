# ----------------------------------------------------------------------------
# capacitors.py   common-centroid MIM array of one channel
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import via as via_stack  # noqa: E402
from layers import CAPM, LABEL, MET2, MET3, MET4, VIA3  # noqa: E402

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
# The outer dummies are a strip of narrow units. An edge unit of the core
# sees the strip across the same gap, with the same capm, met3 and met4 edges
# and straps, as a full dummy would show it, so Cin and Cf keep one
# neighbourhood.
UNIT         = 10.0   # capm side
STRIP        = 1.2    # capm width of the outer dummy strip
SITES        = 13     # 11 x 11 core and the strip around it
GAP          = 2.0
GAP_CENTRE   = 3.6    # the two row gaps beside Cf, the lower one for the OUT wire
PLATE_EDGE   = 0.3    # met3 beyond capm on the IN and VSS plates
CF_EDGE      = 0.2    # met3 beyond capm on Cf
CF_MOAT      = 1.2
OUT_MOAT     = 1.2
STRAP_INSET  = 0.3
VIA          = 0.2
VIA_PITCH    = 0.6
VIA_MARGIN   = 0.5    # via3 inside the capm edge
LINK         = 1.0
OUT_WIDTH    = 0.6
SUM_WIDTH    = 1.0
PORT_LENGTH  = 1.0
TIE_SPACE    = 0.3    # tie via3 to capm
OUT_DROP     = (0.8, 0.6)  # via2 under the OUT wire, two cuts
OUT_RUN      = 0.5    # OUT's met2 under the left strip
IN_DROP      = (0.6, 0.8)  # via2 under the IN plate, two cuts
IN_RUN       = 0.5    # IN's met2 under the top strip
IN_LOW       = 1.4    # drop below the top core row's capm edge

CENTRE       = SITES // 2
SUM_COLUMNS  = (4, 8)  # vertical SUM links
EXIT_COLUMNS = range(4, 8)  # SUM may leave below the gap right of these
IN_COLUMN    = CENTRE  # IN leaves above the gap right of this

# Magic wants unrelated met3 at least 1.34 um from any capm.
assert CF_EDGE + CF_MOAT >= 1.34
assert GAP - PLATE_EDGE >= 1.34
assert (GAP_CENTRE - OUT_WIDTH) / 2 >= 1.34


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def size(index):
    return STRIP if index in (0, SITES - 1) else UNIT


def role(row, col):
    if row in (0, SITES - 1) or col in (0, SITES - 1):
        return "dummy"
    if (row, col) == (CENTRE, CENTRE):
        return "cf"
    inner_row = min(row - 1, SITES - 2 - row)
    inner_col = min(col - 1, SITES - 2 - col)
    if (inner_row == 0 and inner_col <= 2) or (inner_col == 0 and inner_row <= 2):
        return "dummy"
    return "cin"


def row_gaps():
    return [GAP_CENTRE if k in (CENTRE - 1, CENTRE) else GAP for k in range(SITES - 1)]


def origins(gaps):
    edges = [PLATE_EDGE]
    for index, gap in enumerate(gaps):
        edges.append(edges[-1] + size(index) + gap)
    return edges


def vias_along(length):
    count = int((length - 2 * VIA_MARGIN - VIA) / VIA_PITCH + 1e-6) + 1
    offset = (length - (count - 1) * VIA_PITCH - VIA) / 2
    return [offset + index * VIA_PITCH for index in range(count)]


def dummy_columns():
    """met3 x extents of the dummies in the lowest row of the core."""
    xs = origins([GAP] * (SITES - 1))
    return [(xs[col] - PLATE_EDGE, xs[col] + size(col) + PLATE_EDGE)
            for col in range(1, SITES - 1) if role(1, col) == "dummy"]


def exit_gaps():
    """x of the column gaps that SUM can leave the array by."""
    xs = origins([GAP] * (SITES - 1))
    return {col: xs[col] + UNIT + GAP / 2 for col in EXIT_COLUMNS}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def draw(layout, exit_column=EXIT_COLUMNS[-1]):
    dbu = layout.dbu
    cell = layout.create_cell("cap_array")

    def ibox(x1, y1, x2, y2):
        return db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))

    def region(*boxes):
        result = db.Region()
        for box in boxes:
            result.insert(ibox(*box))
        return result

    gx = [GAP] * (SITES - 1)
    gy = row_gaps()
    xs = origins(gx)
    ys = origins(gy)
    width = xs[-1] + size(SITES - 1) + PLATE_EDGE
    height = ys[-1] + size(SITES - 1) + PLATE_EDGE

    def capm(row, col):
        return (xs[col], ys[row], xs[col] + size(col), ys[row] + size(row))

    def tile(row, col):
        left = gx[col - 1] / 2 if col > 0 else GAP / 2
        right = gx[col] / 2 if col < SITES - 1 else GAP / 2
        below = gy[row - 1] / 2 if row > 0 else GAP / 2
        above = gy[row] / 2 if row < SITES - 1 else GAP / 2
        x1, y1, x2, y2 = capm(row, col)
        return (x1 - left, y1 - below, x2 + right, y2 + above)

    roles = {(r, c): role(r, c) for r in range(SITES) for c in range(SITES)}
    sites = sorted(roles)

    # units
    capm_region = db.Region()
    via_region = db.Region()
    met4_region = db.Region()
    for row, col in sites:
        x1, y1, x2, y2 = capm(row, col)
        capm_region.insert(ibox(x1, y1, x2, y2))
        met4_region.insert(ibox(x1 + STRAP_INSET, y1 + STRAP_INSET,
                                x2 - STRAP_INSET, y2 - STRAP_INSET))
        for vx in vias_along(x2 - x1):
            for vy in vias_along(y2 - y1):
                via_region.insert(ibox(x1 + vx, y1 + vy, x1 + vx + VIA, y1 + vy + VIA))

    # bottom plates
    shrink = round((GAP / 2 - PLATE_EDGE) / dbu)
    in_m3 = region(*[tile(*s) for s in sites if roles[s] == "cin"]).merged().sized(-shrink)
    vss_m3 = region(*[tile(*s) for s in sites if roles[s] == "dummy"]).merged().sized(-shrink)

    # Cf's plate reaches the OUT wire through a neck at one corner, which
    # keeps met3 out from under the edge of its strap.
    cf = capm(CENTRE, CENTRE)
    out_y = ys[CENTRE] - gy[CENTRE - 1] / 2
    out_wire = region((0.0, out_y - OUT_WIDTH / 2, cf[0], out_y + OUT_WIDTH / 2))
    cf_plate = region((cf[0] - CF_EDGE, cf[1] - CF_EDGE, cf[2] + CF_EDGE, cf[3] + CF_EDGE),
                      (cf[0] - CF_EDGE, out_y - OUT_WIDTH / 2, cf[0] - CF_EDGE + OUT_WIDTH, cf[1]))
    out_m3 = (cf_plate + out_wire).merged()

    out_moat = out_wire.sized(round(OUT_MOAT / dbu))
    in_m3 = (in_m3 - cf_plate.sized(round(CF_MOAT / dbu)) - out_moat).merged()
    vss_m3 = vss_m3 - out_moat

    # top plate links
    def centre(row, col):
        x1, y1, x2, y2 = capm(row, col)
        return (x1 + x2) / 2, (y1 + y2) / 2

    def link(first, second):
        (xa, ya), (xb, yb) = centre(*first), centre(*second)
        half = LINK / 2
        # along the strip the link keeps to the strip's own met4
        along_row = first[0] == second[0] and size(first[0]) == STRIP
        along_column = first[1] == second[1] and size(first[1]) == STRIP
        if along_row or along_column:
            half = STRIP / 2 - STRAP_INSET
        if ya == yb:
            return (xa, ya - half, xb, ya + half)
        return (xa - half, ya, xa + half, yb)

    sum_links = []
    vss_links = []
    for row, col in sites:
        for other in ((row, col + 1), (row + 1, col)):
            if other not in roles:
                continue
            pair = (roles[(row, col)], roles[other])
            vertical = other[0] != row
            if pair == ("dummy", "dummy"):
                crosses_out = vertical and col == 0 and row == CENTRE - 1
                crosses_sum = not vertical and row == 0 and col == exit_column
                if not (crosses_out or crosses_sum):
                    vss_links.append(((row, col), other))
            elif "dummy" not in pair:
                if not vertical:
                    sum_links.append(((row, col), other))
                # no SUM strap crosses the OUT gap
                elif col in SUM_COLUMNS and not (row == CENTRE - 1 and col < CENTRE):
                    sum_links.append(((row, col), other))

    for pair in sum_links + vss_links:
        met4_region.insert(ibox(*link(*pair)))

    # SUM leaves downwards from the row link, between two strip pieces
    sum_x = xs[exit_column] + UNIT + GAP / 2
    sum_wire = (sum_x - SUM_WIDTH / 2, 0.0, sum_x + SUM_WIDTH / 2, centre(1, exit_column)[1])
    met4_region.insert(ibox(*sum_wire))

    # VSS plate ties
    # A tie via goes wherever a VSS link passes over VSS met3, at the gap's
    # middle or next to either plate, because the IN and OUT moats cut the
    # ring's met3 on the left.
    enclosure = round(0.1 / dbu)
    for first, second in vss_links:
        x1, y1, x2, y2 = link(first, second)
        a = capm(*first)
        b = capm(*second)
        if first[0] == second[0]:
            spans = [(a[2] + b[0]) / 2 - VIA / 2, a[2] + TIE_SPACE, b[0] - TIE_SPACE - VIA]
            candidates = [(s, (y1 + y2 - VIA) / 2) for s in spans]
        else:
            spans = [(a[3] + b[1]) / 2 - VIA / 2, a[3] + TIE_SPACE, b[1] - TIE_SPACE - VIA]
            candidates = [((x1 + x2 - VIA) / 2, s) for s in spans]
        for vx, vy in candidates:
            via = region((vx, vy, vx + VIA, vy + VIA))
            if (via.sized(enclosure) - vss_m3).is_empty():
                via_region += via
                break
        else:
            raise RuntimeError(f"no tie via for {first} {second}")

    # shapes
    for layer, shapes in ((CAPM, capm_region), (VIA3, via_region), (MET4, met4_region.merged()),
                          (MET3, (in_m3 + vss_m3 + out_m3))):
        cell.shapes(layout.layer(*layer)).insert(shapes)

    # OUT drops to met2 in its gap and runs down under the left strip
    out_x = xs[0] + STRIP / 2
    half = OUT_DROP[0] / 2, OUT_DROP[1] / 2
    via_stack(cell, MET2, MET3, out_x - half[0], out_y - half[1], out_x + half[0], out_y + half[1])
    cell.shapes(layout.layer(*MET2)).insert(db.DBox(out_x - OUT_RUN / 2, 0.0, out_x + OUT_RUN / 2, out_y))

    # IN drops to met2 in a column gap of the top core row, where its plate
    # spans the gap, and runs up under the top strip
    in_x = xs[IN_COLUMN] + UNIT + GAP / 2
    in_y = ys[SITES - 2] + UNIT - IN_LOW
    half = IN_DROP[0] / 2, IN_DROP[1] / 2
    via_stack(cell, MET2, MET3, in_x - half[0], in_y - half[1], in_x + half[0], in_y + half[1])
    cell.shapes(layout.layer(*MET2)).insert(db.DBox(in_x - IN_RUN / 2, in_y, in_x + IN_RUN / 2, height))

    # ports
    strip_top = ys[0] + STRIP + PLATE_EDGE
    ports = {
        "OUT": (MET2, db.DBox(out_x - OUT_RUN / 2, 0.0, out_x + OUT_RUN / 2, PORT_LENGTH)),
        "IN":  (MET2, db.DBox(in_x - IN_RUN / 2, height - PORT_LENGTH, in_x + IN_RUN / 2, height)),
        "SUM": (MET4, db.DBox(sum_wire[0], 0.0, sum_wire[2], PORT_LENGTH)),
        "VSS": (MET3, db.DBox(0.0, 0.0, width, strip_top)),
    }
    assert cell.dbbox() == db.DBox(0.0, 0.0, width, height)
    return cell, ports


def label(layout, cell, ports):
    for name, (layer, box) in ports.items():
        text = db.DText(name, db.DTrans(box.center().to_v()))
        cell.shapes(layout.layer(*LABEL[layer])).insert(text)


# ----------------------------------------------------------------------------
# Standalone GDS
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: capacitors.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    label(layout, cell, ports)
    layout.write(sys.argv[1])
    for name, (layer, box) in ports.items():
        print(f"{name:4s} {layer[0]}/{layer[1]}  {box}")
