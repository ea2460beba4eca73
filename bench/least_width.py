#!/usr/bin/env python3
"""Walks every input state of a cell's netlist in ngspice at one corner and checks that its output settles near the rail."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

MARGIN = 0.1
HIGH_SUPPLIES = ("VPWR", "VPB")
SUPPLIES = HIGH_SUPPLIES + ("VGND", "VNB")
HOLD = 2e-9
EDGE = 20e-12
SETTLED = 0.1e-9
LOAD = 5e-15
STEP = 10e-12

# ngspice may print these and still exit 0, for example when a device has no model bin
TROUBLE = re.compile(r"error|could not find|not found|failed|interrupted|fatal|abort|cannot|singular|too small",
                     re.IGNORECASE)
LEVEL = re.compile(r"^\s*(level\d+)\b(.*)$", re.IGNORECASE)
VALUE = re.compile(r"^\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    pass


# function text
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])")


def parse_function(text):
    """Parse an expression of ! & | and parentheses, ! binding tightest and | loosest, into nested tuples."""
    tokens = []
    at = 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise BenchError(f"function {text!r}: cannot read {text[at:].strip()!r}")
        tokens.append(match.group(1))
        at = match.end()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected is not None and token != expected):
            raise BenchError(f"function {text!r}: expected {expected or 'more'} at token {position + 1}")
        position += 1
        return token

    def either():
        node = both()
        while peek() == "|":
            take("|")
            node = ("or", node, both())
        return node

    def both():
        node = single()
        while peek() == "&":
            take("&")
            node = ("and", node, single())
        return node

    def single():
        token = take()
        if token == "!":
            return ("not", single())
        if token == "(":
            node = either()
            take(")")
            return node
        if token in ("&", "|", ")"):
            raise BenchError(f"function {text!r}: unexpected {token!r} at token {position}")
        return ("name", token)

    tree = either()
    if position != len(tokens):
        raise BenchError(f"function {text!r}: unexpected {tokens[position]!r} at token {position + 1}")
    return tree


def names_in(tree):
    if tree[0] == "name":
        return {tree[1]}
    return set().union(*(names_in(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "not":
        return not evaluate(tree[1], values)
    if kind == "and":
        return evaluate(tree[1], values) and evaluate(tree[2], values)
    return evaluate(tree[1], values) or evaluate(tree[2], values)


# inputs
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from error


def read_cell(cells_toml, cell):
    cells = read_toml(cells_toml)
    entry = cells.get(cell)
    if not isinstance(entry, dict) or not isinstance(entry.get("function"), str):
        raise BenchError(f"{cells_toml}: no function for {cell}")
    text = entry["function"]
    output = entry.get("output", "Y")
    return parse_function(text), text, output


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{what} {path}: {error}") from error


def read_ports(netlist, cell):
    text = read_text(netlist, "netlist")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    ended = False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            if ports is not None:
                raise BenchError(f"netlist {netlist}: {cell} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and words and words[0].lower() == ".ends":
            ended = True
    if ports is None:
        raise BenchError(f"netlist {netlist}: no .subckt {cell}")
    if not ended:
        raise BenchError(f"netlist {netlist}: .subckt {cell} has no .ends")
    return ports


def check_ports(ports, inputs, output):
    upper = [port.upper() for port in ports]
    if len(set(upper)) != len(upper):
        raise BenchError(f"ports {' '.join(ports)}: a port is listed twice")
    known = {name.upper() for name in inputs} | {output.upper()} | set(SUPPLIES)
    for port in ports:
        if port.upper() not in known:
            raise BenchError(f"port {port} is neither an input of the function, the output nor a supply")
    for name in sorted(inputs) + [output] + sorted(SUPPLIES):
        if name.upper() not in upper:
            raise BenchError(f"the netlist has no port {name}")
    if output.upper() in {name.upper() for name in inputs}:
        raise BenchError(f"output {output} is also an input of the function")


def read_corner(limits, name):
    """The [[corner]] of the limits file with this name: its model section, vdd and temperature."""
    corners = read_toml(limits).get("corner")
    found = [corner for corner in corners or [] if isinstance(corner, dict) and corner.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"{limits}: {len(found)} corners named {name}, expected one")
    corner = found[0]
    for key, kind in (("process", str), ("vdd", (int, float)), ("temp", (int, float))):
        if not isinstance(corner.get(key), kind) or isinstance(corner.get(key), bool):
            raise BenchError(f"{limits}: corner {name} has no {key}")
    if not 0 < corner["vdd"] < 5:
        raise BenchError(f"{limits}: corner {name} has vdd {corner['vdd']}")
    return corner["process"], float(corner["vdd"]), float(corner["temp"])


# The kit's devices are subcircuits in the combined models, so a schematic's M cards are called as X cards
def schematic_netlist(source, target):
    text = read_text(source, "schematic")
    lines = [f"* {source} with each transistor called as the kit's subcircuit"]
    devices = 0
    for line in text.splitlines():
        if line.startswith(("m", "M")):
            lines.append("X" + line)
            devices += 1
        else:
            lines.append(line)
    if not devices:
        raise BenchError(f"schematic {source}: no transistor")
    with open(target, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


# deck
def states_of(inputs):
    count = len(inputs)
    return [tuple(bool(index >> (count - 1 - bit) & 1) for bit in range(count)) for index in range(2 ** count)]


def waveform(levels, vdd):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points.append((index * HOLD, levels[index - 1]))
        points.append((index * HOLD + EDGE, levels[index]))
    return " ".join(f"{time:.6g} {vdd if level else 0}" for time, level in points)


def write_deck(path, cell, ports, inputs, output, states, netlist, library, corner):
    section, vdd, temperature = corner
    lines = [f"* least-width bench: {cell} over {len(states)} input states, {section}, {temperature:g} C, {vdd:g} V",
             f'.lib "{os.path.abspath(library)}" {section}',
             f'.include "{os.path.abspath(netlist)}"',
             f".temp {temperature:g}",
             ".options seed=1"]
    for name in SUPPLIES:
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if name in HIGH_SUPPLIES else 0:g}")
    for position, name in enumerate(inputs):
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl({waveform([state[position] for state in states], vdd)})")
    lines.append(f"xcell {' '.join(port.lower() for port in ports)} {cell}")
    lines.append(f"cload {output.lower()} 0 {LOAD:g}")
    lines.append(f".tran {STEP:g} {len(states) * HOLD:g}")
    for index in range(len(states)):
        lines.append(f".meas tran level{index} find v({output.lower()}) at={(index + 1) * HOLD - SETTLED:.6g}")

    # only settings here: a run command in this block would run the analysis a second time in batch mode
    lines += [".control", "set num_threads=1", ".endc", ".end"]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


# ngspice output
def trouble(text):
    lines = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    return " / ".join(lines[:3]) if lines else ""


def parse_levels(text, count):
    """Return the count levels that ngspice printed as levelK = number, or raise on anything else."""
    if trouble(text):
        raise BenchError(f"ngspice: {trouble(text)}")
    levels = {}
    for line in text.splitlines():
        match = LEVEL.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        value = VALUE.match(match.group(2))
        if not value:
            raise BenchError(f"cannot read ngspice line {line.strip()!r}")
        number = float(value.group(1))
        if not math.isfinite(number):
            raise BenchError(f"cannot read ngspice line {line.strip()!r}")
        index = int(name[len("level"):])
        if index >= count:
            raise BenchError(f"ngspice printed {name}, but there are only {count} states")
        if index in levels:
            raise BenchError(f"ngspice printed {name} twice")
        levels[index] = number
    missing = [f"level{index}" for index in range(count) if index not in levels]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return [levels[index] for index in range(count)]


def simulate(deck, folder, ngspice):
    log = os.path.join(folder, "ngspice.log")
    try:
        result = subprocess.run([ngspice, "-b", os.path.basename(deck)], cwd=folder, capture_output=True, text=True,
                                errors="replace", check=False)
    except OSError as error:
        raise BenchError(f"cannot start {ngspice}: {error}") from error
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode < 0:
        raise BenchError(f"ngspice was killed by signal {-result.returncode} (log {log})")
    if result.returncode != 0:
        message = trouble(result.stdout + result.stderr) or "no message"
        raise BenchError(f"ngspice exited with {result.returncode}: {message} (log {log})")
    return result.stdout + "\n" + result.stderr


# the check
def run(arguments):
    needed = ((arguments.netlist, "netlist"), (arguments.cells, "cells file"), (arguments.library, "model library"),
              (arguments.limits, "limits file"))
    for path, what in needed:
        if not os.path.isfile(path):
            raise BenchError(f"no {what} {path}")
    corner = read_corner(arguments.limits, arguments.corner)
    section, vdd, temperature = corner
    tree, function, output = read_cell(arguments.cells, arguments.cell)

    os.makedirs(arguments.run, exist_ok=True)
    for name in ("deck.sp", "ngspice.log", "schematic.spice"):
        if os.path.exists(os.path.join(arguments.run, name)):
            os.remove(os.path.join(arguments.run, name))
    netlist = arguments.netlist
    if arguments.schematic:
        netlist = os.path.join(arguments.run, "schematic.spice")
        schematic_netlist(arguments.netlist, netlist)
    ports = read_ports(netlist, arguments.cell)
    check_ports(ports, names_in(tree), output)
    by_upper = {name.upper(): name for name in names_in(tree)}
    inputs = [port for port in ports if port.upper() in by_upper]
    states = states_of(inputs)

    deck = os.path.join(arguments.run, "deck.sp")
    write_deck(deck, arguments.cell, ports, inputs, output, states, netlist, arguments.library, corner)
    levels = parse_levels(simulate(deck, arguments.run, arguments.ngspice), len(states))

    high, low = (1 - MARGIN) * vdd, MARGIN * vdd
    source = "schematic" if arguments.schematic else "netlist"
    print(f"{arguments.cell} ({source} {arguments.netlist}): {output} = {function}")
    print(f"corner {arguments.corner}: {os.path.basename(os.path.dirname(arguments.library)) or arguments.library} "
          f"models, section {section}, {temperature:g} C, VDD {vdd:.2f} V")
    print(f"a 1 must settle above {high:.3f} V and a 0 below {low:.3f} V")
    print(" ".join(f"{name:>3}" for name in inputs) + f" {output:>3}  level (V)")
    missed = 0
    for state, level in zip(states, levels):
        expected = evaluate(tree, {by_upper[name.upper()]: value for name, value in zip(inputs, state)})
        good = level > high if expected else level < low
        missed += not good
        verdict = "ok" if good else "MISS"
        print(" ".join(f"{int(value):>3}" for value in state) + f" {int(expected):>3}  {level:8.4f}  {verdict}")
    if missed:
        print(f"FAIL {arguments.cell}: {missed} of {len(states)} input states miss their rail "
              f"by more than {MARGIN:.0%} of VDD")
        return 1
    print(f"PASS {arguments.cell}: all {len(states)} input states settle within {MARGIN:.0%} of VDD of their rail")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("netlist", help="the cell's extracted netlist, or its CDL with --schematic")
    parser.add_argument("cells", help="cells.toml that gives the cell's function")
    parser.add_argument("library", help="model library for .lib, whose sections are named as the corners' processes")
    parser.add_argument("--limits", required=True, help="limits file whose [[corner]] gives process, vdd and temp")
    parser.add_argument("--corner", required=True, help="name of that corner, such as tt")
    parser.add_argument("--schematic", action="store_true", help="the netlist is a CDL whose M cards call the kit's devices")
    parser.add_argument("--run", help="run folder (default build/least-width/CELL)")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args()
    arguments.run = arguments.run or os.path.join("build", "least-width", arguments.cell)
    try:
        return run(arguments)
    except BenchError as error:
        print(f"FAIL {arguments.cell}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
