#!/usr/bin/env python3
"""Antenna areas of each LEF pin against the schematic's gates and the diffusion on its net in the GDS."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import least_width  # noqa: E402
import licons  # noqa: E402
import size  # noqa: E402

GATE = "ANTENNAGATEAREA"
DIFF = "ANTENNADIFFAREA"

# An area on the 5 nm grid is a multiple of 0.000025 um2, so six places hold it exactly, as the kit prints it
PLACES = 6
VALUE = re.compile(r"^[0-9]+\.([0-9]+)$")

DIFF_LAYER = (65, 20)
POLY_LAYER = (66, 20)
LICON_LAYER = (66, 44)
LI1_LAYER = (67, 20)
LI1_LABEL = (67, 5)


class AntennaError(Exception):
    pass


@dataclass
class Statement:
    value: float
    places: int
    at: str


@dataclass
class Row:
    pin: str
    key: str
    lef: str
    expected: float
    source: str
    miss: str  # empty where the LEF holds


def read_text(path, what):
    try:
        return least_width.read_text(path, what)
    except least_width.BenchError as error:
        raise AntennaError(str(error)) from None


# LEF

def statement(words, at):
    if len(words) != 3 or words[2] != ";":
        raise AntennaError(f"{at}: cannot read {' '.join(words)!r}; only '{words[0]} VALUE ;' is read")
    found = VALUE.match(words[1])
    if not found:
        raise AntennaError(f"{at}: {words[0]} {words[1]!r} is not a decimal area")
    places = len(found.group(1))
    if places < PLACES:
        raise AntennaError(f"{at}: {words[0]} {words[1]} has {places} decimal places, fewer than the {PLACES} "
                           "that an area on the 5 nm grid needs")
    return Statement(float(words[1]), places, at)


def read_lef(path, cell):
    """The antenna statements of each pin of MACRO cell, as {pin: {key: Statement}}."""
    text = read_text(path, "LEF")
    pins = None
    macro = None
    pin = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        at = f"{path}:{number}"
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1] if len(words) > 1 else ""
            if macro == cell:
                if pins is not None:
                    raise AntennaError(f"{at}: MACRO {cell} a second time")
                pins = {}
        elif macro != cell:
            continue
        elif words[0] == "PIN" and pin is None:
            if len(words) != 2:
                raise AntennaError(f"{at}: cannot read {line.strip()!r}")
            pin = words[1]
            if pin in pins:
                raise AntennaError(f"{at}: PIN {pin} a second time")
            pins[pin] = {}
        elif words[0] == "END" and pin is not None and words[1:] == [pin]:
            pin = None
        elif words[0] == "END" and pin is None and words[1:] == [cell]:
            ended = True
            macro = None
        elif words[0].startswith("ANTENNA"):
            if pin is None:
                raise AntennaError(f"{at}: {words[0]} outside a PIN")
            if words[0] not in (GATE, DIFF):
                raise AntennaError(f"{at}: {words[0]} is not read; only {GATE} and {DIFF} are")
            if words[0] in pins[pin]:
                raise AntennaError(f"{at}: {words[0]} a second time in PIN {pin}")
            pins[pin][words[0]] = statement(words, at)
    if pins is None:
        raise AntennaError(f"LEF {path}: no MACRO {cell}")
    if not ended:
        raise AntennaError(f"LEF {path}: MACRO {cell} has no END {cell}")
    return pins


# references

def gate_areas(devices):
    """Summed W·L in um2 of the gates on each net."""
    areas = {}
    for device in devices:
        length = round(float(device.length.partition("=")[2]) * 1000)
        areas[device.gate] = areas.get(device.gate, 0) + device.width * length
    return {net: nm2 / 1e6 for net, nm2 in areas.items()}


def diffusion_areas(path, cell):
    """Area in um2 of the diffusion that no poly covers, on each net that an li1 label names, joined through
    licon and li1 as drawn."""
    try:
        layout = licons.read_layout(path, {})
    except licons.LiconError as error:
        raise AntennaError(str(error)) from None
    top = layout.cell(cell)
    if top is None:
        raise AntennaError(f"GDS {path} holds no cell {cell}")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, what):
        index = layout.find_layer(*spec)
        if index is None:
            raise AntennaError(f"GDS {path} has no {what} layer {spec[0]}/{spec[1]}")
        return index

    diffusion = extractor.make_layer(layer(DIFF_LAYER, "diffusion"), "diffusion")
    poly = extractor.make_layer(layer(POLY_LAYER, "poly"), "poly")
    licon = extractor.make_layer(layer(LICON_LAYER, "licon"), "licon")
    li1 = extractor.make_layer(layer(LI1_LAYER, "li1"), "li1")
    labels = extractor.make_text_layer(layer(LI1_LABEL, "li1 label"), "labels")
    open_diffusion = diffusion - poly
    extractor.register(open_diffusion, "open_diffusion")
    for conductor in (open_diffusion, licon, li1):
        extractor.connect(conductor)
    extractor.connect(open_diffusion, licon)
    extractor.connect(licon, li1)
    extractor.connect(li1, labels)
    extractor.extract_netlist()

    areas = {}
    for net in extractor.netlist().circuit_by_name(cell).each_net():
        if net.name:
            area = extractor.shapes_of_net(net, open_diffusion, True).merged().area()
            areas[net.name] = areas.get(net.name, 0) + area * layout.dbu ** 2
    return areas


def judge(pins, ports, gates, diffusion, supplies=size.SUPPLIES):
    """One Row for each statement that the LEF gives or should give. Every signal port needs the gate area and
    the diffusion area that its net has, and only those; a supply needs none."""
    unnamed = [port for port in ports if port not in supplies and port not in diffusion]
    if unnamed:
        raise AntennaError(f"no li1 label names the net of {', '.join(unnamed)} in the layout")
    rows = []
    for port in ports:
        if port not in pins:
            rows.append(Row(port, "PIN", "-", 0.0, "", "the LEF has no such pin"))
            continue
        if port in supplies:
            for key, given in sorted(pins[port].items()):
                rows.append(Row(port, key, f"{given.value:.{given.places}f}", 0.0, "", "a supply takes no antenna area"))
            continue
        for key, expected, source in ((GATE, gates.get(port, 0.0), "schematic W·L"),
                                      (DIFF, diffusion[port], "layout")):
            given = pins[port].get(key)
            if given is None and expected == 0:
                continue
            if given is None:
                rows.append(Row(port, key, "-", expected, source, "missing"))
                continue
            shown = f"{given.value:.{given.places}f}"
            if expected == 0:
                rows.append(Row(port, key, shown, expected, source, f"{given.at}: the net has none"))
            elif abs(given.value - expected) > 0.5 * 10 ** -given.places + 1e-12:
                rows.append(Row(port, key, shown, expected, source,
                                f"{given.at}: {shown} is not {expected:.8g} to its last place"))
            else:
                rows.append(Row(port, key, shown, expected, source, ""))
    return rows


def check_cell(cell, lef, schematic, gds):
    try:
        ports = least_width.read_ports(schematic, cell)
        devices = size.read_devices(read_text(schematic, "schematic"), schematic)
    except (least_width.BenchError, size.SizeError) as error:
        raise AntennaError(str(error)) from None
    return judge(read_lef(lef, cell), ports, gate_areas(devices), diffusion_areas(gds, cell))


# report

def table(results):
    lines = ["| Cell | Pin | Statement | LEF (um²) | Expected (um²) | From | Miss |", "|---|---|---|---|---|---|---|"]
    for cell, rows in results:
        for row in rows:
            expected = f"{row.expected:.6f}" if row.source else "-"
            lines.append(f"| {cell} | {row.pin} | {row.key} | {row.lef} | {expected} | {row.source or '-'} | {row.miss or '-'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", required=True, help="folder of CELL.lef")
    parser.add_argument("--cells", required=True, help="folder of CELL.cdl")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("cell", nargs="+")
    args = parser.parse_args(argv)

    results = []
    try:
        for cell in args.cell:
            rows = check_cell(cell, os.path.join(args.lef, f"{cell}.lef"), os.path.join(args.cells, f"{cell}.cdl"),
                              os.path.join(args.gds, f"{cell}.gds"))
            results.append((cell, rows))
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    print(table(results), end="")
    misses = [(cell, row) for cell, rows in results for row in rows if row.miss]
    for cell, row in misses:
        print(f"antenna: {cell} {row.pin} {row.key}: {row.miss}")
    checked = sum(len(rows) for _, rows in results)
    print(f"antenna: {checked - len(misses)} of {checked} statements hold in {len(results)} cells")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
