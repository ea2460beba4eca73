"""The characteriser's arithmetic: figures of each copy, tables of each arc, pin charge, leakage and the grid."""

import math
from dataclasses import dataclass

# A table point is added where linear interpolation misses ngspice by more than this share. Below
# 50 ps the 2% comes near the runs' own scatter (up to 0.42 ps between a step of the output slew
# over 8 and over 32, and about 0.5 ps between neighbouring points near the slowest input
# transition), so the bound is never finer than 1 ps. Tables hold ns.
INTERPOLATION_LIMIT = 0.02
INTERPOLATION_FLOOR_NS = 1e-3
MAX_ROUNDS = 5

# from the runs: the edge starts here, and the energy is counted until the output is this near its rail
EDGE_AT = 50e-12
SETTLED = 0.01


class TableError(Exception):
    pass


@dataclass
class Figures:
    delay: float
    slew: float
    energy: float
    input_charge: float


def copy_figures(copies, values, vdd, load, leakage, where):
    """Each copy's delay, slew and energy, and the charge that its driver gave. The energy is the
    charge from the supply from the edge until the output comes within 1% of vdd of its rail, times
    vdd, less the leakage of the state reached over that time and, on a rising output, less the
    load's charge over that time at vdd, which is C V^2 within 1%. values holds every measure by
    copy; leakage gives each copy's current in the state that it reaches (A)."""
    out = {}
    for copy in copies:
        def get(what, name=copy.name):
            key = f"{name}_{what}"
            if key not in values:
                raise TableError(f"{where}: no {key}")
            value = values[key]
            if not isinstance(value, float) or not math.isfinite(value):
                raise TableError(f"{where}: {key} = {value!r} is not a finite number")
            return value

        if copy.name not in leakage:
            raise TableError(f"{where}: no leakage for the state that {copy.name} reaches")
        window = get("settled") - EDGE_AT
        if not window > 0:
            raise TableError(f"{where}: {copy.name} settled at {get('settled')} s, before its edge")
        energy = -vdd * get("q") - vdd * leakage[copy.name] * window
        if copy.output_edge == "rise":
            energy -= load * vdd * ((1 - SETTLED) * vdd - get("start"))
        slew = get("tr")
        if not slew > 0:
            raise TableError(f"{where}: {copy.name}_tr = {slew}, an output slew must be positive")
        charge = get("qin")
        given = -charge if copy.edge == "rise" else charge
        if not given > 0:
            raise TableError(f"{where}: the driver of {copy.name} gave a charge of {given} C on a {copy.edge} edge")
        out[copy.name] = Figures(get("tp"), slew, energy, given)
    return out


def timing_figures(copies, values, where):
    """Delay and slew only, from a run that ended before the outputs settled."""
    out = {}
    for copy in copies:
        figures = []
        for what in ("tp", "tr"):
            key = f"{copy.name}_{what}"
            value = values.get(key)
            if not isinstance(value, float) or not math.isfinite(value):
                raise TableError(f"{where}: {key} = {value!r} is not a finite number")
            figures.append(value)
        out[copy.name] = Figures(figures[0], figures[1], math.nan, math.nan)
    return out


# arcs

def senses(copies):
    """Each input's timing sense from the output edge that each of its input edges gives."""
    found = {}
    for copy in copies:
        same = copy.edge == copy.output_edge
        found.setdefault(copy.pin, set()).add("positive_unate" if same else "negative_unate")
    return {pin: kinds.pop() if len(kinds) == 1 else "non_unate" for pin, kinds in found.items()}


def arc_copies(copies, pin, output_edge):
    chosen = [c for c in copies if c.pin == pin and c.output_edge == output_edge]
    if not chosen:
        raise TableError(f"no copy moves the output {output_edge} from {pin}")
    return chosen


def slowest(figures, chosen, what):
    """The greatest figure over the side states: (value, copy name)."""
    best = None
    for copy in chosen:
        value = getattr(figures[copy.name], what)
        if best is None or value > best[0]:
            best = (value, copy.name)
    return best


def arc_entries(figures, copies, pin):
    """One table point of one input's arc for each output edge: the slowest side state's delay, the
    greatest slew over the side states, and the energy of the transition whose delay is taken."""
    entries = {}
    for edge in ("rise", "fall"):
        chosen = arc_copies(copies, pin, edge)
        delay, name = slowest(figures, chosen, "delay")
        entries[f"cell_{edge}"] = delay
        entries[f"{edge}_transition"] = slowest(figures, chosen, "slew")[0]
        entries[f"{edge}_power"] = figures[name].energy
    return entries


def candidates(figures_by_point, copies):
    """The copies that give an arc's delay or slew at some point; the others can be left out of
    later runs."""
    kept = set()
    for figures in figures_by_point:
        for pin in {c.pin for c in copies}:
            for edge in ("rise", "fall"):
                chosen = arc_copies(copies, pin, edge)
                kept.add(slowest(figures, chosen, "delay")[1])
                kept.add(slowest(figures, chosen, "slew")[1])
    return [c for c in copies if c.name in kept]


def pin_charges(figures, copies, vdd):
    """Each input's capacitance for each edge: the greatest charge over swing over its side states."""
    out = {}
    for copy in copies:
        value = figures[copy.name].input_charge / vdd
        key = (copy.pin, copy.edge)
        out[key] = max(out.get(key, value), value)
    return out


def leakage_powers(currents, vdd, where):
    """Power from the supply in each input state, from its current (negative when drawn)."""
    powers = []
    for number, current in enumerate(currents):
        if not math.isfinite(current) or current > 0:
            raise TableError(f"{where}: state {number} gives current {current} A into the supply")
        powers.append(-current * vdd)
    return powers


# grid

def midpoint(low, high):
    return float(f"{(low + high) / 2:.7g}")


def interpolate(xs, ys, table, x, y):
    """Bilinear interpolation in a table of rows over xs and columns over ys, as a timer reads it."""
    i = locate(xs, x)
    j = locate(ys, y)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def locate(axis, value):
    if not axis[0] <= value <= axis[-1]:
        raise TableError(f"{value} lies outside the index {axis[0]} to {axis[-1]}")
    for k in range(len(axis) - 1):
        if value <= axis[k + 1]:
            return k
    return len(axis) - 2


def misses(interpolated, simulated):
    return abs(interpolated - simulated) > max(INTERPOLATION_LIMIT * abs(simulated), INTERPOLATION_FLOOR_NS)


def check_points(xs, ys, centres=True):
    """Where interpolation is checked: the midpoint of every interval of each index at every value
    of the other, and the centre of every cell of the grid."""
    points = []
    x_mids = [midpoint(a, b) for a, b in zip(xs, xs[1:])]
    y_mids = [midpoint(a, b) for a, b in zip(ys, ys[1:])]
    points += [(x, y) for x in x_mids for y in ys]
    points += [(x, y) for x in xs for y in y_mids]
    if centres:
        points += [(x, y) for x in x_mids for y in y_mids]
    return points


def grid_tables(xs, ys, entries_at):
    """Every table over the grid; entries_at(x, y) gives {table name: value} at a point."""
    tables = {}
    for i, x in enumerate(xs):
        for j, y in enumerate(ys):
            for name, value in entries_at(x, y).items():
                tables.setdefault(name, [[None] * len(ys) for _ in xs])[i][j] = value
    return tables


def refine(xs, ys, entries_at, checked, predict_centres=False):
    """One round: checks the grid's check points, each already simulated, against interpolation of
    the delay and slew tables. Returns the indexes with a midpoint added for every miss, and the
    misses as (table, x, y, interpolated, simulated).

    With predict_centres, checked holds the edge midpoints only, and a cell's centre is taken to
    miss by the mean error at its two slew-edge midpoints plus the mean error at its two load-edge
    midpoints, which is exact where the table is quadratic in each index. simulated is then None."""
    tables = {name: table for name, table in grid_tables(xs, ys, entries_at).items() if not name.endswith("_power")}
    found = []
    add_x, add_y = set(), set()
    errors = {}
    for x, y in checked:
        simulated = entries_at(x, y)
        for name, table in tables.items():
            value = interpolate(xs, ys, table, x, y)
            errors[(name, x, y)] = value - simulated[name]
            if misses(value, simulated[name]):
                found.append((name, x, y, value, simulated[name]))
                if x not in xs:
                    add_x.add(x)
                if y not in ys:
                    add_y.add(y)
    if predict_centres:
        for x_low, x_high in zip(xs, xs[1:]):
            for y_low, y_high in zip(ys, ys[1:]):
                x, y = midpoint(x_low, x_high), midpoint(y_low, y_high)
                for name, table in tables.items():
                    try:
                        error = ((errors[(name, x, y_low)] + errors[(name, x, y_high)]) / 2
                                 + (errors[(name, x_low, y)] + errors[(name, x_high, y)]) / 2)
                    except KeyError:
                        raise TableError(f"the centre {x}, {y} of {name} lacks an edge midpoint") from None
                    value = interpolate(xs, ys, table, x, y)
                    if misses(value, value - error):
                        found.append((name, x, y, value, None))
                        add_x.add(x)
                        add_y.add(y)
    return sorted(set(xs) | add_x), sorted(set(ys) | add_y), found
