#!/usr/bin/env python3
"""Delay and energy of a cell against its kit peer, from a peer bench deck and its ngspice log."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

EDGES = ("rise", "fall")
MEASURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
LEVEL = re.compile(r"^([A-Za-z_]\w*)=([01])$")


class PeerError(Exception):
    pass


@dataclass
class Pair:
    index: int
    input: str
    output: dict  # input edge -> output edge
    side: dict


@dataclass
class Bench:
    window: float
    pairs: list = field(default_factory=list)


@dataclass
class Transition:
    who: str
    pair: int
    input: str
    input_edge: str
    output_edge: str
    side: tuple
    delay: float
    energy: float

    @property
    def arc(self):
        return (self.input, self.input_edge, self.output_edge)


def arc_name(arc):
    return f"{arc[0].lower()}_{arc[1]}_y{arc[2]}"


# deck

def levels(words, where):
    out = {}
    for word in words:
        match = LEVEL.match(word)
        if not match:
            raise PeerError(f"{where}: cannot read level {word!r}")
        if match.group(1) in out:
            raise PeerError(f"{where}: {match.group(1)} is given twice")
        out[match.group(1)] = int(match.group(2))
    return out


def read_deck(text):
    window = None
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("*@"):
            continue
        where = f"deck line {number}"
        words = line[2:].split()
        if words[:1] == ["window"] and len(words) == 2:
            if window is not None:
                raise PeerError(f"{where}: a second window")
            try:
                window = float(words[1])
            except ValueError:
                raise PeerError(f"{where}: window {words[1]!r} is not a number") from None
            if not window > 0:
                raise PeerError(f"{where}: window {words[1]} is not positive")
        elif words[:1] == ["pair"] and len(words) >= 7 and words[2] == "switch" and words[6] == "side":
            rise, fall = words[4], words[5]
            if not (rise.startswith("rise:") and fall.startswith("fall:")):
                raise PeerError(f"{where}: expected rise:EDGE fall:EDGE, found {rise} {fall}")
            output = {"rise": rise[5:], "fall": fall[5:]}
            if sorted(output.values()) != ["fall", "rise"]:
                raise PeerError(f"{where}: the output must move one way on each input edge, not {rise} {fall}")
            if words[1] != str(len(pairs)):
                raise PeerError(f"{where}: pair {words[1]} out of order, expected {len(pairs)}")
            side = levels(words[7:], where)
            if words[3] in side:
                raise PeerError(f"{where}: {words[3]} both switches and is held")
            pairs.append(Pair(len(pairs), words[3], output, side))
        else:
            raise PeerError(f"{where}: cannot read {line!r}")
    if window is None:
        raise PeerError("the deck has no *@ window line")
    if not pairs:
        raise PeerError("the deck has no *@ pair line")
    return Bench(window, pairs)


# log

def read_log(text):
    values = {}
    for name, value in MEASURE.findall(text):
        name = name.lower()
        if name in values:
            raise PeerError(f"the log gives {name} twice")
        values[name] = value
    return values


def number(values, name):
    if name not in values:
        raise PeerError(f"the log has no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise PeerError(f"{name} = {values[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise PeerError(f"{name} = {values[name]} is not a finite number")
    return value


# arithmetic

def transitions(bench, values):
    """Delay and energy of every output transition of both cells. The energy is the charge drawn
    over the window times vdd, less the leakage of the level reached and, on a rising output,
    less the load's C V^2. The level that one edge reaches is the one that the other edge's copy
    starts from, so its current before that edge is the leakage."""
    vdd = number(values, "vdd_volts")
    cload = number(values, "cload_farads")
    if not vdd > 0:
        raise PeerError(f"vdd_volts = {vdd} is not positive")
    if cload < 0:
        raise PeerError(f"cload_farads = {cload} is negative")
    out = []
    for pair in bench.pairs:
        for who in ("dut", "peer"):
            for edge in EDGES:
                tag = f"{who}{pair.index}"
                delay = number(values, f"{tag}_{edge}_tp")
                if not delay > 0:
                    raise PeerError(f"{tag}_{edge}_tp = {delay}: the output crossed before the input")
                drawn = -number(values, f"{tag}_{edge}_q")
                other = "fall" if edge == "rise" else "rise"
                leakage = -number(values, f"{tag}_{other}_i")
                energy = vdd * drawn - vdd * leakage * bench.window
                if pair.output[edge] == "rise":
                    energy -= cload * vdd * vdd
                side = tuple(sorted(pair.side.items()))
                out.append(Transition(who, pair.index, pair.input, edge, pair.output[edge], side, delay, energy))
    return out


def worst_delays(found):
    """For each cell and arc, the slowest side state: (delay, side)."""
    worst = {}
    for t in found:
        key = (t.who, t.arc)
        if key not in worst or t.delay > worst[key][0]:
            worst[key] = (t.delay, t.side)
    return worst


def check_side_states(found):
    sides = {}
    for t in found:
        sides.setdefault((t.who, t.arc), []).append(t.side)
    arcs = sorted({t.arc for t in found})
    for arc in arcs:
        ours = sorted(sides.get(("dut", arc), []))
        theirs = sorted(sides.get(("peer", arc), []))
        if ours != theirs:
            raise PeerError(f"arc {arc_name(arc)}: the cell has side states {ours} and the peer {theirs}")
    return arcs


def delay_ratio(found):
    """The largest ratio over arcs of the cell's slowest side state to the peer's: (ratio, arc)."""
    arcs = check_side_states(found)
    worst = worst_delays(found)
    best = None
    for arc in arcs:
        ratio = worst[("dut", arc)][0] / worst[("peer", arc)][0]
        if best is None or ratio > best[0]:
            best = (ratio, arc)
    return best


def mean_energy(found, who):
    energies = [t.energy for t in found if t.who == who]
    if not energies:
        raise PeerError(f"no transition of the {who}")
    return sum(energies) / len(energies)


def energy_ratio(found):
    """The cell's mean energy per output transition over the peer's: (ratio, cell mean, peer mean)."""
    check_side_states(found)
    ours = mean_energy(found, "dut")
    theirs = mean_energy(found, "peer")
    if not theirs > 0:
        raise PeerError(f"the peer's mean energy per transition is {theirs} J, which gives no ratio")
    return ours / theirs, ours, theirs


def figures(bench, values):
    """Every figure that the bench prints, in order."""
    found = transitions(bench, values)
    ratio, arc = delay_ratio(found)
    energy, ours, theirs = energy_ratio(found)
    worst = worst_delays(found)
    out = [("delay_ratio", ratio), ("energy_ratio", energy),
           ("worst_dut_ps", worst[("dut", arc)][0] * 1e12), ("worst_peer_ps", worst[("peer", arc)][0] * 1e12),
           ("dut_energy_fj", ours * 1e15), ("peer_energy_fj", theirs * 1e15)]
    for each in sorted({t.arc for t in found}):
        name = arc_name(each)
        out.append((f"{name}_dut_ps", worst[("dut", each)][0] * 1e12))
        out.append((f"{name}_peer_ps", worst[("peer", each)][0] * 1e12))
        for who in ("dut", "peer"):
            energies = [t.energy for t in found if t.who == who and t.arc == each]
            out.append((f"{name}_{who}_fj", sum(energies) / len(energies) * 1e15))
    return out, arc


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise PeerError(f"{path}: {error.strerror}") from None


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the peer bench deck, for its *@ lines")
    parser.add_argument("log", nargs="?", help="ngspice's log of the deck (default: $SIGNOFF_DIR/run.log)")
    options = parser.parse_args(arguments)
    log = options.log
    if log is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise PeerError("give the log, or run under signoff, which sets SIGNOFF_DIR")
        log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    bench = read_deck(read(options.deck))
    out, arc = figures(bench, read_log(read(log)))
    print(f"* worst arc {arc_name(arc)}")
    for name, value in out:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PeerError as error:
        print(f"peer: {error}", file=sys.stderr)
        sys.exit(1)
