#!/usr/bin/env python3
"""Runs bench/hand/oai21_a1_fall.sp and compares its delay and energy, taken from the raw waveforms,
with those of the same arc in a signoff run of peer_re_oai21_1."""

import argparse
import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import least_width  # noqa: E402
import peer  # noqa: E402

DECK = os.path.join(ROOT, "bench", "hand", "oai21_a1_fall.sp")
BENCH = os.path.join(ROOT, "bench", "peer_re_oai21_1.sp")
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 1.8
CLOAD = 5e-15
EDGE_AT = 1e-9
WINDOW = 3e-9
TOLERANCE = 0.02
COLUMNS = ["a1", "y_dut", "y_peer", "i_dut", "i_peer", "i_dut_held", "i_peer_held"]


class CheckError(Exception):
    pass


# waveforms

def read_waves(text, columns=COLUMNS):
    """wrdata's columns: time and value for each vector in turn. Returns time and a list per vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CheckError(f"waves line {number}: cannot read {line.strip()[:60]!r}") from None
        if len(values) != 2 * len(columns):
            raise CheckError(f"waves line {number}: {len(values)} numbers, expected {2 * len(columns)}")
        if any(values[2 * k] != values[0] for k in range(len(columns))):
            raise CheckError(f"waves line {number}: the vectors' times differ")
        rows.append(values)
    if len(rows) < 2:
        raise CheckError("the waves hold fewer than two points")
    time = [row[0] for row in rows]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise CheckError("the waves' time does not increase")
    return time, {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(columns)}


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` that values pass level in the given sense, by linear interpolation."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1])
    raise CheckError(f"the waveform never {'rises' if rising else 'falls'} through {level} V after {after:g} s")


def value_at(time, values, at):
    for k in range(1, len(time)):
        if time[k - 1] <= at <= time[k]:
            return values[k - 1] + (at - time[k - 1]) / (time[k] - time[k - 1]) * (values[k] - values[k - 1])
    raise CheckError(f"{at:g} s lies outside the waves")


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop] of the raw points, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise CheckError(f"[{start:g}, {stop:g}] s lies outside the waves")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(values):
    return sum(values) / len(values)


def hand_figures(time, waves):
    """Delay and energy of A1 falling for both cells, from the raw waveforms."""
    start = crossing(time, waves["a1"], VDD / 2, rising=False)
    out = {}
    for who in ("dut", "peer"):
        delay = crossing(time, waves[f"y_{who}"], VDD / 2, rising=True, after=EDGE_AT) - start
        drawn = -integral(time, waves[f"i_{who}"], EDGE_AT, EDGE_AT + WINDOW)
        leakage = -mean(waves[f"i_{who}_held"])
        out[who] = (delay, VDD * drawn - VDD * leakage * WINDOW - CLOAD * VDD ** 2)
    return out


# the bench's figures

def bench_figures(deck_text, log_text):
    bench = peer.read_deck(deck_text)
    found = [t for t in peer.transitions(bench, peer.read_log(log_text))
             if t.input == "A1" and t.input_edge == "fall" and dict(t.side) == {"A2": 0, "B1": 1}]
    out = {t.who: (t.delay, t.energy) for t in found}
    if sorted(out) != ["dut", "peer"] or len(found) != 2:
        raise CheckError(f"the bench has {len(found)} transitions of A1 falling at A2=0 B1=1, expected one per cell")
    return out


def compare(bench, hand, tolerance=TOLERANCE):
    """One line for each figure, and whether every bench figure lies within tolerance of the hand's."""
    lines = []
    agree = True
    for who in ("dut", "peer"):
        for index, (name, scale, unit) in enumerate((("delay", 1e12, "ps"), ("energy", 1e15, "fJ"))):
            ours, theirs = bench[who][index], hand[who][index]
            off = (ours - theirs) / abs(theirs)
            good = abs(off) <= tolerance
            agree &= good
            lines.append(f"{who:4} {name:6} bench {ours * scale:9.3f} {unit}  hand {theirs * scale:9.3f} {unit}  "
                         f"{100 * off:+6.2f}%  {'ok' if good else 'MISS'}")
    return lines, agree


def run_hand_deck(cells, folder, deck=DECK, columns=COLUMNS):
    """Runs a hand-written deck at tt on the netlist cells in folder, and returns its waves."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(deck, os.path.join(folder, "deck.sp"))
    shutil.copyfile(cells, os.path.join(folder, "cells.spice"))
    with open(os.path.join(folder, "models.spice"), "w", encoding="utf-8") as handle:
        handle.write(f".lib {os.path.join(pdk, MODELS)} tt\n")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    waves = os.path.join(folder, "waves.txt")
    if os.path.exists(waves):
        os.remove(waves)
    try:
        output = least_width.simulate(os.path.join(folder, "deck.sp"), folder, "ngspice")
    except least_width.BenchError as error:
        raise CheckError(f"{deck}: {error}") from None
    # ngspice may print such lines and still exit 0, for example when a device has no model bin
    if least_width.trouble(output) or not os.path.exists(waves):
        raise CheckError(f"ngspice on {deck}: {least_width.trouble(output) or 'no waves.txt'} (log {folder}/ngspice.log)")
    with open(waves, encoding="utf-8") as handle:
        return read_waves(handle.read(), columns)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff_run", help="signoff's folder of peer_re_oai21_1 at tt, cload=5f, tin=50p")
    parser.add_argument("--run", default="build/peer-check", help="folder for the hand deck's run")
    options = parser.parse_args(arguments)
    for name in ("run.log", "cells.spice"):
        if not os.path.exists(os.path.join(options.signoff_run, name)):
            raise CheckError(f"{options.signoff_run} has no {name}")
    with open(BENCH, encoding="utf-8") as deck, open(os.path.join(options.signoff_run, "run.log"), encoding="utf-8") as log:
        bench = bench_figures(deck.read(), log.read())
    time, waves = run_hand_deck(os.path.join(options.signoff_run, "cells.spice"), options.run)
    lines, agree = compare(bench, hand_figures(time, waves))
    print("re_oai21_1 and sky130_fd_sc_hd__o21ai_1, A1 falling at A2=0 B1=1, tt, 5 fF, 50 ps")
    print("\n".join(lines))
    if not agree:
        raise CheckError(f"the bench and the hand deck differ by more than {100 * TOLERANCE:g}%")
    print(f"bench within {100 * TOLERANCE:g}% of the hand deck on all four figures")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CheckError as error:
        print(f"hand check: {error}", file=sys.stderr)
        sys.exit(1)
    except peer.PeerError as error:
        print(f"hand check: the bench: {error}", file=sys.stderr)
        sys.exit(1)
