#!/usr/bin/env python3
"""Tests of bench/case_mux2i_select_pulse.sp on stand-in cells whose Y moves by a set amount as S switches."""

import os

from stand_in import run_tests, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "bench", "case_mux2i_select_pulse.sp")
VDD = 1.8
LIMIT = 0.1  # the row's max in signoff/restick.toml

# Y sits at the level that the data inputs set (low for A0 = A1 = 1, high for A0 = A1 = 0) and
# moves from it by 4 x (1 - x) of the bump, x = v(S) / vdd, so by exactly the bump when S is at
# half swing: up by {high} with the data high, down by {low} with the data low.
STAND_IN = """
.subckt {name} A0 A1 S VGND VNB VPB VPWR Y
bx x 0 v = v(S) / v(VPWR)
bout Y 0 v = v(VPWR) - v(A0) + (v(A0) / v(VPWR) * {high} - (1 - v(A0) / v(VPWR)) * {low}) * 4 * v(x) * (1 - v(x))
.ends
"""


def run(dut, peer, body=None, tin=50e-12, cload=5e-15):
    text = body if body is not None else open(DECK, encoding="utf-8").read()
    return simulate(text, dict(vdd=VDD, tin=tin, cload=cload),
                    [STAND_IN.format(name="re_mux2i_1", **dut),
                     STAND_IN.format(name="sky130_fd_sc_hd__mux2i_1", **peer)])


def close(a, b, tolerance=0.002):
    return abs(a - b) <= tolerance * abs(b)


def bumps(high, low):
    return dict(high=high * VDD, low=low * VDD)


PLAIN = bumps(0.01, 0.01)


def test_high_data_bump_is_measured():
    values = run(bumps(0.05, 0.02), PLAIN)
    assert close(values["dut_high_peak"], 0.05 * VDD), values
    assert close(values["dut_low_floor"], VDD - 0.02 * VDD), values
    assert close(values["dut_pulse"], 0.05), values


def test_larger_excursion_wins_in_both_orders():
    first = run(bumps(0.06, 0.03), PLAIN)
    second = run(bumps(0.03, 0.06), PLAIN)
    assert close(first["dut_pulse"], 0.06), first
    assert close(second["dut_pulse"], 0.06), second
    assert close(first["dut_high_peak"], 0.06 * VDD) and close(second["dut_low_floor"], VDD - 0.06 * VDD)


def test_just_past_the_limit_and_just_under():
    over = run(bumps(LIMIT * 1.01, 0.01), PLAIN)
    under = run(bumps(LIMIT * 0.99, 0.01), PLAIN)
    assert over["dut_pulse"] > LIMIT, over
    assert under["dut_pulse"] < LIMIT, under


def test_dut_and_peer_are_kept_apart():
    values = run(bumps(0.02, 0.07), bumps(0.04, 0.03))
    assert close(values["dut_pulse"], 0.07), values
    assert close(values["peer_pulse"], 0.04), values


def test_slow_edge_and_heavy_load_still_reach_the_bump():
    values = run(bumps(0.05, 0.02), PLAIN, tin=200e-12, cload=20e-15)
    assert close(values["dut_pulse"], 0.05), values


def test_missing_cell_gives_no_figure():
    body = open(DECK, encoding="utf-8").read().replace(" re_mux2i_1\n", " re_mux2i_nokit\n")
    assert "dut_pulse" not in run(PLAIN, PLAIN, body)


def test_garbled_deck_gives_no_figure():
    body = open(DECK, encoding="utf-8").read().replace(".tran 1p 5n", ".tran 1p")
    assert "dut_pulse" not in run(PLAIN, PLAIN, body)


if __name__ == "__main__":
    run_tests([test_high_data_bump_is_measured, test_larger_excursion_wins_in_both_orders,
               test_just_past_the_limit_and_just_under, test_dut_and_peer_are_kept_apart,
               test_slow_edge_and_heavy_load_still_reach_the_bump, test_missing_cell_gives_no_figure,
               test_garbled_deck_gives_no_figure])
