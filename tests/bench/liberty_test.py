#!/usr/bin/env python3
"""Tests of the characteriser's own arithmetic and readers, on made-up measures."""

import json
import math
import os
import sys
import tempfile

from stand_in import expect_error, run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import liberty  # noqa: E402
import liberty_sim as sim  # noqa: E402
import liberty_tables as tables  # noqa: E402
import liberty_text  # noqa: E402
import peer  # noqa: E402

VDD = 1.8
LOAD = 2e-15
WINDOW = 1e-9


def close(a, b, tolerance=1e-9):
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


# made-up copies: B1 of an oai21 at two side states, and a select input that is not unate

OAI21 = """*@ window 3e-9
*@ pair 0 switch B1 rise:fall fall:rise side A1=1 A2=0
*@ pair 1 switch B1 rise:fall fall:rise side A1=1 A2=1
"""

SELECT = """*@ window 3e-9
*@ pair 0 switch S rise:fall fall:rise side A0=0 A1=1
*@ pair 1 switch S rise:rise fall:fall side A0=1 A1=0
"""


def copies(text):
    return sim.copies_of(peer.read_deck(text))


def measures(found, delays=None, charges=None):
    """Every measure of every copy, with given delays (s) and supply charges (C) by copy name."""
    values = {}
    for copy in found:
        values[f"{copy.name}_tp"] = (delays or {}).get(copy.name, 50e-12)
        values[f"{copy.name}_tr"] = 40e-12
        values[f"{copy.name}_q"] = -(charges or {}).get(copy.name, 10e-15)
        values[f"{copy.name}_qin"] = -2e-15 * VDD if copy.edge == "rise" else 2e-15 * VDD
        values[f"{copy.name}_start"] = 0.0 if copy.output_edge == "rise" else VDD
        values[f"{copy.name}_settled"] = tables.EDGE_AT + WINDOW
    return values


def no_leakage(found):
    return {copy.name: 0.0 for copy in found}


# slowest side state

def test_slowest_side_state_in_both_orders():
    found = copies(OAI21)
    for first, second in ((80e-12, 60e-12), (60e-12, 80e-12)):
        delays = {"p0r": first, "p1r": second}
        charges = {"p0r": 11e-15, "p1r": 13e-15}
        figures = tables.copy_figures(found, measures(found, delays, charges), VDD, LOAD, no_leakage(found), "test")
        entries = tables.arc_entries(figures, found, "B1")
        assert close(entries["cell_fall"], 80e-12), (first, second, entries["cell_fall"])

        # the energy is that of the transition whose delay is taken
        slow = "p0r" if first > second else "p1r"
        assert close(entries["fall_power"], VDD * charges[slow]), (first, second, entries["fall_power"])


def test_greatest_slew_in_both_orders():
    found = copies(OAI21)
    for first, second in ((45e-12, 30e-12), (30e-12, 45e-12)):
        values = measures(found)
        values["p0f_tr"], values["p1f_tr"] = first, second
        figures = tables.copy_figures(found, values, VDD, LOAD, no_leakage(found), "test")
        assert close(tables.arc_entries(figures, found, "B1")["rise_transition"], 45e-12)


def test_candidates_keep_the_slowest_at_any_point():
    found = copies(OAI21)
    at_one = tables.copy_figures(found, measures(found, {"p0r": 80e-12, "p1r": 60e-12}), VDD, LOAD,
                                 no_leakage(found), "test")
    at_other = tables.copy_figures(found, measures(found, {"p0r": 60e-12, "p1r": 80e-12}), VDD, LOAD,
                                   no_leakage(found), "test")
    assert [c.name for c in tables.candidates([at_one], found)] == ["p0r", "p0f"]
    assert [c.name for c in tables.candidates([at_one, at_other], found)] == ["p0r", "p0f", "p1r"]


# energy

def test_load_charge_comes_off_the_rising_output_only():
    found = copies(OAI21)
    figures = tables.copy_figures(found, measures(found), VDD, LOAD, no_leakage(found), "test")
    rising = figures["p0f"].energy
    falling = figures["p0r"].energy
    assert close(falling, VDD * 10e-15), falling
    assert close(rising, VDD * 10e-15 - LOAD * VDD * 0.99 * VDD), rising

    # a copy whose output edge is swapped gets the other figure
    swapped = copies(OAI21.replace("rise:fall fall:rise side A1=1 A2=0", "rise:rise fall:fall side A1=1 A2=0"))
    figures = tables.copy_figures(swapped, measures(swapped), VDD, LOAD, no_leakage(swapped), "test")
    assert close(figures["p0r"].energy, rising) and close(figures["p0f"].energy, falling)


def test_leakage_of_the_state_reached_over_the_window():
    found = copies(OAI21)
    leakage = {copy.name: 2e-9 for copy in found}
    figures = tables.copy_figures(found, measures(found), VDD, LOAD, leakage, "test")
    assert close(figures["p0r"].energy, VDD * 10e-15 - VDD * 2e-9 * WINDOW)


def test_energy_is_counted_until_the_output_settles():
    found = copies(OAI21)
    values = measures(found)
    values["p0r_settled"] = tables.EDGE_AT
    expect_error(tables.TableError, lambda: tables.copy_figures(found, values, VDD, LOAD, no_leakage(found), "t"),
                 "before its edge")
    del values["p0r_settled"]
    expect_error(tables.TableError, lambda: tables.copy_figures(found, values, VDD, LOAD, no_leakage(found), "t"),
                 "no p0r_settled")


def test_final_state_is_the_side_and_the_moved_input():
    rise, fall = copies(OAI21)[:2]
    assert rise.final_state() == {"A1": 1, "A2": 0, "B1": 1}
    assert fall.final_state() == {"A1": 1, "A2": 0, "B1": 0}


# pin charge

def test_pin_charge_is_the_greatest_over_side_states_in_both_orders():
    found = copies(OAI21)
    for first, second in ((3e-15, 2e-15), (2e-15, 3e-15)):
        values = measures(found)
        values["p0r_qin"], values["p1r_qin"] = -first * VDD, -second * VDD
        figures = tables.copy_figures(found, values, VDD, LOAD, no_leakage(found), "test")
        charges = tables.pin_charges(figures, found, VDD)
        assert close(charges[("B1", "rise")], 3e-15) and close(charges[("B1", "fall")], 2e-15), charges


def test_driver_taking_charge_on_a_rising_input_fails():
    found = copies(OAI21)
    values = measures(found)
    values["p0r_qin"] = 1e-15
    expect_error(tables.TableError, lambda: tables.copy_figures(found, values, VDD, LOAD, no_leakage(found), "t"),
                 "gave a charge")


# senses

def test_senses():
    assert tables.senses(copies(OAI21)) == {"B1": "negative_unate"}
    assert tables.senses(copies(SELECT)) == {"S": "non_unate"}
    positive = SELECT.replace("rise:fall fall:rise side A0=0 A1=1", "rise:rise fall:fall side A0=0 A1=1")
    assert tables.senses(copies(positive)) == {"S": "positive_unate"}


def test_select_tables_take_both_input_edges():
    found = copies(SELECT)
    delays = {"p0r": 70e-12, "p0f": 50e-12, "p1r": 65e-12, "p1f": 90e-12}
    figures = tables.copy_figures(found, measures(found, delays), VDD, LOAD, no_leakage(found), "test")
    entries = tables.arc_entries(figures, found, "S")
    # output falls from S rising at A0=0 A1=1 (p0r) and from S falling at A0=1 A1=0 (p1f)
    assert close(entries["cell_fall"], 90e-12) and close(entries["cell_rise"], 65e-12), entries


# interpolation

def quadratic_table(bend):
    """A function of slew that is linear in load and bends along slew, so that linear interpolation
    at the middle of the slew interval misses it by bend (a share) of its value there."""
    xs, ys = [1.0, 3.0], [1.0, 2.0]

    def value(x, y):
        # value at the middle x=2 is 10 * y; the ends are raised by 10 * y * bend
        return 10.0 * y * (1 + bend * (x - 2.0) ** 2)

    return xs, ys, lambda x, y: {"A cell_rise": value(x, y), "A rise_power": 0.0}


def test_miss_just_past_the_limit_adds_a_point():
    xs, ys, at = quadratic_table(0.0201)
    new_xs, new_ys, missed = tables.refine(xs, ys, at, [(2.0, 1.0)])
    assert new_xs == [1.0, 2.0, 3.0] and new_ys == ys and len(missed) == 1, (new_xs, new_ys, missed)


def test_miss_just_under_the_limit_adds_nothing():
    xs, ys, at = quadratic_table(0.0199)
    new_xs, new_ys, missed = tables.refine(xs, ys, at, [(2.0, 1.0)])
    assert new_xs == xs and new_ys == ys and not missed, (new_xs, missed)


def test_centre_miss_adds_both_midpoints():
    xs, ys, at = quadratic_table(0.03)
    new_xs, new_ys, _ = tables.refine(xs, ys, at, [(2.0, 1.5)])
    assert new_xs == [1.0, 2.0, 3.0] and new_ys == [1.0, 1.5, 2.0], (new_xs, new_ys)


def test_small_values_keep_a_floor_of_one_picosecond():
    # tables hold ns: 10 ps is 0.01
    assert not tables.misses(0.01099, 0.01)
    assert tables.misses(0.01101, 0.01)
    assert tables.misses(0.1021, 0.1) and not tables.misses(0.1019, 0.1)


def test_power_tables_are_not_refined():
    xs, ys = [1.0, 3.0], [1.0, 2.0]
    new_xs, _, missed = tables.refine(xs, ys, lambda x, y: {"A rise_power": (x - 2.0) ** 2}, [(2.0, 1.0)])
    assert new_xs == xs and not missed


def test_interpolation_between_and_at_points():
    table = [[1.0, 2.0], [3.0, 4.0]]
    assert close(tables.interpolate([0.0, 1.0], [0.0, 1.0], table, 0.5, 0.5), 2.5)
    assert close(tables.interpolate([0.0, 1.0], [0.0, 1.0], table, 1.0, 0.0), 3.0)
    expect_error(tables.TableError, lambda: tables.interpolate([0.0, 1.0], [0.0, 1.0], table, 1.5, 0.0), "outside")


def test_check_points_cover_every_interval_and_cell():
    points = tables.check_points([1.0, 2.0, 4.0], [1.0, 3.0])
    assert (1.5, 1.0) in points and (3.0, 3.0) in points and (4.0, 2.0) in points and (1.5, 2.0) in points
    assert len(points) == 2 * 2 + 3 * 1 + 2 * 1


# ngspice output

LOG = """Circuit: test
@point 0
p0r_tp              =  3.411353e-11 targ=  9.244688e-11 trig=  5.833335e-11
p0r_tr              =  2.264428e-11 targ=  1.041209e-10 trig=  8.147659e-11
@point 1
p0r_tp              =  4.1e-11 targ=  9.244688e-11 trig=  5.833335e-11

Error: measure  p0r_tr  when(WHEN) : out of interval
 meas tran p0r_tr when v(y_p0r)=0.36 rise=1 failed!
"""


def test_log_is_read_by_point_with_failed_measures_named():
    found = sim.read_points(LOG, "log", [0, 1])
    assert found[0][0]["p0r_tp"] == "3.411353e-11" and not found[0][1]
    assert "p0r_tr" not in found[1][0] and found[1][1] == {"p0r_tr"}


def test_charge_up_to_a_failed_settle_time_is_a_failed_measure():
    text = LOG + ("@point 2\nError: measure  p0r_settled  when(WHEN) : out of interval\n"
                  "Error: &p0r_settled: no such variable.\nError: RHS \"\" invalid\n\n"
                  "Error: measure  p0r_q  integ(TRIG) : bad syntax, cannot evaluate right hand side of to=vexprint8\n"
                  " meas tran p0r_settled when v(y_p0r)=0.018 fall=1 failed!\n")
    found = sim.read_points(text, "log", [0, 1, 2])
    assert found[2][1] == {"p0r_q", "p0r_settled"}, found[2]


def test_missing_point_fails():
    expect_error(sim.SimError, lambda: sim.read_points(LOG, "log", [0, 1, 2]), "no point 2")


def test_other_trouble_fails():
    text = LOG + "@point 2\nError: no such vector y_p9r\n"
    expect_error(sim.SimError, lambda: sim.read_points(text, "log", [0, 1, 2]), "no such vector")


def test_missing_or_garbled_figure_fails_and_never_gives_zero():
    found = copies(OAI21)
    values = measures(found)
    del values["p1f_q"]
    expect_error(tables.TableError, lambda: tables.copy_figures(found, values, VDD, LOAD, no_leakage(found), "t"),
                 "no p1f_q")
    values = measures(found)
    values["p1f_tp"] = math.nan
    expect_error(tables.TableError, lambda: tables.copy_figures(found, values, VDD, LOAD, no_leakage(found), "t"),
                 "not a finite number")
    expect_error(sim.SimError, lambda: sim.figure({"a": "1.2.3"}, "a", "t"), "not a number")


def test_leakage_into_the_supply_fails():
    assert close(tables.leakage_powers([-1e-12, -2e-12], VDD, "t")[1], 2e-12 * VDD)
    expect_error(tables.TableError, lambda: tables.leakage_powers([-1e-12, 1e-13], VDD, "t"), "state 1")
    expect_error(tables.TableError, lambda: tables.leakage_powers([math.nan], VDD, "t"), "state 0")


def test_leakage_log_needs_every_state():
    text = "leak_s0 = -1.0e-12\n"
    expect_error(sim.SimError, lambda: sim.read_leakage(text, "log", [{}, {}]), "leak_s1")


# inputs of a job

KIT = """library ("kit") {
    cell ("kit__o21ai_1") {
        pin ("Y") {
            max_capacitance : 0.0805760000;
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0005000000, 0.0011663900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0005000000, 0.0011663900");
                }
            }
        }
    }
}
"""


def test_kit_loads_and_a_missing_peer():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "kit.lib")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(KIT)
        loads, limit = liberty.kit_loads(path, "kit__o21ai_1")
        assert loads == [0.0005, 0.00116639] and limit == 0.080576, (loads, limit)
        expect_error(liberty.JobError, lambda: liberty.kit_loads(path, "kit__nokit_1"), "no cell kit__nokit_1")


def test_corner_names():
    assert liberty.corner_tag({"process": "tt", "vdd": 1.8, "temp": 25.0}) == "tt_025C_1v80"
    assert liberty.corner_tag({"process": "ss", "vdd": 1.6, "temp": -40.0}) == "ss_n40C_1v60"


def test_combined_models_section_and_a_missing_one():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "models.lib")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(".lib tt\n.param a=1\n* note\n.include continuous/fet.spice\n.endl tt\n")
        assert sim.corner_models(path, "tt") == [".param a=1", f".include {os.path.join(folder, 'continuous/fet.spice')}"]
        expect_error(sim.SimError, lambda: sim.corner_models(path, "ss"), "no section ss")


# Liberty text

def record(cell="re_test_1"):
    grid = [[0.01, 0.02], [0.03, 0.04]]
    arc = {"pin": "A", "sense": "negative_unate", "tables": {name: grid for name in
                                                              liberty_text.TABLES + liberty_text.POWERS}}
    return {"cell": cell, "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}, "function": "!A",
            "area": 3.7536, "inputs": ["A"], "output": "Y", "max_capacitance": 0.08, "index_1": [0.01, 0.02],
            "index_2": [0.0005, 0.001], "capacitance": {"A rise": 0.0021, "A fall": 0.0019},
            "leakage": [{"when": "!A", "value": 0.5}, {"when": "A", "value": 1.5}], "arcs": [arc]}


def test_library_text_holds_the_figures():
    text = liberty_text.library("restick__tt_025C_1v80", record()["corner"], [record()], "bench/liberty.py")
    assert text.splitlines()[0].startswith("/* restick__tt_025C_1v80: generated by bench/liberty.py")
    assert "capacitance : 0.002;" in text and "rise_capacitance : 0.0021;" in text
    assert "cell_leakage_power : 1;" in text
    assert 'timing_sense : "negative_unate";' in text and '"0.03, 0.04");' in text
    assert json.loads(json.dumps(record())) == record()


def test_library_refuses_a_bad_record():
    corner = record()["corner"]
    bad = record()
    bad["arcs"][0]["tables"]["cell_rise"] = [[0.01, math.nan], [0.03, 0.04]]
    expect_error(liberty_text.TextError, lambda: liberty_text.library("x__tt", corner, [bad], "g"), "not a finite")
    short = record()
    short["arcs"][0]["tables"]["cell_fall"] = [[0.01, 0.02]]
    expect_error(liberty_text.TextError, lambda: liberty_text.library("x__tt", corner, [short], "g"), "not 2 by 2")
    other = record()
    other["corner"] = dict(corner, name="ss")
    expect_error(liberty_text.TextError, lambda: liberty_text.library("x__tt", corner, [other], "g"), "characterised at")


if __name__ == "__main__":
    run_tests([value for name, value in list(globals().items()) if name.startswith("test_")])
