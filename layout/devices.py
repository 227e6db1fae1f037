# ----------------------------------------------------------------------------
# devices.py   klayout.db drawing primitives for SKY130
# ----------------------------------------------------------------------------

import math
import sys

import klayout.db as db

from layers import (CAPM, DIFF, DNWELL, LABEL, LI, LICON, LVTN, MCON, MET1,
                    MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, POLYRES, PSDM,
                    RPM, TAP, VIA1, VIA2, VIA3)

GRID = 0.005

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# routing layers, bottom up, and the cut above each one
STACK    = [LI, MET1, MET2, MET3, MET4]
CUT      = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3}

# cut: size, space, enclosure below, enclosure above
# Every enclosure is the larger one-direction value on all four sides, so no
# cut depends on which of its edges the deck takes as the long one.
CUT_RULE = {
    MCON: (0.17, 0.19, 0.00, 0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.065),
    VIA3: (0.20, 0.20, 0.09, 0.065),
}

# smallest metal area
MIN_AREA  = {LI: 0.0561, MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24}

# front end
LICON_SIZE        = 0.17
LICON_SPACE       = 0.17
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE   = 0.18
LVTN_ENCLOSURE    = 0.18
POLY_ENDCAP       = 0.13
GATE_PAD_GAP      = 0.2
GATE_PAD          = 0.5
SHORT_PAD         = 0.45          # poly pad on a 0.15 um gate

# res_high_po
RES_HEAD          = 2.16
RES_SLOT          = (0.19, 2.0)
RES_PSDM          = 0.11
RES_NPC           = 0.095
RES_RPM           = 0.2
RES_RPM_WIDTH     = 1.27

# deep n-well ring
# The ring's n-well reaches DNWELL_INSIDE into the deep n-well, more than the
# 1.03 um that the hole needs, so that its n-tap fits wholly inside the deep
# n-well.
DNWELL_INSIDE     = 1.6
DNWELL_OUTSIDE    = 0.4
RING_TAP_INSET    = 0.4

# cap_mim_m3_1
MIM_M3_ENCLOSURE  = 0.14
MIM_VIA_MARGIN    = 0.5
MIM_VIA_PITCH     = 0.6
MIM_M4_MARGIN     = 0.3


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(cell.layout().layer(*layer)).insert(shape)
    return shape


def box(cell, layer, shape):
    return rect(cell, layer, shape.left, shape.bottom, shape.right, shape.top)


def label(cell, layer, text, x, y):
    place = db.DTrans(db.DVector(snap(x), snap(y)))
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(text, place))


def grown(shape, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(shape.left - dx, shape.bottom - dy, shape.right + dx, shape.top + dy)


def centres(start, stop, size, space):
    """Centres of the most cuts of size and space that fit in [start, stop]."""
    count = int(math.floor((stop - start + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def cuts(cell, layer, area, size, space):
    """Fills area with square cuts, centred. Returns their count."""
    count = 0
    for x in centres(area.left, area.right, size, space):
        for y in centres(area.bottom, area.top, size, space):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            count += 1
    return count


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

def via(cell, bottom, top, x1, y1, x2, y2):
    """Stack of cuts from bottom to top (li, met1 to met4), metal on every level."""
    area = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for level in levels:
        plate = area
        if plate.width() * plate.height() < MIN_AREA[level]:
            plate = grown(plate, 0, snap((MIN_AREA[level] / plate.width() - plate.height()) / 2 + GRID))
        box(cell, level, plate)
    for lower, upper in zip(levels, levels[1:]):
        layer = CUT[lower]
        size, space, below, above = CUT_RULE[layer]
        margin = max(below, above)
        if cuts(cell, layer, grown(area, -margin), size, space) == 0:
            raise ValueError(f"no {layer} cut fits in {area}")
    return area


def via_size(bottom, top):
    """Smallest square that holds one cut of every level from bottom to top."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    sides = [CUT_RULE[CUT[level]][0] + 2 * max(CUT_RULE[CUT[level]][2:]) for level in levels[:-1]]
    sides += [math.sqrt(MIN_AREA[level]) for level in levels]
    return snap(math.ceil(max(sides) / 0.01) * 0.01)


def via_at(cell, bottom, top, x, y, size=None):
    half = (size or via_size(bottom, top)) / 2
    return via(cell, bottom, top, x - half, y - half, x + half, y + half)


def licons(cell, area):
    """licon array filling area."""
    if cuts(cell, LICON, area, LICON_SIZE, LICON_SPACE) == 0:
        raise ValueError(f"no licon fits in {area}")


# ----------------------------------------------------------------------------
# MOS
# ----------------------------------------------------------------------------

def mos(cell, x, y, w, l, fingers, kind="nfet", lvt=False, sd=0.4, gates="top", body=True,
        pad=GATE_PAD, rows=1):
    """Fingers with vertical gates, diffusion from (x, y). gates is the side
    of the gate contacts ('top', 'bottom', 'none'), or a list with one side
    for each finger. pad is the gate contact's length along the gate and rows
    its rows of licons. Every source and drain column gets licons, li and a
    met1 strap over its full width.

    Returns a dict: diff (box), gates (poly boxes), pads (li box of each gate
    contact, None where there is none), sd (met1 straps, left to right)."""
    sides = [gates] * fingers if isinstance(gates, str) else list(gates)
    width = fingers * l + (fingers + 1) * sd
    diff = rect(cell, DIFF, x, y, x + width, y + w)
    implant = NSDM if kind == "nfet" else PSDM
    box(cell, implant, grown(diff, IMPLANT_ENCLOSURE))
    if lvt:
        box(cell, LVTN, grown(diff, LVTN_ENCLOSURE))
    if kind == "pfet" and body:
        box(cell, NWELL, grown(diff, NWELL_ENCLOSURE))

    result = {"diff": diff, "gates": [], "pads": [], "sd": []}

    # gates and their pads
    reach = POLY_ENDCAP + GATE_PAD_GAP + pad
    for index, side in enumerate(sides):
        left = x + sd + index * (l + sd)
        bottom = y - (reach if side == "bottom" else POLY_ENDCAP)
        top = y + w + (reach if side == "top" else POLY_ENDCAP)
        result["gates"].append(rect(cell, POLY, left, bottom, left + l, top))
        if side == "none":
            result["pads"].append(None)
            continue
        middle = y + w + reach - pad / 2 if side == "top" else y - reach + pad / 2
        result["pads"].append(gate_contact(cell, left, middle, left + l, rows))

    # source and drain columns
    for index in range(fingers + 1):
        centre = x + sd / 2 + index * (l + sd)
        contacts = db.DBox(centre - LICON_SIZE / 2, y + 0.06, centre + LICON_SIZE / 2, y + w - 0.06)
        licons(cell, contacts)
        box(cell, LI, grown(contacts, 0.08))
        cuts(cell, MCON, contacts, 0.17, 0.19)
        result["sd"].append(rect(cell, MET1, centre - 0.16, y, centre + 0.16, y + w))
    return result


def gate_contact(cell, left, middle, right, rows=1):
    """Poly licons across a gate from left to right, in rows centred at
    height middle. Returns the li box over them."""
    half = (rows * LICON_SIZE + (rows - 1) * LICON_SPACE) / 2
    area = db.DBox(left + 0.08, middle - half, right - 0.08, middle + half)
    licons(cell, area)
    span = centres(area.left, area.right, LICON_SIZE, LICON_SPACE)
    rect(cell, NPC, span[0] - 0.185, middle - half - 0.1, span[-1] + 0.185, middle + half + 0.1)
    return rect(cell, LI, left, middle - half - 0.085, right, middle + half + 0.085)


def join_gates(cell, result, side="top"):
    """Poly and li bars across the pads of one side. Returns the li bar."""
    pads = [pad for pad, gate in zip(result["pads"], result["gates"]) if pad is not None
            and (gate.top > result["diff"].top + 0.5) == (side == "top")]
    left, right = pads[0].left, pads[-1].right
    bar = db.DBox(left, pads[0].bottom, right, pads[0].top)
    rect(cell, POLY, left, bar.center().y - GATE_PAD / 2, right, bar.center().y + GATE_PAD / 2)
    return box(cell, LI, bar)


def wide_pad(cell, gate, edge, side, pad=SHORT_PAD):
    """Poly pad with one row of licons beyond a gate too short to hold them,
    from the diffusion edge on side 'top' or 'bottom'. Returns the pad's li."""
    width = max(gate.width(), pad)
    sign = 1 if side == "top" else -1
    near = edge + sign * (POLY_ENDCAP + GATE_PAD_GAP)
    far = near + sign * pad
    middle = (near + far) / 2
    rect(cell, POLY, gate.left, edge, gate.right, near)
    centre = gate.center().x
    rect(cell, POLY, centre - width / 2, near, centre + width / 2, far)
    area = db.DBox(centre - width / 2 + 0.08, middle - LICON_SIZE / 2,
                   centre + width / 2 - 0.08, middle + LICON_SIZE / 2)
    licons(cell, area)
    span = centres(area.left, area.right, LICON_SIZE, LICON_SPACE)
    rect(cell, NPC, span[0] - 0.185, middle - 0.185, span[-1] + 0.185, middle + 0.185)
    return rect(cell, LI, span[0] - 0.165, middle - 0.165, span[-1] + 0.165, middle + 0.165)


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def tap(cell, x1, y1, x2, y2, kind="p", metal=MET1):
    """Substrate (p) or n-well (n) tap, contacted up to metal. The caller
    draws the n-well. Returns the metal box."""
    diff = rect(cell, TAP, x1, y1, x2, y2)
    box(cell, PSDM if kind == "p" else NSDM, grown(diff, IMPLANT_ENCLOSURE))
    contacts = grown(diff, -0.12)
    licons(cell, contacts)
    box(cell, LI, diff)
    if metal == LI:
        return diff
    cuts(cell, MCON, grown(diff, -0.06), 0.17, 0.19)
    plate = box(cell, MET1, diff)
    if metal != MET1:
        plate = via(cell, MET1, metal, diff.left, diff.bottom, diff.right, diff.top)
    return plate


def isolated_pwell(cell, hole, inside=DNWELL_INSIDE, inset=RING_TAP_INSET):
    """Deep n-well under hole with its n-well ring, and an n-tap in li down
    the ring's left side. hole is the isolated p-well; the deep n-well
    reaches inside beyond it and the tap starts inset into the deep n-well.
    Returns the tap's li."""
    deep = box(cell, DNWELL, grown(hole, inside))
    ring = db.Region(db.Box(grown(deep, DNWELL_OUTSIDE).to_itype(cell.layout().dbu)))
    ring -= db.Region(db.Box(hole.to_itype(cell.layout().dbu)))
    cell.shapes(cell.layout().layer(*NWELL)).insert(ring)
    left = deep.left + inset
    return tap(cell, left, deep.bottom + inset, left + 0.5, deep.top - inset, "n", metal=LI)


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

def res_high_po(cell, x, y, length, segments=1, pitch=1.5, w=0.69):
    """Straight vertical res_high_po segments side by side from (x, y), in one
    rpm, psdm and npc. Returns (bottom head li, top head li) a segment."""
    heads = []
    for index in range(segments):
        left = x + index * pitch
        rect(cell, POLY, left, y, left + w, y + 2 * RES_HEAD + length)
        rect(cell, POLYRES, left, y + RES_HEAD, left + w, y + RES_HEAD + length)
        pair = []
        for base in (y, y + RES_HEAD + length):
            middle = left + w / 2
            slot = rect(cell, LICON, middle - RES_SLOT[0] / 2, base + 0.08,
                        middle + RES_SLOT[0] / 2, base + 0.08 + RES_SLOT[1])
            pair.append(rect(cell, LI, slot.left - 0.08, slot.bottom - 0.08, slot.right + 0.08, slot.top + 0.08))
        heads.append(tuple(pair))
    body = db.DBox(x, y, x + (segments - 1) * pitch + w, y + 2 * RES_HEAD + length)
    box(cell, PSDM, grown(body, RES_PSDM))
    box(cell, NPC, grown(body, RES_NPC))
    rpm = grown(body, RES_RPM)
    if rpm.width() < RES_RPM_WIDTH:
        rpm = grown(rpm, (RES_RPM_WIDTH - rpm.width()) / 2, 0)
    box(cell, RPM, rpm)
    return heads


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l from (x, y). Returns (top plate met4, bottom
    plate met3); the caller widens the met3 where its wire leaves."""
    plate = rect(cell, CAPM, x, y, x + w, y + l)
    bottom = box(cell, MET3, grown(plate, MIM_M3_ENCLOSURE))
    inside = grown(plate, -MIM_VIA_MARGIN)
    cuts(cell, VIA3, inside, 0.2, MIM_VIA_PITCH - 0.2)
    top = box(cell, MET4, grown(plate, -MIM_M4_MARGIN))
    return top, bottom


# ----------------------------------------------------------------------------
# Wires and the top cell
# ----------------------------------------------------------------------------
TRACK = 0.5


def hline(cell, layer, x1, x2, y, width=TRACK):
    """Wire from x1 to x2 whose ends reach half its width beyond them."""
    return rect(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(cell, layer, x, y1, y2, width=TRACK):
    """Wire from y1 to y2 whose ends reach half its width beyond them."""
    return rect(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def check_frame(cell, width, height):
    """Stops when anything drawn lies outside the cell's planned frame,
    whose bounding box is the block's area."""
    frame = cell.dbbox()
    if frame != db.DBox(0, 0, width, height):
        raise ValueError(f"{cell.name} spills out of its {width} by {height} frame: {frame}")


def pins(cell, ports):
    for name, (layer, shape) in ports.items():
        label(cell, layer, name, shape.center().x, shape.center().y)


def main(draw, name):
    """Writes the cell that draw makes, with its ports labelled, to the GDS
    named on the command line."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {name}.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    pins(cell, ports)
    layout.write(sys.argv[1])
