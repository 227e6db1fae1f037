# ----------------------------------------------------------------------------
# ota.py   layout of the channel's two-stage Miller OTA
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (MIM_M3_ENCLOSURE, MIM_VIA_MARGIN, MIM_VIA_PITCH, TRACK, box,  # noqa: E402
                     cuts, grown, hline, isolated_pwell, join_gates, main, mos, rect, res_high_po,
                     tap, via, via_at, vline, wide_pad)
from layers import CAPM, LI, MET1, MET2, MET3, MET4, MET5, NWELL, POLY, VIA3, VIA4  # noqa: E402

CAPM2 = (97, 44)

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
# Floorplan, left to right: the Miller capacitors, a column of the small
# devices, the input pair. Nothing is drawn under the capacitors. The
# channel places this cell so that its bottom edge, where the pins end, is
# at BOTTOM, and draws the supply straps across it at the heights below.
BOTTOM       = -2.0
VDD_RAIL     = (-2.0, -0.8)
VSS_RAIL     = (-0.4, 0.8)
TOP          = 56.4

# Miller capacitors
# Cm2 stacks on Cm's met4 plate, which is Cm2's bottom plate. No via3 may
# sit under capm2, so Cm's top-plate cuts keep to one row along its top
# edge and capm2 stands 0.6 um lower than capm.
XCM_X, XCM_Y = 0.14, 1.5
XCM_SIDE     = 54.0
STRIP_INSET  = 0.2            # Cm's via3 row inside the capm edge
CAPM2_GAP    = 0.2            # that row to capm2
VIA4_SIZE    = 0.8
VIA4_MARGIN  = 0.35           # via4 inside capm2; met5 encloses them by as much
ISLAND_X     = 55.74          # top-plate drop, 1.46 beyond the bottom plate
TAB_X        = 55.1           # bottom-plate tab to second
CMR_X, CMR_Y = 55.5, 8.8      # Cm2's top plate down to met2
CMR_PAD      = 1.2            # met4 under its via4

# input pair: two halves of ten two-finger units, a dummy at each half's ends
PAIR_W       = 50.0
PAIR_L       = 0.5
PAIR_UNITS   = "ABBAABBAAB"   # left half; the right half is its mirror image
PAIR_X       = 95.05          # n-well edge
PAIR_Y       = 4.0            # diffusion bottom
PAIR_WELL    = 1.2            # n-well beyond the diffusion, above and below
PAIR_PAD     = 0.7            # two rows of contacts on every gate
SD           = 0.4
TAP_WIDTH    = 0.5
TAP_GAP      = 0.4

# tail source, second-stage loads and the reset drive's pfets, in one VDD
# n-well that stops 4.5 um short of the follower's deep n-well
XMT_X, XMT_Y = 56.2, 3.0
XMP3_X       = 67.3
XMP3B_Y      = 8.3            # XMP3B stands over XMP3A, on its columns
NTAP_X       = 66.0
VDD_WELL     = (55.7, 2.6, 76.4, 13.5)

# reset drive: Cm2's switch (XSCP, XSCN) and the FS inverter (XIFP, XIFN)
SWITCH_L     = 0.15           # every reset switch and the inverter
GATE_Y       = 3.2            # diffusion bottom of all four
XSCP_X       = 73.3
XIFP_X       = 75.0
XSCN_X       = 77.2
XIFN_X       = 79.0
FSB_Y        = 6.0
FS_LINE_Y    = 1.7            # met3 from the FS pin to the switch's riser
FS_X         = 75.6           # FS pin, clear of the VSS riser's foot

# output follower in its isolated p-well, and its sink
XMF_X, XMF_Y = 83.1, 4.1
XMF_TAP      = 0.6            # diffusion to the p-well tap
WELL_MARGIN  = 0.6            # hole edge to diffusion and tap
XMS_X, XMS_Y = 89.6, 4.1

# reset boost, between the second-stage tracks and XMN2B
# The sizes of XMSB and of the drain stack XBD1 to XBD3 may still change;
# the script stops when they outgrow this space. XMSB's OUT_COLUMN lies
# under the OUT riser.
XMSB_W       = 40.0
XMSB_L       = 4.0
XMSB_FINGERS = 4
XBD_W        = 0.42
XBD_L        = 8.0
OUT_COLUMN   = 3
XMSB_Y       = 16.0
BOOST_W      = 0.42           # XBON and XBOF, sharing the boost column
BOOST_X      = 72.5
BOOST_GAP    = 2.0            # XMSB's diffusion to theirs
BOOST_SD     = 0.6            # room for each pad's via beside the boost column
CHAIN_X      = 76.0
CHAIN_PITCH  = 1.7
VBN_RISE     = 5.1            # VBN's met2 over the switches' diffusion

# nulling resistor: ten 20 um segments in series
XRZ_X, XRZ_Y = 56.0, 15.6
XRZ_SEGMENTS = 10
XRZ_LENGTH   = 20.0
XRZ_PITCH    = 1.5

# mirror, and the second-stage common sources under it
MIRROR_X     = 61.0
MIRROR_Y     = 44.0
MIRROR_ROW   = 3.16           # both rows' gate pads coincide
XMN2_X       = 77.4           # source column on the VSS trunk
XMN2_Y       = 38.5
XMN2B_Y      = 34.3
XMN2_GATE_X  = 86.0
VSS_X        = 77.6           # VSS trunk, the mirror's middle column

# horizontal met2 tracks (centre y)
TAIL_Y        = 12.0
VDD_Y         = 13.9
SECOND_Y      = 14.9
ZERO_Y        = 40.6
LOW_FIRST2_Y  = 42.45
LOW_FIRST1_Y  = 43.45
HIGH_FIRST1_Y = 50.95
HIGH_FIRST2_Y = 52.05
STRAP_VIA     = 0.8           # two via1 cuts on a 0.32 um strap

# OUT rises on met3 from the follower to its pin
OUT_X        = 85.3
OUT_WIDTH    = 0.8

# met4 risers from the bottom edge to the top
# FS and VREF rise over tail columns of the pair's left half, counted from
# its left end, so that neither runs along a drain column.
VDD_RISER_X  = 60.0
VTUNE_X      = 90.6
FS_TAIL      = 4
VREF_TAIL    = 5
RISER_WIDTH  = 0.8
LINE_WIDTH   = 0.4            # FS and VREF risers

# pins
PIN_LENGTH   = 1.0
PIN_WIDTH    = 0.5
VBP_X        = 63.0
VBN_X        = 92.0
INP_X        = 127.05
INN_X        = 98.35


def pin(cell, x, y, edge):
    """met2 from y to the top or bottom edge. Returns the last PIN_LENGTH of it."""
    rect(cell, MET2, x - PIN_WIDTH / 2, min(y, edge), x + PIN_WIDTH / 2, max(y, edge))
    if edge > y:
        return db.DBox(x - PIN_WIDTH / 2, edge - PIN_LENGTH, x + PIN_WIDTH / 2, edge)
    return db.DBox(x - PIN_WIDTH / 2, edge, x + PIN_WIDTH / 2, edge + PIN_LENGTH)


def strap(cell, column, y):
    """Stretch a met1 source or drain strap to height y, with two via1 cuts to
    met2 there."""
    rect(cell, MET1, column.left, min(column.bottom, y - STRAP_VIA / 2), column.right,
         max(column.top, y + STRAP_VIA / 2))
    return via(cell, MET1, MET2, column.left, y - STRAP_VIA / 2, column.right, y + STRAP_VIA / 2)


def stretch(cell, column, y):
    """Stretch a met1 strap to height y, with no via."""
    return rect(cell, MET1, column.left, min(column.bottom, y), column.right, max(column.top, y))


def riser(cell, x, bottom, y, width=RISER_WIDTH):
    """met4 riser at x from a via stack on layer bottom at height y to TOP.
    Returns its top end."""
    via_at(cell, bottom, MET4, x, y, RISER_WIDTH)
    vline(cell, MET4, x, y, TOP - width / 2, width)
    return db.DBox(x - width / 2, TOP - PIN_LENGTH, x + width / 2, TOP)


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
    """Both halves, their buses and gate lines. Returns the gate lines and
    the tail columns of the left half."""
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
    rect(cell, NWELL, PAIR_X, PAIR_Y - PAIR_WELL, right_tap + TAP_WIDTH + 0.2, PAIR_Y + PAIR_W + PAIR_WELL)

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
    result, nets = halves[0]
    return lines, [column for column, net in zip(result["sd"], nets) if net == "tail"]


# ----------------------------------------------------------------------------
# Miller capacitors
# ----------------------------------------------------------------------------

def miller_capacitors(cell):
    """Cm, cap_mim_m3_1 with its top plate on met4, and Cm2, cap_mim_m3_2 on
    that met4. Returns (zero met4, second met3, cmr met5)."""
    capm = rect(cell, CAPM, XCM_X, XCM_Y, XCM_X + XCM_SIDE, XCM_Y + XCM_SIDE)
    second = box(cell, MET3, grown(capm, MIM_M3_ENCLOSURE))
    row = db.DBox(capm.left + MIM_VIA_MARGIN, capm.top - STRIP_INSET - 0.2,
                  capm.right - MIM_VIA_MARGIN, capm.top - STRIP_INSET)
    cuts(cell, VIA3, row, 0.2, MIM_VIA_PITCH - 0.2)

    top = row.bottom - CAPM2_GAP
    upper = rect(cell, CAPM2, capm.left, top - XCM_SIDE, capm.right, top)
    zero = rect(cell, MET4, upper.left - MIM_M3_ENCLOSURE, upper.bottom - MIM_M3_ENCLOSURE,
                upper.right + MIM_M3_ENCLOSURE, row.top + 0.07)
    cuts(cell, VIA4, grown(upper, -VIA4_MARGIN), VIA4_SIZE, VIA4_SIZE)
    cmr = box(cell, MET5, upper)
    return zero, second, cmr


# ----------------------------------------------------------------------------
# Reset boost
# ----------------------------------------------------------------------------

def boost_switches(cell, x, y):
    """XBON and XBOF as two fingers on one diffusion, boost in the middle;
    XBON's gate is contacted below, XBOF's above. Each pad's li runs
    outward to a via clear of the middle column. Returns the mos result and
    the li of the pads' contacts (FS, FSB)."""
    result = mos(cell, x, y, BOOST_W, SWITCH_L, 2, sd=BOOST_SD, gates="none")
    low = wide_pad(cell, result["gates"][0], y, "bottom")
    high = wide_pad(cell, result["gates"][1], y + BOOST_W, "top")
    left = result["sd"][0].center().x
    right = result["sd"][2].center().x
    fs = rect(cell, LI, left - 0.25, low.bottom, low.right, low.top)
    fsb = rect(cell, LI, high.left, high.bottom, right + 0.25, high.top)
    return result, fs, fsb


def drain_chain(cell, x, y):
    """XBD1 to XBD3 as three rows, each one gate long, joined end to end in
    met1 with their gate pads above and tied by one li bar. Returns the first
    and last columns and the li bar."""
    rows = [mos(cell, x, y + index * CHAIN_PITCH, XBD_W, XBD_L, 1, kind="nfet", gates="top")
            for index in range(3)]
    stretch(cell, rows[0]["sd"][1], rows[1]["sd"][1].top)
    stretch(cell, rows[1]["sd"][0], rows[2]["sd"][0].top)
    pads = [row["pads"][0] for row in rows]
    bar = rect(cell, LI, pads[0].right - 0.6, pads[0].bottom, pads[0].right - 0.2, pads[-1].top)
    return rows[0]["sd"][0], rows[2]["sd"][1], bar


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("ota")
    ports = {}

    # input pair
    lines, tails = pair(cell)
    fs_riser_x = tails[FS_TAIL].center().x
    vref_riser_x = tails[VREF_TAIL].center().x
    y = lines["INN"].center().y
    via(cell, MET1, MET2, INN_X - 0.45, y - 0.3, INN_X + 0.45, y + 0.3)
    ports["INN"] = (MET2, pin(cell, INN_X, y, TOP))
    y = lines["INP"].center().y
    via(cell, MET1, MET2, INP_X - 0.45, y - 0.3, INP_X + 0.45, y + 0.3)
    ports["VREF"] = (MET2, pin(cell, INP_X, y, BOTTOM))
    ports["VREF_UP"] = (MET4, riser(cell, vref_riser_x, MET1, y, LINE_WIDTH))

    # tail source and second-stage loads
    xmt = mos(cell, XMT_X, XMT_Y, 10, 4, 2, kind="pfet", gates="bottom", body=False)
    xmp3a = mos(cell, XMP3_X, XMT_Y, 4, 4, 1, kind="pfet", gates="bottom", body=False)
    xmp3b = mos(cell, XMP3_X, XMP3B_Y, 4, 4, 1, kind="pfet", gates="bottom", body=False)
    ntap = tap(cell, NTAP_X, XMT_Y, NTAP_X + TAP_WIDTH, XMT_Y + 10, "n")
    rect(cell, NWELL, *VDD_WELL)
    vbp = join_gates(cell, xmt, "bottom")
    rect(cell, LI, vbp.right, vbp.bottom, xmp3a["pads"][0].left, vbp.top)
    via(cell, LI, MET2, VBP_X - 0.4, vbp.bottom, VBP_X + 0.4, vbp.top)
    ports["VBP"] = (MET2, pin(cell, VBP_X, vbp.center().y, BOTTOM))
    x = xmp3a["pads"][0].center().x
    low, high = (via(cell, LI, MET2, x - 0.4, pad.bottom, x + 0.4, pad.top)
                 for pad in (xmp3a["pads"][0], xmp3b["pads"][0]))
    rect(cell, MET2, low.left, low.bottom, low.right, high.top)

    for column in (xmt["sd"][0], xmt["sd"][2], xmp3a["sd"][0], ntap):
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

    contact = via(cell, LI, MET1, drain.right + 0.19, gate.bottom, gate.right, gate.top)
    x = contact.center().x
    rect(cell, MET1, x - 0.25, gate.center().y, x + 0.25, SECOND_Y)
    via(cell, MET1, MET2, x - 0.25, SECOND_Y - STRAP_VIA / 2, x + 0.25, SECOND_Y + STRAP_VIA / 2)

    # OUT plate, its met3 riser and its pin below
    plate = rect(cell, MET1, source.left, source.bottom, body.right, source.top)
    via(cell, MET1, MET3, plate.left + 0.06, plate.bottom + 0.5, plate.right - 0.05, plate.top - 0.5)
    vline(cell, MET3, OUT_X, plate.center().y, TOP - PIN_LENGTH, OUT_WIDTH)
    via(cell, MET2, MET3, OUT_X - 0.4, TOP - PIN_LENGTH - 0.5, OUT_X + 0.4, TOP - PIN_LENGTH + 0.5)
    ports["OUT"] = (MET2, pin(cell, OUT_X, TOP - PIN_LENGTH, TOP))
    ports["OUT_PIN"] = (MET2, pin(cell, OUT_X, plate.center().y, BOTTOM))

    xms = mos(cell, XMS_X, XMS_Y, 2, 4, 1, kind="nfet", gates="bottom")
    sink = xms["sd"][0]
    rect(cell, MET1, plate.right, sink.bottom + 0.5, sink.right, sink.top - 0.5)
    tap(cell, XMS_X, XMS_Y + 2.5, XMS_X + 4.8, XMS_Y + 3.0, "p", metal=LI)
    via(cell, LI, MET1, xms["sd"][1].center().x - 0.45, XMS_Y + 2.5, xms["sd"][1].center().x + 0.45,
        XMS_Y + 3.0)
    stretch(cell, xms["sd"][1], VSS_RAIL[1])
    vbn = xms["pads"][0]
    via(cell, LI, MET2, VBN_X - 0.4, vbn.bottom, VBN_X + 0.4, vbn.top)
    via_at(cell, MET2, MET3, VBN_X, vbn.center().y, 0.8)
    ports["VBN"] = (MET2, pin(cell, VBN_X, vbn.center().y, BOTTOM))

    # reset drive
    xscp = mos(cell, XSCP_X, GATE_Y, 2.0, SWITCH_L, 1, kind="pfet", gates="none", body=False)
    xifp = mos(cell, XIFP_X, GATE_Y, 1.0, SWITCH_L, 1, kind="pfet", gates="none", body=False)
    xscn = mos(cell, XSCN_X, GATE_Y, 1.0, SWITCH_L, 1, kind="nfet", gates="none")
    xifn = mos(cell, XIFN_X, GATE_Y, 0.42, SWITCH_L, 1, kind="nfet", gates="none")
    pads = [wide_pad(cell, device["gates"][0], GATE_Y, "bottom") for device in (xscp, xifp, xscn, xifn)]
    rect(cell, POLY, pads[1].center().x - 0.225, pads[1].bottom - 0.1, pads[3].center().x + 0.225,
         pads[1].top + 0.1)
    tap(cell, XSCN_X - 0.2, VSS_RAIL[0] + 0.2, XIFN_X + 1.15, VSS_RAIL[1] - 0.3, "p")

    # FS from its pin to the inverter and XSCN, and on to XBON and the switch
    fs_x = pads[2].center().x
    via_at(cell, LI, MET3, fs_x, pads[2].center().y)
    vline(cell, MET3, fs_x, pads[2].center().y, FS_LINE_Y)
    via_at(cell, MET2, MET3, FS_X, FS_LINE_Y)
    ports["FS"] = (MET2, pin(cell, FS_X, FS_LINE_Y, BOTTOM))

    # FSB to XSCP's gate, on to XBOF
    for column in (xifp["sd"][1], xifn["sd"][0]):
        strap(cell, column, FSB_Y)
    contact = via_at(cell, LI, MET2, pads[0].center().x, pads[0].center().y)
    rect(cell, MET2, contact.left, contact.bottom, contact.right, FSB_Y)
    hline(cell, MET2, pads[0].center().x, xifn["sd"][0].center().x, FSB_Y)

    # cmr, second and the supplies
    for column in (xscp["sd"][0], xscn["sd"][0]):
        strap(cell, column, CMR_Y)
    for column in (xscp["sd"][1], xscn["sd"][1]):
        strap(cell, column, SECOND_Y)
    strap(cell, xifp["sd"][0], VDD_Y)
    stretch(cell, xifn["sd"][1], VSS_RAIL[1])

    # Miller capacitors
    # Both top plates come down through islands 1.4 um or more beyond the
    # capacitors, because Magic wants unrelated met3 and met4 1.34 um from
    # capm and capm2 and the KLayout deck 1.2 um from a bottom plate. via2
    # can't sit under capm, so the bottom plate reaches second through a tab
    # beyond its edge.
    zero, bottom, cmr = miller_capacitors(cell)
    via(cell, MET2, MET4, ISLAND_X, ZERO_Y - 0.4, ISLAND_X + 0.8, ZERO_Y + 0.4)
    rect(cell, MET4, zero.right - 0.5, ZERO_Y - 0.5, ISLAND_X + 0.8, ZERO_Y + 0.5)
    rect(cell, MET3, bottom.right - 0.1, SECOND_Y - 0.4, TAB_X + 0.8, SECOND_Y + 0.4)
    via(cell, MET2, MET3, TAB_X, SECOND_Y - 0.4, TAB_X + 0.8, SECOND_Y + 0.4)
    via(cell, MET2, MET4, CMR_X, CMR_Y - CMR_PAD / 2, CMR_X + CMR_PAD, CMR_Y + CMR_PAD / 2)
    x = CMR_X + CMR_PAD / 2
    rect(cell, VIA4, x - VIA4_SIZE / 2, CMR_Y - VIA4_SIZE / 2, x + VIA4_SIZE / 2, CMR_Y + VIA4_SIZE / 2)
    rect(cell, MET5, cmr.right - 1.0, CMR_Y - 0.8, x + VIA4_SIZE / 2 + VIA4_MARGIN, CMR_Y + 0.8)
    hline(cell, MET2, x, xscn["sd"][0].center().x, CMR_Y)

    # second stage
    xmn2 = mos(cell, XMN2_X, XMN2_Y, 2, 16, 1, kind="nfet", gates="top")
    xmn2b = mos(cell, XMN2_X, XMN2B_Y, 2, 16, 1, kind="nfet", gates="top")
    tap(cell, XMN2_X, XMN2_Y - 1.0, XMN2_X + 16.8, XMN2_Y - 0.5, "p", metal=LI)
    strap(cell, xmn2["sd"][1], SECOND_Y)
    strap(cell, xmp3a["sd"][1], SECOND_Y)
    hline(cell, MET2, TAB_X, xmn2["sd"][1].center().x, SECOND_Y)
    low = via(cell, LI, MET2, XMN2_GATE_X - 0.4, xmn2b["pads"][0].bottom, XMN2_GATE_X + 0.4,
              xmn2b["pads"][0].top)
    gate = xmn2["pads"][0]
    via(cell, LI, MET2, XMN2_GATE_X - 0.4, gate.bottom, XMN2_GATE_X + 0.4, gate.top)
    vline(cell, MET2, XMN2_GATE_X, low.center().y, LOW_FIRST2_Y)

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

    # VSS trunk up the mirror's middle column, tied to the VSS riser
    rect(cell, MET1, VSS_X - 0.16, XMN2B_Y, VSS_X + 0.16, MIRROR_Y + 6.2)
    for y in (XMN2_Y - 0.75, MIRROR_Y - 0.75, MIRROR_Y + 5.95):
        via(cell, LI, MET1, VSS_X - 0.45, y - 0.25, VSS_X + 0.45, y + 0.25)
    via_at(cell, MET1, MET4, VSS_X, XMN2_Y - 0.75, RISER_WIDTH)
    ports["VSS_UP"] = (MET4, riser(cell, VSS_X, MET1, sum(VSS_RAIL) / 2))

    # reset boost: the sink, its switches and the drain stack
    finger = XMSB_W / XMSB_FINGERS
    xmsb_x = OUT_X - SD / 2 - OUT_COLUMN * (XMSB_L + SD)
    xmsb = mos(cell, xmsb_x, XMSB_Y, finger, XMSB_L, XMSB_FINGERS, kind="nfet", gates="top")
    boost = join_gates(cell, xmsb, "top")
    width = xmsb["diff"].width()
    tap(cell, xmsb_x, XMSB_Y - 1.0, xmsb_x + width, XMSB_Y - 0.5, "p", metal=LI)
    sinks = xmsb["sd"][1::2]
    sources = xmsb["sd"][0::2]
    low_y = XMSB_Y + 1.0
    for column in sinks:
        via(cell, MET1, MET3 if column is sinks[OUT_COLUMN // 2] else MET2, column.center().x - 0.3,
            low_y - 0.4, column.center().x + 0.3, low_y + 0.4)
    hline(cell, MET2, sinks[0].center().x, sinks[-1].center().x, low_y)
    # The first source column stops at the diffusion, short of XMP3A's
    # second strap below it.
    high_y = XMSB_Y + finger - 1.0
    for column in sources:
        strap(cell, column, high_y)
    for column in sources[1:]:
        stretch(cell, column, XMSB_Y - 0.75)
        via(cell, LI, MET1, column.center().x - 0.3, XMSB_Y - 1.0, column.center().x + 0.3, XMSB_Y - 0.5)
    hline(cell, MET2, sources[0].center().x, sources[-1].center().x, high_y)
    via_at(cell, MET2, MET4, VSS_X, high_y, RISER_WIDTH)

    boost_y = XMSB_Y + finger + BOOST_GAP
    high_vbn = boost_y + VBN_RISE
    chain_right = CHAIN_X + XBD_L + 2 * SD
    if (xmsb_x < XRZ_X + XRZ_SEGMENTS * XRZ_PITCH or chain_right > sources[-1].left - SD
            or high_vbn + TRACK > XMN2B_Y):
        raise ValueError(f"the reset boost ({XMSB_W}/{XMSB_L}, {XBD_W}/{XBD_L}) outgrows its "
                         "space between the resistor and XMN2B")
    switches, fs_pad, fsb_pad = boost_switches(cell, BOOST_X, boost_y)
    middle = switches["sd"][1]
    stretch(cell, middle, boost.center().y)
    via_at(cell, LI, MET1, middle.center().x, boost.center().y, 0.32)
    fs_at = via_at(cell, LI, MET3, fs_pad.left + 0.2, fs_pad.center().y)
    vline(cell, MET3, fs_at.center().x, fs_at.center().y, FS_LINE_Y)
    hline(cell, MET3, fs_at.center().x, fs_riser_x, FS_LINE_Y)
    fsb_at = via_at(cell, LI, MET3, fsb_pad.right - 0.2, fsb_pad.center().y)
    vline(cell, MET3, fsb_at.center().x, fsb_at.center().y, FSB_Y)
    via_at(cell, MET2, MET3, fsb_at.center().x, FSB_Y)
    ports["FS_UP"] = (MET4, riser(cell, fs_riser_x, MET3, FS_LINE_Y, LINE_WIDTH))

    first, last, chain_bar = drain_chain(cell, CHAIN_X, boost_y)
    link = switches["sd"][2]
    rect(cell, MET1, link.left, link.bottom, first.right, link.top)
    rect(cell, MET1, last.left, last.bottom, sources[-1].right, last.top)
    stretch(cell, sources[-1], last.top)

    # VBN up from XMS's gate to XBON and the chain's gates
    vline(cell, MET3, VBN_X, vbn.center().y, high_vbn)
    via(cell, MET2, MET3, VBN_X - 0.4, high_vbn - TRACK / 2, VBN_X + 0.4, high_vbn + TRACK / 2)
    contact = via(cell, LI, MET2, chain_bar.left, chain_bar.top - 0.8, chain_bar.right, chain_bar.top)
    rect(cell, MET2, contact.left, contact.bottom, contact.right, high_vbn)
    supply = switches["sd"][0]
    strap(cell, supply, high_vbn)
    hline(cell, MET2, supply.center().x, VBN_X, high_vbn)

    # VDD and VTUNE risers
    via_at(cell, MET2, MET4, VDD_RISER_X, VDD_Y, RISER_WIDTH)
    ports["VDD_UP"] = (MET4, riser(cell, VDD_RISER_X, MET1, sum(VDD_RAIL) / 2))
    ports["VTUNE_UP"] = (MET4, riser(cell, VTUNE_X, MET2, VSS_RAIL[0] + 0.2))
    ports["VTUNE"] = (MET2, pin(cell, VTUNE_X, VSS_RAIL[0] + 0.2, BOTTOM))

    # nulling resistor, s0 to zero and s9 to first2
    heads = res_high_po(cell, XRZ_X, XRZ_Y, XRZ_LENGTH, XRZ_SEGMENTS, XRZ_PITCH)
    for index in range(XRZ_SEGMENTS - 1):
        end = 0 if index % 2 == 0 else 1
        left, right = heads[index][end], heads[index + 1][end]
        rect(cell, LI, left.left, left.bottom, right.right, left.top)
    for head, y in ((heads[0][1], ZERO_Y), (heads[-1][1], LOW_FIRST2_Y)):
        via(cell, LI, MET2, head.left, head.top - 1.0, head.right, head.top)
        vline(cell, MET2, head.center().x, head.top - 0.5, y)
    hline(cell, MET2, ISLAND_X + 0.4, heads[0][1].center().x, ZERO_Y)
    return cell, ports


if __name__ == "__main__":
    main(draw, "ota")
