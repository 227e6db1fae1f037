# ----------------------------------------------------------------------------
# channel.py   one recording channel, drawn with klayout.db
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import capacitors  # noqa: E402
import ota  # noqa: E402
from devices import (LICON_SIZE, box, check_frame, cuts, gate_contact, grown,  # noqa: E402
                     isolated_pwell, label, licons, mos, rect, tap, via, via_at)
from layers import (CAPM, DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4,  # noqa: E402
                    NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1)

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# From the bottom up: the VDD and VSS straps, the OTA, the channel with the
# shielded pseudo-resistor and the reset switch, and the array. Every pin
# but IN ends on the bottom edge; the OTA carries them down and raises the
# supplies, VTUNE, FS and VREF on met4. OUT comes down the left edge under
# the array's dummy strip and along the channel over the stack to the
# switch. SUM comes down from the array right of the stack, runs under the
# plate to the stack's A end, across to the switch and down along the OTA's
# top edge to INN, so the two never run side by side. IN leaves the array
# at the top edge.
OTA_X       = 1.36   # Cm's capm 1.5 um inside the left edge
WELL_INSET  = 0.64   # the pair's n-well to the right edge
TOP_MARGIN  = 1.2    # array to the top edge, its capm 1.5 um inside
WIRE        = 0.5
JOG         = 0.55   # met2 jogs into the OTA's top pins, above its edge
PAD         = 1.0    # SUM's met4 to met2 drop, 2 x 2 cuts a level
BUS         = 1.4    # VSS met3 along the array's foot
SPACE       = 0.5    # met3 pads to the shield plate
STACK_SHIFT = 3.6    # OTA's OUT pin to the diffusion
NOTCH       = 1.3    # Magic's met3.3c flags a plate edge this near a dummy's met3
RISER       = 0.8    # met4 risers

# Magic wants unrelated met3 1.34 um from any capm.
CAPM_CLEAR  = 1.4

# ----------------------------------------------------------------------------
# Reset switch
# ----------------------------------------------------------------------------
# XRS1 and XRS2 as two fingers, SUM on the shared middle diffusion, in a
# p-well tied to VREF inside a deep n-well on VDD. The deep n-well keeps
# 4.5 um from the pair's n-well and the stack's n-well ring, and its ring
# keeps off the array's capm above it. The deep n-well reaches only 1.1 um
# beyond the hole so that it fits that height, with the ring's n-tap 0.1 um
# inside its edge.
SWITCH_W    = 2.0
SWITCH_L    = 0.15
SWITCH_SD   = 0.4
DEEP_INSIDE = 1.1
DEEP_TAP    = 0.1
DEEP_SPACE  = 4.55   # deep n-well to any other n-well
HOLE_EDGE   = 0.4    # hole edge to the switch's diffusion and tap
BODY_GAP    = 0.6    # diffusion to the VREF tap
GATE_GAP    = 0.33   # diffusion to the gate bar
GATE_BAR    = 0.45
TIE_Y       = 1.6    # VDD tie of the ring, above the deep n-well's bottom
VREF_TURN   = 0.7    # VREF's met4 turn, below the deep n-well

# ----------------------------------------------------------------------------
# Pseudo-resistor and its shield
# ----------------------------------------------------------------------------
STACK_W     = 1.0
STACK_L     = 2.0
STACK_END   = 0.29   # smallest contacted diffusion, on A (SUM)
STACK_MID   = 0.21   # shared, uncontacted
GATE_REACH  = 0.33   # poly end cap and gap to the joining bar
BAR         = 0.5
END_METAL   = 0.32   # met1 and met2 over each end, three via1 cuts

# rings around the diffusion, edges measured from it
TAP_GAP     = 0.4    # implant to the p+ ring
RING        = 0.5    # tap width of both rings
WELL_GAP    = 0.6    # p+ ring to the n-well
WELL_OVER   = 0.25   # n-well beyond its tap
COVER       = 5.0    # shield plate beyond the diffusion
VDD_DROP    = 2.5    # below the diffusion, where VDD reaches the n-well ring


def stack_length():
    return 2 * STACK_END + 2 * STACK_L + STACK_MID


def draw_pseudores(layout):
    """Two devices with their gates joined below the diffusion, inside a p+
    ring on VSS and an n-well ring on VDD. Origin at the diffusion's lower
    left."""
    cell = layout.create_cell("pseudores")
    length = stack_length()
    diff = rect(cell, DIFF, 0, 0, length, STACK_W)
    box(cell, NSDM, grown(diff, 0.125))

    # gates, joined below the diffusion
    bar = -GATE_REACH
    for left in (STACK_END, STACK_END + STACK_L + STACK_MID):
        rect(cell, POLY, left, bar - BAR, left + STACK_L, STACK_W + 0.13)
    rect(cell, POLY, STACK_END, bar - BAR, length - STACK_END, bar)
    gate = gate_contact(cell, STACK_END, bar - BAR / 2, STACK_END + STACK_L)

    # ends, each on met1 and met2 with three via1 cuts between
    ports = {}
    ends = {}
    for name, left in (("B", 0.0), ("A", length - STACK_END)):
        contacts = db.DBox(left + 0.06, 0.06, left + STACK_END - 0.06, STACK_W - 0.06)
        licons(cell, contacts)
        box(cell, LI, grown(contacts, 0.0, 0.08))
        cuts(cell, MCON, contacts, 0.17, 0.19)
        middle = left + STACK_END / 2
        ends[name] = box(cell, MET1, db.DBox(middle - END_METAL / 2, 0.0, middle + END_METAL / 2, STACK_W))
        ports[name] = (MET2, box(cell, MET2, ends[name]))
    cuts(cell, VIA1, grown(ends["A"], -0.085), 0.15, 0.17)
    cuts(cell, VIA1, grown(ends["B"], -0.085), 0.15, 0.17)
    gate_x = gate.center().x
    ports["VTUNE"] = (MET2, via(cell, LI, MET2, gate_x - 0.4, gate.bottom, gate_x + 0.4, gate.top))

    # p+ ring on VSS
    inner = db.DBox(-0.125 - TAP_GAP, bar - BAR - TAP_GAP, length + 0.125 + TAP_GAP, STACK_W + 0.125 + TAP_GAP)
    ring(cell, inner, "p")
    tie_y = inner.top + RING / 2
    ports["VSS"] = (MET3, via(cell, MET1, MET3, length / 2 - 0.4, tie_y - RING / 2,
                              length / 2 + 0.4, tie_y + RING / 2))

    # n-well ring on VDD
    well = grown(inner, RING + WELL_GAP)
    outer = ring(cell, grown(well, WELL_OVER), "n")
    dbu = layout.dbu
    band = db.Region(grown(outer, WELL_OVER).to_itype(dbu)) - db.Region(well.to_itype(dbu))
    cell.shapes(layout.layer(*NWELL)).insert(band)
    ports["VDD"] = (MET1, db.DBox(outer.left, -VDD_DROP - 0.3, outer.left + RING, -VDD_DROP + 0.3))
    ports["WELL"] = (NWELL, grown(outer, WELL_OVER))
    return cell, ports


def ring(cell, inner, kind):
    """Tap ring of width RING around inner, contacted up to met1. Returns its
    outer box."""
    layout = cell.layout()
    dbu = layout.dbu
    outer = grown(inner, RING)
    band = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    implant = grown(outer, 0.125)
    implant_band = db.Region(implant.to_itype(dbu)) - db.Region(grown(inner, -0.125).to_itype(dbu))
    cell.shapes(layout.layer(*TAP)).insert(band)
    cell.shapes(layout.layer(*(PSDM if kind == "p" else NSDM))).insert(implant_band)
    cell.shapes(layout.layer(*LI)).insert(band)
    cell.shapes(layout.layer(*MET1)).insert(band)

    # contacts, the corners left to the horizontal sides
    edge = (RING - 0.17) / 2
    sides = [db.DBox(outer.left + 0.12, outer.bottom + edge, outer.right - 0.12, inner.bottom - edge),
             db.DBox(outer.left + 0.12, inner.top + edge, outer.right - 0.12, outer.top - edge),
             db.DBox(outer.left + edge, inner.bottom + 0.1, inner.left - edge, inner.top - 0.1),
             db.DBox(inner.right + edge, inner.bottom + 0.1, outer.right - edge, inner.top - 0.1)]
    # Snapping to the 5 nm grid can pull two licons 5 nm under their space,
    # so the ring's rows keep 0.2 um between cuts.
    for side in sides:
        cuts(cell, LICON, side, 0.17, 0.2)
        cuts(cell, MCON, side, 0.17, 0.19)
    return outer


# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------
def hwire(cell, layer, x1, x2, y, width=WIRE):
    return rect(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(cell, layer, x, y1, y2, width=WIRE):
    return rect(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def place(top, child, x, y, ports, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(child.cell_index(), trans))
    return {name: (layer, trans * shape) for name, (layer, shape) in ports.items()}


def region_top(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return None
    shapes = db.Region(cell.begin_shapes_rec(index))
    return None if shapes.is_empty() else shapes.bbox().top * cell.layout().dbu


# ----------------------------------------------------------------------------
# Shielded pseudo-resistor
# ----------------------------------------------------------------------------
def shielded_stack(top, stack_cell, stack_ports, x, y, mirror=False):
    """Places the stack with its diffusion's lower left at (x, y), A end on
    the right unless mirrored, and draws its plate. Returns the stack's ports
    in top's coordinates and the plate."""
    length = stack_length()
    stack = place(top, stack_cell, x + length if mirror else x, y, stack_ports, mirror)
    plate = rect(top, MET3, x - COVER, y - COVER, x + length + COVER, y + STACK_W + COVER)
    return stack, plate


# ----------------------------------------------------------------------------
# Reset switch
# ----------------------------------------------------------------------------
def reset_switch(top, x, y):
    """The switch's isolated p-well with its deep n-well's left edge at x and
    its bottom at y. Returns the met1 columns (OUT, SUM, OUT), the li of the
    gate bar's contact, the VREF tap's li and the ring tap's li."""
    hole_x = x + DEEP_INSIDE
    hole_y = y + DEEP_INSIDE
    diff_y = hole_y + HOLE_EDGE + GATE_BAR + GATE_GAP
    device = mos(top, hole_x + HOLE_EDGE, diff_y, SWITCH_W, SWITCH_L, 2, kind="nfet", sd=SWITCH_SD,
                 gates="none")
    diff = device["diff"]
    tap_x = diff.right + BODY_GAP
    body = tap(top, tap_x, diff.bottom, tap_x + 0.5, diff.top, "p", metal=LI)
    hole = db.DBox(hole_x, hole_y, body.right + HOLE_EDGE, diff.top + HOLE_EDGE)
    ring = isolated_pwell(top, hole, DEEP_INSIDE, DEEP_TAP)

    # FS bar under both gates, contacted between them
    first, second = device["gates"]
    bar = db.DBox(first.left, diff.bottom - GATE_GAP - GATE_BAR, second.right, diff.bottom - GATE_GAP)
    for gate in (first, second):
        rect(top, POLY, gate.left, bar.top, gate.right, diff.bottom)
    box(top, POLY, bar)
    middle = bar.center()
    contact = db.DBox(middle.x - LICON_SIZE / 2, middle.y - LICON_SIZE / 2,
                      middle.x + LICON_SIZE / 2, middle.y + LICON_SIZE / 2)
    licons(top, contact)
    box(top, NPC, grown(contact, 0.1))
    pad = box(top, LI, grown(contact, 0.08))
    return device["sd"], pad, body, ring


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("channel")
    amp_cell, amp = ota.draw(layout)
    stack_cell, stack_ports = draw_pseudores(layout)
    array_cell, _ = capacitors.draw(layout)
    ports = {}

    # frame
    base_y = -ota.BOTTOM
    width = OTA_X + amp_cell.dbbox().right + WELL_INSET
    array_x = (width - array_cell.dbbox().width()) / 2
    layout.delete_cell(array_cell.cell_index())

    # OTA
    # The stack and its wires are laid out for OUT left of INN.
    if amp["OUT"][1].center().x > amp["INN"][1].center().x:
        raise ValueError("the OTA's OUT pin must lie left of its INN pin")
    amp = place(top, amp_cell, OTA_X, base_y, amp)
    amp_top = base_y + ota.TOP

    # clearance above the OTA for channel met3
    floor = amp_top + WIRE
    floor = max(floor, base_y + region_top(amp_cell, CAPM) + CAPM_CLEAR)
    floor = max(floor, base_y + region_top(amp_cell, MET3) + SPACE)

    # stack row and array base
    diffusion_y = floor + COVER
    well_top = stack_ports["WELL"][1].top
    strip_top = capacitors.STRIP + 2 * capacitors.PLATE_EDGE
    base = max(diffusion_y + STACK_W + COVER - strip_top, diffusion_y + well_top + WIRE)

    # stack beside the OTA's OUT pin, SUM's drop SPACE beyond its plate
    inn = amp["INN"][1]
    amp_out = amp["OUT"][1]
    length = stack_length()
    stack_x = amp_out.center().x + STACK_SHIFT
    plate_right = stack_x + length + COVER
    for left, _ in capacitors.dummy_columns():
        left += array_x
        if plate_right - 0.1 < left < plate_right + NOTCH:
            stack_x += left - plate_right + 0.2
    pad_x = stack_x + length + COVER + SPACE + PAD / 2

    # array, with SUM leaving over the column gap nearest the drop
    gaps = capacitors.exit_gaps()
    column = min(gaps, key=lambda col: abs(gaps[col] + array_x - pad_x))
    array_cell, array = capacitors.draw(layout, column)
    array = place(top, array_cell, array_x, base, array)
    stack, plate = shielded_stack(top, stack_cell, stack_ports, stack_x, diffusion_y)
    wire_y = diffusion_y + STACK_W / 2
    height = base + array_cell.dbbox().height() + TOP_MARGIN

    # summing node
    # SUM comes down on met4, steps over the plate to its drop, falls to
    # met2 through 2 x 2 cuts a level and runs under the plate to the A end
    # and along the OTA's top edge to INN.
    sum_pin = array["SUM"][1]
    step_y = (wire_y + base - BUS) / 2
    vwire(top, MET4, sum_pin.center().x, step_y - sum_pin.width() / 2, sum_pin.top, sum_pin.width())
    hwire(top, MET4, min(sum_pin.left, pad_x - PAD / 2), max(sum_pin.right, pad_x + PAD / 2),
          step_y, sum_pin.width())
    vwire(top, MET4, pad_x, wire_y, step_y, PAD)
    via_at(top, MET2, MET4, pad_x, wire_y, PAD)
    hwire(top, MET2, stack["A"][1].center().x, pad_x, wire_y)
    jog_y = amp_top + JOG
    vwire(top, MET2, pad_x, jog_y - WIRE / 2, wire_y)
    hwire(top, MET2, min(pad_x, inn.center().x) - WIRE / 2, max(pad_x, inn.center().x) + WIRE / 2, jog_y)
    vwire(top, MET2, inn.center().x, inn.bottom, jog_y + WIRE / 2)
    label(top, MET4, "SUM", sum_pin.center().x, base - 0.5)

    # reset switch, right of SUM's drop over the pair
    well_right = stack["WELL"][1].right
    deep_x = max(well_right + DEEP_SPACE, pad_x + PAD / 2)
    deep_y = base_y + ota.PAIR_Y + ota.PAIR_W + ota.PAIR_WELL + DEEP_SPACE
    columns, gate_pad, body, ring = reset_switch(top, deep_x, deep_y)
    deep_top = ring.top + DEEP_TAP + 0.4
    if deep_top > base + capacitors.PLATE_EDGE:
        raise ValueError(f"the switch's n-well ring at {deep_top} meets the array's capm")
    via(top, MET1, MET2, columns[1].left, wire_y - 0.4, columns[1].right, wire_y + 0.4)
    hwire(top, MET2, pad_x, columns[1].center().x, wire_y)

    # output
    # OUT comes down the left edge on met2, under the array's strip, runs
    # along the channel above the rings to the switch and meets the OTA's
    # OUT pin, which rises to the stack's B end.
    out_pin = array["OUT"][1]
    out_x = out_pin.center().x
    out_y = (diffusion_y + well_top + base) / 2
    vwire(top, MET2, out_x, out_y - WIRE / 2, out_pin.top)
    hwire(top, MET2, out_x - WIRE / 2, columns[2].center().x + WIRE / 2, out_y)
    vwire(top, MET2, amp_out.center().x, amp_out.bottom, out_y + WIRE / 2)
    hwire(top, MET2, amp_out.center().x - WIRE / 2, stack["B"][1].center().x, wire_y)
    for column in (columns[0], columns[2]):
        rect(top, MET1, column.left, column.bottom, column.right, out_y + 0.4)
        via(top, MET1, MET2, column.left, out_y - 0.4, column.right, out_y + 0.4)

    # FS to the switch's gates, VREF to its p-well
    # VREF turns under the deep n-well to reach its tap, clear of FS.
    fs = amp["FS_UP"][1]
    contact = via_at(top, LI, MET4, gate_pad.center().x, gate_pad.center().y)
    vwire(top, MET4, fs.center().x, fs.bottom, contact.center().y + fs.width() / 2, fs.width())
    hwire(top, MET4, fs.left, contact.right, contact.center().y, fs.width())
    vref = amp["VREF_UP"][1]
    turn_y = deep_y - VREF_TURN
    contact = via(top, LI, MET4, body.left, body.center().y - 0.5, body.right, body.center().y + 0.5)
    vwire(top, MET4, vref.center().x, vref.bottom, turn_y + vref.width() / 2, vref.width())
    hwire(top, MET4, vref.left, body.center().x + vref.width() / 2, turn_y, vref.width())
    vwire(top, MET4, body.center().x, turn_y - vref.width() / 2, contact.top, vref.width())

    # VTUNE down from the stack's gates to the OTA's riser
    gate = stack["VTUNE"][1]
    tune = amp["VTUNE_UP"][1]
    drop_y = amp_top - 0.5
    vwire(top, MET2, gate.center().x, drop_y, gate.center().y)
    hwire(top, MET2, gate.center().x, tune.center().x, drop_y)
    via_at(top, MET2, MET4, tune.center().x, drop_y, RISER)

    # ground
    # The plate, the array's strip and a met3 bus along the array's foot are
    # one VSS plate. The OTA's VSS riser lands on the bus.
    rect(top, MET3, array_x, base - BUS, array_x + array_cell.dbbox().width(), base)
    vss = amp["VSS_UP"][1]
    vss_x = vss.center().x
    if abs(vss_x - sum_pin.center().x) < sum_pin.width() / 2 + RISER:
        raise ValueError(f"VSS riser at {vss_x} meets SUM's met4")
    vwire(top, MET4, vss_x, vss.bottom, base - BUS / 2, RISER)
    via_at(top, MET3, MET4, vss_x, base - BUS / 2, RISER)

    # supply to the stack's n-well ring and on to the switch's ring
    vdd = amp["VDD_UP"][1]
    vdd_x = vdd.center().x
    well = stack["VDD"][1]
    vdd_y = well.center().y
    vwire(top, MET4, vdd_x, vdd.bottom, vdd_y, RISER)
    via_at(top, MET1, MET4, vdd_x, vdd_y, RISER)
    hwire(top, MET1, vdd_x, well.right, vdd_y, 0.4)
    tie_y = deep_y + TIE_Y
    via(top, LI, MET1, ring.left, tie_y - 0.25, ring.right, tie_y + 0.25)
    hwire(top, MET1, stack["WELL"][1].right - RING / 2 - WELL_OVER, ring.right, tie_y, 0.4)

    # straps and pins
    for name, (low, high) in (("VDD", ota.VDD_RAIL), ("VSS", ota.VSS_RAIL)):
        strap = rect(top, MET1, 0.0, base_y + low, width, base_y + high)
        ports[name] = (MET1, db.DBox(0.0, strap.bottom, 1.0, strap.top))
    for name in ("VBP", "VBN", "VREF", "FS", "VTUNE"):
        ports[name] = amp[name]
    ports["OUT"] = amp["OUT_PIN"]
    run = vwire(top, MET2, array["IN"][1].center().x, array["IN"][1].bottom, height, array["IN"][1].width())
    ports["IN"] = (MET2, db.DBox(run.left, height - 1.0, run.right, height))

    for name, (layer, shape) in ports.items():
        label(top, layer, name, shape.center().x, shape.center().y)
    check_frame(top, width, height)
    return top, ports


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: channel.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(sys.argv[1])
