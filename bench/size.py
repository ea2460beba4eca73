#!/usr/bin/env python3
"""Sizing loop: picks a cell's form and widths for the least energy per output transition at no worse delay
than its kit peer, scoring every candidate on the netlist that signoff extract writes for its layout."""

import argparse
import fcntl
import itertools
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import least_width  # noqa: E402
import liberty_sim  # noqa: E402
import nets  # noqa: E402
import peer  # noqa: E402

GRID = 5
LEAST = {"n": 360, "p": 420}
STRIP = {"n": 650, "p": 1000}
SPECIAL_NFET_BELOW = 420
NFET_MODEL = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET_MODEL = "sky130_fd_pr__special_nfet_01v8"
RAILS = ("VPWR", "VGND")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# form screen and search, all by count
SCREEN_RATIO = 1.05
SCREEN_COUNT = 6
BEST_FORMS = 2
SIZED_FORMS = 2
PASSES = 2

# restick build's exit code where every order tried was proved unsat within the site ceiling
UNROUTABLE = 3

# ngspice may print these and still exit 0, for example when a device has no model bin
TROUBLE = re.compile(r"error|could not find|not found|failed|interrupted|fatal|abort|cannot|singular|too small",
                     re.IGNORECASE)
COPY = re.compile(r"^(?:[vxc](dut|peer)\d+_|\.meas\s+tran\s+(dut|peer)\d+_)", re.IGNORECASE)
POINT = re.compile(r"^@point (\S+) (\S+)$", re.M)
REPORT_LINE = "Arc that needs this form: {}"


class SizeError(Exception):
    pass


# netlists

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: int
    length: str

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"


WIDTH = re.compile(r"^w=([0-9.]+)$", re.IGNORECASE)
LENGTH = re.compile(r"^l=([0-9.]+)$", re.IGNORECASE)


def nanometres(text, where):
    try:
        value = float(text) * 1000
    except ValueError:
        raise SizeError(f"{where}: width {text!r} is not a number") from None
    rounded = round(value)
    if abs(value - rounded) > 1e-6 or rounded % GRID:
        raise SizeError(f"{where}: width {text} um is off the {GRID / 1000} um grid")
    return rounded


def read_devices(text, where):
    """The transistors of a CDL, in their order; every M line must read as one."""
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] not in ("M", "m"):
            continue
        words = line.split()
        at = f"{where}:{number}"
        if len(words) != 8 or not WIDTH.match(words[6]) or not LENGTH.match(words[7]):
            raise SizeError(f"{at}: cannot read transistor line {line!r}")
        if "pfet" not in words[5] and "nfet" not in words[5]:
            raise SizeError(f"{at}: {words[5]} is neither an nfet nor a pfet")
        width = nanometres(WIDTH.match(words[6]).group(1), at)
        devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5], width, words[7]))
    if not devices:
        raise SizeError(f"{where}: no transistor")
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise SizeError(f"{where}: a transistor name is used twice")
    return devices


def width_text(nm):
    text = f"{nm / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def model_of(device, width):
    if device.polarity == "p":
        return device.model
    return SPECIAL_NFET_MODEL if width < SPECIAL_NFET_BELOW else NFET_MODEL


def write_cdl(template, form_devices, widths):
    """The template CDL with each transistor line in the form's ends at the given widths; other lines kept."""
    by_name = {d.name: d for d in form_devices}
    out = []
    for line in template.splitlines():
        words = line.split()
        if line[:1] in ("M", "m") and words and words[0] in by_name:
            d = by_name[words[0]]
            width = widths[d.name]
            out.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.body} {model_of(d, width)} w={width_text(width)} {d.length}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def kit_devices(text, cell, where):
    """The transistors of a kit cell in the kit's netlist, widths read from its w=...u."""
    inside = False
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            continue
        if inside and words[:1] and words[0].lower() == ".ends":
            break
        if inside and words[:1] and words[0][:1] in ("X", "x") and len(words) >= 7:
            width = [w for w in words if w.lower().startswith("w=")]
            if len(width) != 1 or not width[0].lower().endswith("u"):
                raise SizeError(f"{where}:{number}: cannot read the width of {words[0]}")
            microns = float(width[0][2:-1]) / 1e6
            devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5],
                                  nanometres(f"{microns:.4f}", f"{where}:{number}"), "l=0.15"))
    if not devices:
        raise SizeError(f"{where}: no transistor in {cell}")
    return devices


# form structure

def depths(devices, output="Y"):
    """Each device's distance in devices from the output, walking one polarity's nets and never through a rail;
    a device that no such walk reaches (another stage) has none."""
    out = {}
    for polarity in ("n", "p"):
        mine = [d for d in devices if d.polarity == polarity]
        reached = {output: 0}
        frontier = [output]
        while frontier:
            following = []
            for net in frontier:
                for d in mine:
                    for here, there in ((d.drain, d.source), (d.source, d.drain)):
                        if here == net and there not in reached and there not in RAILS:
                            reached[there] = reached[net] + 1
                            following.append(there)
            frontier = following
        for d in mine:
            ends = [reached[n] for n in (d.drain, d.source) if n in reached]
            out[d.name] = min(ends) if ends else None
    return out


def stack_order(devices, inputs, output="Y"):
    """The multiset of (polarity, gate, distance from the output); gates that are no input are one internal signal."""
    found = depths(devices, output)
    signature = []
    for d in devices:
        if found[d.name] is None:
            continue
        gate = d.gate if d.gate in inputs else "internal"
        signature.append((d.polarity, gate, found[d.name]))
    return sorted(signature)


def next_to_output(devices, gate, output="Y"):
    """Whether every device of the gate that sits in the output's stage touches the output."""
    found = depths(devices, output)
    mine = [found[d.name] for d in devices if d.gate == gate and found[d.name] is not None]
    return bool(mine) and all(depth == 0 for depth in mine)


def variables(devices, inputs):
    """Devices in the same position of a symmetric stack share one variable: within each polarity, the orbits of
    the devices under every exchange of inputs that, with some renaming of inner nets, maps that network onto itself."""
    groups = []
    for polarity in ("n", "p"):
        groups += orbits([d for d in devices if d.polarity == polarity], inputs)
    return sorted(groups)


def orbits(devices, inputs):
    fixed = set(inputs) | set(RAILS) | {"Y"} | {d.gate for d in devices}
    inner = sorted({n for d in devices for n in (d.drain, d.source) if n not in fixed})
    gates_here = [i for i in inputs if any(d.gate == i for d in devices)]

    # drain and source as a sorted pair: frozensets only order by inclusion, so a sorted list of them is no canon
    def shape(d, gates, nets):
        return (gates.get(d.gate, d.gate), tuple(sorted((nets.get(d.drain, d.drain), nets.get(d.source, d.source)))))

    whole = sorted((shape(d, {}, {}), d.name) for d in devices)
    shapes = sorted(s for s, _ in whole)
    parent = {d.name: d.name for d in devices}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    for order in itertools.permutations(gates_here):
        gates = dict(zip(gates_here, order))
        for renamed in itertools.permutations(inner):
            nets = dict(zip(inner, renamed))
            if sorted(shape(d, gates, nets) for d in devices) != shapes:
                continue
            for d in devices:
                image = shape(d, gates, nets)
                for other, name in whole:
                    if other == image:
                        parent[root(d.name)] = root(name)
    found = {}
    for d in devices:
        found.setdefault(root(d.name), []).append(d.name)
    return [sorted(g) for g in found.values()]


def peer_widths(devices, kit, inputs):
    """The peer's width for each device: its device of the same polarity and gate, or for a gate that is no input,
    the peer's devices whose gate is no port; every such set must hold one width."""
    out = {}
    for d in devices:
        if d.gate in inputs:
            found = {k.width for k in kit if k.polarity == d.polarity and k.gate == d.gate}
        else:
            found = {k.width for k in kit if k.polarity == d.polarity and k.gate not in inputs}
        if len(found) != 1:
            raise SizeError(f"{d.name}: the peer holds {len(found)} widths for a {d.polarity}fet on {d.gate}")
        width = found.pop()
        out[d.name] = max(LEAST[d.polarity], min(width, STRIP[d.polarity]))
    return out


# arithmetic

@dataclass
class Figures:
    """One corner and bench point: the worst ratio and its arc, every arc's delays and the energies."""
    ratio: float
    arc: str
    energy: float
    peer_energy: float
    leakage: float
    arcs: dict = field(default_factory=dict)  # arc name -> (dut s, peer s, dut J, peer J)


def point_figures(bench, values):
    """The figures that bench/peer.py prints for one point, back in seconds and joules, and the cell's leakage."""
    printed, arc = peer.figures(bench, values)
    named = dict(printed)
    arcs = {}
    for name in sorted(n[:-len("_dut_ps")] for n in named if n.endswith("_dut_ps") and n != "worst_dut_ps"):
        arcs[name] = (named[f"{name}_dut_ps"] * 1e-12, named[f"{name}_peer_ps"] * 1e-12,
                      named[f"{name}_dut_fj"] * 1e-15, named[f"{name}_peer_fj"] * 1e-15)
    vdd = peer.number(values, "vdd_volts")
    currents = [-peer.number(values, f"dut{p.index}_{edge}_i") for p in bench.pairs for edge in peer.EDGES]
    return Figures(named["delay_ratio"], peer.arc_name(arc), named["dut_energy_fj"] * 1e-15, named["peer_energy_fj"] * 1e-15,
                   vdd * sum(currents) / len(currents), arcs)


@dataclass
class Result:
    """One evaluated point. routed is False where restick proved that no order routes within the ceiling."""
    widths: dict
    routed: bool
    sites: int = 0
    gates: list = field(default_factory=list)
    strips: tuple = ("", "")
    why: str = ""
    figures: dict = field(default_factory=dict)  # (corner, point) -> Figures

    @property
    def worst(self):
        if not self.figures:
            raise SizeError("a point with no figures has no worst ratio")
        key = max(self.figures, key=lambda k: self.figures[k].ratio)
        return self.figures[key].ratio, self.figures[key].arc, key

    @property
    def feasible(self):
        return self.routed and self.worst[0] <= 1.0

    @property
    def energy(self):
        return sum(f.energy for f in self.figures.values()) / len(self.figures)

    def missing_arcs(self):
        return sorted({name for f in self.figures.values() for name, a in f.arcs.items() if a[0] / a[1] > 1.0})


def accept(trial, current, sites):
    """Whether the trial point replaces the current one, with the reason."""
    if not trial.routed:
        return False, trial.why
    ratio, arc, (corner, point) = trial.worst
    if ratio > 1.0:
        return False, f"delay ratio {ratio:.4f} ({arc}, {corner} {point})"
    if trial.sites > sites:
        return False, f"{trial.sites} sites, more than the start's {sites}"
    if not trial.energy < current.energy:
        return False, f"energy {trial.energy * 1e15:.4f} fJ, not below {current.energy * 1e15:.4f} fJ"
    return True, f"delay ratio {ratio:.4f}, {trial.sites} sites, energy {trial.energy * 1e15:.4f} fJ"


def pick(designs):
    """Of (result, output regions) pairs of feasible designs, the one with the least energy; ties go to fewer sites,
    then fewer output regions, then the first."""
    return min(range(len(designs)), key=lambda k: (designs[k][0].energy, designs[k][0].sites, designs[k][1], k))


def screen_keeps(ratio):
    return ratio <= SCREEN_RATIO


def to_size(screened):
    """The forms to size, from (form, worst ratio) pairs: those within the screen's ratio, best first, or else
    the best two; at most SIZED_FORMS."""
    ranked = sorted(screened, key=lambda s: s[1])
    kept = [s for s in ranked if screen_keeps(s[1])]
    return (kept or ranked)[:SIZED_FORMS]


def search(start, variables, polarity, evaluate, log):
    """The width search from the start: each variable at its least width with the others held, bisected on the grid
    only between a rejected and an accepted width, the pass repeated once. Returns the last accepted point and
    whether the form was sized; a start that misses the delay row is returned as it is."""
    if not start.feasible:
        return start, False
    current = start
    sites = start.sites
    for number in range(PASSES):
        for variable in variables:
            least = LEAST[polarity[variable[0]]]
            width = current.widths[variable[0]]
            if width <= least:
                continue
            trial = evaluate(dict(current.widths, **{name: least for name in variable}))
            taken, why = accept(trial, current, sites)
            log(number, variable, trial, taken, why)
            if taken:
                current = trial
                continue
            low, high = least, width
            while high - low > GRID:
                middle = max(low + GRID, (low + high) // 2 // GRID * GRID)
                trial = evaluate(dict(current.widths, **{name: middle for name in variable}))
                taken, why = accept(trial, current, sites)
                log(number, variable, trial, taken, why)
                if taken:
                    current, high = trial, middle
                else:
                    low = middle
    return current, True


# ngspice

def borrowed(reader, *arguments):
    """A reader of bench/least_width.py, its errors raised as the loop's own."""
    try:
        return reader(*arguments)
    except least_width.BenchError as error:
        raise SizeError(str(error)) from None


def read_toml(path):
    return borrowed(least_width.read_toml, path)


def read_limits(path, cell):
    limits = read_toml(path)
    corners = []
    for corner in limits.get("corner", []):
        try:
            corners.append((corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SizeError(f"{path}: a corner lacks name, process, vdd or temp") from None
    rows = [r for r in limits.get("spec", []) if r.get("name") == f"{cell}_delay"]
    if len(rows) != 1 or not isinstance(rows[0].get("at"), dict):
        raise SizeError(f"{path}: no {cell}_delay row with its bench points")
    at = rows[0]["at"]
    if sorted(at) != ["cload", "tin"]:
        raise SizeError(f"{path}: {cell}_delay is given at {sorted(at)}, not at cload and tin")
    points = [(c, t) for c in at["cload"] for t in at["tin"]]
    if not corners or not points:
        raise SizeError(f"{path}: no corner or no bench point")
    return corners, points


def point_name(point):
    return f"cload={point[0]} tin={point[1]}"


def deck(body, who, netlist, corner, points, models):
    """One ngspice session for one side of the peer bench (the cell or the peer) at one corner, over every point."""
    name, process, vdd, temperature = corner

    # the section's own lines, as signoff writes them: ngspice reads .lib of the combined models
    # about 9 s slower
    try:
        section = liberty_sim.corner_models(models, process)
    except liberty_sim.SimError as error:
        raise SizeError(str(error)) from None
    lines = [f"* {who} at {name}, {vdd:g} V, {temperature:g} C, written by bench/size.py"] + section + [
             ".option seed=1",
             f".temp {temperature:g}",
             f".param vdd={vdd:g}",
             f".param cload={points[0][0]}",
             f".param tin={points[0][1]}",
             f'.include "{os.path.abspath(netlist)}"']
    for line in body.splitlines()[1:]:
        match = COPY.match(line)
        if line.strip().lower() == ".end" or (match and (match.group(1) or match.group(2)).lower() != who):
            continue
        lines.append(line)
    lines += [".control"]
    for cload, tin in points:
        lines += [f"alterparam cload={cload}", f"alterparam tin={tin}", "reset", f"echo @point {cload} {tin}", "run"]

    # quit here, or batch mode runs the analysis once more after the block
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def read_points(text, points):
    """Every point's measures from one session's log, by its @point marker."""
    marks = list(POINT.finditer(text))
    found = {}
    for number, mark in enumerate(marks):
        end = marks[number + 1].start() if number + 1 < len(marks) else len(text)
        key = (mark.group(1), mark.group(2))
        if key in found:
            raise SizeError(f"ngspice printed point {point_name(key)} twice")
        found[key] = peer.read_log(text[mark.end():end])
    missing = [point_name(p) for p in points if p not in found]
    if missing:
        raise SizeError(f"ngspice printed no {', '.join(missing)}")
    return found


def simulate(folder, who, text, ngspice="ngspice"):
    """Start one session; the caller waits, so that corners run side by side."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{who}.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{who}.log"), "w", encoding="utf-8")
    try:
        return subprocess.Popen([ngspice, "-b", f"{who}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log
    except OSError as error:
        raise SizeError(f"cannot start {ngspice}: {error}") from None


def finish(folder, who, process, log):
    code = process.wait()
    log.close()
    path = os.path.join(folder, f"{who}.log")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    lines = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if code != 0 or lines:
        raise SizeError(f"ngspice exited with {code}: {' / '.join(lines[:3]) or 'no message'} (log {path})")
    return text


# one evaluation

def run(command, what, cwd=None):
    try:
        return subprocess.run(command, capture_output=True, text=True, errors="replace", cwd=cwd, check=False)
    except OSError as error:
        raise SizeError(f"{what}: cannot start {command[0]}: {error}") from None


class Evaluator:
    """Lays out, extracts and simulates candidates of one cell in its run folder, one folder a point."""

    def __init__(self, options, cell, entry, template, corners, points):
        self.options = options
        self.cell = cell
        self.entry = entry
        self.template = template
        self.corners = corners
        self.points = points
        self.folder = options.run
        self.count = 0
        self.cache = {}
        self.peer_values = {}
        self.models = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")
        if not os.path.isfile(self.models):
            raise SizeError(f"no combined models at {self.models} (is PDK_ROOT set?)")
        self.body = read_text(options.bench.format(cell=cell), "peer bench")
        self.bench = peer.read_deck(self.body)

    def extract(self, config, name, folder):
        result = run(["signoff", "extract", config, name, "--out", os.path.join(folder, "signoff"), "--to", folder], "signoff extract")
        netlist = os.path.join(folder, f"{name}.spice")
        if result.returncode != 0 or not os.path.isfile(netlist):
            raise SizeError(f"signoff extract {name} failed ({result.returncode}): {(result.stdout + result.stderr).strip()[-400:]}")
        return netlist

    def measure_peer(self, peer_cell):
        """The peer's figures, once per corner on its own extraction, kept in the run folder."""
        folder = os.path.join(self.folder, "peer")
        netlist = self.extract(self.options.config, peer_cell, folder)
        started = [(c, simulate(os.path.join(folder, c[0]), "peer", deck(self.body, "peer", netlist, c, self.points, self.models)))
                   for c in self.corners]
        for corner, (process, log) in started:
            text = finish(os.path.join(folder, corner[0]), "peer", process, log)
            self.peer_values[corner[0]] = read_points(text, self.points)
        with open(os.path.join(folder, "figures.json"), "w", encoding="utf-8") as handle:
            json.dump({c: {point_name(p): v for p, v in values.items()} for c, values in self.peer_values.items()}, handle, indent=1)

    def layout(self, folder, cdl, sized, ceiling, any_form):
        cells = os.path.join(folder, "cells")
        os.makedirs(cells, exist_ok=True)
        with open(os.path.join(cells, f"{self.cell}.cdl"), "w", encoding="utf-8") as handle:
            handle.write(cdl)
        with open(os.path.join(cells, "cells.toml"), "w", encoding="utf-8") as handle:
            handle.write(self.entry + ("\n" + sized if sized else ""))
        command = [self.options.restick, "--cells", cells, "--build", os.path.join(folder, "build")]
        if any_form:
            command.append("--any-form")
        if ceiling is not None:
            command += ["--ceiling", str(ceiling)]
        result = run(command + ["build", self.cell], "restick build")
        with open(os.path.join(folder, "restick.log"), "w", encoding="utf-8") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode == UNROUTABLE:
            tried = [re.sub(r"\s*\([^()]*\.smt2\)", "", line).strip() for line in result.stderr.splitlines()
                     if line.strip().startswith("gates ")]
            return None, f"not routed within {ceiling} sites: " + "; ".join(tried)
        if result.returncode != 0:
            raise SizeError(f"restick build failed ({result.returncode}), log {folder}/restick.log: {result.stderr.strip()[-400:]}")
        return read_toml(os.path.join(folder, "build", self.cell, "summary.toml")), ""

    def config(self, folder):
        path = os.path.join(folder, "signoff.toml")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(f'# one candidate of the sizing loop, written by bench/size.py\nkind = "cells"\nkit = "sky130"\n\n[library]\n'
                         f'cells = ["{self.cell}"]\nlayout = "{folder}/build/gds/{{cell}}.gds"\n'
                         f'schematic = "{folder}/cells/{{cell}}.cdl"\n')
        return path

    def score(self, netlist, folder, corners):
        """Every corner's session side by side, then each point's figures by the peer bench's code."""
        started = [(c, simulate(os.path.join(folder, c[0]), "dut", deck(self.body, "dut", netlist, c, self.points, self.models)))
                   for c in corners]
        figures = {}
        failure = None
        for corner, (process, log) in started:
            try:
                text = finish(os.path.join(folder, corner[0]), "dut", process, log)
                for point, values in read_points(text, self.points).items():
                    merged = dict(self.peer_values[corner[0]][point])
                    merged.update(values)
                    figures[(corner[0], point_name(point))] = point_figures(self.bench, merged)
            except (SizeError, peer.PeerError) as error:
                failure = failure or SizeError(f"{folder}: {error}")
        if failure:
            raise failure
        return figures

    def evaluate(self, form, widths, ceiling=None, sized=None, corners=None):
        key = (form.index, tuple(sorted(widths.items())), ceiling, sized)
        if key in self.cache:
            return self.cache[key]
        self.count += 1
        folder = os.path.join(self.folder, f"p{self.count:03d}")
        cdl = write_cdl(self.template if form.template is None else form.template, form.devices, widths)
        summary, why = self.layout(folder, cdl, sized, ceiling, any_form=sized is None)
        if summary is None:
            result = Result(widths, False, why=why)
        else:
            netlist = self.extract(self.config(folder), self.cell, os.path.join(folder, "extracted"))
            try:
                laid = (int(summary["sites"]), list(summary["gates"]), (summary["nfet_strip"], summary["pfet_strip"]))
            except (KeyError, TypeError, ValueError) as error:
                raise SizeError(f"{folder}/build/{self.cell}/summary.toml: cannot read {error}") from None
            result = Result(widths, True, *laid, figures=self.score(netlist, folder, corners or self.corners))
        result.folder = folder
        self.cache[key] = result
        return result


def read_text(path, what):
    return borrowed(least_width.read_text, path, what)


# forms

@dataclass
class Form:
    index: int
    devices: list
    key: tuple
    gates: list
    pull_down: str
    pull_up: str
    best: bool
    written: bool
    template: str = None
    why: list = field(default_factory=list)

    def label(self):
        return f"form {self.index}"


def read_forms(folder, where):
    path = os.path.join(folder, "forms.toml")
    table = read_toml(path)
    forms = []
    for entry in table.get("form", []):
        try:
            text = read_text(os.path.join(folder, entry["file"]), "form")
            forms.append(Form(entry["index"], read_devices(text, entry["file"]),
                              (entry["breaks"], entry["output_regions"], entry["split_slots"]), list(entry["gates"]),
                              entry["pull_down"], entry["pull_up"], entry["best"], entry["written"]))
        except KeyError as error:
            raise SizeError(f"{path}: a form lacks {error}") from None
    if not forms:
        raise SizeError(f"{path}: no form of {where}")
    return forms


def screen_list(forms, peer_order, inputs):
    """The forms screened before any is simulated: the engine's best ones, and the one in the peer's stack order."""
    chosen = []
    for form in forms:
        if form.best and len(chosen) < BEST_FORMS:
            form.why.append("engine's best")
            chosen.append(form)
    for form in forms:
        if stack_order(form.devices, inputs) == peer_order:
            form.why.append("peer's stack order")
            if form not in chosen:
                chosen.append(form)
            break
    return chosen


def next_to_y(forms, arc_input):
    for form in forms:
        if next_to_output(form.devices, arc_input):
            return form
    return None


# report

def figures_table(result):
    rows = ["| Corner | Point | Worst ratio | Arc | Energy (fJ) | Peer energy (fJ) | Energy ratio | Leakage (nW) |",
            "|---|---|---|---|---|---|---|---|"]
    for (corner, point), f in sorted(result.figures.items()):
        rows.append(f"| {corner} | {point} | {f.ratio:.4f} | {f.arc} | {f.energy * 1e15:.3f} | {f.peer_energy * 1e15:.3f} "
                    f"| {f.energy / f.peer_energy:.4f} | {f.leakage * 1e9:.4f} |")
    return rows


def corner_summary(result, corner):
    mine = {k: f for k, f in result.figures.items() if k[0] == corner}
    worst = max(mine.values(), key=lambda f: f.ratio)
    energy = sum(f.energy for f in mine.values()) / len(mine)
    theirs = sum(f.peer_energy for f in mine.values()) / len(mine)
    return worst.ratio, worst.arc, energy / theirs


# the loop

def install_cdl(path, template, form, widths):
    text = write_cdl(template, form.devices, widths)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


def sized_table(cell, result, form, arc, report):
    lines = [f"[{cell}.sized]", "# written by make size (bench/size.py): the order and site count that the loop scored",
             f"gates = {json.dumps(result.gates)}", f"nfet_strip = {json.dumps(result.strips[0])}",
             f"pfet_strip = {json.dumps(result.strips[1])}", f"sites = {result.sites}"]
    if not form.best:
        lines += ["", f"[{cell}.form]", "# written by make size (bench/size.py): the form that the loop chose, which is not the engine's best",
                  f"pull_down = {json.dumps(form.pull_down)}", f"pull_up = {json.dumps(form.pull_up)}",
                  f"arc = {json.dumps(arc)}", f"report = {json.dumps(report)}"]
    return "\n".join(lines) + "\n"


def cell_entry(text, cell, where):
    """The cell's own table of cells.toml, as text, without any sized table."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if line.strip() == f"[{cell}]"]
    if len(start) != 1:
        raise SizeError(f"{where}: {len(start)} tables [{cell}]")
    end = start[0] + 1
    while end < len(lines) and not lines[end].startswith("["):
        end += 1
    return "\n".join(lines[start[0]:end]).rstrip() + "\n", start[0], end


def own_tables(text, cell):
    """Line ranges of the cell's own sub-tables of cells.toml, such as [CELL.sized] and [CELL.form]."""
    lines = text.splitlines()
    ranges = []
    for start, line in enumerate(lines):
        if line.strip().startswith(f"[{cell}.") and line.strip().endswith("]"):
            end = start + 1
            while end < len(lines) and not lines[end].startswith("["):
                end += 1
            ranges.append((start, end))
    return ranges


def sized_text(text, cell):
    """The cell's sized and form tables of cells.toml as text, or an empty string."""
    lines = text.splitlines()
    return "".join("\n".join(lines[a:b]).rstrip() + "\n\n" for a, b in own_tables(text, cell)).rstrip() + "\n" \
        if own_tables(text, cell) else ""


def replace_sized(text, cell, table, where):
    """cells.toml with the cell's own sub-tables replaced by the given text, right after the cell's table."""
    cell_entry(text, cell, where)
    lines = text.splitlines()
    dropped = {k for a, b in own_tables(text, cell) for k in range(a, b)}
    kept = [line for k, line in enumerate(lines) if k not in dropped]
    _, start, end = cell_entry("\n".join(kept), cell, where)
    head = "\n".join(kept[:end]).rstrip() + "\n\n" + table
    tail = "\n".join(kept[end:]).strip()
    return head + ("\n" + tail + "\n" if tail else "")


def size(options):
    started = time.monotonic()
    options.commit = run(["git", "rev-parse", "--short", "HEAD"], "git").stdout.strip() or "unknown"
    if run(["git", "status", "--porcelain", "--", "bench", "src", "python", "cells"], "git").stdout.strip():
        options.commit += " with uncommitted changes to its sources"
    cell = options.cell
    cells_toml = os.path.join(options.cells, "cells.toml")
    cells_text = read_text(cells_toml, "cells file")
    entry, _, _ = cell_entry(cells_text, cell, cells_toml)
    spec = tomllib.loads(entry)[cell]
    peer_cell = spec.get("peer")
    if not peer_cell:
        raise SizeError(f"{cells_toml}: {cell} names no peer")
    cdl_path = os.path.join(options.cells, f"{cell}.cdl")
    template = read_text(cdl_path, "schematic")
    written = read_devices(template, cdl_path)
    ports = borrowed(least_width.read_ports, cdl_path, cell)
    output = spec.get("output", "Y")
    inputs = [p for p in ports if p not in SUPPLIES and p != output]
    kit_path = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    kit = kit_devices(read_text(kit_path, "kit netlist"), peer_cell, kit_path)
    corners, points = read_limits(options.limits, cell)
    os.makedirs(options.run, exist_ok=True)
    say = lambda text: print(f"size {cell}: {text}", flush=True)

    # forms
    forms_folder = os.path.join(options.run, "forms")
    result = run([options.restick, "--cells", options.cells, "--build", os.path.join(options.run, "build"), "screen", cell,
                  "--out", forms_folder], "restick screen")
    if result.returncode != 0:
        raise SizeError(f"restick screen {cell} failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    forms = read_forms(forms_folder, cell)
    for form in forms:
        form.template = template
    peer_order = stack_order(kit, inputs)
    start_widths = peer_widths(written, kit, inputs)
    evaluator = Evaluator(options, cell, entry, template, corners, points)
    say(f"{len(forms)} forms; measuring {peer_cell} at {', '.join(c[0] for c in corners)}")
    evaluator.measure_peer(peer_cell)

    screened = []
    evaluations = []

    def note(form, variable, result, verdict, why):
        evaluations.append((form, variable, result, verdict, why))
        ratio = f"{result.worst[0]:.4f} {result.worst[1]}" if result.routed else "-"
        say(f"{os.path.basename(result.folder)} {form.label()} {variable}: {verdict}, {why} (worst {ratio})")

    def screen(form):
        start = evaluator.evaluate(form, start_widths)
        verdict = "screened"
        why = f"{start.sites} sites, worst {start.worst[0]:.4f} ({start.worst[1]})" if start.routed else start.why
        note(form, "start", start, verdict, why)
        screened.append((form, start))

    candidates = screen_list(forms, peer_order, inputs)
    for form in candidates:
        screen(form)
    for form, start in list(screened):
        if not start.routed:
            continue
        for arc in start.missing_arcs():
            arc_input = next((i for i in inputs if arc.startswith(i.lower() + "_")), None)
            found = next_to_y(forms, arc_input) if arc_input else None
            if found is None or len(screened) >= SCREEN_COUNT:
                continue
            if f"{arc_input} next to Y" not in found.why:
                found.why.append(f"{arc_input} next to Y")
            if all(found is not f for f, _ in screened):
                screen(found)
    routed = [(f, s) for f, s in screened if s.routed]
    if not routed:
        raise SizeError("no screened form routes at the peer's widths")
    chosen = to_size([((f, s), s.worst[0]) for f, s in routed])
    say("forms sized: " + ", ".join(f"{f.label()} ({r:.4f})" for (f, _), r in chosen))

    # widths
    designs = []
    polarity = {d.name: d.polarity for d in written}
    for (form, start), _ in chosen:
        groups = variables(form.devices, inputs)
        end, sized = search(start, groups, polarity,
                     lambda widths, f=form, s=start: evaluator.evaluate(f, widths, ceiling=s.sites),
                     lambda number, variable, trial, taken, why, f=form: note(f, f"pass {number + 1} {'/'.join(variable)}", trial,
                                                                               "accepted" if taken else "rejected", why))
        if not sized:
            say(f"{form.label()}: the start is infeasible (worst {start.worst[0]:.4f}, {start.worst[1]}), not sized")
        designs.append((form, end, groups, sized))

    # the choice
    feasible = [(f, r, g) for f, r, g, sized in designs if sized]
    if feasible:
        form, end, groups = feasible[pick([(r, f.key[1]) for f, r, _ in feasible])]
    else:
        form, end, groups, _ = min(designs, key=lambda d: d[1].worst[0])
        say(f"no form is feasible; {form.label()} is the least infeasible")
    best_form = next(f for f, _ in screened if f.best) if any(f.best for f, _ in screened) else None
    arc = ""
    if not form.best:
        missed = [s for f, s in screened if f is best_form]
        arc = missed[0].worst[1] if missed and missed[0].routed else ""
        if not arc:
            raise SizeError(f"{form.label()} is not the engine's best, and no arc of the best form names why")

    report_path = os.path.join(options.reports, f"{cell}.md")
    table = sized_table(cell, end, form, arc, report_path)
    minutes = (time.monotonic() - started) / 60
    report = write_report(options, cell, peer_cell, forms, screened, chosen, designs, form, end, groups, arc, evaluations,
                          evaluator.count, minutes, start_widths, written, inputs, output)
    os.makedirs(options.reports, exist_ok=True)
    with open(report_path, "w", encoding="utf-8") as handle:
        handle.write(report)
    install_cdl(cdl_path, template, form, end.widths)

    # read again under a lock, because other cells may be sized at the same time
    with open(cells_toml, "r+", encoding="utf-8") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        text = replace_sized(handle.read(), cell, table, cells_toml)
        handle.seek(0)
        handle.write(text)
        handle.truncate()
    say(f"chose {form.label()} with gates {' '.join(end.gates)} in {end.sites} sites; wrote {cdl_path}, {cells_toml} "
        f"and {report_path} after {evaluator.count} evaluations in {minutes:.1f} min")
    return 0


def write_report(options, cell, peer_cell, forms, screened, chosen, designs, form, end, groups, arc, evaluations, count,
                 minutes, start_widths, written, inputs, output):
    commit = options.commit
    variable_of = {name: "/".join(g) for g in groups for name in g}
    lines = [f"# Sizing of {cell}", "",
             f"Generated by `make size CELL={cell}` (bench/size.py) at commit {commit}, from cells/{cell}.cdl as it stood "
             f"before the run, against {peer_cell} on its own extraction. {count} evaluations took {minutes:.1f} minutes.", ""]
    if arc:
        lines += [f"The chosen form is not the engine's best. The engine's best form misses its delay row on {arc}.", "",
                  REPORT_LINE.format(arc), ""]
    lines += ["## Forms screened", "",
              "| Form | Gates at the start | Breaks, output regions, split slots | Why screened | Sites | Worst ratio | Arc | Energy ratio tt |",
              "|---|---|---|---|---|---|---|---|"]
    for f, s in screened:
        if s.routed:
            ratio, arc_name, _ = s.worst
            energy = corner_summary(s, "tt")[2] if any(k[0] == "tt" for k in s.figures) else float("nan")
            lines.append(f"| {f.index} | {' '.join(s.gates)} | {f.key[0]}, {f.key[1]}, {f.key[2]} | {', '.join(f.why)} "
                         f"| {s.sites} | {ratio:.4f} | {arc_name} | {energy:.4f} |")
        else:
            lines.append(f"| {f.index} | - | {f.key[0]}, {f.key[1]}, {f.key[2]} | {', '.join(f.why)} | - | not routed | - | - |")
    lines += ["", "Taken to the width search: " + ", ".join(f"form {f.index}" for (f, _), _ in chosen) + "."]
    for f, r, _, sized in designs:
        if not sized:
            lines.append(f"Form {f.index} is infeasible at its start (worst {r.worst[0]:.4f}, {r.worst[1]}) and was not sized.")
    lines += ["", "## Chosen design", "",
              f"Form {form.index}, gates {' '.join(end.gates)}, {end.sites} sites. Pull-down {form.pull_down}, pull-up {form.pull_up}.", ""]
    best = next(((f, s) for f, s in screened if f.best and s.routed), None)
    chosen_start = next(s for f, s in screened if f is form)
    rows = [("engine's best form at the peer's widths", best[1] if best else None), ("chosen form at the peer's widths", chosen_start),
            ("chosen design", end)]
    lines += ["| Design | Sites | Worst ratio tt | Worst ratio ss | Energy ratio tt | Energy ratio ss |", "|---|---|---|---|---|---|"]
    for label, result in rows:
        if result is None or not result.routed:
            continue
        tt, ss = corner_summary(result, "tt"), corner_summary(result, "ss")
        lines.append(f"| {label} | {result.sites} | {tt[0]:.4f} ({tt[1]}) | {ss[0]:.4f} ({ss[1]}) | {tt[2]:.4f} | {ss[2]:.4f} |")
    if end.feasible:
        lines += ["", "The chosen design meets the delay row at every point and both corners.", ""]
    else:
        ratio, arc_name, (corner, point) = end.worst
        lines += ["", f"The chosen design misses the delay row, with a worst ratio of {ratio:.4f} ({arc_name}, {corner} {point}). "
                      "No form screened meets the row at the peer's widths, and the loop only narrows from there, so the form "
                      "with the least worst ratio is kept at the peer's widths.", ""]
    lines += ["| Device | Gate | Start (um) | End (um) | Variable |", "|---|---|---|---|---|"]
    for d in form.devices:
        lines.append(f"| {d.name} | {d.gate} | {width_text(start_widths[d.name])} | {width_text(end.widths[d.name])} | {variable_of[d.name]} |")
    lines += ["", "Figures at the end design, each corner and bench point, beside the peer's:", ""]
    lines += figures_table(end)
    lines += ["", "## Nodes of the chosen design beside the peer's", "",
              f"Wiring capacitance and diffusion of {output} and each inner net, from the chosen design's extraction and the peer's. "
              "Inner nets are paired where exactly one net on each side has the same devices on it, by polarity and "
              "input gate, and a net without such a partner has a dash on the other side.", ""]
    try:
        lines += nets.net_table(os.path.join(end.folder, "extracted", f"{cell}.spice"),
                                os.path.join(options.run, "peer", f"{peer_cell}.spice"), inputs, output)
    except nets.NetError as error:
        raise SizeError(str(error)) from None
    lines += ["", "## Every evaluated point", "",
              "| Point | Form | Step | Changed widths (um) | Sites | Worst ratio | Energy (fJ) | Verdict | Reason |",
              "|---|---|---|---|---|---|---|---|---|"]
    for f, variable, r, verdict, why in evaluations:
        changed = ", ".join(f"{n} {width_text(w)}" for n, w in sorted(r.widths.items()) if w != start_widths[n]) or "start"
        ratio = f"{r.worst[0]:.4f}" if r.routed else "-"
        energy = f"{r.energy * 1e15:.3f}" if r.routed else "-"
        sites = str(r.sites) if r.routed else "-"
        lines.append(f"| {os.path.basename(r.folder)} | {f.index} | {variable} | {changed} | {sites} | {ratio} | {energy} | {verdict} | {why} |")
    return "\n".join(lines) + "\n"


# check-sizing

MISSED = re.compile(r"^row \S+, missed: ", re.M)


def sim_ran(code, text):
    """signoff sim exits 1 where a row misses its bound, which check-sizing does not judge; any other exit fails."""
    return code == 0 or (code == 1 and bool(MISSED.search(text)) and not TROUBLE.search(MISSED.sub("", text)))


def compare(figures, logs):
    """Each arc's delay and energy, the cell's and the peer's, from the loop's figures and from the peer bench's
    printed figures at every point: rows of (relative difference, text) and the largest row."""
    rows = []
    if sorted(figures) != sorted(logs):
        raise SizeError(f"the loop has points {sorted(figures)} and the peer bench {sorted(logs)}")
    for point, mine in sorted(figures.items()):
        bench = logs[point]
        for arc, (dut, theirs, dut_energy, peer_energy) in sorted(mine.arcs.items()):
            for label, ours, name, scale, unit in (("delay", dut, f"{arc}_dut_ps", 1e12, "ps"),
                                                    ("energy", dut_energy, f"{arc}_dut_fj", 1e15, "fJ"),
                                                    ("peer delay", theirs, f"{arc}_peer_ps", 1e12, "ps"),
                                                    ("peer energy", peer_energy, f"{arc}_peer_fj", 1e15, "fJ")):
                expected = peer.number(bench, name)
                if expected == 0:
                    raise SizeError(f"the peer bench gives {name} = 0 at {point}, which gives no relative difference")
                apart = abs(ours * scale - expected) / abs(expected)
                rows.append((apart, f"{arc} {label} at {point}: loop {ours * scale:.3f} {unit}, peer bench {expected:.3f} {unit}, "
                                    f"{apart:.2%} apart"))
    if not rows:
        raise SizeError("no arc to compare")
    return rows, max(rows, key=lambda r: r[0])


def check(options):
    """One evaluation of the committed design by the loop's code, against the peer bench that signoff runs on
    the netlist it extracts from the built layout: every arc's delay and energy within the bound."""
    cell = options.cell
    cells_toml = os.path.join(options.cells, "cells.toml")
    cells_text = read_text(cells_toml, "cells file")
    entry, _, _ = cell_entry(cells_text, cell, cells_toml)
    spec = tomllib.loads(entry)[cell]
    sized = sized_text(cells_text, cell)
    if not sized:
        raise SizeError(f"{cells_toml}: {cell} has no sized table, so there is no sized design to check")
    cdl_path = os.path.join(options.cells, f"{cell}.cdl")
    template = read_text(cdl_path, "schematic")
    devices = read_devices(template, cdl_path)
    corners, points = read_limits(options.limits, cell)
    corners = [c for c in corners if c[0] == options.corner]
    if not corners:
        raise SizeError(f"{options.limits}: no corner {options.corner}")
    evaluator = Evaluator(options, cell, entry, template, corners, points)
    evaluator.measure_peer(spec["peer"])
    form = Form(0, devices, (0, 0, 0), [], "", "", True, True, template)
    result = evaluator.evaluate(form, {d.name: d.width for d in devices}, sized=sized, corners=corners)
    if not result.routed:
        raise SizeError(f"the committed design of {cell} does not route: {result.why}")

    # the peer bench as signoff runs it
    sim = os.path.join(options.run, "sim")
    outcome = run(["signoff", "sim", options.config, f"peer_{cell}", "--corner", options.corner, "--out", sim, "-j", "1"], "signoff sim")
    if not sim_ran(outcome.returncode, outcome.stdout + outcome.stderr):
        raise SizeError(f"signoff sim peer_{cell} failed ({outcome.returncode}): {(outcome.stdout + outcome.stderr).strip()[-400:]}")
    logs = {}
    for point in points:
        log = os.path.join(sim, "spec", f"peer_{cell}", f"{options.corner}_cload_{point[0]}_tin_{point[1]}", "post.log")
        logs[point_name(point)] = peer.read_log(read_text(log, "peer bench figures"))
    rows, worst = compare({p: f for (c, p), f in result.figures.items()}, logs)
    for apart, text in rows:
        print(f"check-sizing {cell} {options.corner}: {text}")
    if worst[0] > options.bound:
        print(f"FAIL check-sizing {cell} {options.corner}: {worst[1]}, past the {options.bound:.0%} bound")
        return 1
    print(f"PASS check-sizing {cell} {options.corner}: {len(rows)} figures agree within {options.bound:.0%}, "
          f"the farthest {worst[0]:.2%} apart")
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("size", "check"))
    parser.add_argument("cell")
    parser.add_argument("--run", help="run folder (default build/size/CELL or build/check-sizing/CELL)")
    parser.add_argument("--restick", default="build/target/debug/restick")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--reports", default="reports/sizing")
    parser.add_argument("--limits", default="signoff/restick.limits.toml")
    parser.add_argument("--config", default="signoff/restick.toml")
    parser.add_argument("--bench", default="bench/peer_{cell}.sp")
    parser.add_argument("--corner", default="tt", help="check: the corner")
    parser.add_argument("--bound", type=float, default=0.02, help="check: the largest relative difference")
    options = parser.parse_args(arguments)
    if options.run is None:
        options.run = os.path.join("build", "size" if options.action == "size" else "check-sizing", options.cell)
    try:
        return size(options) if options.action == "size" else check(options)
    except (SizeError, peer.PeerError) as error:
        print(f"FAIL {options.action} {options.cell}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
