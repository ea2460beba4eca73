#!/usr/bin/env python3
"""Each net's wiring capacitance and diffusion in a netlist from signoff extract, beside the peer's."""

import argparse
import math
import sys
from dataclasses import dataclass

RAILS = ("VGND", "VPWR", "VNB", "VPB")
POLARITY = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


class NetError(Exception):
    pass


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    polarity: str
    geometry: dict


@dataclass
class Netlist:
    cell: str
    ports: list
    transistors: list
    capacitors: list  # (net, net, farads)


@dataclass
class Node:
    wiring: float = 0.0  # fF
    n_area: float = 0.0  # um2
    n_perimeter: float = 0.0  # um
    p_area: float = 0.0
    p_perimeter: float = 0.0


# reader

def number(text, at, what):
    try:
        value = float(text)
    except ValueError:
        raise NetError(f"{at}: {what} {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise NetError(f"{at}: {what} {text!r} is not a finite value of zero or more")
    return value


def transistor(words, at):
    if len(words) != 6 + len(GEOMETRY):
        raise NetError(f"{at}: a transistor needs four nets, a model and {', '.join(GEOMETRY)}")
    name, drain, gate, source, _, model = words[:6]
    if model not in POLARITY:
        raise NetError(f"{at}: {model} is not an nfet or pfet model of the kit")
    geometry = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in GEOMETRY or key in geometry:
            raise NetError(f"{at}: cannot read {word!r}")
        geometry[key] = number(value, at, key)
    return Transistor(name, drain, gate, source, POLARITY[model], geometry)


def read_netlist(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetError(f"netlist {path}: {error}") from None

    netlist = None
    ended = False
    for count, line in enumerate(text.splitlines(), 1):
        at = f"{path}:{count}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None or len(words) < 2:
                raise NetError(f"{at}: a second or unnamed .subckt")
            netlist = Netlist(words[1], words[2:], [], [])
        elif netlist is None or ended:
            raise NetError(f"{at}: {line.strip()!r} is outside the .subckt")
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            netlist.transistors.append(transistor(words, at))
        elif head.startswith("cw"):
            if len(words) != 4:
                raise NetError(f"{at}: a wiring capacitor needs two nets and a value")
            netlist.capacitors.append((words[1], words[2], number(words[3], at, "capacitance")))
        else:
            raise NetError(f"{at}: cannot read {line.strip()!r}")
    if netlist is None:
        raise NetError(f"{path}: no .subckt")
    if not ended:
        raise NetError(f"{path}: {netlist.cell} has no .ends")
    return netlist


# per net

def nodes(netlist):
    found = {}
    for first, second, farads in netlist.capacitors:
        for net in {first, second}:
            found.setdefault(net, Node()).wiring += farads * 1e15
    for t in netlist.transistors:
        for net, area, perimeter in ((t.drain, "ad", "pd"), (t.source, "as", "ps")):
            node = found.setdefault(net, Node())
            if t.polarity == "n":
                node.n_area += t.geometry[area]
                node.n_perimeter += t.geometry[perimeter]
            else:
                node.p_area += t.geometry[area]
                node.p_perimeter += t.geometry[perimeter]
    return found


def signatures(netlist, inputs, output):
    """Every inner net's sorted (polarity, gate) pairs, one for each diffusion terminal on it."""
    found = {}
    for t in netlist.transistors:
        gate = t.gate if t.gate in inputs else "internal"
        for net in (t.drain, t.source):
            found.setdefault(net, []).append((t.polarity, gate))
    for first, second, _ in netlist.capacitors:
        found.setdefault(first, [])
        found.setdefault(second, [])
    skipped = set(RAILS) | set(inputs) | {output}
    return {net: tuple(sorted(pairs)) for net, pairs in found.items() if net not in skipped}


def match(ours, theirs):
    """Pairs of (our net, peer net), either one None where no net on the other side has the same signature
    or where the signature is shared on either side."""
    def unique(signed):
        counts = {}
        for signature in signed.values():
            counts[signature] = counts.get(signature, 0) + 1
        return {signature: net for net, signature in signed.items() if counts[signature] == 1}

    mine, peer = unique(ours), unique(theirs)
    pairs = []
    taken = set()
    for net in sorted(ours):
        partner = peer.get(ours[net]) if mine.get(ours[net]) == net else None
        pairs.append((net, partner))
        if partner:
            taken.add(partner)
    pairs += [(None, net) for net in sorted(theirs) if net not in taken]
    return pairs


# table

def figure(value):
    return f"{value:#.4g}".rstrip(".") if value else "0"


def columns(node):
    return [node.wiring, node.n_area, node.n_perimeter, node.p_area, node.p_perimeter]


def net_table(ours_path, peer_path, inputs, output="Y"):
    if not inputs:
        raise NetError("no input port is given")
    sides = []
    for path in (ours_path, peer_path):
        netlist = read_netlist(path)
        for port in list(inputs) + [output]:
            if port not in netlist.ports:
                raise NetError(f"{path}: {port} is not a port of {netlist.cell}")
        sides.append((nodes(netlist), signatures(netlist, inputs, output)))
    (our_nodes, our_signatures), (peer_nodes, peer_signatures) = sides

    lines = ["| Net | Peer net | Wiring C (fF) | Peer | n-diffusion area (um²) | Peer | n-diffusion perimeter (um) | Peer "
             "| p-diffusion area (um²) | Peer | p-diffusion perimeter (um) | Peer |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for mine, theirs in [(output, output)] + match(our_signatures, peer_signatures):
        left = columns(our_nodes.get(mine, Node())) if mine else None
        right = columns(peer_nodes.get(theirs, Node())) if theirs else None
        cells = [mine or "-", theirs or "-"]
        for k in range(5):
            cells += [figure(left[k]) if left else "-", figure(right[k]) if right else "-"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ours", help="the cell's netlist from signoff extract")
    parser.add_argument("peer", help="the peer's netlist from signoff extract")
    parser.add_argument("--inputs", required=True, help="input ports, comma separated, such as A0,A1,S")
    parser.add_argument("--output", default="Y")
    options = parser.parse_args(arguments)
    try:
        lines = net_table(options.ours, options.peer, [i for i in options.inputs.split(",") if i], options.output)
    except NetError as error:
        print(f"FAIL nets: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
