#!/usr/bin/env python3
"""Tests of bench/peer_report.py on made-up runs."""

import json
import os
import sys
import tempfile

from stand_in import expect_error, run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import peer_report  # noqa: E402

LIMITS = {
    "corner": [{"name": "tt"}, {"name": "ss"}],
    "spec": [
        {"name": "re_oai21_1_delay", "figure": "peer_re_oai21_1.delay_ratio", "max": 1.0,
         "at": {"cload": ["5f", "20f"], "tin": ["50p", "200p"]}},
        {"name": "re_oai21_1_area", "figure": "re_oai21_1.area_um2", "max": 7.104},
    ],
}


def result(where, delay, energy, a1_dut=100.0, b1_dut=100.0):
    figures = {"delay_ratio": delay, "energy_ratio": energy,
               "a1_fall_yrise_dut_ps": a1_dut, "a1_fall_yrise_peer_ps": 100.0,
               "b1_rise_yfall_dut_ps": b1_dut, "b1_rise_yfall_peer_ps": 100.0}
    return (where, figures, ("A1", "fall", "rise"))


def test_points_come_from_the_limits():
    corners, points = peer_report.expected_points(LIMITS)
    assert corners == ["tt", "ss"], corners
    assert points == [("20f", "200p"), ("20f", "50p"), ("5f", "200p"), ("5f", "50p")], points
    expect_error(peer_report.ReportError, lambda: peer_report.expected_points({"corner": [{"name": "tt"}], "spec": []}), "no delay rows")


def test_worst_point_in_both_orders():
    first, second = result(("tt", "5f", "50p"), 1.05, 0.90), result(("tt", "20f", "200p"), 1.02, 0.95)
    for results in ([first, second], [second, first]):
        by_delay, by_energy = peer_report.worst(results)
        assert by_delay[0][1] == "5f" and by_energy[0][1] == "20f", (by_delay[0], by_energy[0])
    expect_error(peer_report.ReportError, lambda: peer_report.worst([]), "no runs")


def test_slow_arcs_keep_only_those_past_one():
    found = peer_report.slow_arcs([result("a", 1, 1, a1_dut=100.1, b1_dut=99.0), result("b", 1, 1, a1_dut=99.5, b1_dut=100.0)])
    assert [arc for arc, *_ in found] == ["a1_fall_yrise"], found
    arc, least, greatest, where = found[0]
    assert abs(least - 0.995) < 1e-9 and abs(greatest - 1.001) < 1e-9 and where == "a", found
    found = peer_report.slow_arcs([result("b", 1, 1, a1_dut=99.5), result("a", 1, 1, a1_dut=100.1)])
    assert found[0][3] == "a", found


def test_a_missing_run_fails():
    with tempfile.TemporaryDirectory() as folder:
        expect_error(peer_report.ReportError, lambda: peer_report.cell_results(folder, "re_oai21_1", "tt", [("5f", "50p")]), "is missing")


def test_areas_need_the_figure_and_the_bound():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "report.json")
        with open(path, "w", encoding="utf-8") as handle:
            json.dump({"figures": {"spec.re_oai21_1_area": 8.576}}, handle)
        assert peer_report.areas(path, LIMITS, ["re_oai21_1"]) == {"re_oai21_1": (8.576, 7.104)}
        expect_error(peer_report.ReportError, lambda: peer_report.areas(path, LIMITS, ["re_mux2i_1"]), "no figure spec.re_mux2i_1_area")
        expect_error(peer_report.ReportError, lambda: peer_report.areas(path, {"spec": []}, ["re_oai21_1"]), "no bound")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("{ not json")
        expect_error(peer_report.ReportError, lambda: peer_report.areas(path, LIMITS, ["re_oai21_1"]), "no figures")
        expect_error(peer_report.ReportError, lambda: peer_report.areas(os.path.join(folder, "none.json"), LIMITS, ["re_oai21_1"]), "no figures")


if __name__ == "__main__":
    run_tests([value for name, value in list(globals().items()) if name.startswith("test_")])
