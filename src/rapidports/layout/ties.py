"""Tap cell tie check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rapidports import tech
from rapidports.layout.common import read_gds


class TieError(ValueError):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _open(path):
    layout = read_gds(path, TieError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TieError(f"{path} holds {len(tops)} top cells")
    return layout, tops


def check_taps(path, supplies=("VDD", "VSS"), kit="sky130"):
    """Problems of a tap cell: any gate, and any tap that does not reach the right rail label."""
    rules = tech.load(kit)
    layout, tops = _open(path)
    cell = tops[0]
    layers = rules.LAYERS
    shapes = {name: _region(layout, cell, layers[name]) for name in ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1")}
    problems = []

    # a tap cell holds no device
    gates = shapes["poly"] & shapes["diff"]
    if not gates.is_empty():
        problems.append(f"{gates.count()} gates in a tap cell")

    # connectivity from tap to metal 1
    order = ["tap", "licon", "li", "mcon", "met1"]
    nets = []
    for polygon in shapes["met1"].each():
        net = {"met1": db.Region(polygon)}
        for lower, upper in zip(reversed(order[:-1]), reversed(order[1:])):
            net[lower] = shapes[lower].interacting(net[upper])
        nets.append(net)
    label_layer = layout.find_layer(*rules.LABELS["met1"])
    labels = []
    if label_layer is not None:
        for shape in cell.each_shape(label_layer):
            if shape.is_text():
                labels.append((shape.text.string, shape.text.trans.disp.to_p()))

    def names(net):
        found = set()
        for text, point in labels:
            if any(polygon.inside(point) for polygon in net["met1"].each()):
                found.add(text)
        return found

    ntap = shapes["tap"] & shapes["nwell"]
    ptap = shapes["tap"] - shapes["nwell"]
    if ntap.is_empty():
        problems.append("no n tap in the well")
    if ptap.is_empty():
        problems.append("no p tap")
    supply, ground = supplies
    for kind, taps, wanted in (("n tap", ntap, supply), ("p tap", ptap, ground)):
        for polygon in taps.each():
            piece = db.Region(polygon)
            reached = set()
            for net in nets:
                if not (net["tap"] & piece).is_empty():
                    reached |= names(net)
            if wanted not in reached:
                problems.append(f"the {kind} at {polygon.bbox().center().to_dtype(layout.dbu)} does not reach {wanted}")
            if reached - {wanted}:
                problems.append(f"the {kind} at {polygon.bbox().center().to_dtype(layout.dbu)} reaches {', '.join(sorted(reached - {wanted}))}")
    for net in nets:
        if {supply, ground} <= names(net):
            problems.append(f"{supply} and {ground} are shorted")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a tap cell ties its taps to its rails")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--wiring", action="store_true", help="check the labels and wiring of cells with no device instead")
    arguments = parser.parse_args(argv)
    if arguments.wiring:
        return wiring_main([str(path) for path in arguments.gds])
    failed = False
    for path in arguments.gds:
        try:
            problems = check_taps(path)
        except TieError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"ties: {path}: {problem}")
        print(f"ties: {path}: {'FAIL' if problems else 'pass'}")
        failed |= bool(problems)
    sys.exit(1 if failed else 0)



# Conductors from diffusion up to metal 3, and the cut that joins each pair
STACK = [("tap", "licon", "li"), ("poly", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3")]


def check_wiring(path, kit="sky130"):
    """Problems of a cell with no device: labels of one name on several nets, nets that share
    two names, and tap that reaches no label."""
    rules = tech.load(kit)
    layout, tops = _open(path)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))
    conductors = {}
    for name in ("tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3"):
        conductors[name] = extractor.make_layer(layout.layer(*rules.LAYERS[name]), name)
    for name, layer in rules.LABELS.items():
        if name in conductors:
            text = extractor.make_text_layer(layout.layer(*layer), f"{name}_label")
            extractor.connect(conductors[name], text)
    for lower, cut, upper in STACK:
        extractor.connect(conductors[lower])
        extractor.connect(conductors[cut])
        extractor.connect(conductors[upper])
        extractor.connect(conductors[lower], conductors[cut])
        extractor.connect(conductors[cut], conductors[upper])
    extractor.extract_netlist()
    netlist = extractor.netlist()
    circuit = netlist.circuit_by_name(tops[0].name)
    problems = []
    names = {}
    for net in circuit.each_net():
        labelled = set(filter(None, net.name.split(",") if net.name else []))
        for label in labelled:
            names.setdefault(label, []).append(net)
        if len(labelled) > 1:
            problems.append(f"one net holds the labels {', '.join(sorted(labelled))}")
        if not labelled:
            pieces = db.Region()
            for name in conductors:
                pieces += extractor.shapes_of_net(net, conductors[name], True)
            if not pieces.is_empty():
                problems.append(f"the net at {pieces.bbox().center().to_dtype(layout.dbu)} reaches no label")

    # p taps outside the well are joined by the substrate
    well = db.Region(tops[0].begin_shapes_rec(layout.layer(*rules.LAYERS["nwell"])))

    def in_substrate(net):
        return not (extractor.shapes_of_net(net, conductors["tap"], True) - well).is_empty()

    for label, nets in names.items():
        if len(nets) > 1 and not all(in_substrate(net) for net in nets):
            problems.append(f"the labels {label} lie on {len(nets)} nets that are not joined")
    if not names:
        problems.append("no label names a net")
    return problems


def wiring_main(argv=None):
    parser = argparse.ArgumentParser(description="Check the labels and wiring of cells with no device")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.gds:
        try:
            problems = check_wiring(path)
        except TieError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"wiring: {path}: {problem}")
        print(f"wiring: {path}: {'FAIL' if problems else 'pass'}")
        failed |= bool(problems)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
