#!/usr/bin/env python3
"""Counts the licons over diffusion in cells of GDS files, and writes the library's licon report."""

import argparse
import os
import re
import sys
import tomllib

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS_FILE = os.path.join(ROOT, "cells", "cells.toml")

LICON = (66, 44)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
CUT_UM = 0.17

NOT_COUNTED = "Licons over poly are gate contacts and are not counted as diffusion licons."


class LiconError(Exception):
    pass


class Count:
    def __init__(self, diffusion, tap, gate):
        self.diffusion = diffusion
        self.tap = tap
        self.gate = gate


def read_layout(path, layouts):
    if path not in layouts:
        if not os.path.isfile(path):
            raise LiconError(f"{path}: no such file")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise LiconError(f"{path}: not a readable GDS file ({error})") from None
        layouts[path] = layout
    return layouts[path]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def count(path, name, layouts=None):
    """The licons of cell name in the GDS file at path, flattened, as a Count. Every licon must be
    a 0.17 um square wholly over exactly one of diffusion, tap and poly."""
    layout = read_layout(path, {} if layouts is None else layouts)
    cell = layout.cell(name)
    if cell is None:
        raise LiconError(f"{path} holds no cell {name}")
    for layer, what in ((LICON, "licon"), (DIFF, "diffusion")):
        if layout.find_layer(*layer) is None:
            raise LiconError(f"{path} has no {what} layer {layer[0]}/{layer[1]}")

    cuts = flat_region(layout, cell, LICON)
    if cuts.is_empty():
        raise LiconError(f"{name} in {path} holds no licon")
    under = {"diffusion": flat_region(layout, cell, DIFF), "tap": flat_region(layout, cell, TAP),
             "poly": flat_region(layout, cell, POLY)}

    # classify each cut by what lies wholly under it
    found = {kind: 0 for kind in under}
    problems = []
    for cut in cuts.each():
        box = cut.bbox()
        where = f"licon at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um"
        if not cut.is_box() or round(box.width() * layout.dbu, 3) != CUT_UM or round(box.height() * layout.dbu, 3) != CUT_UM:
            problems.append(f"{where} is {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um, not one {CUT_UM} um cut")
            continue
        alone = db.Region(cut)
        whole, partly = [], []
        for kind, region in under.items():
            covered = (alone & region).area()
            if covered == cut.area():
                whole.append(kind)
            elif covered:
                partly.append(kind)
        if partly:
            problems.append(f"{where} is only partly over {' and '.join(partly)}")
        elif len(whole) > 1:
            problems.append(f"{where} is over {' and '.join(whole)} at once")
        elif not whole:
            problems.append(f"{where} is over no diffusion, tap or poly")
        else:
            found[whole[0]] += 1
    if problems:
        raise LiconError(f"{name} in {path}:\n  " + "\n  ".join(problems))
    if not found["diffusion"] and not found["tap"]:
        raise LiconError(f"{name} in {path} holds no licon over diffusion or tap")
    return Count(found["diffusion"], found["tap"], found["poly"])


def expectations(items):
    out = {}
    for item in items:
        match = re.fullmatch(r"([A-Za-z_][\w$]*)=(\d+)", item)
        if not match:
            raise LiconError(f"--expect {item!r}: give CELL=N with N a whole number")
        out[match[1]] = int(match[2])
    return out


def pairs(items):
    if not items or len(items) % 2:
        raise LiconError(f"give GDS CELL pairs, not {len(items)} argument{'s' if len(items) != 1 else ''}")
    return list(zip(items[::2], items[1::2]))


def render_counts(rows, expected):
    lines = ["| Cell | GDS | Diffusion licons | Tap licons | Gate contacts | Expected |",
             "|---|---|---|---|---|---|"]
    for path, name, found in rows:
        lines.append(f"| {name} | {path} | {found.diffusion} | {found.tap} | {found.gate} | {expected.get(name, '')} |")
    return "\n".join(lines + ["", NOT_COUNTED, ""])


def summary_count(path):
    try:
        with open(path, "rb") as handle:
            summary = tomllib.load(handle)
    except FileNotFoundError:
        raise LiconError(f"{path}: no such file (build the cell first)") from None
    except tomllib.TOMLDecodeError as error:
        raise LiconError(f"{path}: {error}") from None
    value = summary.get("licons")
    if type(value) is not int:
        raise LiconError(f"{path} has no key licons (an integer, the build's count of diffusion licons)")
    return value


def peers(cells_file, cells):
    try:
        with open(cells_file, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LiconError(f"{cells_file}: {error}") from None
    out = {}
    for cell in cells:
        peer = table.get(cell, {}).get("peer")
        if not isinstance(peer, str):
            raise LiconError(f"{cells_file} gives no peer for {cell}")
        out[cell] = peer
    return out


def render_report(rows, kit):
    lines = ["# Diffusion licons", "",
             "Made by `bench/licons.py report`, which counts the licons over diffusion in each cell's GDS, flattened, "
             "and holds the count against the one that `restick build` writes in the cell's summary. The peers are "
             f"counted in the same way in {kit}. {NOT_COUNTED}", "",
             "| Cell | Licons in GDS | Build's count | Peer | Peer's licons |",
             "|---|---|---|---|---|"]
    taps = []
    for cell, ours, built, peer, theirs in rows:
        lines.append(f"| {cell} | {ours.diffusion} | {built} | {peer.removeprefix('sky130_fd_sc_hd__')} | {theirs.diffusion} |")
        taps += [f"{name} holds {found.tap} licons over tap." for name, found in ((cell, ours), (peer, theirs)) if found.tap]
    lines += [""] + taps + ([""] if taps else [])
    return "\n".join(lines)


def write(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


def count_command(options):
    expected = expectations(options.expect)
    named = pairs(options.pairs)
    unknown = sorted(set(expected) - {name for _, name in named})
    if unknown:
        raise LiconError(f"--expect names {', '.join(unknown)}, which no GDS CELL pair gives")
    layouts = {}
    rows = [(path, name, count(path, name, layouts)) for path, name in named]
    text = render_counts(rows, expected)
    print(text)
    wrong = [f"{name} in {path} holds {found.diffusion} diffusion licons, expected {expected[name]}"
             for path, name, found in rows if name in expected and found.diffusion != expected[name]]
    if wrong:
        raise LiconError("\n".join(wrong))
    if options.out:
        write(options.out, text)


def report_command(options):
    layouts = {}
    peer_of = peers(options.cells_file, options.cells)
    rows = []
    for cell in options.cells:
        built = summary_count(os.path.join(options.build, cell, "summary.toml"))
        ours = count(os.path.join(options.build, "gds", f"{cell}.gds"), cell, layouts)
        theirs = count(options.kit, peer_of[cell], layouts)
        rows.append((cell, ours, built, peer_of[cell], theirs))
    text = render_report(rows, options.kit)
    print(text)

    # the report is left unwritten on a disagreement, so that no stale table passes for a checked one
    wrong = [f"{cell}: {os.path.join(options.build, 'gds', cell + '.gds')} holds {ours.diffusion} diffusion licons, "
             f"but {os.path.join(options.build, cell, 'summary.toml')} gives licons = {built}"
             for cell, ours, built, _, _ in rows if ours.diffusion != built]
    if wrong:
        raise LiconError("\n".join(wrong))
    write(options.out, text)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    counting = commands.add_parser("count", help="count the licons of each GDS CELL pair")
    counting.add_argument("pairs", nargs="*", metavar="GDS CELL")
    counting.add_argument("--expect", action="append", default=[], metavar="CELL=N",
                          help="fail unless CELL holds exactly N diffusion licons")
    counting.add_argument("--out", help="also write the table here")
    reporting = commands.add_parser("report", help="each built cell against its summary and its kit peer")
    reporting.add_argument("cells", nargs="+")
    reporting.add_argument("--build", required=True, help="the build folder, e.g. build")
    reporting.add_argument("--kit", required=True, help="the kit's GDS that holds the peers")
    reporting.add_argument("--cells-file", default=CELLS_FILE)
    reporting.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    if options.command == "count":
        count_command(options)
    else:
        report_command(options)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LiconError as error:
        print(f"licons: {error}", file=sys.stderr)
        sys.exit(1)
