#!/usr/bin/env python3
"""Each kit peer's gate order in each row, read from the kit's GDS in our net names, with its stack signature."""

import argparse
import os
import re
import sys
import tomllib

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import least_width  # noqa: E402
import size  # noqa: E402

HEADER = "# written by bench/peer_orders.py from the kit's GDS and SPICE netlist"

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_TEXTS = ((67, 5), (67, 16))
NSDM = (93, 44)
PSDM = (94, 20)

NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class OrderError(Exception):
    pass


class Nets:
    def __init__(self):
        self.parent = {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def read_layout(path):
    if not os.path.isfile(path):
        raise OrderError(f"kit GDS {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise OrderError(f"kit GDS {path}: not a readable GDS file ({error})") from None
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, layout):
    return f"{value * layout.dbu:.3f}"


def where(point, layout):
    return f"({um(point.x, layout)}, {um(point.y, layout)}) um"


def polarity(channel, implants):
    whole = [kind for kind, implant in implants.items() if (channel & implant).area() == channel.area()]
    return whole[0] if len(whole) == 1 else None


def texts(layout, cell):
    found = []
    for layer in LI_TEXTS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                found.append((text.string, db.Point(text.x, text.y)))
            shapes.next()
    return found


def gate_rows(layout, path, peer, internal, inputs):
    """The gate nets of the peer's nfets and pfets, each row left to right, labels read as our net names
    and the peer's one unlabelled gate net read as the cell's one internal net."""
    cell = layout.cell(peer)
    if cell is None:
        raise OrderError(f"kit GDS {path} holds no cell {peer}")
    for layer, what in ((DIFF, "diffusion"), (POLY, "poly"), (NSDM, "nsdm"), (PSDM, "psdm")):
        if layout.find_layer(*layer) is None:
            raise OrderError(f"kit GDS {path} has no {what} layer {layer[0]}/{layer[1]}, so {peer} cannot be read")
    diffusion = region(layout, cell, DIFF)
    polys = list(region(layout, cell, POLY).each())
    lis = list(region(layout, cell, LI).each())
    implants = {"n": region(layout, cell, NSDM), "p": region(layout, cell, PSDM)}

    # transistors
    channels = {"n": [], "p": []}
    for number, poly in enumerate(polys):
        for channel in (db.Region(poly) & diffusion).each():
            box = channel.bbox()
            kind = polarity(db.Region(channel), implants)
            if kind is None:
                raise OrderError(f"{peer} in {path}: the channel at {where(box.center(), layout)} "
                                 "is not wholly under exactly one of nsdm and psdm")
            channels[kind].append((box.center().x, box.center().y, number))
    if not channels["n"] and not channels["p"]:
        raise OrderError(f"{peer} in {path}: no transistor found (no poly crosses diffusion)")

    # poly to li1 through licons over poly
    nets = Nets()
    cut_layer = layout.find_layer(*LICON)
    cuts = db.Region(cell.begin_shapes_rec(cut_layer)) if cut_layer is not None else db.Region()
    for cut in cuts.each():
        alone = db.Region(cut)
        touched = [("poly", n) for n, poly in enumerate(polys) if not (alone & db.Region(poly)).is_empty()]
        if not touched:
            continue
        touched += [("li", n) for n, li in enumerate(lis) if not (alone & db.Region(li)).is_empty()]
        for node in touched[1:]:
            nets.join(touched[0], node)

    # labels
    names = {}
    for text, point in texts(layout, cell):
        if not NET_NAME.fullmatch(text):
            raise OrderError(f"{peer} in {path}: cannot read the label {text!r} at {where(point, layout)}")
        under = [n for n, li in enumerate(lis) if li.inside(point)]
        if not under:
            raise OrderError(f"{peer} in {path}: the label {text} at {where(point, layout)} lies on no li1 shape")
        root = nets.root(("li", under[0]))
        if names.setdefault(root, text) != text:
            raise OrderError(f"{peer} in {path}: one li1 net carries the labels {names[root]} and {text}")

    # gate nets in our names
    gate_roots = {nets.root(("poly", n)) for row in channels.values() for _, _, n in row}
    unlabelled = [root for root in gate_roots if root not in names]
    if len(unlabelled) != len(internal):
        raise OrderError(f"{peer} in {path} has {len(unlabelled)} unlabelled gate net{'s' if len(unlabelled) != 1 else ''} "
                         f"and the cell {len(internal)} internal net{'s' if len(internal) != 1 else ''}; "
                         "only one of each, or none, can be matched")
    if unlabelled:
        names[unlabelled[0]] = next(iter(internal))
    for root in gate_roots:
        if names[root] not in inputs and names[root] not in internal:
            raise OrderError(f"{peer} in {path}: the gate net {names[root]} is neither an input "
                             f"({', '.join(inputs)}) nor an internal net of the cell")

    return {kind: [names[nets.root(("poly", n))] for _, _, n in sorted(row)] for kind, row in channels.items()}


def read_cells(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise OrderError(f"cells file {path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OrderError(f"cells file {path}: {error}") from None
    cells = []
    for cell, entry in table.items():
        if not isinstance(entry, dict) or "peer" not in entry:
            continue
        internal = entry.get("internal", {})
        output = entry.get("output", "Y")
        if not isinstance(entry["peer"], str) or not isinstance(output, str):
            raise OrderError(f"cells file {path}: {cell} gives a peer or output that is not a string")
        if not isinstance(internal, dict) or not all(isinstance(v, str) for v in internal.values()):
            raise OrderError(f"cells file {path}: {cell} gives internal nets that are not a table of strings")
        cells.append((cell, entry["peer"], output, internal))
    if not cells:
        raise OrderError(f"cells file {path}: no cell names a peer")
    return cells


def cell_inputs(cells_file, cell, output):
    schematic = os.path.join(os.path.dirname(cells_file), f"{cell}.cdl")
    try:
        ports = least_width.read_ports(schematic, cell)
    except least_width.BenchError as error:
        raise OrderError(f"{cell}: {error}") from None
    return [port for port in ports if port not in size.SUPPLIES and port != output]


def quoted(words):
    return "[" + ", ".join(f'"{word}"' for word in words) + "]"


def render(tables):
    lines = [HEADER]
    for cell, peer, rows, stacks in tables:
        lines += ["", f"[{cell}]", f'peer = "{peer}"']
        if rows["n"] == rows["p"]:
            lines.append(f"gates = {quoted(rows['n'])}")
        else:
            lines += [f"nfet_gates = {quoted(rows['n'])}", f"pfet_gates = {quoted(rows['p'])}"]
        lines.append(f"stacks = {quoted(stacks)}")
    return "\n".join(lines) + "\n"


def orders(cells_file, gds, netlist):
    cells = read_cells(cells_file)
    layout = read_layout(gds)
    try:
        kit_text = size.read_text(netlist, "kit netlist")
    except size.SizeError as error:
        raise OrderError(str(error)) from None

    tables = []
    for cell, peer, output, internal in cells:
        inputs = cell_inputs(cells_file, cell, output)
        try:
            rows = gate_rows(layout, gds, peer, internal, inputs)
        except OrderError as error:
            raise OrderError(f"{cell}: {error}") from None
        try:
            stacks = size.stack_order(size.kit_devices(kit_text, peer, netlist), inputs, output)
        except size.SizeError as error:
            raise OrderError(f"{cell}: {error}") from None
        tables.append((cell, peer, rows, [f"{kind} {gate} {depth}" for kind, gate, depth in stacks]))

    # the text must read back as what was found
    text = render(tables)
    expected = {}
    for cell, peer, rows, stacks in tables:
        gates = {"gates": rows["n"]} if rows["n"] == rows["p"] else {"nfet_gates": rows["n"], "pfet_gates": rows["p"]}
        expected[cell] = {"peer": peer, **gates, "stacks": stacks}
    try:
        readback = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise OrderError(f"the written orders do not read back as TOML ({error})") from None
    if readback != expected:
        raise OrderError("the written orders read back differently from the ones found")
    return text


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", required=True, help="cells.toml, beside the cells' CDL")
    parser.add_argument("--gds", required=True, help="the kit's GDS that holds the peers")
    parser.add_argument("--netlist", required=True, help="the kit's SPICE netlist")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    text = orders(options.cells, options.gds, options.netlist)
    os.makedirs(os.path.dirname(options.out) or ".", exist_ok=True)
    with open(options.out, "w", encoding="utf-8") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except OrderError as error:
        print(f"peer_orders: {error}", file=sys.stderr)
        sys.exit(1)
