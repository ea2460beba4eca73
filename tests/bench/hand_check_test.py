#!/usr/bin/env python3
"""Tests of bench/hand_check.py on made-up waveforms and figures."""

import os
import sys

from stand_in import expect_error, run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import hand_check  # noqa: E402

VDD = hand_check.VDD


def close(a, b, tolerance=1e-9):
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


def waves_text(rows):
    """rows: (time, values in COLUMNS order); wrdata repeats the time before each value."""
    return "\n".join(" ".join(f"{t:.12e} {v:.12e}" for v in values) for t, values in rows) + "\n"


def ramp(t, start, stop, low, high):
    if t <= start:
        return low
    if t >= stop:
        return high
    return low + (high - low) * (t - start) / (stop - start)


def made_up_waves(dut_at=1.2e-9, peer_at=1.1e-9, dut_current=-20e-6, peer_current=-10e-6, leakage=-1e-9):
    """A1 falls from 1.0 to 1.1 ns. Each Y rises in 100 ps from its own start, and each supply draws
    a square pulse of current for 1 ns from the same start, on top of a steady leakage."""
    rows = []
    for k in range(401):
        t = k * 1e-11
        a1 = ramp(t, 1e-9, 1.1e-9, VDD, 0)
        values = [a1, ramp(t, dut_at, dut_at + 1e-10, 0, VDD), ramp(t, peer_at, peer_at + 1e-10, 0, VDD),
                  leakage + (dut_current if dut_at <= t < dut_at + 1e-9 else 0),
                  leakage + (peer_current if peer_at <= t < peer_at + 1e-9 else 0),
                  leakage, leakage]
        rows.append((t, values))
    return rows


def test_crossings_by_interpolation():
    time = [0.0, 1.0, 2.0, 3.0]
    assert close(hand_check.crossing(time, [0, 0, 2, 2], 0.5, rising=True), 1.25)
    assert close(hand_check.crossing(time, [2, 2, 0, 0], 0.5, rising=False), 1.75)
    assert close(hand_check.crossing(time, [0, 2, 0, 2], 1.0, rising=True, after=1.5), 2.5)
    expect_error(hand_check.CheckError, lambda: hand_check.crossing(time, [0, 0, 2, 2], 0.5, rising=False), "never falls")


def test_integral_with_ends_between_points():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert close(hand_check.integral(time, values, 0.5, 2.5), (2.5 ** 2 - 0.5 ** 2) / 2)
    expect_error(hand_check.CheckError, lambda: hand_check.integral(time, values, 0.5, 3.5), "outside")


def test_figures_of_made_up_waves():
    time, waves = hand_check.read_waves(waves_text(made_up_waves()))
    found = hand_check.hand_figures(time, waves)
    # A1 passes vdd / 2 at 1.05 ns; the dut's Y at 1.25 ns and the peer's at 1.15 ns
    assert close(found["dut"][0], 200e-12, 1e-6) and close(found["peer"][0], 100e-12, 1e-6), found
    # 20 uA for 1 ns at 1.8 V, less 5 fF at 1.8 V squared; the leakage cancels
    assert close(found["dut"][1], 1.8 * 20e-6 * 1e-9 - 5e-15 * 1.8 ** 2, 1e-6), found
    assert close(found["peer"][1], 1.8 * 10e-6 * 1e-9 - 5e-15 * 1.8 ** 2, 1e-6), found


def test_a_waveform_that_never_rises_fails():
    rows = made_up_waves()
    rows = [(t, values[:2] + [0.0] + values[3:]) for t, values in rows]
    time, waves = hand_check.read_waves(waves_text(rows))
    expect_error(hand_check.CheckError, lambda: hand_check.hand_figures(time, waves), "never rises")


def test_garbled_waves_fail():
    good = waves_text(made_up_waves())
    lines = good.splitlines()
    cases = [
        ("\n".join(lines[:1]), "fewer than two"),
        ("\n".join(lines[:5] + [lines[5].rsplit(" ", 2)[0]] + lines[6:]), "numbers, expected 14"),
        ("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[2], "9.0e-01", 1)] + lines[6:]), "times differ"),
        ("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[1], "nope", 1)] + lines[6:]), "cannot read"),
        ("\n".join([lines[1], lines[0]] + lines[2:]), "does not increase"),
    ]
    for text, words in cases:
        expect_error(hand_check.CheckError, lambda: hand_check.read_waves(text), words)


def test_agreement_just_inside_and_past_two_percent_both_ways():
    hand = {"dut": (100e-12, 10e-15), "peer": (100e-12, 10e-15)}
    for factor, agree in ((1.019, True), (0.981, True), (1.021, False), (0.979, False)):
        for who in ("dut", "peer"):
            for index in (0, 1):
                bench = {w: tuple(v * (factor if (w, i) == (who, index) else 1) for i, v in enumerate(hand[w])) for w in hand}
                lines, found = hand_check.compare(bench, hand)
                assert found == agree, (factor, who, index, lines)


def made_up_log(deck):
    lines = ["vdd_volts = 1.8", "cload_farads = 5e-15"]
    for pair in hand_check.peer.read_deck(deck).pairs:
        for who in ("dut", "peer"):
            for edge in ("rise", "fall"):
                tag = f"{who}{pair.index}_{edge}"
                lines += [f"{tag}_tp = 1e-10", f"{tag}_q = -2e-14", f"{tag}_i = 0"]
    return "\n".join(lines) + "\n"


def test_the_bench_must_hold_the_arc():
    with open(hand_check.BENCH, encoding="utf-8") as handle:
        deck = handle.read()
    found = hand_check.bench_figures(deck, made_up_log(deck))
    assert close(found["dut"][1], 1.8 * 2e-14 - 5e-15 * 1.8 ** 2), found
    pairs = [line for line in deck.splitlines() if line.startswith("*@ pair") and "switch A1 " not in line]
    assert len(pairs) == len([line for line in deck.splitlines() if line.startswith("*@ pair")]) - 1
    without = "*@ window 3e-9\n" + "".join(f"*@ pair {k} {line.split(' ', 3)[3]}\n" for k, line in enumerate(pairs))
    expect_error(hand_check.CheckError, lambda: hand_check.bench_figures(without, made_up_log(without)), "0 transitions of A1 falling")


def test_a_missing_or_short_log_fails():
    folder = os.path.join(ROOT, "build", "tests", "hand_check", "signoff_run")
    os.makedirs(folder, exist_ok=True)
    for name in ("run.log", "cells.spice"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "cells.spice"), "w", encoding="utf-8") as handle:
        handle.write("* no cells\n")
    expect_error(hand_check.CheckError, lambda: hand_check.main([folder]), "has no run.log")

    # the log of a run cut off before the A1 pairs, with every figure of the first pair only
    with open(hand_check.BENCH, encoding="utf-8") as handle:
        deck = handle.read()
    lines = made_up_log(deck).splitlines()
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines[:2 + 2 * 2 * 3]) + "\n")
    expect_error(hand_check.peer.PeerError, lambda: hand_check.main([folder]), "the log has no")


if __name__ == "__main__":
    run_tests([value for name, value in list(globals().items()) if name.startswith("test_")])
