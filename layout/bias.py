# ----------------------------------------------------------------------------
# bias.py   layout of the VBP and VBN bias lines
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (RES_NPC, RES_PSDM, RES_RPM, RES_SLOT, box, check_frame, grown,  # noqa: E402
                     hline, main, mim, mos, rect, tap, via, via_at)
from layers import (LI, LICON, MET1, MET2, MET3, MET4, NPC, NWELL, POLY,  # noqa: E402
                    POLYRES, PSDM, RPM)

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Left to right: the filter capacitor, the filter resistor, and the three
# devices, the pfets in one n-well under the VDD strap and the nfet over the
# VSS strap. VBP crosses on met3 at the height of the pfet gate pads, IBIAS
# on met2 under it. Nothing is drawn under the capacitor.
WIDTH        = 53.4
HEIGHT       = 27.0
STRAP        = 1.2

# filter capacitor
XCF_X, XCF_Y = 1.5, 2.7
XCF_SIDE     = 20.0
ISLAND_X     = 23.1           # top-plate drop, 1.46 beyond the bottom plate
DROP         = (2.0, 24.0, 5.0, 24.8)    # bottom plate down to the VDD strap

# filter resistor: ten 13 um segments in series
XRF_X, XRF_Y = 25.0, 2.2
XRF_SEGMENTS = 10
XRF_LENGTH   = 13.0
XRF_PITCH    = 1.5
XRF_WIDTH    = 0.69

# Each head holds two contact slots in a row, 0.35 apart, so that every
# joint of the VBP filter has two cuts.
SLOT_EDGE    = 0.08
SLOT_SPACE   = 0.35
HEAD         = 2 * SLOT_EDGE + 2 * RES_SLOT[1] + SLOT_SPACE

# devices
WELL_X       = 40.6           # n-well left edge
WELL_WIDTH   = 12.0
NTAP_X       = 0.3            # from the n-well edge
XMPD_X       = 1.2
XMPN_X       = 7.0            # XMND sits under XMPN, drains in one column
PFET_Y       = 21.0
NFET_Y       = 3.0
TAP_WIDTH    = 0.5

# wiring
PIN_WIDTH    = 0.5
TRACK        = 0.5
STRAP_VIA    = 0.8            # two via1 cuts on a 0.32 um strap
STACK        = 0.8            # two by two cuts a level
PAD_VIA      = 1.0            # along a gate pad
PAD_INSET    = 0.3



def vline(cell, layer, x, y1, y2, width=PIN_WIDTH):
    return rect(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def pin(cell, x, y):
    """met2 from y up to the top edge. Returns its last micron."""
    vline(cell, MET2, x, y, HEIGHT)
    return db.DBox(x - PIN_WIDTH / 2, HEIGHT - 1.0, x + PIN_WIDTH / 2, HEIGHT)


def stretch(cell, column, y):
    return rect(cell, MET1, column.left, min(column.bottom, y), column.right, max(column.top, y))


def column_via(cell, column):
    """Two via1 cuts to met2 in the middle of a met1 column."""
    y = column.center().y
    return via(cell, MET1, MET2, column.left, y - STRAP_VIA / 2, column.right, y + STRAP_VIA / 2)


def diode(cell, result):
    """Gate pad to the drain column (the right one) in li."""
    pad = result["pads"][0]
    diff = result["diff"]
    x = result["sd"][1].center().x
    rect(cell, LI, pad.left, pad.bottom, x + 0.165, pad.top)
    edge = diff.top if pad.bottom > diff.top else diff.bottom
    rect(cell, LI, x - 0.165, min(edge, pad.bottom), x + 0.165, max(edge, pad.top))


# ----------------------------------------------------------------------------
# Filter resistor
# ----------------------------------------------------------------------------

def resistor(cell):
    """Straight res_high_po segments in one rpm, joined head to head in li.
    Returns the free head of the first segment and of the last, both on top."""
    heads = []
    for index in range(XRF_SEGMENTS):
        left = XRF_X + index * XRF_PITCH
        middle = left + XRF_WIDTH / 2
        rect(cell, POLY, left, XRF_Y, left + XRF_WIDTH, XRF_Y + 2 * HEAD + XRF_LENGTH)
        rect(cell, POLYRES, left, XRF_Y + HEAD, left + XRF_WIDTH, XRF_Y + HEAD + XRF_LENGTH)
        pair = []
        for base in (XRF_Y, XRF_Y + HEAD + XRF_LENGTH):
            for row in range(2):
                bottom = base + SLOT_EDGE + row * (RES_SLOT[1] + SLOT_SPACE)
                rect(cell, LICON, middle - RES_SLOT[0] / 2, bottom, middle + RES_SLOT[0] / 2, bottom + RES_SLOT[1])
            half = RES_SLOT[0] / 2 + SLOT_EDGE
            pair.append(rect(cell, LI, middle - half, base, middle + half, base + HEAD))
        heads.append(pair)

    body = db.DBox(XRF_X, XRF_Y, XRF_X + (XRF_SEGMENTS - 1) * XRF_PITCH + XRF_WIDTH,
                   XRF_Y + 2 * HEAD + XRF_LENGTH)
    box(cell, PSDM, grown(body, RES_PSDM))
    box(cell, NPC, grown(body, RES_NPC))
    box(cell, RPM, grown(body, RES_RPM))

    # joints, alternately at the bottom and the top
    for index in range(XRF_SEGMENTS - 1):
        end = index % 2
        left, right = heads[index][end], heads[index + 1][end]
        rect(cell, LI, left.left, left.bottom, right.right, left.top)
    return heads[0][1], heads[-1][1]


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("bias")
    ports = {}

    # supply straps
    rect(cell, MET1, 0, 0, WIDTH, STRAP)
    rect(cell, MET1, 0, HEIGHT - STRAP, WIDTH, HEIGHT)
    ports["VSS"] = (MET1, db.DBox(0, 0, 1.0, STRAP))
    ports["VDD"] = (MET1, db.DBox(0, HEIGHT - STRAP, 1.0, HEIGHT))
    vdd_y = HEIGHT - STRAP / 2
    vss_y = STRAP / 2

    # mirror pfets, one orientation, in one n-well
    xmpd = mos(cell, WELL_X + XMPD_X, PFET_Y, 4, 4, 1, kind="pfet", gates="bottom", body=False)
    xmpn = mos(cell, WELL_X + XMPN_X, PFET_Y, 4, 4, 1, kind="pfet", gates="bottom", body=False)
    ntap = tap(cell, WELL_X + NTAP_X, PFET_Y, WELL_X + NTAP_X + TAP_WIDTH, PFET_Y + 4, "n")
    rect(cell, NWELL, WELL_X, PFET_Y - 0.2, WELL_X + WELL_WIDTH, PFET_Y + 4.2)
    for column in (xmpd["sd"][0], xmpn["sd"][0], ntap):
        stretch(cell, column, vdd_y)
    diode(cell, xmpd)

    # VBN diode under XMPN
    xmnd = mos(cell, WELL_X + XMPN_X, NFET_Y, 2, 4, 1, kind="nfet", gates="top")
    diff = xmnd["diff"]
    tap(cell, diff.left, NFET_Y - 1.0, diff.right, NFET_Y - 1.0 + TAP_WIDTH, "p")
    stretch(cell, xmnd["sd"][0], vss_y)
    diode(cell, xmnd)

    # VBN up the drain column to its pin
    drain = xmpn["sd"][1]
    column_via(cell, drain)
    column_via(cell, xmnd["sd"][1])
    ports["VBN"] = (MET2, pin(cell, drain.center().x, xmnd["sd"][1].center().y))

    # filter resistor
    vbp_head, ibias_head = resistor(cell)
    track_y = xmpd["pads"][0].center().y

    # IBIAS, from the resistor's last head to the diode's gate pad
    pad = xmpd["pads"][0]
    x = ibias_head.center().x
    via_at(cell, LI, MET2, x, track_y, STACK)
    end = pad.left + PAD_INSET + PAD_VIA
    via(cell, LI, MET2, pad.left + PAD_INSET, pad.bottom, end, pad.top)
    hline(cell, MET2, x, end - TRACK / 2, track_y)
    ports["IBIAS"] = (MET2, pin(cell, x, track_y))

    # VBP, from the capacitor's top plate over the resistor to XMPN's gate
    pad = xmpn["pads"][0]
    x = vbp_head.center().x
    via_at(cell, LI, MET3, x, track_y, STACK)
    end = pad.left + PAD_INSET + PAD_VIA
    via(cell, LI, MET3, pad.left + PAD_INSET, track_y - STACK / 2, end, track_y + STACK / 2)
    hline(cell, MET3, ISLAND_X + STACK / 2, end - STACK / 2, track_y, STACK)
    ports["VBP"] = (MET2, pin(cell, x, track_y))

    # filter capacitor
    # The top plate comes down through a met3 island 1.46 um beyond the
    # bottom plate, because Magic wants unrelated met3 1.34 um from capm and
    # the KLayout deck 1.2 um from a bottom plate.
    top, bottom = mim(cell, XCF_X, XCF_Y, XCF_SIDE, XCF_SIDE)
    via(cell, MET3, MET4, ISLAND_X, track_y - STACK / 2, ISLAND_X + STACK, track_y + STACK / 2)
    rect(cell, MET4, top.right - 0.5, track_y - 0.5, ISLAND_X + STACK, track_y + 0.5)
    left, low, right, high = DROP
    rect(cell, MET3, left, bottom.top - 0.1, right, high)
    via(cell, MET1, MET3, left, low, right, high)
    rect(cell, MET1, left, low, right, vdd_y)

    check_frame(cell, WIDTH, HEIGHT)
    return cell, ports


if __name__ == "__main__":
    main(draw, "bias")
