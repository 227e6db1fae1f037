# ----------------------------------------------------------------------------
# channel.py   one recording channel, drawn with klayout.db
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import capacitors  # noqa: E402
import ota  # noqa: E402
from devices import (box, cuts, gate_contact, grown, label, licons, rect,  # noqa: E402
                     tap, via_at)
from layers import DIFF, LI, MCON, MET1, MET2, MET3, MET4, NSDM, POLY  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The array sits above the OTA. Between them runs a channel that holds, from
# the bottom up, SUM on met2, VTUNE on met3, the pseudo-resistor and OUT on
# met2, so that no SUM wire runs beside or across an OUT wire. VTUNE keeps
# 2.2 um above the OTA, because Magic wants unrelated met3 1.34 um from the
# Miller capacitor's plate.
CHANNEL     = 11.0
VTUNE_Y     = 2.2
SUM_Y       = 1.2
STACK_Y     = 5.0
OUT_Y       = 8.6
WIRE        = 0.5
WIDE        = 1.0
SUM_DROP    = 2.5    # SUM's met4 drop, right of the array
OUT_DROP    = 3.0    # OUT's met3 drop, left of the array
IN_REACH    = 5.0
STACK_SPAN  = 12.0   # from the stack's B end to the OTA's INN pin

# ----------------------------------------------------------------------------
# Pseudo-resistor
# ----------------------------------------------------------------------------
STACK_W     = 1.0
STACK_L     = 2.0
STACK_END   = 0.29   # smallest contacted diffusion, on A (SUM)
STACK_MID   = 0.21   # shared, uncontacted
GATE_REACH  = 0.33   # poly end cap and gap to the joining bar
BAR         = 0.5


def draw_pseudores(layout):
    cell = layout.create_cell("pseudores")
    length = 2 * STACK_END + 2 * STACK_L + STACK_MID
    diff = rect(cell, DIFF, 0, 0, length, STACK_W)
    box(cell, NSDM, grown(diff, 0.125))

    # gates, joined above the diffusion
    bar = STACK_W + GATE_REACH
    for left in (STACK_END, STACK_END + STACK_L + STACK_MID):
        rect(cell, POLY, left, -0.13, left + STACK_L, bar + BAR)
    rect(cell, POLY, STACK_END, bar, length - STACK_END, bar + BAR)
    gate = gate_contact(cell, STACK_END, bar + BAR / 2, STACK_END + STACK_L)

    # ends
    ports = {}
    for name, left in (("B", 0.0), ("A", length - STACK_END)):
        contacts = db.DBox(left + 0.06, 0.06, left + STACK_END - 0.06, STACK_W - 0.06)
        licons(cell, contacts)
        box(cell, LI, grown(contacts, 0.0, 0.08))
        cuts(cell, MCON, contacts, 0.17, 0.19)
        ports[name] = (MET1, rect(cell, MET1, left, 0, left + STACK_END, STACK_W))
    ports["VTUNE"] = (MET1, via_at(cell, LI, MET1, gate.center().x, gate.center().y))
    ports["VSS"] = (MET1, tap(cell, 0, -1.6, length, -1.0, kind="p"))
    return cell, ports


# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------
def hwire(cell, layer, x1, x2, y, width=WIRE):
    return rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=WIRE):
    return rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def place(top, child, x, y, ports):
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    return {name: (layer, shape.moved(db.DVector(x, y))) for name, (layer, shape) in ports.items()}


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("channel")
    amp_cell, amp = ota.draw(layout)
    array_cell, array = capacitors.draw(layout)
    stack_cell, stack = draw_pseudores(layout)

    amp = place(top, amp_cell, 0, 0, amp)
    base = amp_cell.dbbox().top + CHANNEL
    array = place(top, array_cell, 0, base, array)
    height = amp_cell.dbbox().top
    inn = amp["INN"][1]
    stack_x = inn.center().x - STACK_SPAN
    stack = place(top, stack_cell, stack_x, height + STACK_Y, stack)
    ports = {}

    # summing node
    # SUM drops on met4 right of the array, runs left on met2 along the
    # bottom of the channel and rises to the stack's A end beside INN.
    sum_pin = array["SUM"][1]
    drop = sum_pin.right + SUM_DROP
    hwire(top, MET4, sum_pin.left, drop + WIDE / 2, sum_pin.center().y, WIDE)
    vwire(top, MET4, drop, height + SUM_Y - WIDE / 2, sum_pin.top, WIDE)
    via_at(top, MET2, MET4, drop, height + SUM_Y, WIDE)
    hwire(top, MET2, inn.center().x - WIRE / 2, drop, height + SUM_Y)
    stack_a = stack["A"][1]
    via_at(top, MET1, MET2, stack_a.center().x, stack_a.center().y)
    hwire(top, MET2, stack_a.center().x, inn.center().x + WIRE / 2, stack_a.center().y)
    vwire(top, MET2, inn.center().x, inn.bottom, stack_a.center().y + WIRE / 2)

    # output
    # OUT leaves the array on the left, drops on met3 and runs on met2 above
    # the stack to its B end, clear of every SUM wire.
    out_pin = array["OUT"][1]
    out_drop = out_pin.left - OUT_DROP
    out_y = height + OUT_Y
    hwire(top, MET3, out_drop - WIRE / 2, out_pin.right, out_pin.center().y, out_pin.height())
    vwire(top, MET3, out_drop, out_y - WIRE / 2, out_pin.top)
    via_at(top, MET2, MET3, out_drop, out_y, WIRE)
    stack_b = stack["B"][1]
    hwire(top, MET2, out_drop, stack_b.center().x + WIRE / 2, out_y)
    amp_out = amp["OUT"][1]
    vwire(top, MET2, amp_out.center().x, amp_out.bottom, out_y)
    vwire(top, MET2, stack_b.center().x, stack_b.center().y, out_y)
    via_at(top, MET1, MET2, stack_b.center().x, stack_b.center().y)
    ports["OUT"] = (MET2, amp_out)

    # tune voltage, out to the left edge on met3
    gate = stack["VTUNE"][1]
    left = out_drop - IN_REACH
    via_at(top, MET1, MET3, gate.center().x, gate.center().y)
    vwire(top, MET3, gate.center().x, height + VTUNE_Y - WIRE / 2, gate.center().y)
    ports["VTUNE"] = (MET3, hwire(top, MET3, left, gate.center().x + WIRE / 2, height + VTUNE_Y))

    # electrode
    in_pin = array["IN"][1]
    ports["IN"] = (MET3, hwire(top, MET3, left, in_pin.right, in_pin.center().y, in_pin.height()))

    # ground
    # The stack's tap rises on met3 into the array's dummy ring, and the ring
    # comes down right of the OTA to its VSS pin below the cell.
    tie = stack["VSS"][1]
    tie_x = tie.center().x
    via_at(top, MET1, MET3, tie_x, tie.center().y)
    vwire(top, MET3, tie_x, tie.center().y, base + WIDE)
    vss = amp["VSS"][1]
    ring_x = amp_cell.dbbox().right + SUM_DROP
    below = -SUM_DROP
    vwire(top, MET3, ring_x, below - WIRE / 2, base + WIDE)
    via_at(top, MET2, MET3, ring_x, below, WIRE)
    hwire(top, MET2, vss.center().x - WIRE / 2, ring_x, below)
    vwire(top, MET2, vss.center().x, below, vss.top)
    ports["VSS"] = (MET2, vss)

    # OTA pins
    ports["VDD"] = amp["VDD"]
    ports["VREF"] = amp["INP"]
    ports["VBP"] = amp["VBP"]
    ports["VBN"] = amp["VBN"]
    for name, (layer, shape) in ports.items():
        label(top, layer, name, shape.center().x, shape.center().y)
    return top, ports


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: channel.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(sys.argv[1])
