"""ngspice decks and sessions of the characteriser: one cell's copies through every arc, at many table points."""

import math
import os
import re
import subprocess

import peer
from liberty_tables import EDGE_AT, SETTLED

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
MEASURES = ("tp", "tr", "start", "settled", "q", "qin")
TIMING_MEASURES = ("tp", "tr")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
MEASURE = re.compile(r"^([a-z_]\w*)\s*=\s*(\S+)", re.I | re.M)
POINT = re.compile(r"^@point (\d+)\s*$", re.M)
MEASURE_FAILED = re.compile(r"^\s*meas tran (\w+) .* failed!\s*$", re.I | re.M)
MEASURE_ERROR = re.compile(r"^Error: measure\s+\w+\s", re.I)
UNSETTLED = re.compile(r"^Error: &(\w+)_settled: no such variable\.?\s*$", re.I | re.M)
EMPTY_BOUND = re.compile(r'^Error: RHS "" invalid\s*$', re.I)
TROUBLE = re.compile(r"error|could not find|not found|failed|interrupted|fatal|abort|cannot|singular|too small|"
                     r"timestep", re.I)


class SimError(Exception):
    pass


# corner models

def corner_models(library, process):
    """The lines of the combined models' section for one process, with includes made absolute,
    as signoff writes them; ngspice reads these much faster than the same section through .lib."""
    try:
        with open(library, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise SimError(f"{library}: {error.strerror}") from None
    match = re.search(rf"^\.lib {re.escape(process)}\s*$(.*?)^\.endl {re.escape(process)}\s*$", text, re.M | re.S)
    if not match:
        raise SimError(f"{library}: no section {process}")
    folder = os.path.dirname(os.path.abspath(library))
    lines = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".include"):
            path = line.split(None, 1)[1].strip().strip('"')
            lines.append(f".include {os.path.join(folder, path)}")
        elif line.lower().startswith(".param"):
            lines.append(line)
        else:
            raise SimError(f"{library}: section {process} holds {line!r}, which the characteriser does not copy")
    return lines


def subcircuit_ports(netlist, cell):
    try:
        with open(netlist, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise SimError(f"{netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SimError(f"{netlist}: no subcircuit {cell}")
    return match.group(1).split()


# copies

class Copy:
    """One instance of the cell with one input moving one way and the other inputs held."""

    def __init__(self, pair, edge):
        self.pair = pair
        self.edge = edge
        self.output_edge = pair.output[edge]
        self.name = f"p{pair.index}{edge[0]}"

    @property
    def pin(self):
        return self.pair.input

    def final_state(self):
        state = dict(self.pair.side)
        state[self.pin] = 1 if self.edge == "rise" else 0
        return state


def copies_of(bench):
    return [Copy(pair, edge) for pair in bench.pairs for edge in peer.EDGES]


def ramp(edge, vdd, slew):
    """A straight ramp whose 20% to 80% time is the slew, starting at EDGE_AT."""
    full = slew / 0.6
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    return f"0 {low:g} {EDGE_AT:.6g} {low:g} {EDGE_AT + full:.6g} {high:g}"


def netlist_lines(cell, ports, copies, vdd):
    inputs = [p for p in ports if p not in SUPPLIES and p != "Y"]
    lines = [f"vhigh high 0 {vdd:g}"]
    for copy in copies:
        if sorted(inputs) != sorted([copy.pin] + list(copy.pair.side)):
            raise SimError(f"pair {copy.pair.index} holds {sorted(copy.pair.side)} and moves {copy.pin}, "
                           f"but {cell} has inputs {inputs}")
        nodes = []
        for port in ports:
            if port == copy.pin:
                nodes.append(f"in_{copy.name}")
            elif port in copy.pair.side:
                nodes.append("high" if copy.pair.side[port] else "0")
            elif port in ("VPWR", "VPB"):
                nodes.append(f"pwr_{copy.name}")
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            elif port == "Y":
                nodes.append(f"y_{copy.name}")
            else:
                raise SimError(f"{cell} has a port {port} that is neither an input, a supply nor Y")
        lines += [f"vin_{copy.name} in_{copy.name} 0 pwl({ramp(copy.edge, vdd, 10e-12)})",
                  f"vpwr_{copy.name} pwr_{copy.name} 0 {vdd:g}",
                  f"x{copy.name} {' '.join(nodes)} {cell}",
                  f"cload_{copy.name} y_{copy.name} 0 1f"]
    return lines


def measures(copy, vdd, stop):
    """Delay at half swing, output slew from 20% to 80%, the output before the edge, the time when
    the output comes within SETTLED of the rail, the charge from the supply up to then and the
    charge from the driver over the run."""
    name = copy.name
    into, out = copy.edge, copy.output_edge
    low, high = 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if out == "rise" else (high, low)
    near = (1 - SETTLED) * vdd if out == "rise" else SETTLED * vdd
    return [f"meas tran {name}_tp trig v(in_{name}) val={vdd / 2:g} {into}=1 targ v(y_{name}) val={vdd / 2:g} {out}=1",
            f"meas tran {name}_tr trig v(y_{name}) val={first:g} {out}=1 targ v(y_{name}) val={last:g} {out}=1",
            f"meas tran {name}_start find v(y_{name}) at={0.8 * EDGE_AT:.6g}",
            f"meas tran {name}_settled when v(y_{name})={near:.6g} {out}=1",
            f"meas tran {name}_q integ i(vpwr_{name}) from={EDGE_AT:.6g} to=$&{name}_settled",
            f"meas tran {name}_qin integ i(vin_{name}) from={EDGE_AT:.6g} to={stop:.10g}"]


def deck(title, header, netlist, body, copies, runs, vdd):
    """runs: (number, slew s, load F, max step s, stop s); each run is one transient of every copy."""
    text = [f"* {title}"] + header + [f'.include "{os.path.abspath(netlist)}"'] + body
    text.append(".control")
    for number, slew, load, step, stop in runs:
        for copy in copies:
            text.append(f"alter @vin_{copy.name}[pwl] = [ {ramp(copy.edge, vdd, slew)} ]")
            text.append(f"alter cload_{copy.name} = {load:.6g}")
        text.append(f"tran {step:.6g} {stop:.10g}")
        text.append(f"echo @point {number}")
        for copy in copies:
            text += measures(copy, vdd, stop)

        # ngspice keeps every run's vectors, and hundreds of them slow each later run
        text.append("destroy all")
    text += ["quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


# sessions

def run_session(folder, name, text, init=(), ngspice="ngspice"):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT + "".join(f"{line}\n" for line in init))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    try:
        with open(log, "w", encoding="utf-8") as out:
            code = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  check=False).returncode
    except OSError as error:
        raise SimError(f"cannot start {ngspice}: {error}") from None
    with open(log, encoding="utf-8", errors="replace") as handle:
        output = handle.read()
    if code != 0:
        raise SimError(f"ngspice exited with {code} (log {log})")
    return output, log


def read_points(output, log, numbers):
    """Each run's figures by its @point marker; a measure that failed is left out. Any other trouble
    that ngspice prints fails the session."""
    marks = list(POINT.finditer(output))
    for line in output[:marks[0].start() if marks else len(output)].splitlines():
        if TROUBLE.search(line):
            raise SimError(f"ngspice: {line.strip()} (log {log})")
    found = {}
    for at, mark in enumerate(marks):
        end = marks[at + 1].start() if at + 1 < len(marks) else len(output)
        number = int(mark.group(1))
        if number in found:
            raise SimError(f"ngspice printed point {number} twice (log {log})")
        body = output[mark.end():end]
        # a charge counted up to a settle time that failed is left out with it
        failed = {m.lower() for m in MEASURE_FAILED.findall(body)}
        failed |= {f"{m.lower()}_q" for m in UNSETTLED.findall(body)}
        values = {}
        for line in body.splitlines():
            if any(pattern.match(line) for pattern in (MEASURE_ERROR, MEASURE_FAILED, UNSETTLED, EMPTY_BOUND)):
                continue
            if line.startswith("ngspice-"):
                continue
            if TROUBLE.search(line):
                raise SimError(f"ngspice at point {number}: {line.strip()} (log {log})")
        for key, value in MEASURE.findall(body):
            key = key.lower()
            if key in values:
                raise SimError(f"ngspice printed {key} twice at point {number} (log {log})")
            values[key] = value
        found[number] = (values, failed)
    missing = [n for n in numbers if n not in found]
    if missing:
        raise SimError(f"ngspice printed no point {missing[0]} (log {log})")
    return found


def figure(values, name, where):
    if name not in values:
        raise SimError(f"{where}: ngspice gave no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise SimError(f"{where}: {name} = {values[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise SimError(f"{where}: {name} = {values[name]} is not finite")
    return value


# leakage

def leakage_deck(title, header, netlist, cell, ports, inputs, vdd):
    """Every input state as one copy with its own supply, solved at DC."""
    text = [f"* {title}"] + header + [f'.include "{os.path.abspath(netlist)}"', f"vhigh high 0 {vdd:g}"]
    states = []
    for number in range(2 ** len(inputs)):
        state = {pin: (number >> (len(inputs) - 1 - k)) & 1 for k, pin in enumerate(inputs)}
        nodes = []
        for port in ports:
            if port in state:
                nodes.append("high" if state[port] else "0")
            elif port in ("VPWR", "VPB"):
                nodes.append(f"pwr_s{number}")
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            else:
                nodes.append(f"y_s{number}")
        text += [f"vpwr_s{number} pwr_s{number} 0 {vdd:g}", f"xs{number} {' '.join(nodes)} {cell}"]
        states.append(state)
    text += [".control", "op"]
    for number in range(len(states)):
        text += [f"let leak_s{number} = i(vpwr_s{number})", f"print leak_s{number}"]
    text += ["quit", ".endc", ".end"]
    return "\n".join(text) + "\n", states


def read_leakage(output, log, states):
    for line in output.splitlines():
        if TROUBLE.search(line):
            raise SimError(f"ngspice: {line.strip()} (log {log})")
    values = {}
    for key, value in MEASURE.findall(output):
        values[key.lower()] = value
    currents = []
    for number in range(len(states)):
        currents.append(figure(values, f"leak_s{number}", f"leakage (log {log})"))
    return currents
