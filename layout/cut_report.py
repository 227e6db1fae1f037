# ----------------------------------------------------------------------------
# cut_report.py   cuts on each connection of the labelled nets
# ----------------------------------------------------------------------------
# A connection is one pair of conductor shapes (merged polygons on the layers
# below and above a cut layer) joined by cuts of that layer. Nets are named by
# the labels in the GDS. A cut layer with no shapes of a net is not listed.
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import GdsError as ReportError, read  # noqa: E402

# conductors, bottom up: (name, drawing, label)
CONDUCTORS = [
    ("diff",  (65, 20), None),
    ("tap",   (65, 44), None),
    ("poly",  (66, 20), None),
    ("li",    (67, 20), (67, 5)),
    ("met1",  (68, 20), (68, 5)),
    ("met2",  (69, 20), (69, 5)),
    ("met3",  (70, 20), (70, 5)),
    ("capm",  (89, 44), None),
    ("met4",  (71, 20), (71, 5)),
    ("met5",  (72, 20), (72, 5)),
]

# cut layers and the conductors each one joins
CUTS = [
    ("licon", (66, 44), ("diff", "tap", "poly"), ("li",)),
    ("mcon",  (67, 44), ("li",), ("met1",)),
    ("via1",  (68, 44), ("met1",), ("met2",)),
    ("via2",  (69, 44), ("met2",), ("met3",)),
    ("via3",  (70, 44), ("met3", "capm"), ("met4",)),
    ("via4",  (71, 44), ("met4",), ("met5",)),
]

# resistor body marker, which is no conductor here
POLY_RESISTOR = (66, 13)

# INN is SUM at the channel's level, so its cuts are among SUM's.
NETS = ("SUM", "OUT")


def skipped_iterator(layout, top, index, skip):
    shapes = top.begin_shapes_rec(index)
    if skip:
        shapes.unselect_cells([cell.cell_index() for cell in layout.each_cell() if cell.name in skip])
    return shapes


def extract(layout, top):
    """Netlist extraction over the conductors and cuts. Returns the
    LayoutToNetlist and its layers by name."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, drawing, text in CONDUCTORS:
        layers[name] = l2n.make_layer(layout.layer(*drawing), name)
        if text:
            layers[name + ".label"] = l2n.make_text_layer(layout.layer(*text), name + ".label")
    for name, drawing, _, _ in CUTS:
        layers[name] = l2n.make_layer(layout.layer(*drawing), name)

    # A gate splits its diffusion, a resistor body its poly, and via3
    # reaches capm only over it.
    gates = layers["poly"]
    layers["sd"] = layers["diff"] - gates
    l2n.register(layers["sd"], "sd")
    layers["poly"] = gates - l2n.make_layer(layout.layer(*POLY_RESISTOR), "poly.res")
    l2n.register(layers["poly"], "poly.conductor")
    layers["via3.capm"] = layers["via3"] & layers["capm"]
    layers["via3.met3"] = layers["via3"] - layers["capm"]
    l2n.register(layers["via3.capm"], "via3.capm")
    l2n.register(layers["via3.met3"], "via3.met3")

    for name, _, text in CONDUCTORS:
        if name not in ("diff",):
            l2n.connect(layers[name])
        if text:
            l2n.connect(layers[name], layers[name + ".label"])
    l2n.connect(layers["sd"])
    for lower in ("sd", "tap", "poly"):
        l2n.connect(layers["licon"], layers[lower])
    l2n.connect(layers["licon"], layers["li"])
    l2n.connect(layers["mcon"], layers["li"])
    l2n.connect(layers["mcon"], layers["met1"])
    l2n.connect(layers["via1"], layers["met1"])
    l2n.connect(layers["via1"], layers["met2"])
    l2n.connect(layers["via2"], layers["met2"])
    l2n.connect(layers["via2"], layers["met3"])
    l2n.connect(layers["via3.met3"], layers["met3"])
    l2n.connect(layers["via3.met3"], layers["met4"])
    l2n.connect(layers["via3.capm"], layers["capm"])
    l2n.connect(layers["via3.capm"], layers["met4"])
    l2n.connect(layers["via4"], layers["met4"])
    l2n.connect(layers["via4"], layers["met5"])
    l2n.extract_netlist()
    return l2n, layers


def connections(path, nets=NETS, skip=()):
    """{net: [(cut layer, centre, count), ...]} for every named net found.
    Cuts inside cells named in skip are left out."""
    layout, top = read(path)
    l2n, layers = extract(layout, top)
    dbu = layout.dbu
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ReportError(f"{path}: no circuit for {top.name}")
    kept = {}
    for name, drawing, _, _ in CUTS:
        index = layout.find_layer(*drawing)
        kept[name] = db.Region() if index is None else db.Region(skipped_iterator(layout, top, index, skip))
    result = {}
    for wanted in nets:
        net = circuit.net_by_name(wanted)
        if net is None:
            raise ReportError(f"{path}: net {wanted} is not labelled")
        found = []
        for name, _, lowers, uppers in CUTS:
            cut_layers = ["via3.met3", "via3.capm"] if name == "via3" else [name]
            for cut_layer in cut_layers:
                cuts = l2n.shapes_of_net(net, layers[cut_layer], True) & kept[name]
                if cuts.is_empty():
                    continue
                if cut_layer == "via3.met3":
                    lowers_here = ("met3",)
                elif cut_layer == "via3.capm":
                    lowers_here = ("capm",)
                elif name == "licon":
                    lowers_here = ("sd", "tap", "poly")
                else:
                    lowers_here = lowers
                below = db.Region()
                for lower in lowers_here:
                    below += l2n.shapes_of_net(net, layers[lower], True)
                above = db.Region()
                for upper in uppers:
                    above += l2n.shapes_of_net(net, layers[upper], True)
                found += group(name, cuts, list(below.merged().each()), list(above.merged().each()), dbu)
        result[wanted] = found
    return result


def group(name, cuts, below, above, dbu):
    """Counts the cuts of each pair of polygons below and above."""
    pairs = {}
    for cut in cuts.each():
        centre = cut.bbox().center()
        lower = next((i for i, poly in enumerate(below) if poly.inside(centre)), None)
        upper = next((i for i, poly in enumerate(above) if poly.inside(centre)), None)
        key = (lower, upper)
        box, count = pairs.get(key, (db.Box(), 0))
        pairs[key] = (box + cut.bbox(), count + 1)
    return [(name, (box.center().x * dbu, box.center().y * dbu), count) for box, count in pairs.values()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cuts on each connection of the labelled nets.")
    parser.add_argument("gds")
    parser.add_argument("--net", action="append", help="net to report (default SUM and OUT)")
    parser.add_argument("--skip", action="append", default=[], help="cell whose own cuts are left out")
    parser.add_argument("--min", type=int, default=2, help="fewest cuts a connection may have")
    args = parser.parse_args(argv)
    nets = args.net or NETS
    try:
        result = connections(args.gds, nets, args.skip)
    except ReportError as error:
        print(f"cut_report: {error}")
        return 2
    failed = False
    for net, found in result.items():
        if not found:
            print(f"cut_report: {net} has no cuts")
            failed = True
            continue
        for name, (x, y), count in sorted(found, key=lambda item: (item[0], item[2], item[1])):
            flag = "" if count >= args.min else "   FAIL"
            print(f"{net:4s} {name:6s} ({x:9.3f}, {y:9.3f})  {count:5d} cuts{flag}")
        fewest = min(count for _, _, count in found)
        print(f"cuts_min_{net} = {fewest}")
        print(f"connections_{net} = {len(found)}")
        failed |= fewest < args.min
    print("cut_report: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
