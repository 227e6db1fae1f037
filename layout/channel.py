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
                     via, via_at)
from layers import (CAPM, DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4,  # noqa: E402
                    MET5, NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA3, VIA4)

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# From the bottom up: a foot that carries the OTA's lower pins to the cell
# edge and holds the supply risers, the OTA, the channel with the shielded
# pseudo-resistor, and the array. OUT comes down the left edge under the
# array's dummy strip and along the channel to the stack's B end. SUM comes
# down from the array right of the stack and runs along the OTA's top edge
# to INN, so the two never run side by side.
FOOT        = 2.0
WIRE        = 0.5
JOG         = 0.55   # met2 jogs into the OTA's top pins, above its edge
PAD         = 1.0    # SUM's met4 to met2 drop, 2 x 2 cuts a level
BUS         = 1.4    # VSS met3 along the array's foot
SPACE       = 0.5    # met3 pads to the shield plate
BRIDGE      = 0.55   # VTUNE's via1 beyond the OTA's OUT pin
STACK_SHIFT = 3.6    # OTA's OUT pin to the diffusion, room for the bridge
NOTCH       = 1.3    # Magic's met3.3c flags a plate edge this near a dummy's met3

# Magic wants unrelated met3 1.34 um from any capm.
CAPM_CLEAR  = 1.4

# supply risers on met5
RISER       = 1.6
VIA4_SIZE   = 0.8
VIA4_BELOW  = 0.19
RISER_PAD   = 1.2    # met2 to met4 pads under a riser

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
    ports["VTUNE"] = (MET2, via_at(cell, LI, MET2, gate.center().x, gate.center().y))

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
    return rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=WIRE):
    return rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def place(top, child, x, y, ports, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(child.cell_index(), trans))
    return {name: (layer, trans * shape) for name, (layer, shape) in ports.items()}


def riser(cell, x, y):
    """met2 to met5 under a supply riser, centred on (x, y)."""
    via_at(cell, MET2, MET4, x, y, RISER_PAD)
    rect(cell, VIA4, x - VIA4_SIZE / 2, y - VIA4_SIZE / 2, x + VIA4_SIZE / 2, y + VIA4_SIZE / 2)
    return rect(cell, MET5, x - RISER / 2, y - RISER / 2, x + RISER / 2, y + RISER / 2)


def landing(cell, x, y):
    """met5 down to a met3 plate under it."""
    half = VIA4_SIZE / 2 + VIA4_BELOW
    rect(cell, MET4, x - half, y - half, x + half, y + half)
    cuts(cell, VIA3, db.DBox(x - half + 0.09, y - half + 0.09, x + half - 0.09, y + half - 0.09), 0.2, 0.2)
    rect(cell, VIA4, x - VIA4_SIZE / 2, y - VIA4_SIZE / 2, x + VIA4_SIZE / 2, y + VIA4_SIZE / 2)
    return rect(cell, MET5, x - RISER / 2, y - RISER / 2, x + RISER / 2, y + RISER / 2)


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
# Channel
# ----------------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("channel")
    amp_cell, amp = ota.draw(layout)
    stack_cell, stack_ports = draw_pseudores(layout)
    ports = {}

    # OTA
    # The stack and its wires are laid out for OUT left of INN.
    if amp["OUT"][1].center().x > amp["INN"][1].center().x:
        raise ValueError("the OTA's OUT pin must lie left of its INN pin")
    amp = place(top, amp_cell, 0.0, FOOT, amp)
    amp_top = FOOT + amp_cell.dbbox().height()

    # clearance above the OTA for channel met3
    floor = amp_top + WIRE
    capm_top = region_top(amp_cell, CAPM)
    if capm_top is not None:
        floor = max(floor, FOOT + capm_top + CAPM_CLEAR)
    met3_top = region_top(amp_cell, MET3)
    if met3_top is not None:
        floor = max(floor, FOOT + met3_top + SPACE)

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
        if plate_right - 0.1 < left < plate_right + NOTCH:
            stack_x += left - plate_right + 0.2
    pad_x = stack_x + length + COVER + SPACE + PAD / 2

    # array, with SUM leaving over the column gap nearest the drop
    gaps = capacitors.exit_gaps()
    column = min(gaps, key=lambda col: abs(gaps[col] - pad_x))
    array_cell, array = capacitors.draw(layout, column)
    array = place(top, array_cell, 0.0, base, array)
    stack, plate = shielded_stack(top, stack_cell, stack_ports, stack_x, diffusion_y)
    wire_y = diffusion_y + STACK_W / 2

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

    # output
    # OUT comes down the left edge on met2, under the array's strip, runs
    # along the channel above the rings and meets the OTA's OUT pin, which
    # rises to the stack's B end.
    out_pin = array["OUT"][1]
    out_x = out_pin.center().x
    out_y = (diffusion_y + well_top + base) / 2
    vwire(top, MET2, out_x, out_y - WIRE / 2, out_pin.top)
    hwire(top, MET2, out_x - WIRE / 2, amp_out.center().x + WIRE / 2, out_y)
    vwire(top, MET2, amp_out.center().x, amp_out.bottom, out_y + WIRE / 2)
    hwire(top, MET2, amp_out.center().x - WIRE / 2, stack["B"][1].center().x, wire_y)
    ports["OUT"] = (MET2, db.DBox(out_pin.left, base + 1.0, out_pin.right, base + 2.0))

    # tune voltage, to the left edge on met2 with a met1 bridge under OUT
    gate = stack["VTUNE"][1]
    bridge = (amp_out.left - BRIDGE, amp_out.right + BRIDGE)
    hwire(top, MET2, bridge[1] - 0.16, gate.center().x, gate.center().y)
    for x in bridge:
        via_at(top, MET1, MET2, x, gate.center().y)
    hwire(top, MET1, bridge[0], bridge[1], gate.center().y, 0.32)
    hwire(top, MET2, 0.0, bridge[0] + 0.16, gate.center().y)
    ports["VTUNE"] = (MET2, db.DBox(0.0, gate.center().y - WIRE / 2, 1.0, gate.center().y + WIRE / 2))

    # electrode
    ports["IN"] = array["IN"]

    # foot: the OTA's lower pins carried to the cell edge
    for name in ("VDD", "VSS", "INP", "VBP", "VBN"):
        pin = amp[name][1]
        stub = rect(top, MET2, pin.left, 0.0, pin.right, pin.top)
        ports["VREF" if name == "INP" else name] = (MET2, db.DBox(stub.left, 0.0, stub.right, 1.0))

    # ground
    # The plate, the array's strip and a met3 bus along the array's foot are
    # one VSS plate. A met5 riser brings the OTA's VSS up over the OTA.
    rect(top, MET3, 0.0, base - BUS, array_cell.dbbox().right, base)
    vss_x = amp["VSS"][1].center().x
    if abs(vss_x - sum_pin.center().x) < RISER:
        raise ValueError(f"VSS riser at {vss_x} meets SUM's met4")
    riser(top, vss_x, FOOT / 2)
    landing(top, vss_x, base - BUS / 2)
    rect(top, MET5, vss_x - RISER / 2, FOOT / 2, vss_x + RISER / 2, base - BUS / 2)

    # supply to the n-well ring, up on met5 and in on met1 under OUT
    vdd_x = amp["VDD"][1].center().x
    well = stack["VDD"][1]
    vdd_y = well.center().y
    if vdd_x + RISER / 2 + SPACE > amp_out.left:
        raise ValueError(f"VDD riser at {vdd_x} meets OUT at {amp_out.left}")
    riser(top, vdd_x, FOOT / 2)
    via_at(top, MET1, MET4, vdd_x, vdd_y, RISER_PAD)
    rect(top, VIA4, vdd_x - VIA4_SIZE / 2, vdd_y - VIA4_SIZE / 2, vdd_x + VIA4_SIZE / 2, vdd_y + VIA4_SIZE / 2)
    rect(top, MET5, vdd_x - RISER / 2, FOOT / 2, vdd_x + RISER / 2, vdd_y + RISER / 2)
    hwire(top, MET1, vdd_x, well.right, vdd_y, 0.4)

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
