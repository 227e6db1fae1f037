# ----------------------------------------------------------------------------
# mux4.py   layout of the four-way transmission-gate multiplexer
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (LICON_SIZE, check_frame, cuts, licons, main, mos, rect, tap,  # noqa: E402
                     via, via_at)
from layers import LI, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Four copies of one gate cell at one pitch, and the OUT riser left of the
# first. In each gate, left to right: the enable inverter, then the
# transmission gate, nfets over the VSS strap and pfets under the VDD strap.
# OUT runs on met2 along the p-tap strip, under the nfets.
#
# Every EN line has an OUT line of the same length 1.95 um to its left: the
# previous gate's, or for the first gate the riser, which stands where a
# gate before it would have its own. The four gates then kick MUXOUT alike
# when their enables fall. A riser between the middle gates gave EN2 three
# times the others' coupling to OUT.
WIDTH        = 18.7
HEIGHT       = 9.1
STRAP        = 1.2
TAP_WIDTH    = 0.5
TAP_INSET    = 1.0            # tap strips from the left and right edges
WELL_INSET   = 0.8

# gate cell, x from its origin
GATE_X       = 2.45
PITCH        = 4.0
INVERTER_X   = 0.6            # diffusion left edges
SWITCH_X     = 2.0
NFET_TOP     = 3.1            # both nfets end here
PFET_Y       = 5.1            # both pfets start here
NTAP_Y       = 7.4

# EN: a poly bar from the inverter's gate to XMN's, contacted left of the
# inverter over its source column. A 0.15 um gate is too short to hold the
# licon of a gate pad, so both gates share one contact on the bar.
BAR_GAP      = 0.33           # diffusion to bar, as a gate pad
BAR          = 0.5
EN_X         = 0.8
POLY_PAD     = 0.5

# wiring
LINE         = 0.32           # IN and EN lines, one via1 column wide
OUT_LINE     = 0.52           # covers both OUT drain columns
BUS_Y        = 1.5
BUS          = 0.5
STRAP_VIA    = 0.8            # two via1 cuts on a 0.32 um strap


def vline(cell, layer, x, y1, y2, width):
    return rect(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def column_via(cell, column):
    """Two via1 cuts to met2 in the middle of a met1 column."""
    y = column.center().y
    return via(cell, MET1, MET2, column.left, y - STRAP_VIA / 2, column.right, y + STRAP_VIA / 2)


def stretch(cell, column, y):
    return rect(cell, MET1, column.left, min(column.bottom, y), column.right, max(column.top, y))


# ----------------------------------------------------------------------------
# One gate
# ----------------------------------------------------------------------------

def draw_gate(layout):
    """Inverter and transmission gate. Returns the cell and the x of its EN,
    IN and OUT lines."""
    cell = layout.create_cell("mux4_gate")

    # devices
    xin = mos(cell, INVERTER_X, NFET_TOP - 0.42, 0.42, 0.15, 1, kind="nfet", gates="none")
    xip = mos(cell, INVERTER_X, PFET_Y, 0.84, 0.15, 1, kind="pfet", gates="none", body=False)
    xmn = mos(cell, SWITCH_X, NFET_TOP - 1.0, 1.0, 0.15, 1, kind="nfet", lvt=True, gates="none")
    xmp = mos(cell, SWITCH_X, PFET_Y, 2.0, 0.35, 1, kind="pfet", lvt=True, gates="bottom", body=False)

    # The implants of the two devices of a row would stand 0.2 um apart,
    # under their spacing rule, so each row gets one.
    rect(cell, NSDM, INVERTER_X - 0.125, xmn["diff"].bottom - 0.125, xmn["diff"].right + 0.125, NFET_TOP + 0.125)
    rect(cell, PSDM, INVERTER_X - 0.125, PFET_Y - 0.125, xmp["diff"].right + 0.125, xip["diff"].top + 0.125)

    # EN bar, the inverter gate through it and XMN's gate up to it
    bar_y = NFET_TOP + BAR_GAP
    inverter = xin["gates"][0]
    switch = xmn["gates"][0]
    rect(cell, POLY, inverter.left, inverter.top, inverter.right, xip["gates"][0].bottom)
    rect(cell, POLY, switch.left, switch.top, switch.right, bar_y)
    rect(cell, POLY, EN_X - POLY_PAD / 2, bar_y, switch.right, bar_y + BAR)
    middle = bar_y + BAR / 2
    contact = db.DBox(EN_X - LICON_SIZE / 2, middle - LICON_SIZE / 2, EN_X + LICON_SIZE / 2, middle + LICON_SIZE / 2)
    licons(cell, contact)
    rect(cell, NPC, contact.left - 0.1, contact.bottom - 0.1, contact.right + 0.1, contact.top + 0.1)
    via_at(cell, LI, MET2, EN_X, middle, 0.4)
    vline(cell, MET2, EN_X, middle, HEIGHT, LINE)

    # ENB, the inverter's drains to XMP's gate pad
    drain = xin["sd"][1]
    rect(cell, MET1, drain.left, drain.bottom, drain.right, xip["sd"][1].top)
    pad = xmp["pads"][0]
    x = drain.center().x
    rect(cell, LI, x - 0.165, pad.bottom, pad.right, pad.top)
    cuts(cell, MCON, db.DBox(x - 0.085, pad.bottom, x + 0.085, pad.top), 0.17, 0.19)

    # supplies of the inverter
    stretch(cell, xin["sd"][0], STRAP)
    stretch(cell, xip["sd"][0], HEIGHT - STRAP)

    # IN, XMN's and XMP's left columns up to the top edge
    for column in (xmn["sd"][0], xmp["sd"][0]):
        column_via(cell, column)
    in_x = xmn["sd"][0].center().x
    vline(cell, MET2, in_x, xmn["sd"][0].center().y, HEIGHT, LINE)

    # OUT, XMP's and XMN's right columns down to the bus
    for column in (xmn["sd"][1], xmp["sd"][1]):
        column_via(cell, column)
    out_x = (xmn["sd"][1].left + xmp["sd"][1].right) / 2
    vline(cell, MET2, out_x, BUS_Y - BUS / 2, HEIGHT, OUT_LINE)
    return cell, {"EN": EN_X, "IN": in_x, "OUT": out_x}


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(layout):
    top = layout.create_cell("mux4")
    gate, lines = draw_gate(layout)
    ports = {}

    # supply straps, tap strips and the n-well
    rect(top, MET1, 0, 0, WIDTH, STRAP)
    rect(top, MET1, 0, HEIGHT - STRAP, WIDTH, HEIGHT)
    ports["VSS"] = (MET1, db.DBox(0, 0, 1.0, STRAP))
    ports["VDD"] = (MET1, db.DBox(0, HEIGHT - STRAP, 1.0, HEIGHT))
    tap(top, TAP_INSET, STRAP, WIDTH - TAP_INSET, STRAP + TAP_WIDTH, "p")
    tap(top, TAP_INSET, NTAP_Y, WIDTH - TAP_INSET, NTAP_Y + TAP_WIDTH, "n")
    rect(top, NWELL, WELL_INSET, PFET_Y - 0.18, WIDTH - WELL_INSET, NTAP_Y + TAP_WIDTH + 0.18)

    # four identical gates
    origins = [GATE_X + index * PITCH for index in range(4)]
    for index, x in enumerate(origins):
        top.insert(db.DCellInstArray(gate.cell_index(), db.DTrans(db.DVector(x, 0))))
        for name in ("IN", "EN"):
            centre = x + lines[name]
            ports[f"{name}{index}"] = (MET2, rect(top, MET2, centre - LINE / 2, HEIGHT - 1.0,
                                                  centre + LINE / 2, HEIGHT))

    # OUT bus and its riser, one pitch left of the first gate's OUT line
    riser_x = origins[0] + lines["OUT"] - PITCH
    last = origins[-1] + lines["OUT"]
    rect(top, MET2, riser_x - OUT_LINE / 2, BUS_Y - BUS / 2, last + OUT_LINE / 2, BUS_Y + BUS / 2)
    vline(top, MET2, riser_x, BUS_Y - BUS / 2, HEIGHT, OUT_LINE)
    ports["OUT"] = (MET2, db.DBox(riser_x - OUT_LINE / 2, HEIGHT - 1.0, riser_x + OUT_LINE / 2, HEIGHT))

    check_frame(top, WIDTH, HEIGHT)
    return top, ports


if __name__ == "__main__":
    main(draw, "mux4")
