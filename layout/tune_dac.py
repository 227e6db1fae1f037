# ----------------------------------------------------------------------------
# tune_dac.py   layout of the VTUNE generator
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (LICON_SIZE, POLY_ENDCAP, RES_HEAD, RES_NPC, RES_PSDM,  # noqa: E402
                     RES_RPM, RES_SLOT, box, cuts, grown, join_gates, licons, main, mos, rect,
                     res_high_po, tap, via, wide_pad)
from layers import (DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY,  # noqa: E402
                    PSDM, RPM, TAP)

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# From the bottom up: the VSS strap, the tap string, the five switch rows
# with the bit inverters at their left ends, the replica under the feed's
# VTUNE end, the feed row and the VDD strap. The string's taps all reach its
# top edge in order, one every 1.5 um, so the first switch row sits on them.
WIDTH        = 98.0
HEIGHT       = 48.3
STRAP        = 1.4           # VSS and VDD straps
PTAP         = (0.45, 0.95)  # substrate tap under the VSS strap
NTAP_DROP    = (1.3, 0.85)   # n-tap under the VDD strap, from the top edge
PIN_WIDTH    = 0.5
PIN_LENGTH   = 1.0
TRACK        = 0.5
VIA_SPAN     = 0.8           # two cuts a level on a 0.32 um strap
STRAP_HALF   = 0.16

# string: 62 segments and a dummy at each end, one pitch
SEGMENTS     = 62
SEG_W        = 0.69
SEG_L        = 16.0
STRING_X     = 1.5
STRING_Y     = 2.4
PITCH        = 1.5
FIRST_TAP    = 15            # tap k sits above segment 15 + k
TAPS         = 32

# switch rows, one per tree level
ROW_Y        = 24.8          # first row's diffusion
ROW_TAP      = (1.42, 1.0)   # substrate tap, below the first row's diffusion
ROW_PITCH    = 3.0
LEVELS       = 5
SWITCH_W     = 1.0
SWITCH_L     = 0.15
SWITCH_SD    = 0.6           # column pitch 0.75, so a pair spans two taps
COLUMN_PITCH = SWITCH_SD + SWITCH_L
JOG_RISE     = 1.0           # diffusion top to the jog line above it

# bit inverters, left of the rows
INV_W        = 0.42
INV_L        = 1.0
VSS_X        = STRING_X + SEG_W / 2   # VSS trunk over the left dummy
INV_TAP_X    = 1.6                    # substrate tap under the trunk
INV_NFET_X   = 2.5
INV_PFET_X   = 5.1
INV_NTAP_X   = 7.3
TAP_WIDTH    = 0.5
TUNE_X       = [8.8, 9.8, 10.8, 11.8, 12.8]
VBP_X        = 15.0

# feed row and replica
FEED_X       = 6.5           # column 0 over the inverters' VDD column
FEED_Y       = 41.9
FEED_W       = 4.0
FEED_L       = 4.0
FEEDS        = 20
REPLICA_Y    = 39.7
REPLICA_W    = 1.0
REPLICA_L    = 2.0
REPLICA_END  = 0.29          # both ends as the stack's contacted end
REPLICA_TAP  = 96.1
END_METAL    = 0.32


def hline(cell, layer, x1, x2, y, width=TRACK):
    return rect(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, layer, x, y1, y2, width=TRACK):
    return rect(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def strap_via(cell, x, y, bottom=MET1):
    """Two cuts a level from bottom to met2 on a strap centred at x."""
    return via(cell, bottom, MET2, x - STRAP_HALF, y - VIA_SPAN / 2, x + STRAP_HALF, y + VIA_SPAN / 2)


def pin(x):
    """Top-edge end of a met2 pin line at x."""
    return db.DBox(x - PIN_WIDTH / 2, HEIGHT - PIN_LENGTH, x + PIN_WIDTH / 2, HEIGHT)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def strip(cell, x1, y1, x2, y2):
    """Long substrate tap in li. Its licons keep 0.2 um apart, because
    snapping to the 5 nm grid pulls some pairs at 0.17 um 5 nm closer."""
    diff = rect(cell, TAP, x1, y1, x2, y2)
    box(cell, PSDM, grown(diff, 0.125))
    cuts(cell, LICON, grown(diff, -0.12), LICON_SIZE, 0.2)
    return box(cell, LI, diff)


def switch(cell, column, y):
    """Two nfet switches sharing their middle column, the left column at x
    = column. The left gate is contacted below, the right one above.
    Returns the met1 columns and the two pads' li."""
    result = mos(cell, column - SWITCH_SD / 2, y, SWITCH_W, SWITCH_L, 2, sd=SWITCH_SD, gates="none")
    low = wide_pad(cell, result["gates"][0], y, "bottom")
    high = wide_pad(cell, result["gates"][1], y + SWITCH_W, "top")
    return result["sd"], low, high


def inverter(cell, y):
    """nfet and pfet of one bit, diffusions from y, gates contacted above.
    Returns the gate pads' li, the output's li and the met1 source columns
    (VSS, VDD)."""
    nfet = mos(cell, INV_NFET_X, y, INV_W, INV_L, 1, sd=0.4, gates="none")
    pfet = mos(cell, INV_PFET_X, y, INV_W, INV_L, 1, kind="pfet", sd=0.4, gates="none", body=False)
    pads = [wide_pad(cell, device["gates"][0], y + INV_W, "top") for device in (nfet, pfet)]

    # body ties beside the source columns
    ground = tap(cell, INV_TAP_X, y, INV_TAP_X + TAP_WIDTH, y + INV_W, "p")
    well = tap(cell, INV_NTAP_X, y, INV_NTAP_X + TAP_WIDTH, y + INV_W, "n", metal=LI)
    source, supply = nfet["sd"][0], pfet["sd"][1]
    rect(cell, LI, ground.left, y + 0.05, source.center().x, y + INV_W - 0.05)
    rect(cell, LI, supply.center().x, y + 0.05, well.right, y + INV_W - 0.05)

    drain_n, drain_p = nfet["sd"][1], pfet["sd"][0]
    output = rect(cell, LI, drain_n.center().x, y + 0.05, drain_p.center().x, y + INV_W - 0.05)
    return pads, output, source, supply


# ----------------------------------------------------------------------------
# Tap string
# ----------------------------------------------------------------------------

def column_x(index):
    return STRING_X + index * PITCH


def tap_x(k):
    return column_x(FIRST_TAP + k) + SEG_W / 2 + PITCH / 2


def head(index, end):
    """li over one head's licon slot, end 0 at the bottom and 1 at the top."""
    middle = column_x(index) + SEG_W / 2
    base = STRING_Y + end * (RES_HEAD + SEG_L)
    return db.DBox(middle - RES_SLOT[0] / 2 - 0.08, base, middle + RES_SLOT[0] / 2 + 0.08,
                   base + RES_SLOT[1] + 0.16)


def string(cell):
    """62 segments from VSS (column 1) to VREF (column 62), and a dummy in
    columns 0 and 63."""
    for index in (0, SEGMENTS + 1):
        res_high_po(cell, column_x(index), STRING_Y, SEG_L)

    # segments, each joined to the next head to head
    # Segment j ends at the top after odd j and at the bottom after even j.
    for index in range(1, SEGMENTS + 1):
        res_high_po(cell, column_x(index), STRING_Y, SEG_L)
        if index < SEGMENTS:
            end = head(index, index % 2)
            rect(cell, LI, end.left, end.bottom, end.right + PITCH, end.top)

    # one implant and rpm over the whole row
    body = db.DBox(column_x(0), STRING_Y, column_x(SEGMENTS + 1) + SEG_W, STRING_Y + 2 * RES_HEAD + SEG_L)
    box(cell, PSDM, grown(body, RES_PSDM))
    box(cell, NPC, grown(body, RES_NPC))
    box(cell, RPM, grown(body, RES_RPM))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("tune_dac")
    ports = {}

    # supply straps
    ports["VSS"] = (MET1, rect(cell, MET1, 0, 0, WIDTH, STRAP))
    tap(cell, 1.0, PTAP[0], WIDTH - 1.0, PTAP[1], "p")
    ports["VDD"] = (MET1, rect(cell, MET1, 0, HEIGHT - STRAP, WIDTH, HEIGHT))

    # string, dummies on the VSS trunks, VSS at column 1
    string(cell)
    bottom_y = head(1, 0).center().y
    top_y = head(1, 1).center().y
    for index in (0, SEGMENTS + 1):
        x = column_x(index) + SEG_W / 2
        for y in (bottom_y, top_y):
            via(cell, LI, MET1, x - STRAP_HALF, y - VIA_SPAN / 2, x + STRAP_HALF, y + VIA_SPAN / 2)
    ground_head = head(1, 0)
    via(cell, LI, MET1, ground_head.left, bottom_y - VIA_SPAN / 2, ground_head.right, bottom_y + VIA_SPAN / 2)
    rect(cell, MET1, ground_head.left, STRAP - 0.1, ground_head.right, bottom_y)

    # VREF from the last head, up between it and the dummy
    vref_head = head(SEGMENTS, 0)
    vref_x = column_x(SEGMENTS) + SEG_W + (PITCH - SEG_W) / 2
    strap_via(cell, vref_head.center().x, bottom_y, LI)
    hline(cell, MET2, vref_head.center().x - STRAP_HALF, vref_x + PIN_WIDTH / 2, bottom_y)
    vline(cell, MET2, vref_x, bottom_y - TRACK / 2, HEIGHT, PIN_WIDTH)
    ports["VREF"] = (MET2, pin(vref_x))

    # taps to the string's top edge
    # Odd taps lie on bottom joins and rise on met1 between two heads that
    # are not joined at the top.
    for k in range(TAPS):
        x = tap_x(k)
        y = top_y if k % 2 == 0 else bottom_y
        via(cell, LI, MET1, x - STRAP_HALF, y - VIA_SPAN / 2, x + STRAP_HALF, y + VIA_SPAN / 2)
        rect(cell, MET1, x - STRAP_HALF, y, x + STRAP_HALF, ROW_Y)

    # substrate tap under the switch rows
    # Magic's LU.2 wants every n-diffusion within 15 um of a p-tap; this
    # strip reaches all five rows, on VSS through the left trunk.
    row_tap = strip(cell, INV_TAP_X, ROW_Y - ROW_TAP[0], tap_x(TAPS - 1) + 1.0, ROW_Y - ROW_TAP[1])
    via(cell, LI, MET1, VSS_X - STRAP_HALF, row_tap.bottom, VSS_X + STRAP_HALF, row_tap.top)

    # switch rows
    # Each device takes two nodes of the level below: the left one under
    # the inverted bit, on the row's lower bar, and the right one under the
    # bit, on the upper bar.
    lefts = [tap_x(2 * m) for m in range(TAPS // 2)]
    middles = []
    bars = []
    for level in range(LEVELS):
        y = ROW_Y + level * ROW_PITCH
        if level:
            lefts = [(middles[2 * j] + middles[2 * j + 1]) / 2 - COLUMN_PITCH for j in range(len(middles) // 2)]
        row = [switch(cell, left, y) for left in lefts]

        # jogs from the middles below to the outer columns here
        if level:
            jog = y - ROW_PITCH + SWITCH_W + JOG_RISE
            for j, (columns, _, _) in enumerate(row):
                for child, column in ((middles[2 * j], columns[0]), (middles[2 * j + 1], columns[2])):
                    x = column.center().x
                    vline(cell, MET1, child, y - ROW_PITCH + SWITCH_W, jog + VIA_SPAN / 2, 2 * STRAP_HALF)
                    strap_via(cell, child, jog)
                    hline(cell, MET2, child, x, jog)
                    strap_via(cell, x, jog)
                    vline(cell, MET1, x, jog - VIA_SPAN / 2, y, 2 * STRAP_HALF)
        middles = [columns[1].center().x for columns, _, _ in row]
        low = db.DBox(row[0][1].left, row[0][1].bottom, row[-1][1].right, row[0][1].top)
        high = db.DBox(row[0][2].left, row[0][2].bottom, row[-1][2].right, row[0][2].top)
        bars.append((y, low, high))

    # bit inverters at the rows' left ends
    # TUNEn drives the upper bar of row n and its inverter the lower bar.
    supplies = []
    grounds = []
    for bit, (y, low, high) in enumerate(bars):
        pads, output, source, supply = inverter(cell, y + SWITCH_W - INV_W)
        rect(cell, LI, pads[0].left, high.bottom, high.right, high.top)
        stub = output.center().x
        rect(cell, LI, stub - 0.15, low.bottom, stub + 0.15, output.top)
        rect(cell, LI, stub - 0.15, low.bottom, low.right, low.top)
        via(cell, LI, MET2, TUNE_X[bit] - 0.4, high.bottom, TUNE_X[bit] + 0.4, high.top)
        vline(cell, MET2, TUNE_X[bit], high.center().y, HEIGHT, PIN_WIDTH)
        ports[f"TUNE{bit}"] = (MET2, pin(TUNE_X[bit]))
        supplies.append(supply)
        grounds.append(source)

    # feed row: twenty 4/4 pfets in series, VDD at column 0, VTUNE at 20
    feed = mos(cell, FEED_X, FEED_Y, FEED_W, FEED_L, FEEDS, kind="pfet", gates="top", body=False)
    vbp = join_gates(cell, feed, "top")
    supply_column, vtune_column = feed["sd"][0], feed["sd"][-1]
    ntap_y = (HEIGHT - NTAP_DROP[0], HEIGHT - NTAP_DROP[1])
    tap(cell, feed["diff"].left, ntap_y[0], feed["diff"].right, ntap_y[1], "n")
    rect(cell, MET1, supply_column.left, supply_column.top, supply_column.right, HEIGHT - STRAP + 0.1)
    via(cell, LI, MET2, VBP_X - 0.4, vbp.bottom, VBP_X + 0.4, vbp.top)
    vline(cell, MET2, VBP_X, vbp.center().y, HEIGHT, PIN_WIDTH)
    ports["VBP"] = (MET2, pin(VBP_X))

    # one n-well for the feed and the inverters' pfets
    well_top = ntap_y[1] + 0.18
    rect(cell, NWELL, feed["diff"].left - 0.18, feed["diff"].bottom - 0.18, feed["diff"].right + 0.18, well_top)
    rect(cell, NWELL, INV_PFET_X - 0.18, bars[0][0] + SWITCH_W - INV_W - 0.18, INV_NTAP_X + TAP_WIDTH + 0.18,
         feed["diff"].bottom)

    # supply trunks through the inverters
    rect(cell, MET1, supply_column.left, supplies[0].bottom, supply_column.right, supply_column.bottom)
    rect(cell, MET1, VSS_X - 0.2, STRAP - 0.1, VSS_X + 0.2, grounds[-1].top)

    # replica, drain under the feed's VTUNE column
    # Drawn as one device of the pseudo-resistor stack: gate vertical,
    # diffusion 1 um high, both ends contacted over 0.29 um.
    drain_x = vtune_column.center().x
    right = drain_x + REPLICA_END / 2
    left = right - 2 * REPLICA_END - REPLICA_L
    diff = rect(cell, DIFF, left, REPLICA_Y, right, REPLICA_Y + REPLICA_W)
    box(cell, NSDM, grown(diff, 0.125))
    gate = rect(cell, POLY, left + REPLICA_END, REPLICA_Y - POLY_ENDCAP, right - REPLICA_END,
                REPLICA_Y + REPLICA_W)
    pad = wide_pad(cell, gate, diff.top, "top")
    ends = {}
    for name, x in (("source", left), ("VTUNE", right - REPLICA_END)):
        contacts = db.DBox(x + 0.06, REPLICA_Y + 0.06, x + REPLICA_END - 0.06, REPLICA_Y + REPLICA_W - 0.06)
        licons(cell, contacts)
        ends[name] = box(cell, LI, grown(contacts, 0.0, 0.08))
        cuts(cell, MCON, contacts, 0.17, 0.19)
    ground = tap(cell, REPLICA_TAP, REPLICA_Y, REPLICA_TAP + TAP_WIDTH, REPLICA_Y + REPLICA_W, "p")
    trunk_x = column_x(SEGMENTS + 1) + SEG_W / 2
    rect(cell, MET1, trunk_x - 0.2, STRAP - 0.1, trunk_x + 0.2, ground.top)

    # VTUNE: gate pad to drain in li, drain up to the feed column in met1,
    # and from there to the pin on met2
    drain = ends["VTUNE"]
    rect(cell, LI, pad.left, pad.bottom, drain.right, pad.top)
    rect(cell, LI, drain.left, drain.bottom, drain.right, pad.top)
    rect(cell, MET1, drain_x - END_METAL / 2, REPLICA_Y, drain_x + END_METAL / 2, vtune_column.bottom)
    strap_via(cell, drain_x, vtune_column.top - VIA_SPAN / 2 - 0.1)
    vline(cell, MET2, drain_x, vtune_column.top - VIA_SPAN - 0.1, HEIGHT, PIN_WIDTH)
    ports["VTUNE"] = (MET2, pin(drain_x))

    # source: from the last row's middle to the replica's far end
    source_x = left + REPLICA_END / 2
    source_y = bars[-1][0] + SWITCH_W + JOG_RISE
    vline(cell, MET1, middles[0], bars[-1][0] + SWITCH_W, source_y + VIA_SPAN / 2, 2 * STRAP_HALF)
    strap_via(cell, middles[0], source_y)
    hline(cell, MET2, middles[0], source_x, source_y)
    strap_via(cell, source_x, source_y)
    rect(cell, MET1, source_x - END_METAL / 2, source_y, source_x + END_METAL / 2, REPLICA_Y + REPLICA_W)
    return cell, ports


if __name__ == "__main__":
    main(draw, "tune_dac")
