# ----------------------------------------------------------------------------
# outbuf.py   layout of the output lead's two-stage buffer
# ----------------------------------------------------------------------------
import itertools
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (hline, main, mim, mos, rect, res_high_po, tap, via, vline)  # noqa: E402
from layers import LI, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The compensation capacitor fills the left of the cell with nothing under
# it. Right of it, from the VSS strap up: the nfet row, its buses, the input
# pair, and the 4/4 pfet array under the VDD strap. The nulling resistor and
# VBP rise on the array's left, OUT and the inputs in a lane on its right.

# compensation capacitor
CC_SIDE      = 48.0
CAPM_INSET   = 1.5
ISLAND_GAP   = 1.6            # capm to the top plate's met3 island
TAB_GAP      = 2.8            # capm to the bottom plate's via2
TAB_SIDE     = 1.2            # 3 x 3 via2 cuts
TAB_WIDTH    = 1.0
TAB_DEPTH    = 3.0            # tab at least this far below the capm's top
ISLAND_RISE  = 2.3            # island above the tab, past the deck's 1.2 um
RESISTOR_GAP = 4.4            # capm to the resistor's strip
ARRAY_GAP    = 4.0            # resistor's strip to the pfet array

# straps
STRAP        = 1.3
CELL_HEIGHT  = 44.0           # least height, set by the devices
EDGE         = 1.0            # internal nets to the cell's boundary

# nfet row: units of 8/1, left to right
NFET_ROLES   = "DDDDMNDDDD"   # D driver, M diode XM3, N mirror XM4
NFET_Y       = 2.75
NFET_PITCH   = 2.38
PTAP_Y       = 1.75
SD           = 0.29           # the schematic's 0.29 um source and drain

# buses over the nfet row (centre y)
OUT_Y        = 12.4
FIRST_Y      = 13.4
MID_Y        = 14.4
TRACK        = 0.5
BUS          = 0.6            # OUT buses
RISER        = 0.6            # gate risers in met1
VIA_PAD      = 0.8            # 2 x 2 cuts

# input pair: ABBA in units of two fingers, a dummy at each end
PAIR_Y       = 16.0
PAIR_W       = 5.0
PAIR_L       = 0.5
PAIR_SD      = 0.4
PAIR_PAD     = 0.7            # two rows of contacts on every gate
PAIR_UNITS   = "ABBA"         # A is XM1 on INN, B is XM2 on INP
TAP_WIDTH    = 0.5
TAP_GAP      = 0.4
PAIR_WELL    = 1.2            # n-well beyond the diffusion, above and below
STEP_OUT     = 1.0            # pair's first and mid drops beyond its well

# pfet array: 4/4 units, the tail at the middle of every row
ARRAY_ROLES  = "LLTLL"
ARRAY_ROWS   = 3
ARRAY_Y      = 25.6
ROW_PITCH    = 5.4
UNIT_GAP     = 0.6
WIDEN        = 0.8            # drain lines below the array
LOAD_Y       = 24.0           # OUT bus under the array
TAIL_Y       = 23.0           # tail drop under the array
VBP_SHIFT    = 1.2            # VBP riser left of the array
NTAP_GAP     = 0.6
LOW_TAP      = 1.08           # lowest row to the tap row under its gate pads

# nulling resistor, one straight segment
RZ_LENGTH    = 20.0
RZ_SHIFT     = 0.5            # poly inside the strip
HEAD_VIA     = 1.0            # li to met2 on each head

# lane right of the array (riser x from the array's right edge)
LANE         = {"OUT": 1.1, "INN": 2.6, "INP": 3.8, "VBN": 5.0}
OUT_WIDTH    = 1.0
PIN_LENGTH   = 1.0




def pad(cell, bottom, top, x, y, side=VIA_PAD):
    return via(cell, bottom, top, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def implants(cell, units, kind, lvt=False):
    """One implant (and lvtn) box over a row of units, so that no gap
    between units falls under the implant space."""
    left = min(unit["diff"].left for unit in units)
    right = max(unit["diff"].right for unit in units)
    bottom = min(unit["diff"].bottom for unit in units)
    top = max(unit["diff"].top for unit in units)
    rect(cell, NSDM if kind == "nfet" else PSDM, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    if lvt:
        rect(cell, LVTN, left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)


def bar(cell, pads):
    """li across the gate contacts of one group."""
    return rect(cell, LI, pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)


# ----------------------------------------------------------------------------
# nfet row
# ----------------------------------------------------------------------------

def nfet_row(cell, x):
    units = [mos(cell, x + index * NFET_PITCH, NFET_Y, 8, 1, 1, kind="nfet", lvt=True, sd=SD, gates="top")
             for index in range(len(NFET_ROLES))]
    implants(cell, units, "nfet", lvt=True)
    right = units[-1]["diff"].right
    tap(cell, x, PTAP_Y, right, PTAP_Y + 0.5, "p")

    # sources down to the VSS strap
    for unit in units:
        source = unit["sd"][0]
        rect(cell, MET1, source.left, 0.0, source.right, source.top)

    # gate groups: drivers either side of the mirror
    for _, group in itertools.groupby(zip(NFET_ROLES, units), key=lambda item: item[0] in "MN"):
        bar(cell, [unit["pads"][0] for _, unit in group])

    # gate risers: drivers to first, mirror to mid
    top = units[0]["diff"].top
    for role, unit in zip(NFET_ROLES, units):
        gate = unit["pads"][0]
        x_gate = gate.center().x
        y_bus = MID_Y if role in "MN" else FIRST_Y
        via(cell, LI, MET1, x_gate - RISER / 2, gate.bottom, x_gate + RISER / 2, gate.top)
        rect(cell, MET1, x_gate - RISER / 2, gate.bottom, x_gate + RISER / 2, y_bus + VIA_PAD / 2)
        via(cell, MET1, MET2, x_gate - RISER / 2, y_bus - VIA_PAD / 2, x_gate + RISER / 2, y_bus + VIA_PAD / 2)

    # drains: drivers to OUT on wide risers, XM3 to mid, XM4 to first
    for role, unit in zip(NFET_ROLES, units):
        drain = unit["sd"][1]
        y_bus = {"D": OUT_Y, "M": MID_Y, "N": FIRST_Y}[role]
        width = WIDEN if role == "D" else drain.width()
        rect(cell, MET1, drain.left, top, drain.left + width, y_bus + VIA_PAD / 2)
        via(cell, MET1, MET2, drain.left, y_bus - VIA_PAD / 2, drain.left + width, y_bus + VIA_PAD / 2)

    mirror = [unit for role, unit in zip(NFET_ROLES, units) if role in "MN"]
    return mirror[0]["diff"].left, units[-1]["pads"][0].right


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def pair(cell, x):
    """Pair in its n-well on tail, with x the well's left edge. Returns the
    met1 gate lines, the drop points of first and mid, and the tail track's
    height."""
    sides = ["top" if unit == "A" else "bottom" for unit in PAIR_UNITS for _ in range(2)]
    ends = ["bottom" if side == "top" else "top" for side in (sides[0], sides[-1])]
    fingers = len(sides) + 2
    left_tap = x + 0.2
    left = left_tap + TAP_WIDTH + TAP_GAP
    result = mos(cell, left, PAIR_Y, PAIR_W, PAIR_L, fingers, kind="pfet", lvt=True, sd=PAIR_SD,
                 gates=[ends[0]] + sides + [ends[1]], body=False, pad=PAIR_PAD, rows=2)
    right_tap = result["diff"].right + TAP_GAP
    taps = [tap(cell, position, PAIR_Y, position + TAP_WIDTH, PAIR_Y + PAIR_W, "n")
            for position in (left_tap, right_tap)]
    well = rect(cell, NWELL, x, PAIR_Y - PAIR_WELL, right_tap + TAP_WIDTH + 0.2, PAIR_Y + PAIR_W + PAIR_WELL)

    # column nets: each unit's two fingers share its drain
    nets = ["tail"] * (fingers + 1)
    for index, unit in enumerate(PAIR_UNITS):
        nets[2 + 2 * index] = "mid" if unit == "A" else "first"

    # dummy gates to the outer tail columns, in li
    for gate, column in ((0, 0), (fingers - 1, fingers)):
        contact = result["pads"][gate]
        outer = result["sd"][column].center().x
        rect(cell, LI, min(outer - 0.165, contact.left), contact.bottom,
             max(outer + 0.165, contact.right), contact.top)
        edge = result["diff"].top if contact.bottom > result["diff"].top else result["diff"].bottom
        rect(cell, LI, outer - 0.165, min(edge, contact.bottom), outer + 0.165, max(edge, contact.top))

    # drain and source tracks
    heights = {"first": PAIR_Y + 1.0, "mid": PAIR_Y + 2.5, "tail": PAIR_Y + 4.0}
    columns = {net: [column for column, name in zip(result["sd"], nets) if name == net] for net in heights}
    for net, y in heights.items():
        for column in columns[net]:
            via(cell, MET1, MET2, column.left, y - VIA_PAD / 2, column.right, y + VIA_PAD / 2)
    for plate in taps:
        via(cell, MET1, MET2, plate.left, heights["tail"] - VIA_PAD / 2, plate.right, heights["tail"] + VIA_PAD / 2)
    tracks = {
        "first": (well.left - STEP_OUT, columns["first"][-1].center().x),
        "mid":   (columns["mid"][0].center().x, well.right + STEP_OUT),
        "tail":  (taps[0].center().x, taps[1].center().x),
    }
    for net, (x1, x2) in tracks.items():
        hline(cell, MET2, x1, x2, heights[net])

    # gate lines, INN over the top pads and INP under the bottom ones
    # The lines pass over the dummies' pads, which get no mcon.
    lines = {}
    for side, net in (("top", "INN"), ("bottom", "INP")):
        pads = [contact for gate, contact in enumerate(result["pads"])
                if 0 < gate < fingers - 1 and (contact.bottom > PAIR_Y + PAIR_W) == (side == "top")]
        for contact in pads:
            via(cell, LI, MET1, contact.left, contact.bottom, contact.right, contact.top)
        lines[net] = (pads[0].left, pads[0].center().y, pads[0].height())
    drops = {"first": (tracks["first"][0], heights["first"]), "mid": (tracks["mid"][1], heights["mid"])}
    return lines, drops, heights["tail"]


# ----------------------------------------------------------------------------
# pfet array
# ----------------------------------------------------------------------------

def pfet_array(cell, x, height):
    """Rows of identical 4/4 units, source left. Returns the x of the drain
    lines by role and of the VBP riser."""
    pitch = 4 + 2 * SD + UNIT_GAP
    rows = []
    for row in range(ARRAY_ROWS):
        y = ARRAY_Y + row * ROW_PITCH
        rows.append([mos(cell, x + index * pitch, y, 4, 4, 1, kind="pfet", sd=SD, gates="bottom", body=False)
                     for index in range(len(ARRAY_ROLES))])
    units = [unit for row in rows for unit in row]
    implants(cell, units, "pfet")
    right = rows[0][-1]["diff"].right
    top = rows[-1][0]["diff"].top

    # VDD: n-well, tap rows above and below, source lines up to the strap
    # The lower row is in li under the drain lines, because the upper one
    # alone leaves the lowest row past the 15 um of LU.3.
    ntap = tap(cell, x, top + NTAP_GAP, right, top + NTAP_GAP + 0.5, "n")
    low_tap = tap(cell, x, ARRAY_Y - LOW_TAP - 0.5, right, ARRAY_Y - LOW_TAP, "n", metal=LI)
    rect(cell, NWELL, x - 0.5, low_tap.bottom - 0.3, right + 0.5, ntap.top + 0.4)
    for unit in rows[0]:
        source = unit["sd"][0]
        rect(cell, MET1, source.left, low_tap.bottom, source.right, height)
        via(cell, LI, MET1, source.left, low_tap.bottom, source.right, low_tap.top)

    # drains: one line down each column, widened towards its own gate
    lines = {}
    for role, unit in zip(ARRAY_ROLES, rows[0]):
        drain = unit["sd"][1]
        y_bus = LOAD_Y if role == "L" else TAIL_Y
        rect(cell, MET1, drain.left, y_bus - VIA_PAD / 2, drain.right, top)
        rect(cell, MET1, drain.right - WIDEN, y_bus - VIA_PAD / 2, drain.right, drain.bottom)
        via(cell, MET1, MET2, drain.right - WIDEN, y_bus - VIA_PAD / 2, drain.right, y_bus + VIA_PAD / 2)
        lines.setdefault(role, []).append(drain.right - WIDEN / 2)

    # VBP: a bar under every row, to one riser on the left
    x_vbp = x - VBP_SHIFT
    for row in rows:
        pads = [unit["pads"][0] for unit in row]
        rect(cell, LI, x_vbp - VIA_PAD / 2, pads[0].bottom, pads[-1].right, pads[0].top)
        pad(cell, LI, MET2, x_vbp, pads[0].center().y)
    vline(cell, MET2, x_vbp, rows[0][0]["pads"][0].center().y, height - TRACK / 2)
    return lines, x_vbp


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("outbuf")
    ports = {}

    # frame from the capacitor's side
    capm_right = CAPM_INSET + CC_SIDE
    height = max(CELL_HEIGHT, CC_SIDE + 2 * CAPM_INSET)
    x_resistor = capm_right + RESISTOR_GAP
    x_array = x_resistor + ARRAY_GAP
    array_right = x_array + len(ARRAY_ROLES) * (4 + 2 * SD + UNIT_GAP) - UNIT_GAP
    lane = {name: array_right + offset for name, offset in LANE.items()}
    width = lane["VBN"] + TRACK / 2 + EDGE

    # straps
    rect(cell, MET1, 0.0, 0.0, width, STRAP)
    rect(cell, MET1, 0.0, height - STRAP, width, height)
    ports["VSS"] = (MET1, db.DBox(0.0, 0.0, width, STRAP))
    ports["VDD"] = (MET1, db.DBox(0.0, height - STRAP, width, height))

    # devices
    mirror_left, last_gate = nfet_row(cell, x_array)
    pair_width = 2 * (0.2 + TAP_WIDTH + TAP_GAP) + (len(PAIR_UNITS) * 2 + 2) * (PAIR_L + PAIR_SD) + PAIR_SD
    lines, drops, tail_y = pair(cell, (x_array + array_right - pair_width) / 2)
    drains, x_vbp = pfet_array(cell, x_array, height)
    ports["VBP"] = (MET2, db.DBox(x_vbp - TRACK / 2, height - PIN_LENGTH, x_vbp + TRACK / 2, height))

    # first and mid: buses over the nfet row, drops from the pair
    low, high = res_high_po(cell, x_resistor + RZ_SHIFT, FIRST_Y - HEAD_VIA / 2, RZ_LENGTH)[0]
    via(cell, LI, MET2, low.left, low.bottom, low.right, low.bottom + HEAD_VIA)
    hline(cell, MET2, low.center().x, last_gate, FIRST_Y)
    hline(cell, MET2, mirror_left, drops["mid"][0], MID_Y)
    vline(cell, MET2, *drops["first"], FIRST_Y)
    vline(cell, MET2, *drops["mid"], MID_Y)

    # tail drop into the pair's tail track
    x_tail = drains["T"][0]
    vline(cell, MET2, x_tail, TAIL_Y, tail_y)

    # OUT: nfet bus, load bus, and a wide riser in the lane
    x_out = lane["OUT"]
    hline(cell, MET2, drains["L"][0], x_out, LOAD_Y, BUS)
    vline(cell, MET2, x_out, OUT_Y, height - OUT_WIDTH / 2, OUT_WIDTH)
    ports["OUT"] = (MET2, db.DBox(x_out - OUT_WIDTH / 2, height - PIN_LENGTH, x_out + OUT_WIDTH / 2, height))

    # inputs: gate lines into the lane, risers to the top edge
    for name in ("INN", "INP"):
        left, y, thickness = lines[name]
        x = lane[name]
        rect(cell, MET1, left, y - thickness / 2, x + VIA_PAD / 2, y + thickness / 2)
        pad(cell, MET1, MET2, x, y)
        vline(cell, MET2, x, y, height - TRACK / 2)
        ports[name] = (MET2, db.DBox(x - TRACK / 2, height - PIN_LENGTH, x + TRACK / 2, height))

    # VBN routes through the cell with nothing on it inside
    x = lane["VBN"]
    ports["VBN"] = (MET2, rect(cell, MET2, x - TRACK / 2, height - PIN_LENGTH, x + TRACK / 2, height))

    # compensation capacitor
    # Its plates leave on the right: the bottom plate through a met3 tab to
    # a via2 past the capm, the top plate through a met3 island, which Magic
    # wants 1.34 um from any capm and the KLayout deck 1.2 um from a bottom
    # plate. Both wires step to their buses in met2, so a small capacitor
    # still meets them.
    top, bottom = mim(cell, CAPM_INSET, CAPM_INSET, CC_SIDE, CC_SIDE)
    capm_top = CAPM_INSET + CC_SIDE
    y_tab = min(OUT_Y, capm_top - TAB_DEPTH)
    x_tab = capm_right + TAB_GAP + TAB_SIDE / 2
    rect(cell, MET3, bottom.right - 0.1, y_tab - TAB_WIDTH / 2, x_tab + TAB_SIDE / 2, y_tab + TAB_WIDTH / 2)
    pad(cell, MET2, MET3, x_tab, y_tab, TAB_SIDE)
    vline(cell, MET2, x_tab, y_tab, OUT_Y, TAB_SIDE)
    hline(cell, MET2, x_tab, x_out, OUT_Y, BUS)

    zero_y = high.top - HEAD_VIA / 2
    y_island = max(y_tab + ISLAND_RISE, min(zero_y, capm_top - 1.0))
    x_island = capm_right + ISLAND_GAP + VIA_PAD / 2
    pad(cell, MET2, MET4, x_island, y_island)
    rect(cell, MET4, top.right - 0.5, y_island - 0.5, x_island + VIA_PAD / 2, y_island + 0.5)
    via(cell, LI, MET2, high.left, high.top - HEAD_VIA, high.right, high.top)
    vline(cell, MET2, x_island, y_island, zero_y)
    hline(cell, MET2, x_island, high.center().x, zero_y)
    return cell, ports


if __name__ == "__main__":
    main(draw, "outbuf")
