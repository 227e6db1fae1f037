# ----------------------------------------------------------------------------
# ota.py   layout of the channel's two-stage Miller OTA
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (hline, isolated_pwell, join_gates, main, mim, mos, rect,  # noqa: E402
                     res_high_po, tap, via, via_at, vline)
from layers import LI, MET1, MET2, MET3, MET4, NWELL  # noqa: E402

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
# Floorplan, left to right: the Miller capacitor, a column of the small
# devices, the input pair. Nothing is drawn under the capacitor.

# Miller capacitor
XCM_X, XCM_Y = 0.14, 1.5
XCM_SIDE     = 54.0
ISLAND_X     = 55.74          # top-plate drop, 1.46 beyond the bottom plate
TAB_X        = 55.1           # bottom-plate tab to second

# input pair: two halves of ten two-finger units, a dummy at each half's ends
PAIR_W       = 50.0
PAIR_L       = 0.5
PAIR_UNITS   = "ABBAABBAAB"   # left half; the right half is its mirror image
PAIR_X       = 96.7           # n-well edge
PAIR_Y       = 4.0            # diffusion bottom
PAIR_PAD     = 0.7            # two rows of contacts on every gate
SD           = 0.4
TAP_WIDTH    = 0.5
TAP_GAP      = 0.4

# tail source and second-stage load, in one VDD n-well
XMT_X, XMT_Y = 56.2, 3.0
XMP3_X       = 67.3
NTAP_X       = 66.0
VDD_WELL     = (55.7, 2.6, 72.5, 13.5)

# output follower in its isolated p-well, and its sink
XMF_X, XMF_Y = 83.1, 4.1
XMF_TAP      = 0.6            # diffusion to the p-well tap
WELL_MARGIN  = 0.6            # hole edge to diffusion and tap
XMS_X, XMS_Y = 89.6, 4.1

# nulling resistor: ten 20 um segments in series
XRZ_X, XRZ_Y = 56.0, 15.6
XRZ_SEGMENTS = 10
XRZ_LENGTH   = 20.0
XRZ_PITCH    = 1.5

# mirror, and the second-stage common source under it
MIRROR_X     = 63.0
MIRROR_Y     = 44.0
MIRROR_ROW   = 3.16           # both rows' gate pads coincide
XMN2_X       = 79.4           # source column on the VSS trunk
XMN2_Y       = 38.5
XMN2_GATE_X  = 88.0
VSS_X        = 79.6           # VSS trunk, the mirror's middle column

# substrate tap at the foot of the VSS trunk
PTAP         = (73.5, 0.6, 79.76, 1.1)

# horizontal met2 tracks (centre y)
VSS_LOW_Y     = 10.0
TAIL_Y        = 12.0
VDD_Y         = 13.9
SECOND_Y      = 14.9
ZERO_Y        = 40.6
LOW_FIRST2_Y  = 42.45
LOW_FIRST1_Y  = 43.45
HIGH_FIRST1_Y = 50.95
HIGH_FIRST2_Y = 52.05
TRACK         = 0.5
STRAP_VIA     = 0.8           # two via1 cuts on a 0.32 um strap

# OUT rises on met3 from the follower to its pin
OUT_X        = 85.3
OUT_WIDTH    = 0.8

# pins
TOP          = 57.0
PIN_LENGTH   = 1.0
PIN_WIDTH    = 0.5
VDD_X        = 56.6
VBP_X        = 63.0
VBN_X        = 92.0
INP_X        = 128.7
INN_X        = 100.0




def pin(cell, x, y, edge):
    """met2 from y to the top or bottom edge. Returns the last PIN_LENGTH of it."""
    vline(cell, MET2, x, y, edge - PIN_WIDTH / 2 if edge else PIN_WIDTH / 2, PIN_WIDTH)
    end = db.DBox(x - PIN_WIDTH / 2, 0, x + PIN_WIDTH / 2, PIN_LENGTH)
    return end.moved(db.DVector(0, edge - PIN_LENGTH)) if edge else end


def strap(cell, column, y):
    """Stretch a met1 source or drain strap to height y, with two via1 cuts to
    met2 there."""
    rect(cell, MET1, column.left, min(column.bottom, y - STRAP_VIA / 2), column.right,
         max(column.top, y + STRAP_VIA / 2))
    return via(cell, MET1, MET2, column.left, y - STRAP_VIA / 2, column.right, y + STRAP_VIA / 2)


def stretch(cell, column, y):
    """Stretch a met1 strap to height y, with no via."""
    return rect(cell, MET1, column.left, min(column.bottom, y), column.right, max(column.top, y))


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def pair_half(cell, x, units):
    """One half: dummy, units of two fingers sharing a drain, dummy.
    Returns the mos result and the net of every column."""
    sides = ["top" if unit == "A" else "bottom" for unit in units for _ in range(2)]
    first = "bottom" if sides[0] == "top" else "top"
    last = "bottom" if sides[-1] == "top" else "top"
    result = mos(cell, x, PAIR_Y, PAIR_W, PAIR_L, len(sides) + 2, kind="pfet", sd=SD,
                 gates=[first] + sides + [last], body=False, pad=PAIR_PAD, rows=2)
    nets = ["tail"] * (len(sides) + 3)
    for index, unit in enumerate(units):
        nets[2 + 2 * index] = "first1" if unit == "A" else "first2"

    # dummy gates to the outer tail column, in li
    # Each dummy is contacted on the side that its neighbour leaves free.
    for gate, column in ((0, 0), (len(sides) + 1, len(sides) + 2)):
        pad = result["pads"][gate]
        outer = result["sd"][column].center().x
        rect(cell, LI, min(outer - 0.165, pad.left), pad.bottom, max(outer + 0.165, pad.right), pad.top)
        edge = result["diff"].top if pad.bottom > result["diff"].top else result["diff"].bottom
        rect(cell, LI, outer - 0.165, min(edge, pad.bottom), outer + 0.165, max(edge, pad.top))
    return result, nets


def pair(cell):
    width = (2 * len(PAIR_UNITS) + 2) * (PAIR_L + SD) + SD
    left_tap = PAIR_X + 0.2
    left = left_tap + TAP_WIDTH + TAP_GAP
    middle_tap = left + width + TAP_GAP
    right = middle_tap + TAP_WIDTH + TAP_GAP
    right_tap = right + width + TAP_GAP
    halves = [pair_half(cell, left, PAIR_UNITS), pair_half(cell, right, PAIR_UNITS[::-1])]

    # n-well on tail, tapped at both ends and in the middle
    taps = [tap(cell, position, PAIR_Y, position + TAP_WIDTH, PAIR_Y + PAIR_W, "n")
            for position in (left_tap, middle_tap, right_tap)]
    rect(cell, NWELL, PAIR_X, PAIR_Y - 1.2, right_tap + TAP_WIDTH + 0.2, PAIR_Y + PAIR_W + 1.2)

    # drain and source buses across both halves
    buses = {"tail": [TAIL_Y], "first1": [LOW_FIRST1_Y, HIGH_FIRST1_Y], "first2": [LOW_FIRST2_Y, HIGH_FIRST2_Y]}
    for net, heights in buses.items():
        for y in heights:
            hline(cell, MET2, MIRROR_X, right_tap + TAP_WIDTH, y)
    for result, nets in halves:
        for column, net in zip(result["sd"], nets):
            for y in buses[net]:
                via(cell, MET1, MET2, column.left, y - STRAP_VIA / 2, column.right, y + STRAP_VIA / 2)
    for plate in taps:
        via(cell, MET1, MET2, plate.left, TAIL_Y - STRAP_VIA / 2, plate.right, TAIL_Y + STRAP_VIA / 2)

    # gate lines, INN over the top pads and INP under the bottom pads
    # The met1 lines pass over the dummy pads, which get no mcon, so the
    # dummies stay on tail.
    lines = {}
    for side, net in (("top", "INN"), ("bottom", "INP")):
        pads = [pad for result, _ in halves for gate, pad in enumerate(result["pads"])
                if pad is not None and 0 < gate < len(result["pads"]) - 1
                and (pad.bottom > PAIR_Y + PAIR_W) == (side == "top")]
        for pad in pads:
            via(cell, LI, MET1, pad.left, pad.bottom, pad.right, pad.top)
        lines[net] = rect(cell, MET1, pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    return lines


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("ota")
    ports = {}

    # input pair
    lines = pair(cell)
    for name, x, edge in (("INN", INN_X, TOP), ("INP", INP_X, 0)):
        y = lines[name].center().y
        via(cell, MET1, MET2, x - 0.45, y - 0.3, x + 0.45, y + 0.3)
        ports[name] = (MET2, pin(cell, x, y, edge))

    # tail source and second-stage load
    xmt = mos(cell, XMT_X, XMT_Y, 10, 4, 2, kind="pfet", gates="bottom", body=False)
    xmp3 = mos(cell, XMP3_X, XMT_Y, 4, 4, 1, kind="pfet", gates="bottom", body=False)
    ntap = tap(cell, NTAP_X, XMT_Y, NTAP_X + TAP_WIDTH, XMT_Y + 10, "n")
    rect(cell, NWELL, *VDD_WELL)
    vbp = join_gates(cell, xmt, "bottom")
    rect(cell, LI, vbp.right, vbp.bottom, xmp3["pads"][0].left, vbp.top)
    via(cell, LI, MET2, VBP_X - 0.4, vbp.bottom, VBP_X + 0.4, vbp.top)
    ports["VBP"] = (MET2, pin(cell, VBP_X, vbp.center().y, 0))

    for column in (xmt["sd"][0], xmt["sd"][2], xmp3["sd"][0], ntap):
        strap(cell, column, VDD_Y)
    strap(cell, xmt["sd"][1], TAIL_Y)
    hline(cell, MET2, xmt["sd"][1].center().x, MIRROR_X, TAIL_Y)

    # output follower in its isolated p-well
    xmf = mos(cell, XMF_X, XMF_Y, 4, 1, 1, kind="nfet", lvt=True, gates="top")
    source = xmf["sd"][1]
    body_x = xmf["diff"].right + XMF_TAP
    body = tap(cell, body_x, XMF_Y, body_x + TAP_WIDTH, XMF_Y + 4, "p")
    gate = xmf["pads"][0]
    hole = db.DBox(xmf["diff"].left - WELL_MARGIN, xmf["diff"].bottom - WELL_MARGIN,
                   body.right + WELL_MARGIN, gate.top + WELL_MARGIN)
    ring = isolated_pwell(cell, hole)
    drain = xmf["sd"][0]
    rect(cell, LI, ring.right - 0.1, drain.center().y - 0.2, drain.center().x, drain.center().y + 0.2)
    strap(cell, drain, VDD_Y)
    hline(cell, MET2, XMT_X, drain.center().x, VDD_Y, 0.6)
    ports["VDD"] = (MET2, pin(cell, VDD_X, VDD_Y, 0))

    contact = via(cell, LI, MET1, drain.right + 0.19, gate.bottom, gate.right, gate.top)
    x = contact.center().x
    rect(cell, MET1, x - 0.25, gate.center().y, x + 0.25, SECOND_Y)
    via(cell, MET1, MET2, x - 0.25, SECOND_Y - STRAP_VIA / 2, x + 0.25, SECOND_Y + STRAP_VIA / 2)

    # OUT plate and its met3 riser
    plate = rect(cell, MET1, source.left, source.bottom, body.right, source.top)
    via(cell, MET1, MET3, plate.left + 0.06, plate.bottom + 0.5, plate.right - 0.05, plate.top - 0.5)
    vline(cell, MET3, OUT_X, plate.center().y, TOP - PIN_LENGTH, OUT_WIDTH)
    via(cell, MET2, MET3, OUT_X - 0.4, TOP - PIN_LENGTH - 0.5, OUT_X + 0.4, TOP - PIN_LENGTH + 0.5)
    ports["OUT"] = (MET2, pin(cell, OUT_X, TOP - PIN_LENGTH, TOP))

    xms = mos(cell, XMS_X, XMS_Y, 2, 4, 1, kind="nfet", gates="bottom")
    sink = xms["sd"][0]
    rect(cell, MET1, plate.right, sink.bottom + 0.5, sink.right, sink.top - 0.5)
    tap(cell, XMS_X, XMS_Y + 2.5, XMS_X + 4.8, XMS_Y + 3.0, "p", metal=LI)
    vbn = xms["pads"][0]
    via(cell, LI, MET2, VBN_X - 0.4, vbn.bottom, VBN_X + 0.4, vbn.top)
    ports["VBN"] = (MET2, pin(cell, VBN_X, vbn.center().y, 0))

    # second stage
    xmn2 = mos(cell, XMN2_X, XMN2_Y, 2, 16, 1, kind="nfet", gates="top")
    tap(cell, XMN2_X, XMN2_Y - 1.0, XMN2_X + 16.8, XMN2_Y - 0.5, "p", metal=LI)
    strap(cell, xmn2["sd"][1], SECOND_Y)
    strap(cell, xmp3["sd"][1], SECOND_Y)
    hline(cell, MET2, TAB_X, xmn2["sd"][1].center().x, SECOND_Y)
    gate = xmn2["pads"][0]
    via(cell, LI, MET2, XMN2_GATE_X - 0.4, gate.bottom, XMN2_GATE_X + 0.4, gate.top)
    vline(cell, MET2, XMN2_GATE_X, gate.center().y, LOW_FIRST2_Y)

    # mirror: two rows sharing their gates, crossed
    lower = mos(cell, MIRROR_X, MIRROR_Y, 2, 16, 2, kind="nfet", gates="top")
    upper = mos(cell, MIRROR_X, MIRROR_Y + MIRROR_ROW, 2, 16, 2, kind="nfet", gates="bottom")
    bar = join_gates(cell, lower, "top")
    join_gates(cell, upper, "bottom")
    tap(cell, MIRROR_X, MIRROR_Y - 1.0, MIRROR_X + 33.2, MIRROR_Y - 0.5, "p", metal=LI)
    tap(cell, MIRROR_X, MIRROR_Y + 5.7, MIRROR_X + 33.2, MIRROR_Y + 6.2, "p", metal=LI)
    for column, end in ((lower["sd"][0], bar.left), (upper["sd"][2], bar.right)):
        x = column.center().x
        rect(cell, LI, min(x - 0.165, end), bar.bottom, max(x + 0.165, end), bar.top)
        via_at(cell, LI, MET1, x, bar.center().y, 0.32)
        stretch(cell, column, bar.center().y)
    strap(cell, lower["sd"][0], LOW_FIRST1_Y)
    strap(cell, lower["sd"][2], LOW_FIRST2_Y)
    strap(cell, upper["sd"][0], HIGH_FIRST2_Y)
    strap(cell, upper["sd"][2], HIGH_FIRST1_Y)

    # VSS trunk up the mirror's middle column
    rect(cell, MET1, VSS_X - 0.16, PTAP[1], VSS_X + 0.16, MIRROR_Y + 6.2)
    for x, y in ((VSS_X, XMN2_Y - 0.75), (VSS_X, MIRROR_Y - 0.75), (VSS_X, MIRROR_Y + 5.95),
                 (xms["sd"][1].center().x, XMS_Y + 2.75)):
        via(cell, LI, MET1, x - 0.45, y - 0.25, x + 0.45, y + 0.25)
    strap(cell, xms["sd"][1], VSS_LOW_Y)
    via(cell, MET1, MET2, VSS_X - 0.16, VSS_LOW_Y - 0.4, VSS_X + 0.16, VSS_LOW_Y + 0.4)
    hline(cell, MET2, VSS_X, xms["sd"][1].center().x, VSS_LOW_Y)
    substrate = tap(cell, *PTAP, "p")
    via(cell, MET1, MET2, substrate.right - 0.86, substrate.bottom, substrate.right, substrate.top)
    ports["VSS"] = (MET2, pin(cell, VSS_X, substrate.center().y, 0))

    # nulling resistor, s0 to zero and s9 to first2
    heads = res_high_po(cell, XRZ_X, XRZ_Y, XRZ_LENGTH, XRZ_SEGMENTS, XRZ_PITCH)
    for index in range(XRZ_SEGMENTS - 1):
        end = 0 if index % 2 == 0 else 1
        left, right = heads[index][end], heads[index + 1][end]
        rect(cell, LI, left.left, left.bottom, right.right, left.top)
    for head, y in ((heads[0][1], ZERO_Y), (heads[-1][1], LOW_FIRST2_Y)):
        via(cell, LI, MET2, head.left, head.top - 1.0, head.right, head.top)
        vline(cell, MET2, head.center().x, head.top - 0.5, y)

    # Miller capacitor
    # The top plate comes down through a met3 island 1.46 um beyond the
    # bottom plate, because Magic wants unrelated met3 1.34 um from capm and
    # the KLayout deck 1.2 um from a bottom plate. via2 can't sit under capm,
    # so the bottom plate reaches second through a tab beyond its edge.
    top, bottom = mim(cell, XCM_X, XCM_Y, XCM_SIDE, XCM_SIDE)
    via(cell, MET2, MET4, ISLAND_X, ZERO_Y - 0.4, ISLAND_X + 0.8, ZERO_Y + 0.4)
    rect(cell, MET4, top.right - 0.5, ZERO_Y - 0.5, ISLAND_X + 0.8, ZERO_Y + 0.5)
    hline(cell, MET2, ISLAND_X + 0.4, heads[0][1].center().x, ZERO_Y)
    rect(cell, MET3, bottom.right - 0.1, SECOND_Y - 0.4, TAB_X + 0.8, SECOND_Y + 0.4)
    via(cell, MET2, MET3, TAB_X, SECOND_Y - 0.4, TAB_X + 0.8, SECOND_Y + 0.4)

    # origin at the lower left
    frame = cell.dbbox()
    shift = db.DTrans(db.DVector(-frame.left, -frame.bottom))
    cell.transform(shift)
    ports = {name: (layer, shift * shape) for name, (layer, shape) in ports.items()}
    return cell, ports


if __name__ == "__main__":
    main(draw, "ota")
