#!/usr/bin/env python3
"""Tests of bench/peer.py: its arithmetic on made-up measures, and the peer decks in ngspice with stand-in cells."""

import math
import os
import re
import subprocess
import sys
import tempfile

from stand_in import expect_error, run_tests, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import least_width  # noqa: E402
import peer  # noqa: E402

VDD = 1.8
CLOAD = 5e-15
TIN = 50e-12
WINDOW = 3e-9


def close(a, b, tolerance=1e-9):
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


# made-up benches: an inverter, and an oai21 cut down to two B1 pairs

INVERTER = """*@ window 3e-9
*@ pair 0 switch A rise:fall fall:rise side
"""

TWO_ARCS = """*@ window 3e-9
*@ pair 0 switch A1 rise:fall fall:rise side A2=0 B1=1
*@ pair 1 switch B1 rise:fall fall:rise side A1=1 A2=0
*@ pair 2 switch B1 rise:fall fall:rise side A1=1 A2=1
"""


def measures(bench_text, delays, energy=1e-15):
    """Measures for every pair of a bench: delays maps (who, pair, edge) to seconds, others get 100 ps.
    Each window draws the charge that gives energy, and the load's charge on a rising output, with no leakage."""
    bench = peer.read_deck(bench_text)
    values = {"vdd_volts": str(VDD), "cload_farads": str(CLOAD)}
    for pair in bench.pairs:
        for who in ("dut", "peer"):
            for edge in peer.EDGES:
                values[f"{who}{pair.index}_{edge}_i"] = "0"
                values[f"{who}{pair.index}_{edge}_tp"] = repr(delays.get((who, pair.index, edge), 100e-12))
                charge = energy / VDD + (CLOAD * VDD if pair.output[edge] == "rise" else 0)
                values[f"{who}{pair.index}_{edge}_q"] = repr(-charge)
    return bench, values


# energy terms

def test_energy_terms_by_hand():
    bench, values = measures(INVERTER, {})
    values.update({"dut0_rise_q": "-2e-15", "dut0_fall_q": "-12e-15", "dut0_rise_i": "-1e-9", "dut0_fall_i": "-2e-9"})
    found = {(t.who, t.input_edge): t.energy for t in peer.transitions(bench, values)}
    # input rise: Y falls and the level reached leaks 2 nA; input fall: Y rises, leaks 1 nA, and charges the load
    assert close(found[("dut", "rise")], 1.8 * 2e-15 - 1.8 * 2e-9 * 3e-9), found
    assert close(found[("dut", "fall")], 1.8 * 12e-15 - 1.8 * 1e-9 * 3e-9 - 5e-15 * 1.8 ** 2), found


def test_load_charge_comes_off_the_rising_output_only():
    bench, values = measures(INVERTER, {})
    values.update({"dut0_rise_q": "-2e-15", "dut0_fall_q": "-12e-15"})
    flipped = peer.read_deck(INVERTER.replace("rise:fall fall:rise", "rise:rise fall:fall"))
    normal = {t.input_edge: t.energy for t in peer.transitions(bench, values) if t.who == "dut"}
    other = {t.input_edge: t.energy for t in peer.transitions(flipped, values) if t.who == "dut"}
    assert close(normal["rise"], 3.6e-15) and close(normal["fall"], 21.6e-15 - 16.2e-15), normal
    assert close(other["rise"], 3.6e-15 - 16.2e-15) and close(other["fall"], 21.6e-15), other


def test_leakage_is_that_of_the_level_reached():
    bench, values = measures(INVERTER, {})
    values.update({"dut0_rise_i": "-1e-6", "dut0_fall_i": "-3e-6"})
    base = {t.input_edge: t.energy for t in peer.transitions(bench, values) if t.who == "dut"}
    values.update({"dut0_rise_i": "-3e-6", "dut0_fall_i": "-1e-6"})
    swapped = {t.input_edge: t.energy for t in peer.transitions(bench, values) if t.who == "dut"}
    assert close(base["rise"] - swapped["rise"], -2e-6 * 3e-9 * 1.8), (base, swapped)
    assert close(base["fall"] - swapped["fall"], 2e-6 * 3e-9 * 1.8), (base, swapped)


def test_energy_is_the_mean_over_every_transition():
    # the A1 arc has one side state and the B1 arcs two, so a mean of arc means would differ
    bench, values = measures(TWO_ARCS, {}, energy=0)
    for k, joules in enumerate([6e-15, 1e-15, 2e-15]):
        for edge in peer.EDGES:
            load = CLOAD * VDD if edge == "fall" else 0
            values[f"dut{k}_{edge}_q"] = repr(-(joules / VDD + load))
            values[f"peer{k}_{edge}_q"] = repr(-(joules / 2 / VDD + load))
    found = peer.transitions(bench, values)
    ratio, ours, theirs = peer.energy_ratio(found)
    assert close(ours, 3e-15) and close(theirs, 1.5e-15) and close(ratio, 2.0), (ours, theirs, ratio)


def test_a_peer_with_no_energy_gives_no_ratio():
    bench, values = measures(INVERTER, {}, energy=0)
    expect_error(peer.PeerError, lambda: peer.energy_ratio(peer.transitions(bench, values)), "gives no ratio")


# delay ratio

def test_a_ratio_just_past_one_is_reported_past_one():
    bench, values = measures(INVERTER, {("dut", 0, "fall"): 100.1e-12})
    ratio, arc = peer.delay_ratio(peer.transitions(bench, values))
    assert close(ratio, 1.001) and ratio > 1.0, ratio
    assert arc == ("A", "fall", "rise"), arc
    bench, values = measures(INVERTER, {("dut", 0, "fall"): 99.9e-12, ("dut", 0, "rise"): 99.9e-12})
    ratio, _ = peer.delay_ratio(peer.transitions(bench, values))
    assert close(ratio, 0.999) and ratio < 1.0, ratio


def test_slowest_side_state_in_both_orders():
    for first, second in ((300e-12, 200e-12), (200e-12, 300e-12)):
        delays = {("dut", 1, "rise"): first, ("dut", 2, "rise"): second,
                  ("peer", 1, "rise"): second / 2, ("peer", 2, "rise"): first / 2}
        bench, values = measures(TWO_ARCS, delays)
        ratio, arc = peer.delay_ratio(peer.transitions(bench, values))
        # each cell's own slowest side state: 300 ps over 150 ps
        assert close(ratio, 2.0) and arc == ("B1", "rise", "fall"), (first, ratio, arc)


def test_largest_arc_in_both_orders():
    for a1, b1 in ((120e-12, 90e-12), (90e-12, 120e-12)):
        delays = {("dut", 0, "fall"): a1, ("dut", 1, "fall"): b1, ("dut", 2, "fall"): b1}
        bench, values = measures(TWO_ARCS, delays)
        ratio, arc = peer.delay_ratio(peer.transitions(bench, values))
        assert close(ratio, 1.2), ratio
        assert arc == (("A1" if a1 > b1 else "B1"), "fall", "rise"), arc


def test_a_delay_that_is_not_positive_is_refused():
    bench, values = measures(INVERTER, {("peer", 0, "rise"): 0.0})
    expect_error(peer.PeerError, lambda: peer.transitions(bench, values), "peer0_rise_tp = 0.0")
    bench, values = measures(INVERTER, {("peer", 0, "rise"): 1e-15})
    assert len(peer.transitions(bench, values)) == 4


# missing, garbled and crossed

def test_a_missing_peer_figure_fails():
    for name in ("peer0_fall_tp", "peer0_rise_q", "peer0_rise_i", "peer0_fall_i", "cload_farads"):
        bench, values = measures(INVERTER, {})
        del values[name]
        expect_error(peer.PeerError, lambda: peer.transitions(bench, values), f"no {name}")


def test_a_garbled_peer_figure_fails():
    for garbled in ("failed", "1.2.3", "nan", "inf"):
        bench, values = measures(INVERTER, {})
        values["peer0_fall_tp"] = garbled
        expect_error(peer.PeerError, lambda: peer.transitions(bench, values), "peer0_fall_tp")


def test_side_states_crossed_between_cell_and_peer_fail():
    bench, values = measures(TWO_ARCS, {})
    found = peer.transitions(bench, values)
    crossed = [t for t in found if not (t.who == "peer" and t.pair == 2)]
    crossed += [peer.Transition("peer", 2, "B1", t.input_edge, t.output_edge, (("A1", 0), ("A2", 1)), t.delay, t.energy)
                for t in found if t.who == "peer" and t.pair == 2]
    expect_error(peer.PeerError, lambda: peer.delay_ratio(crossed), "side states")
    expect_error(peer.PeerError, lambda: peer.energy_ratio(crossed), "side states")
    left_out = [t for t in found if not (t.who == "peer" and t.pair == 2)]
    expect_error(peer.PeerError, lambda: peer.delay_ratio(left_out), "side states")


def test_a_side_state_left_out_of_the_deck_changes_the_result():
    delays = {("dut", 2, "rise"): 300e-12}
    bench, values = measures(TWO_ARCS, delays)
    whole, _ = peer.delay_ratio(peer.transitions(bench, values))
    shorter = peer.read_deck(TWO_ARCS.replace("*@ pair 2 switch B1 rise:fall fall:rise side A1=1 A2=1\n", ""))
    part, _ = peer.delay_ratio(peer.transitions(shorter, values))
    assert close(whole, 3.0) and close(part, 1.0), (whole, part)


def test_garbled_deck_lines_fail():
    cases = [
        (INVERTER.replace("*@ window 3e-9\n", ""), "no *@ window"),
        (INVERTER.replace("3e-9", "-3e-9"), "not positive"),
        (INVERTER.replace("3e-9", "3ns"), "not a number"),
        (INVERTER.replace("rise:fall fall:rise", "rise:fall fall:fall"), "one way on each input edge"),
        (INVERTER.replace("pair 0", "pair 1"), "out of order"),
        (INVERTER.replace("side", "side B=2"), "cannot read level"),
        (INVERTER.replace("side", "side A=1"), "both switches and is held"),
        (INVERTER.replace("side", "side B=1 B=0"), "given twice"),
        (INVERTER + "*@ tilt 3\n", "cannot read"),
        ("* no pairs\n*@ window 1e-9\n", "no *@ pair"),
    ]
    for text, words in cases:
        expect_error(peer.PeerError, lambda: peer.read_deck(text), words)


def test_the_command_fails_on_a_missing_log():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "peer.py"),
                             os.path.join(ROOT, "bench", "peer_re_oai21_1.sp"), "/nonexistent/run.log"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1 and "No such file" in result.stderr, result
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "peer.py"),
                             os.path.join(ROOT, "bench", "peer_re_oai21_1.sp")],
                            capture_output=True, text=True, check=False, env=environment)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr, result


# the committed decks in ngspice, with stand-in cells whose delay and energy are known

# Y and an inner node follow the function through resistors, and the supply delivers only the
# current that charges them, so no current flows straight through while the level moves
STAND_IN = """
.subckt {name} {ports}
bl l 0 v = {logic}
br r 0 v = {resistance}
bout 0 Y i = (v(l) * v(VPWR) - v(Y)) / v(r)
binner 0 n i = (v(l) * v(VPWR) - v(n)) / 10k
cinner n VGND {inner}
bsupply VPWR VGND i = max(0, (v(l) * v(VPWR) - v(Y)) / v(r)) + max(0, (v(l) * v(VPWR) - v(n)) / 10k)
+ + v(VPWR) * (v(l) / {leak_high} + (1 - v(l)) / {leak_low})
.ends
"""


def level_of(name):
    # a smooth step at vdd / 2, wide enough that the solver's steps follow it
    return f"(0.5 + 0.5 * tanh((v({name}) - vdd / 2) / 0.2))"


def arithmetic(tree):
    kind = tree[0]
    if kind == "name":
        return level_of(tree[1])
    if kind == "not":
        return f"(1 - {arithmetic(tree[1])})"
    if kind == "and":
        return f"({arithmetic(tree[1])} * {arithmetic(tree[2])})"
    return f"(1 - (1 - {arithmetic(tree[1])}) * (1 - {arithmetic(tree[2])}))"


def stand_in(name, ports, function, weights, inner, leak_high=1e6, leak_low=5e6):
    """weights: "base" in ohms, and ohms added while every input of a tuple is high."""
    terms = [str(weights["base"])]
    for pins, ohms in weights.items():
        if pins != "base":
            terms.append(" * ".join([f"({ohms})"] + [level_of(p) for p in pins]))
    resistance = " + ".join(terms)
    return STAND_IN.format(name=name, ports=" ".join(ports), logic=arithmetic(least_width.parse_function(function)),
                           resistance=resistance, inner=inner, leak_high=leak_high, leak_low=leak_low)


def hand_transitions(bench, function, weights, inner, leak_high=1e6, leak_low=5e6):
    """Delay and energy of each transition of a stand-in: RC from the input's midpoint, and the inner
    node's C V^2 on a rising output, plus the leakage of the level left over the ramp's first half."""
    tree = least_width.parse_function(function)
    out = {}
    for pair in bench.pairs:
        for edge in peer.EDGES:
            levels = dict(pair.side, **{pair.input: int(edge == "rise")})
            ohms = weights["base"] + sum(w * math.prod(levels[p] for p in pins) for pins, w in weights.items() if pins != "base")
            rises = bool(least_width.evaluate(tree, {k: bool(v) for k, v in levels.items()}))
            assert rises == (pair.output[edge] == "rise")
            current = {True: VDD / leak_high, False: VDD / leak_low}
            energy = (inner * VDD ** 2 if rises else 0) + VDD * (current[not rises] - current[rises]) * TIN / 0.6 / 2
            out[(pair.index, edge)] = (ohms * CLOAD * math.log(2), energy)
    return out


def run_deck(cell, deck_text, dut, peer_cell):
    values = simulate(deck_text, dict(vdd=VDD, tin=TIN, cload=CLOAD), [dut, peer_cell])
    return {name.lower(): repr(value) for name, value in values.items()}


OAI21 = "!((A1 | A2) & B1)"
OAI21_PORTS = "A1 A2 B1 VGND VNB VPB VPWR Y".split()
PEER_PORTS = "A1 A2 B1 VGND VNB VPB VPWR Y".split()
# the dut is slowest with A1 and A2 both high, the peer with A1 high alone
DUT_WEIGHTS = {"base": 20e3, ("A1", "A2"): 10e3, ("B1",): 1e3}
PEER_WEIGHTS = {"base": 20e3, ("A1",): 2e3, ("A1", "A2"): -1e3}


def oai21_deck():
    with open(os.path.join(ROOT, "bench", "peer_re_oai21_1.sp"), encoding="utf-8") as handle:
        return handle.read()


def oai21_run(text=None, dut_weights=DUT_WEIGHTS):
    text = text or oai21_deck()
    dut = stand_in("re_oai21_1", OAI21_PORTS, OAI21, dut_weights, 2e-15)
    other = stand_in("sky130_fd_sc_hd__o21ai_1", PEER_PORTS, OAI21, PEER_WEIGHTS, 1e-15)
    return peer.read_deck(text), run_deck("re_oai21_1", text, dut, other)


def test_oai21_deck_gives_the_hand_figures():
    bench, values = oai21_run()
    found = peer.transitions(bench, values)
    ours = hand_transitions(bench, OAI21, DUT_WEIGHTS, 2e-15)
    theirs = hand_transitions(bench, OAI21, PEER_WEIGHTS, 1e-15)
    misses = []
    for t in found:
        delay, energy = (ours if t.who == "dut" else theirs)[(t.pair, t.input_edge)]
        if abs(t.delay - delay) > 0.02 * delay or abs(t.energy - energy) > 0.02 * energy + 0.02e-15:
            misses.append(f"{t.who}{t.pair} {t.input_edge}: {t.delay:.4e} s {t.energy:.4e} J, by hand {delay:.4e} s {energy:.4e} J")
    assert not misses, "; ".join(misses)
    ratio, arc = peer.delay_ratio(found)
    # B1 rising: the dut's 31k at A1=1 A2=1 against the peer's 22k at A1=1 A2=0
    assert close(ratio, 31 / 22, 0.01) and arc == ("B1", "rise", "fall"), (ratio, arc)


def test_a_side_input_crossed_in_the_deck_changes_the_result():
    text = oai21_deck()
    _, values = oai21_run(text)
    base, _ = peer.delay_ratio(peer.transitions(peer.read_deck(text), values))
    # the dut's rising copy of pair 4 tied as pair 3 (A2 low) loses its slow state, which leaves
    # B1 falling: 30k at A1=1 A2=1 against the peer's 22k
    crossed = text.replace("xdut4_rise high high in_rise ", "xdut4_rise high 0 in_rise ")
    assert crossed != text
    bench, values = oai21_run(crossed)
    changed, _ = peer.delay_ratio(peer.transitions(bench, values))
    assert close(base, 31 / 22, 0.01) and close(changed, 30 / 22, 0.01), (base, changed)


MUX = "!(S & A1 | !S & A0)"
MUX_PORTS = "A0 A1 S VGND VNB VPB VPWR Y".split()


def test_mux2i_deck_times_the_select_both_ways():
    with open(os.path.join(ROOT, "bench", "peer_re_mux2i_1.sp"), encoding="utf-8") as handle:
        text = handle.read()
    dut_weights = {"base": 20e3, ("A0",): 5e3}
    peer_weights = {"base": 20e3}
    dut = stand_in("re_mux2i_1", MUX_PORTS, MUX, dut_weights, 2e-15)
    other = stand_in("sky130_fd_sc_hd__mux2i_1", MUX_PORTS, MUX, peer_weights, 2e-15)
    bench = peer.read_deck(text)
    found = peer.transitions(bench, run_deck("re_mux2i_1", text, dut, other))
    arcs = {t.arc for t in found if t.input == "S"}
    assert arcs == {("S", "rise", "rise"), ("S", "rise", "fall"), ("S", "fall", "rise"), ("S", "fall", "fall")}, arcs
    ratio, arc = peer.delay_ratio(found)
    # A0 high costs the dut 5k: every arc with A0 high at the end is 25k against 20k
    assert close(ratio, 1.25, 0.01), (ratio, arc)
    energy, _, _ = peer.energy_ratio(found)
    assert close(energy, 1.0, 0.02), energy


if __name__ == "__main__":
    run_tests([value for name, value in list(globals().items()) if name.startswith("test_")])
