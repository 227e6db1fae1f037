# ----------------------------------------------------------------------------
# ota.py   layout of the channel's two-stage Miller OTA
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (join_gates, label, mim, mos, rect, res_high_po, tap,  # noqa: E402
                     via, via_at)
from layers import LI, MET1, MET2, MET3, MET4, NWELL  # noqa: E402

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------

# input pair: two halves of ten two-finger units, a dummy at each half's ends
PAIR_W       = 50.0
PAIR_L       = 0.5
PAIR_UNITS   = "ABBAABBAAB"   # left half; the right half is its mirror image
PAIR_X       = 58.0           # n-well edge
PAIR_Y       = 4.0            # diffusion bottom
SD           = 0.4
TAP_WIDTH    = 0.5
TAP_GAP      = 0.4

# tail source and second-stage load, in one VDD n-well
XMT_X, XMT_Y = 2.5, 3.0
XMP3_X       = 13.6
NTAP_X       = 12.3
VDD_WELL     = (2.0, 2.6, 18.8, 13.5)

# output follower
XMS_X, XMS_Y = 2.0, 16.5
XMF_X        = 8.0

# second-stage common source and mirror
XMN2_X, XMN2_Y = 3.5, 28.8
XMN2_GATE_X    = 12.0
MIRROR_X       = 21.8
MIRROR_Y       = 28.8
MIRROR_ROW     = 3.16         # both rows' gate pads coincide

# nulling resistor: ten 20 um segments in series
XRZ_X, XRZ_Y = 40.0, 2.0
XRZ_SEGMENTS = 10
XRZ_LENGTH   = 20.0
XRZ_PITCH    = 1.5

# Miller capacitor over the small devices
XCM_X, XCM_Y = 1.0, 2.6
XCM_SIDE     = 54.0
ISLAND_X     = 56.6

# substrate tap beside the VSS pin
PTAP         = (21.0, 0.8, 38.0, 1.3)

# horizontal met2 tracks (centre y)
TAIL_Y        = 12.0
VDD_Y         = 13.9
VBN_Y         = 15.92
OUT_Y         = 18.0
SECOND_Y      = 24.0
ZERO_Y        = 25.6
LOW_FIRST2_Y  = 27.25
LOW_FIRST1_Y  = 28.25
HIGH_FIRST1_Y = 35.75
HIGH_FIRST2_Y = 36.85
VSS_Y         = 37.95
TRACK         = 0.5

# pins
TOP          = 57.0
PIN_LENGTH   = 1.0
PIN_WIDTH    = 0.5
OUT_X        = 1.0
VBN_X        = 0.25
VDD_X        = 2.7
VBP_X        = 9.3
VSS_X        = 38.4
INP_X        = 90.0
INN_X        = 97.0


def hline(cell, layer, x1, x2, y, width=TRACK):
    return rect(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(cell, layer, x, y1, y2, width=TRACK):
    return rect(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def pin(cell, x, y, edge):
    """met2 from y to the top or bottom edge. Returns the last PIN_LENGTH of it."""
    vline(cell, MET2, x, y, edge - PIN_WIDTH / 2 if edge else PIN_WIDTH / 2, PIN_WIDTH)
    end = db.DBox(x - PIN_WIDTH / 2, 0, x + PIN_WIDTH / 2, PIN_LENGTH)
    return end.moved(db.DVector(0, edge - PIN_LENGTH)) if edge else end


def strap(cell, column, y):
    """Stretch a met1 source or drain strap to height y, with a via1 to met2 there."""
    rect(cell, MET1, column.left, min(column.bottom, y - 0.16), column.right, max(column.top, y + 0.16))
    return via(cell, MET1, MET2, column.left, y - 0.16, column.right, y + 0.16)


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
                 gates=[first] + sides + [last], body=False)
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
                via(cell, MET1, MET2, column.left, y - 0.25, column.right, y + 0.25)
    for plate in taps:
        via(cell, MET1, MET2, plate.left, TAIL_Y - 0.25, plate.right, TAIL_Y + 0.25)

    # gate lines, INN over the top pads and INP under the bottom pads
    # The met1 lines pass over the dummy pads, which get no mcon, so the
    # dummies stay on tail.
    lines = {}
    for side, net in (("top", "INN"), ("bottom", "INP")):
        pads = [pad for result, _ in halves for gate, pad in enumerate(result["pads"])
                if pad is not None and 0 < gate < len(result["pads"]) - 1
                and (pad.bottom > PAIR_Y + PAIR_W) == (side == "top")]
        for pad in pads:
            via_at(cell, LI, MET1, pad.center().x, pad.center().y, 0.34)
        middle = pads[0].center().y
        lines[net] = rect(cell, MET1, pads[0].left, middle - 0.2, pads[-1].right, middle + 0.2)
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
        via_at(cell, MET1, MET2, x, y, 0.4)
        ports[name] = (MET2, pin(cell, x, y, edge))

    # tail source and second-stage load
    xmt = mos(cell, XMT_X, XMT_Y, 10, 4, 2, kind="pfet", gates="bottom", body=False)
    xmp3 = mos(cell, XMP3_X, XMT_Y, 4, 4, 1, kind="pfet", gates="bottom", body=False)
    ntap = tap(cell, NTAP_X, XMT_Y, NTAP_X + TAP_WIDTH, XMT_Y + 10, "n")
    rect(cell, NWELL, *VDD_WELL)
    vbp = join_gates(cell, xmt, "bottom")
    rect(cell, LI, vbp.right, vbp.bottom, xmp3["pads"][0].left, vbp.top)
    via_at(cell, LI, MET2, VBP_X, vbp.center().y)
    ports["VBP"] = (MET2, pin(cell, VBP_X, vbp.center().y, 0))

    for column in (xmt["sd"][0], xmt["sd"][2], xmp3["sd"][0], ntap):
        strap(cell, column, VDD_Y)
    hline(cell, MET2, XMT_X, XMP3_X + 0.4, VDD_Y, 0.6)
    ports["VDD"] = (MET2, pin(cell, VDD_X, VDD_Y, 0))
    strap(cell, xmt["sd"][1], TAIL_Y)
    hline(cell, MET2, xmt["sd"][1].center().x, MIRROR_X, TAIL_Y)

    # output follower
    xms = mos(cell, XMS_X, XMS_Y, 2, 4, 1, kind="nfet", gates="bottom")
    xmf = mos(cell, XMF_X, XMS_Y, 4, 1, 1, kind="nfet", lvt=True, gates="top")
    tap(cell, XMS_X, XMS_Y + 2.5, XMS_X + 4.8, XMS_Y + 3.0, "p", metal=LI)
    rect(cell, MET1, xms["sd"][1].left, XMS_Y + 0.1, xmf["sd"][0].right, XMS_Y + 0.5)
    strap(cell, xms["sd"][1], OUT_Y)
    hline(cell, MET2, OUT_X, xms["sd"][1].center().x, OUT_Y)
    ports["OUT"] = (MET2, pin(cell, OUT_X, OUT_Y, TOP))
    vbn = xms["pads"][0]
    via_at(cell, LI, MET2, vbn.center().x, vbn.center().y)
    hline(cell, MET2, VBN_X, vbn.center().x, VBN_Y)
    ports["VBN"] = (MET2, pin(cell, VBN_X, VBN_Y, 0))
    strap(cell, xmf["sd"][1], VDD_Y)
    gate = xmf["pads"][0]
    via_at(cell, LI, MET1, gate.center().x, gate.center().y, 0.34)
    rect(cell, MET1, gate.center().x - 0.16, gate.center().y, gate.center().x + 0.16, SECOND_Y)
    via_at(cell, MET1, MET2, gate.center().x, SECOND_Y, 0.32)

    # second stage
    xmn2 = mos(cell, XMN2_X, XMN2_Y, 2, 16, 1, kind="nfet", gates="bottom")
    tap(cell, XMN2_X, XMN2_Y + 2.5, XMN2_X + 16.8, XMN2_Y + 3.0, "p", metal=LI)
    strap(cell, xmn2["sd"][0], SECOND_Y)
    strap(cell, xmp3["sd"][1], SECOND_Y)
    hline(cell, MET2, xmn2["sd"][0].center().x, xmp3["sd"][1].center().x, SECOND_Y)
    gate = xmn2["pads"][0]
    via_at(cell, LI, MET2, XMN2_GATE_X, gate.center().y)
    vline(cell, MET2, XMN2_GATE_X, gate.center().y, LOW_FIRST2_Y)
    hline(cell, MET2, XMN2_GATE_X, MIRROR_X, LOW_FIRST2_Y)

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

    # VSS: the mirror's middle column runs down to the pin
    middle = lower["sd"][1].center().x
    rect(cell, MET1, middle - 0.16, 0.5, middle + 0.16, upper["sd"][1].top)
    strap(cell, upper["sd"][1], VSS_Y)
    for y in (MIRROR_Y - 0.75, MIRROR_Y + 5.95):
        via_at(cell, LI, MET1, middle, y, 0.32)
    for column, y in ((xmn2["sd"][1], XMN2_Y + 2.75), (xms["sd"][0], XMS_Y + 2.75)):
        strap(cell, column, VSS_Y)
        via_at(cell, LI, MET1, column.center().x, y, 0.32)
    hline(cell, MET2, xms["sd"][0].center().x, middle, VSS_Y)
    substrate = tap(cell, *PTAP, "p")
    rect(cell, MET1, substrate.right, substrate.bottom, middle, substrate.top)
    via_at(cell, MET1, MET2, VSS_X, substrate.bottom, 0.32)
    ports["VSS"] = (MET2, pin(cell, VSS_X, substrate.bottom, 0))

    # nulling resistor, s0 top to first2 and s9 top to zero
    heads = res_high_po(cell, XRZ_X, XRZ_Y, XRZ_LENGTH, XRZ_SEGMENTS, XRZ_PITCH)
    for index in range(XRZ_SEGMENTS - 1):
        end = 0 if index % 2 == 0 else 1
        left, right = heads[index][end], heads[index + 1][end]
        rect(cell, LI, left.left, left.bottom, right.right, left.top)
    first2 = heads[0][1].center().x
    via_at(cell, LI, MET2, first2, ZERO_Y)
    vline(cell, MET2, first2, ZERO_Y, LOW_FIRST2_Y)
    zero = heads[-1][1].center().x
    via_at(cell, LI, MET2, zero, ZERO_Y)

    # Miller capacitor
    # The top plate comes down through a met3 island 1.46 um beyond the
    # bottom plate, because Magic wants unrelated met3 1.34 um from capm and
    # the KLayout deck 1.2 um from a bottom plate. via2 can't sit under capm,
    # so the bottom plate reaches second through a tab below its edge.
    top, bottom = mim(cell, XCM_X, XCM_Y, XCM_SIDE, XCM_SIDE)
    hline(cell, MET2, zero, ISLAND_X + 0.4, ZERO_Y)
    via(cell, MET2, MET4, ISLAND_X, ZERO_Y - 0.4, ISLAND_X + 0.8, ZERO_Y + 0.4)
    rect(cell, MET4, top.right - 0.5, ZERO_Y - 0.5, ISLAND_X + 0.8, ZERO_Y + 0.5)
    drain = xmp3["sd"][1]
    rect(cell, MET1, drain.left, 1.2, drain.right, drain.bottom)
    via_at(cell, MET1, MET3, drain.center().x, 1.5, 0.5)
    rect(cell, MET3, drain.center().x - 0.45, 1.2, drain.center().x + 0.45, bottom.bottom + 0.1)

    # origin at the lower left
    frame = cell.dbbox()
    shift = db.DTrans(db.DVector(-frame.left, -frame.bottom))
    cell.transform(shift)
    ports = {name: (layer, shift * shape) for name, (layer, shape) in ports.items()}
    return cell, ports


def pins(cell, ports):
    for name, (layer, shape) in ports.items():
        label(cell, layer, name, shape.center().x, shape.center().y)


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    pins(cell, ports)
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "ota.gds")
