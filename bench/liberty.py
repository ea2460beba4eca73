#!/usr/bin/env python3
"""Characterises one cell at one corner in ngspice (cell), or writes a corner's Liberty from those jobs (library)."""

import argparse
import json
import math
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import least_width  # noqa: E402
import liberty_sim as sim  # noqa: E402
import liberty_tables as tables  # noqa: E402
import liberty_text  # noqa: E402
import peer  # noqa: E402

# the kit's index of input transitions (ns); loads come from the kit peer's own tables
SLEWS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
PILOT_POINTS = 100
STEPS_PER_SLEW = 8
LEAST_STEP = 0.2e-12
GREATEST_STEP = 50e-12
TAIL_SLEWS = 3.5
SHORT_TAIL_SLEWS = 2
RETRIES = 3
PILOT_RESISTANCE = 150e3


class JobError(Exception):
    pass


# inputs

def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise JobError(f"{what} {path}: {error.strerror}") from None


def read_toml(path):
    try:
        return least_width.read_toml(path)
    except least_width.BenchError as error:
        raise JobError(str(error)) from None


def read_corner(limits, name):
    for corner in read_toml(limits).get("corner", []):
        if corner.get("name") == name:
            try:
                return {"name": name, "process": str(corner["process"]), "vdd": float(corner["vdd"]),
                        "temp": float(corner["temp"])}
            except (KeyError, ValueError, TypeError):
                raise JobError(f"{limits}: corner {name} lacks process, vdd or temp") from None
    raise JobError(f"{limits}: no corner {name}")


def spice_settings(config):
    """The [spice] table of the sign-off configuration, which every signoff simulation applies."""
    table = read_toml(config).get("spice", {})
    unknown = sorted(set(table) - {"options", "include", "init"})
    if unknown:
        raise JobError(f"{config}: [spice] {', '.join(unknown)} is not applied by the characteriser")
    lines = [f".option {table['options']}"] if table.get("options") else []
    lines += [f'.include "{os.path.abspath(path)}"' for path in table.get("include", [])]
    return lines, list(table.get("init", []))


def corner_tag(corner):
    temp = corner["temp"]
    degrees = f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"
    return f"{corner['process']}_{degrees}C_{corner['vdd']:.2f}".replace(".", "v")


def kit_loads(kit_liberty, peer_cell):
    """The peer's load index and max_capacitance from the kit's Liberty of the corner (pF)."""
    text = read_text(kit_liberty, "kit Liberty")
    start = text.find(f'cell ("{peer_cell}")')
    if start < 0:
        raise JobError(f"{kit_liberty}: no cell {peer_cell}")
    end = text.find("\n    cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    index = re.search(r'cell_rise \("[^"]*"\) \{\s*index_1\("[^"]*"\);\s*index_2\("([^"]*)"\)', body)
    limit = re.search(r"max_capacitance : ([0-9.eE+-]+);", body)
    if not index or not limit:
        raise JobError(f"{kit_liberty}: {peer_cell} has no cell_rise index_2 or no max_capacitance")
    try:
        loads = [float(v) for v in index.group(1).split(",")]
        return loads, float(limit.group(1))
    except ValueError:
        raise JobError(f"{kit_liberty}: cannot read {peer_cell}'s loads") from None


def lef_area(lef):
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", read_text(lef, "LEF"), re.M)
    if not match:
        raise JobError(f"{lef}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


# one job

class Job:
    """Copies whose output rises and copies whose output falls run in decks of their own, because
    the pull-up and the pull-down differ in speed and each deck's step and window follow its own."""

    def __init__(self, options):
        self.options = options
        self.cell = options.cell
        self.corner = read_corner(options.limits, options.corner)
        self.vdd = self.corner["vdd"]
        entry = read_toml(options.cells).get(self.cell)
        if not isinstance(entry, dict) or "function" not in entry or "peer" not in entry:
            raise JobError(f"{options.cells}: {self.cell} has no function or peer")
        self.function = entry["function"]
        self.peer_cell = entry["peer"]
        self.bench = peer.read_deck(read_text(options.bench, "peer bench"))
        self.copies = sim.copies_of(self.bench)
        self.ports = sim.subcircuit_ports(options.netlist, self.cell)
        self.inputs = [p for p in self.ports if p not in sim.SUPPLIES and p != "Y"]
        models = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")
        options_lines, init = spice_settings(options.config)
        self.header = sim.corner_models(models, self.corner["process"]) + [
            ".option seed=1", f".temp {self.corner['temp']:g}"] + options_lines
        self.init = init
        self.sessions = 0
        self.points = 0
        self.use(self.copies)

    def use(self, copies):
        self.active = copies
        self.groups = {edge: [c for c in copies if c.output_edge == edge] for edge in ("rise", "fall")}
        self.bodies = {edge: sim.netlist_lines(self.cell, self.ports, group, self.vdd)
                       for edge, group in self.groups.items()}

    def session(self, kind, edge, runs):
        self.sessions += 1
        self.points += len(runs)
        name = f"{kind}_{self.sessions}_y{edge}"
        text = sim.deck(f"{self.cell} at {self.corner['name']}: {kind}, output {edge}, written by bench/liberty.py",
                        self.header, self.options.netlist, self.bodies[edge], self.groups[edge], runs, self.vdd)
        output, log = sim.run_session(self.options.run, name, text, self.init)
        return sim.read_points(output, log, range(len(runs))), log

    def values(self, found, where):
        values = {}
        for key, text in found.items():
            try:
                values[key] = float(text)
            except ValueError:
                raise JobError(f"{where}: {key} = {text!r} is not a number") from None
        return values

    def simulate(self, plans, mode):
        """plans: {output edge: {(slew ns, load pF): (step s, settle s)}}. Returns {point: values} with
        each copy's window in values[NAME_window]. A point whose measures failed or whose output had
        not come near its rail runs again with a longer settle. A pilot takes a coarse step; a short
        run ends soon after the slew is measured and gives no energy."""
        pilot = mode == "pilot"
        done = {}
        for edge, plan in plans.items():
            pending = dict(plan)
            for attempt in range(RETRIES + 1):
                if not pending:
                    break
                order = sorted(pending)
                runs = []
                for number, point in enumerate(order):
                    step, settle = pending[point]
                    stop = sim.EDGE_AT + point[0] * 1e-9 / 0.6 + settle
                    runs.append((number, point[0] * 1e-9, point[1] * 1e-12, stop / PILOT_POINTS if pilot else step, stop))
                found, log = self.session(mode, edge, runs)
                again = {}
                measured = sim.TIMING_MEASURES if mode == "short" else sim.MEASURES
                wanted = [f"{c.name}_{w}" for c in self.groups[edge] for w in measured]
                for (number, _, _, _, stop), point in zip(runs, order):
                    text, failed = found[number]
                    values = self.values(text, f"slew {point[0]} ns, load {point[1]} pF (log {log})")
                    if any(w not in values for w in wanted) or failed & set(wanted):
                        step, settle = pending[point]
                        again[point] = (step, settle * (4 if pilot else 2))
                        continue
                    done.setdefault(point, {}).update(values)
                pending = again
            if pending:
                point = sorted(pending)[0]
                raise JobError(f"{self.cell}: output {edge} at slew {point[0]} ns, load {point[1]} pF has not "
                               f"settled or not switched after {RETRIES + 1} runs, the last with "
                               f"{pending[point][1] * 1e9:.3g} ns after the ramp")
        return done

    def needs(self, point, values, edge, tail=TAIL_SLEWS):
        """The smallest output slew of a group, and the settle after the ramp for every output of it
        to come near its rail (tail slews past the half-swing crossing)."""
        ramp = point[0] * 1e-9 / 0.6
        group = self.groups[edge]
        least = min(values[f"{c.name}_tr"] for c in group)
        settle = max(values[f"{c.name}_tp"] + tail * values[f"{c.name}_tr"] for c in group) - ramp / 2
        return least, max(settle, 20e-12)

    def step_for(self, least_slew):
        return min(max(least_slew / STEPS_PER_SLEW, LEAST_STEP), GREATEST_STEP)

    def base(self, slews, loads):
        guess = {}
        for slew in slews:
            for load in loads:
                guess[(slew, load)] = (0.0, 0.3e-9 + PILOT_RESISTANCE * load * 1e-12 * (1.8 / self.vdd) ** 2)
        pilot = self.simulate({edge: dict(guess) for edge in self.groups}, "pilot")
        plans = {}
        for edge in self.groups:
            plans[edge] = {}
            for point, values in pilot.items():
                least, settle = self.needs(point, values, edge)
                plans[edge][point] = (self.step_for(least), 1.2 * settle)
        return self.simulate(plans, "full")

    def figures(self, point, values, copies):
        return tables.copy_figures(copies, values, self.vdd, point[1] * 1e-12, self.reached,
                                   f"{self.cell} slew {point[0]} ns load {point[1]} pF")

    def entries(self, point, values, energy=True):
        copies = self.active
        figures = self.figures(point, values, copies) if energy else tables.timing_figures(
            copies, values, f"{self.cell} slew {point[0]} ns load {point[1]} pF")
        out = {}
        for pin in self.inputs:
            for name, value in tables.arc_entries(figures, copies, pin).items():
                if name.endswith("_power") and not energy:
                    continue
                # delays and slews in ns, energies in pJ
                out[(pin, name)] = value * (1e12 if name.endswith("_power") else 1e9)
        return out

    def run(self):
        started = time.time()
        loads, max_capacitance = kit_loads(self.options.kit_liberty, self.peer_cell)
        slews = list(SLEWS)
        leakage = self.leakage()
        results = self.base(slews, loads)
        entries = {point: self.entries(point, results[point]) for point in results}
        capacitance = self.capacitance(results)

        # side states that give no table entry on the kit's grid are left out of the later rounds
        kept = tables.candidates([self.figures(p, v, self.copies) for p, v in results.items()], self.copies)
        self.use(kept)
        rounds = []
        full = set(results)
        for number in range(tables.MAX_ROUNDS):
            # The first round checks every midpoint and centre with full runs, because most of them
            # become table points. Later rounds check edge midpoints with short runs, predict the
            # centres, and run in full only the points that join the table.
            first = number == 0
            checked = tables.check_points(slews, loads, centres=first)
            wanted = [point for point in checked if point not in entries]
            if wanted:
                mode = "full" if first else "short"
                tail = TAIL_SLEWS if first else SHORT_TAIL_SLEWS
                plans = {edge: {point: self.estimate(point, slews, loads, results, edge, tail) for point in wanted}
                         for edge in self.groups}
                done = self.simulate(plans, mode)
                results.update(done)
                entries.update({point: self.entries(point, done[point], first) for point in done})
                if first:
                    full.update(done)
            new_slews, new_loads, missed = tables.refine(slews, loads, lambda s, c: flat(entries[(s, c)]), checked,
                                                         predict_centres=not first)
            joined = [(s, c) for s in new_slews for c in new_loads if (s, c) not in full]
            if joined:
                plans = {edge: {point: self.estimate(point, new_slews, new_loads, results, edge) for point in joined}
                         for edge in self.groups}
                done = self.simulate(plans, "full")
                results.update(done)
                full.update(done)
                entries.update({point: self.entries(point, done[point]) for point in done})
            rounds.append({"checked": len(checked), "simulated": len(wanted), "missed": len(missed),
                           "slews_added": sorted(set(new_slews) - set(slews)),
                           "loads_added": sorted(set(new_loads) - set(loads)), "joined": len(joined),
                           "worst": worst_miss(slews, loads, entries, checked)})
            print(f"liberty {self.cell} {self.corner['name']}: round {number + 1}, {len(checked)} points checked, "
                  f"{len(missed)} misses past {tables.INTERPOLATION_LIMIT:.0%}, {len(new_slews) - len(slews)} "
                  f"slews and {len(new_loads) - len(loads)} loads added ({time.time() - started:.0f} s)", flush=True)
            if not missed:
                break
            slews, loads = new_slews, new_loads
        else:
            name, slew, load, value, simulated = missed[0]
            against = "a predicted centre" if simulated is None else f"ngspice's {simulated:.6g}"
            raise JobError(f"{self.cell}: interpolation still misses by more than {tables.INTERPOLATION_LIMIT:.0%} "
                           f"after {tables.MAX_ROUNDS} rounds, for example {name} at slew {slew} ns and load "
                           f"{load} pF, {value:.6g} against {against}")
        return self.record(slews, loads, max_capacitance, entries, capacitance, leakage, rounds, time.time() - started)

    def estimate(self, point, slews, loads, results, edge, tail=TAIL_SLEWS):
        """Step and settle at a check point from the simulated corners of its grid cell."""
        i = tables.locate(slews, point[0])
        j = tables.locate(loads, point[1])
        least, settle = math.inf, 0.0
        for corner in [(slews[a], loads[b]) for a in (i, i + 1) for b in (j, j + 1)]:
            if corner in results:
                slew, need = self.needs(corner, results[corner], edge, tail)
                least, settle = min(least, slew), max(settle, need)
        if settle == 0.0:
            raise JobError(f"{self.cell}: check point {point} has no simulated neighbour")
        return self.step_for(least), 1.2 * settle

    def capacitance(self, results):
        """Charge over swing at the first table point; the charge is that of the settled states, so
        any point gives the same."""
        point = (SLEWS[0], min(p[1] for p in results if p[0] == SLEWS[0]))
        figures = self.figures(point, results[point], self.copies)
        return {f"{pin} {edge}": value * 1e12 for (pin, edge), value in tables.pin_charges(figures, self.copies, self.vdd).items()}

    def leakage(self):
        text, states = sim.leakage_deck(f"{self.cell} at {self.corner['name']}: leakage, written by bench/liberty.py",
                                        self.header, self.options.netlist, self.cell, self.ports, self.inputs, self.vdd)
        output, log = sim.run_session(self.options.run, "leakage", text, self.init)
        currents = sim.read_leakage(output, log, states)
        powers = tables.leakage_powers(currents, self.vdd, f"{self.cell} leakage (log {log})")
        by_state = {tuple(sorted(state.items())): -current for state, current in zip(states, currents)}
        self.reached = {c.name: by_state[tuple(sorted(c.final_state().items()))] for c in self.copies}
        out = []
        for state, power in zip(states, powers):
            when = "&".join(pin if state[pin] else f"!{pin}" for pin in self.inputs)
            out.append({"when": when, "value": power * 1e9})
        return out

    def record(self, slews, loads, max_capacitance, entries, capacitance, leakage, rounds, seconds):
        arcs = []
        senses = tables.senses(self.copies)
        for pin in self.inputs:
            grids = {}
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
                grids[name] = [[entries[(s, c)][(pin, name)] for c in loads] for s in slews]
            arcs.append({"pin": pin, "sense": senses[pin], "tables": grids})
        return {"cell": self.cell, "corner": self.corner, "function": self.function, "peer": self.peer_cell,
                "area": lef_area(self.options.lef), "inputs": self.inputs, "output": "Y",
                "max_capacitance": max_capacitance, "index_1": slews, "index_2": loads,
                "capacitance": capacitance, "leakage": leakage, "arcs": arcs,
                "side_states_kept": [c.name for c in self.active],
                "runs": {"sessions": self.sessions + 1, "points": self.points, "rounds": rounds,
                         "seconds": round(seconds, 1)}}


def flat(entries):
    return {f"{pin} {name}": value for (pin, name), value in entries.items()}


def worst_miss(slews, loads, entries, checked):
    grids = tables.grid_tables(slews, loads, lambda s, c: flat(entries[(s, c)]))
    worst = None
    for point in checked:
        for name, grid in grids.items():
            if name.endswith("_power"):
                continue
            simulated = flat(entries[point])[name]
            value = tables.interpolate(slews, loads, grid, *point)
            error = abs(value - simulated) / max(abs(simulated), 1e-9)
            if worst is None or error > worst[0]:
                worst = (error, name, point)
    return None if worst is None else {"share": round(worst[0], 5), "table": worst[1], "point": list(worst[2])}


# commands

def cell_command(options):
    job = Job(options)
    record = job.run()
    os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
    with open(options.out, "w", encoding="utf-8") as handle:
        json.dump(record, handle, indent=1)
    runs = record["runs"]
    print(f"liberty {options.cell} {options.corner}: {len(record['index_1'])} x {len(record['index_2'])} tables, "
          f"{runs['points']} points in {runs['sessions']} ngspice sessions, {runs['seconds']} s")


def library_command(options):
    corner = read_corner(options.limits, options.corner)
    records = []
    for path in options.records:
        try:
            records.append(json.loads(read_text(path, "characterisation")))
        except json.JSONDecodeError as error:
            raise JobError(f"{path}: {error}") from None
    name = f"restick__{corner_tag(corner)}"
    text = liberty_text.library(name, corner, records, options.generator)
    os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
    with open(options.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"wrote {options.out}: {len(records)} cells")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell")
    cell.add_argument("cell")
    cell.add_argument("--corner", required=True)
    cell.add_argument("--netlist", required=True, help="the cell's netlist from signoff extract")
    cell.add_argument("--bench", required=True, help="the cell's peer bench, for its arcs and side states")
    cell.add_argument("--lef", required=True)
    cell.add_argument("--kit-liberty", required=True, help="the kit's Liberty of the corner, for the peer's loads")
    cell.add_argument("--run", required=True, help="the job's own run folder")
    cell.add_argument("--out", required=True)
    cell.add_argument("--cells", default="cells/cells.toml")
    cell.add_argument("--limits", default="signoff/restick.limits.toml")
    cell.add_argument("--config", default="signoff/restick.toml")
    library = commands.add_parser("library")
    library.add_argument("records", nargs="+")
    library.add_argument("--corner", required=True)
    library.add_argument("--out", required=True)
    library.add_argument("--limits", default="signoff/restick.limits.toml")
    library.add_argument("--generator", default="bench/liberty.py")
    options = parser.parse_args(arguments)
    if options.command == "cell":
        cell_command(options)
    else:
        library_command(options)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (JobError, sim.SimError, tables.TableError, liberty_text.TextError, peer.PeerError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        sys.exit(1)
