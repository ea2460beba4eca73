#!/usr/bin/env python3
"""Runs bench/hand/oai21_a1_rise_liberty.sp and compares its delay and energy, taken from the raw
waveforms, with re_oai21_1's A1 to Y cell_fall and fall_power in the tt Liberty."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import hand_check  # noqa: E402

DECK = os.path.join(ROOT, "bench", "hand", "oai21_a1_rise_liberty.sp")
CELL = "re_oai21_1"
PIN = "A1"
VDD = 1.8
SLEW_NS = 0.0531329
LOAD_PF = 0.00116639
EDGE_AT = 1e-9
TOLERANCE = 0.02
COLUMNS = ["a1", "y", "i", "i_held"]


class CheckError(Exception):
    pass


# Liberty

def groups(text, name):
    """Each group `name (...) { ... }` at any depth: (argument, body)."""
    out = []
    for match in re.finditer(rf"\b{name}\s*\(([^)]*)\)\s*\{{", text):
        depth, at = 1, match.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise CheckError(f"group {name} ({match.group(1)}) is not closed")
        out.append((match.group(1).strip().strip('"'), text[match.end():at - 1]))
    return out


def numbers(text, where):
    try:
        return [float(word) for word in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise CheckError(f"{where}: cannot read {text.strip()[:60]!r}") from None


def entry(body, table, where):
    """The table's value at the point SLEW_NS, LOAD_PF."""
    found = groups(body, table)
    if len(found) != 1:
        raise CheckError(f"{where}: {len(found)} {table} tables")
    text = found[0][1]
    parts = {}
    for key in ("index_1", "index_2", "values"):
        match = re.search(rf"\b{key}\s*\((.*?)\)\s*;", text, re.S)
        if not match:
            raise CheckError(f"{where}: {table} has no {key}")
        parts[key] = numbers(match.group(1), f"{where} {table} {key}")
    slews, loads, values = parts["index_1"], parts["index_2"], parts["values"]
    if len(values) != len(slews) * len(loads):
        raise CheckError(f"{where}: {table} holds {len(values)} values for {len(slews)} by {len(loads)}")
    rows = [k for k, slew in enumerate(slews) if abs(slew - SLEW_NS) <= 1e-6 * SLEW_NS]
    columns = [k for k, load in enumerate(loads) if abs(load - LOAD_PF) <= 1e-6 * LOAD_PF]
    if len(rows) != 1 or len(columns) != 1:
        raise CheckError(f"{where}: {table} has no index point {SLEW_NS} ns, {LOAD_PF} pF")
    return values[rows[0] * len(loads) + columns[0]]


def liberty_figures(text):
    """cell_fall (s) and fall_power (J) of CELL from PIN at the point."""
    cells = [body for name, body in groups(text, "cell") if name == CELL]
    if len(cells) != 1:
        raise CheckError(f"the Liberty has {len(cells)} cells {CELL}")
    related = re.compile(rf'related_pin\s*:\s*"?{PIN}"?\s*;')
    timing = [body for _, body in groups(cells[0], "timing") if related.search(body)]
    power = [body for _, body in groups(cells[0], "internal_power") if related.search(body)]
    if len(timing) != 1 or len(power) != 1:
        raise CheckError(f"{CELL} has {len(timing)} timing and {len(power)} internal_power groups from {PIN}")
    delay = entry(timing[0], "cell_fall", f"{CELL} {PIN}") * 1e-9
    energy = entry(power[0], "fall_power", f"{CELL} {PIN}") * 1e-12
    return delay, energy


# hand deck

def hand_figures(time, waves):
    """The delay between the midpoints, and the energy from the supply from the edge until Y is
    within 1% of vdd of ground, less the held copy's leakage over that time."""
    start = hand_check.crossing(time, waves["a1"], VDD / 2, rising=True)
    delay = hand_check.crossing(time, waves["y"], VDD / 2, rising=False, after=EDGE_AT) - start
    settled = hand_check.crossing(time, waves["y"], 0.01 * VDD, rising=False, after=EDGE_AT)
    drawn = -hand_check.integral(time, waves["i"], EDGE_AT, settled)
    leakage = -hand_check.mean(waves["i_held"])
    return delay, VDD * drawn - VDD * leakage * (settled - EDGE_AT)


def run_hand_deck(netlist, folder):
    try:
        return hand_check.run_hand_deck(netlist, folder, DECK, COLUMNS)
    except hand_check.CheckError as error:
        raise CheckError(str(error)) from None


def compare(table, hand, tolerance=TOLERANCE):
    lines = []
    agree = True
    for index, (name, scale, unit) in enumerate((("cell_fall", 1e12, "ps"), ("fall_power", 1e15, "fJ"))):
        ours, theirs = table[index], hand[index]
        off = (ours - theirs) / abs(theirs)
        good = abs(off) <= tolerance
        agree &= good
        lines.append(f"{name:10} Liberty {ours * scale:9.4f} {unit}  hand {theirs * scale:9.4f} {unit}  "
                     f"{100 * off:+6.2f}%  {'ok' if good else 'MISS'}")
    return lines, agree


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", required=True, help="the tt Liberty")
    parser.add_argument("--netlist", required=True, help=f"{CELL}'s netlist from signoff extract")
    parser.add_argument("--run", default="build/liberty-check", help="folder for the hand deck's run")
    options = parser.parse_args(arguments)
    try:
        with open(options.liberty, encoding="utf-8") as handle:
            table = liberty_figures(handle.read())
    except OSError as error:
        raise CheckError(f"{options.liberty}: {error.strerror}") from None
    time, waves = run_hand_deck(options.netlist, options.run)
    lines, agree = compare(table, hand_figures(time, waves))
    print(f"{CELL}, {PIN} rising at A2=0 B1=1, tt, {SLEW_NS} ns, {LOAD_PF} pF")
    print("\n".join(lines))
    if not agree:
        raise CheckError(f"the Liberty and the hand deck differ by more than {100 * TOLERANCE:g}%")
    print(f"Liberty within {100 * TOLERANCE:g}% of the hand deck on both figures")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CheckError, hand_check.CheckError) as error:
        print(f"liberty check: {error}", file=sys.stderr)
        sys.exit(1)
