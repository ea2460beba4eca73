#!/usr/bin/env python3
"""Tests of bench/liberty_check.py: its Liberty reader and its comparison, on made-up text."""

import os
import sys

from stand_in import expect_error, run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import liberty_check  # noqa: E402


def table(name, values):
    rows = ", \\\n".join(f'"{", ".join(str(v) for v in row)}"' for row in values)
    return (f'{name} ("delay_2x3") {{\n index_1 ("0.01, 0.0531329");\n'
            f' index_2 ("0.0005, 0.00116639, 0.0027");\n values ( \\\n{rows});\n}}\n')


def liberty(fall=((1, 2, 3), (4, 5, 6)), power=((7, 8, 9), (10, 11, 12)), pin="A1"):
    timing = f'timing () {{\n related_pin : "{pin}";\n{table("cell_rise", [[0, 0, 0], [0, 0, 0]])}{table("cell_fall", fall)}}}\n'
    other = f'timing () {{\n related_pin : "B1";\n{table("cell_fall", [[99, 99, 99], [99, 99, 99]])}}}\n'
    energy = f'internal_power () {{\n related_pin : "{pin}";\n{table("fall_power", power)}}}\n'
    return (f'/* made up */\nlibrary ("x") {{\n cell ("re_other_1") {{ }}\n cell ("re_oai21_1") {{\n'
            f'  pin ("Y") {{\n{energy}{timing}{other}  }}\n }}\n}}\n')


def test_entry_at_the_second_slew_and_second_load():
    delay, energy = liberty_check.liberty_figures(liberty())
    assert abs(delay - 5e-9) < 1e-18 and abs(energy - 11e-12) < 1e-21, (delay, energy)


def test_missing_arc_point_or_cell_fails():
    expect_error(liberty_check.CheckError, lambda: liberty_check.liberty_figures(liberty(pin="A2")), "0 timing")
    text = liberty().replace("0.00116639", "0.0012")
    expect_error(liberty_check.CheckError, lambda: liberty_check.liberty_figures(text), "no index point")
    text = liberty().replace('cell ("re_oai21_1")', 'cell ("re_nokit_1")')
    expect_error(liberty_check.CheckError, lambda: liberty_check.liberty_figures(text), "0 cells")


def test_garbled_or_short_table_fails():
    text = liberty(fall=(("1", "2x", "3"), (4, 5, 6)))
    expect_error(liberty_check.CheckError, lambda: liberty_check.liberty_figures(text), "cannot read")
    text = liberty(fall=((1, 2), (4, 5)))
    expect_error(liberty_check.CheckError, lambda: liberty_check.liberty_figures(text), "holds 4 values")


def test_comparison_just_inside_and_past_two_percent():
    _, agree = liberty_check.compare((1.0199, 1.0), (1.0, 1.0))
    assert agree
    _, agree = liberty_check.compare((1.0, 0.9799), (1.0, 1.0))
    assert not agree
    _, agree = liberty_check.compare((1.0, 1.0), (1.0206, 1.0))
    assert not agree


if __name__ == "__main__":
    run_tests([value for name, value in list(globals().items()) if name.startswith("test_")])
