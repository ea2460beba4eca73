#!/usr/bin/env python3
"""Tests of bench/size.py: the loop's arithmetic and choices on stand-in evaluations, and its readers."""

import os
import stat
import sys
import tempfile
import types

from stand_in import expect_error, run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import peer  # noqa: E402
import size  # noqa: E402

OAI21 = """* re_oai21_1: Y = !((A1 + A2) * B1)
.SUBCKT re_oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
MP0 VPWR A1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 pa A2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15
MN0 na A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y B1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS re_oai21_1
"""

AOI22 = """.SUBCKT case A1 A2 B1 B2 VGND VNB VPB VPWR Y
MP0 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 Y B2 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case
"""


def figures(ratio, energy=1e-15, arc="a1_rise_yfall"):
    return size.Figures(ratio, arc, energy, energy, 0.0, {arc: (ratio * 1e-10, 1e-10, energy, energy)})


def point(ratio, energy=1e-15, sites=4, widths=None):
    result = size.Result(widths or {}, True, sites, ["A1"], figures={("tt", "cload=5f tin=50p"): figures(ratio, energy),
                                                                      ("ss", "cload=5f tin=50p"): figures(ratio, energy)})
    result.folder = "p000"
    return result


# acceptance

def test_ratio_just_past_one_is_rejected():
    current = point(0.99, 2e-15)
    taken, why = size.accept(point(1.001, 1e-15), current, 4)
    assert not taken and "1.0010" in why, why
    taken, why = size.accept(point(0.999, 1e-15), current, 4)
    assert taken, why
    taken, _ = size.accept(point(1.0, 1e-15), current, 4)
    assert taken, "a ratio of exactly 1.0 meets the row"


def test_worst_corner_decides_in_either_order():
    for first, second in ((0.98, 1.002), (1.002, 0.98)):
        trial = size.Result({}, True, 4, [], figures={("tt", "p"): figures(first, 1e-15), ("ss", "p"): figures(second, 1e-15)})
        taken, why = size.accept(trial, point(0.9, 2e-15), 4)
        assert not taken and "1.0020" in why, why


def test_more_sites_or_more_energy_is_rejected():
    current = point(0.99, 2e-15, sites=4)
    taken, why = size.accept(point(0.99, 1e-15, sites=5), current, 4)
    assert not taken and "5 sites" in why, why
    taken, why = size.accept(point(0.99, 2.1e-15, sites=4), current, 4)
    assert not taken and "not below" in why, why
    taken, why = size.accept(point(0.99, 2e-15, sites=4), current, 4)
    assert not taken, "equal energy is no gain"


def test_an_unrouted_point_is_rejected_with_its_reason():
    trial = size.Result({}, False, why="not routed within 4 sites: gates A1 A2 B1")
    taken, why = size.accept(trial, point(0.99), 4)
    assert not taken and "not routed within 4 sites" in why


def test_pick_takes_less_energy_before_fewer_sites_in_both_orders():
    cheap_wide = (point(0.99, 1e-15, sites=6), 3)
    dear_narrow = (point(0.99, 2e-15, sites=4), 2)
    assert size.pick([cheap_wide, dear_narrow]) == 0
    assert size.pick([dear_narrow, cheap_wide]) == 1

    # equal energy: fewer sites, then fewer output regions
    assert size.pick([(point(0.99, 1e-15, sites=5), 2), (point(0.99, 1e-15, sites=4), 3)]) == 1
    assert size.pick([(point(0.99, 1e-15, sites=4), 3), (point(0.99, 1e-15, sites=4), 2)]) == 1


# screen

def test_screen_drops_a_form_just_past_its_ratio():
    assert size.screen_keeps(1.049) and not size.screen_keeps(1.051)
    kept = size.to_size([("past", 1.051), ("within", 1.049)])
    assert [k[0] for k in kept] == ["within"], kept
    kept = size.to_size([("within", 1.049), ("past", 1.051)])
    assert [k[0] for k in kept] == ["within"], kept


def test_screen_falls_back_to_the_best_two():
    kept = size.to_size([("c", 1.20), ("a", 1.10), ("b", 1.15)])
    assert [k[0] for k in kept] == ["a", "b"], kept


# search

def stand_in(threshold, calls, sites=4):
    """A point is feasible where the variable's width is at least the threshold, and its energy is its width."""
    def evaluate(widths):
        calls.append(dict(widths))
        width = widths["MN0"]
        ratio = 0.99 if width >= threshold else 1.01
        return point(ratio, width * 1e-18, sites=sites, widths=dict(widths))
    return evaluate


def test_bisection_keeps_the_narrowest_accepted_width():
    calls = []
    start = point(0.99, 650e-18, widths={"MN0": 650})
    end, sized = size.search(start, [["MN0"]], {"MN0": "n"}, stand_in(437.5, calls), lambda *a: None)
    assert sized
    assert end.widths["MN0"] == 440, end.widths
    assert calls[0]["MN0"] == 360, "the least width is tried first"
    assert all(c["MN0"] % size.GRID == 0 for c in calls)
    assert len(calls) <= 2 * (1 + 7), len(calls)


def test_least_width_taken_when_it_is_accepted():
    calls = []
    start = point(0.99, 1000e-18, widths={"MP0": 1000})
    end, sized = size.search(start, [["MP0"]], {"MP0": "p"},
                             lambda w: (calls.append(w), point(0.99, w["MP0"] * 1e-18, widths=dict(w)))[1], lambda *a: None)
    assert sized and end.widths["MP0"] == 420 and len(calls) == 1, (end.widths, calls)


def test_shared_variable_moves_its_devices_together():
    calls = []
    start = point(0.99, 1e-15, widths={"MN0": 650, "MN2": 650})
    size.search(start, [["MN0", "MN2"]], {"MN0": "n", "MN2": "n"},
                lambda w: (calls.append(w), point(1.01, widths=dict(w)))[1], lambda *a: None)
    assert all(c["MN0"] == c["MN2"] for c in calls), calls


def test_an_infeasible_start_is_not_sized():
    start = point(1.02, widths={"MN0": 650})
    end, sized = size.search(start, [["MN0"]], {"MN0": "n"}, lambda w: (_ for _ in ()).throw(AssertionError("evaluated")),
                             lambda *a: None)
    assert not sized and end is start


# structure of a form

def test_variables_share_only_symmetric_positions():
    oai21 = size.read_devices(OAI21, "oai21")
    # the parallel nfets share, the pfet stack's two positions do not
    assert size.variables(oai21, ["A1", "A2", "B1"]) == [["MN0", "MN1"], ["MN2"], ["MP0"], ["MP1"], ["MP2"]]

    # the two nfet stacks share by position, and each parallel pfet pair shares
    aoi22 = size.read_devices(AOI22, "aoi22")
    groups = size.variables(aoi22, ["A1", "A2", "B1", "B2"])
    assert groups == [["MN0", "MN2"], ["MN1", "MN3"], ["MP0", "MP1"], ["MP2", "MP3"]], groups


# The folded re_aoi21_2: each A1 finger heads a stack with its own inner node, so the fingers are one
# variable only if the inner nodes na and nb are renamed into each other. Under the older canon the
# drain and source were a frozenset, which orders by inclusion, and these four nfets stayed apart.
AOI21_FOLDED = """.SUBCKT aoi21x2 A1 A2 B1 VGND VNB VPB VPWR Y
MP0 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP5 Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y A1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 nb A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS aoi21x2
"""


def test_fingers_with_their_own_inner_nodes_share_a_variable():
    folded = size.read_devices(AOI21_FOLDED, "aoi21x2")
    groups = size.variables(folded, ["A1", "A2", "B1"])
    assert groups == [["MN0", "MN2"], ["MN1", "MN3"], ["MN4", "MN5"], ["MP0", "MP1", "MP2", "MP3"], ["MP4", "MP5"]], groups
    # the same devices listed in the other order give the same groups
    lines = AOI21_FOLDED.splitlines()
    reordered = size.read_devices("\n".join([lines[0], *reversed(lines[1:-1]), lines[-1]]) + "\n", "aoi21x2")
    assert size.variables(reordered, ["A1", "A2", "B1"]) == groups


def test_depths_from_the_output():
    oai21 = size.read_devices(OAI21, "oai21")
    found = size.depths(oai21)
    assert found == {"MP0": 1, "MP1": 0, "MP2": 0, "MN0": 1, "MN1": 1, "MN2": 0}, found
    assert size.next_to_output(oai21, "B1") and not size.next_to_output(oai21, "A1")


def test_peer_stack_order_of_the_kit_cell():
    kit = size.kit_devices(KIT_A221OI, "sky130_fd_sc_hd__a221oi_1", "kit")
    order = size.stack_order(kit, ["A1", "A2", "B1", "B2", "C1"])
    assert ("p", "C1", 0) in order and ("p", "A1", 2) in order and ("n", "A1", 0) in order, order
    assert size.peer_widths(size.read_devices(AOI22, "aoi22"), kit, ["A1", "A2", "B1", "B2"])["MP0"] == 1000


KIT_A221OI = """.subckt sky130_fd_sc_hd__a221oi_1 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
X0 VGND B2 a_204_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_465_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR A1 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_204_47# B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A1 a_465_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_193_297# B1 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 Y C1 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 a_193_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 a_109_297# B2 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


# schematic text

def test_narrow_nfets_are_written_as_the_special_device():
    devices = size.read_devices(OAI21, "oai21")
    widths = {d.name: d.width for d in devices}
    widths.update({"MN0": 415, "MN1": 420, "MP0": 420})
    text = size.write_cdl(OAI21, devices, widths)
    assert "MN0 na A1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.415 l=0.15" in text, text
    assert "MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text, text
    assert "MP0 VPWR A1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" in text, text
    assert text.startswith("* re_oai21_1"), "comments are kept"


def test_garbled_schematic_lines_fail():
    expect_error(size.SizeError, lambda: size.read_devices(OAI21.replace("w=0.65", "w=0.652", 1), "x"), "off the")
    expect_error(size.SizeError, lambda: size.read_devices(OAI21.replace(" l=0.15", "", 1), "x"), "cannot read")
    expect_error(size.SizeError, lambda: size.read_devices("* nothing\n", "x"), "no transistor")


def test_sized_table_is_replaced_and_kept_apart():
    text = ("# cells\n[a]\nfunction = \"!A\"\n\n[a.sized]\ngates = [\"A\"]\nsites = 3\n\n[a.form]\narc = \"x\"\n\n"
            "[b]\nfunction = \"!B\"\n")
    table = size.sized_table("a", point(0.9, sites=4), types.SimpleNamespace(best=True), "", "")
    out = size.replace_sized(text, "a", table, "cells.toml")
    assert "sites = 4" in out and "sites = 3" not in out and "[a.form]" not in out and "[b]" in out, out
    assert size.sized_text(out, "a").startswith("[a.sized]") and size.sized_text(out, "b") == ""
    entry, _, _ = size.cell_entry(out, "a", "cells.toml")
    assert "sized" not in entry, entry

    # a form that is not the best gets its own table beside the sized one
    chosen = types.SimpleNamespace(best=False, pull_down="A", pull_up="A")
    out = size.replace_sized(out, "a", size.sized_table("a", point(0.9, sites=5), chosen, "a_rise_yfall", "r.md"), "cells.toml")
    assert out.count("[a.sized]") == 1 and "[a.form]" in out and "arc = \"a_rise_yfall\"" in out, out
    assert "[a.form]" in size.sized_text(out, "a") and out.index("[a.form]") < out.index("[b]"), out


EXTRACTED = """* {cell}
.subckt {cell} A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y B1 na VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.65 l=0.15
X1 na A1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=0.65 l=0.15
Cw0 Y na {farads}
.ends {cell}
"""


def report(folder, peer_netlist=True):
    """The report of a stand-in run in folder, with the chosen design's extraction and, unless told, the peer's."""
    devices = size.read_devices(OAI21, "oai21")
    widths = {d.name: d.width for d in devices}
    best = size.Form(0, devices, (0, 2, 0), ["B1", "A2", "A1"], "B1 & (A1 | A2)", "B1 | A1 & A2", True, True, OAI21, ["engine's best"])
    other = size.Form(2, devices, (1, 2, 1), ["A1", "A2", "B1"], "x", "y", False, False, OAI21, ["peer's stack order"])
    slow, fast = point(1.08, 2e-15, widths=widths), point(0.99, 1.8e-15, sites=5, widths=dict(widths, MN2=600))
    unrouted = size.Result(dict(widths, MN2=360), False, why="not routed within 5 sites: gates A1 A2 B1")
    for r, name in ((slow, "p001"), (fast, "p002"), (unrouted, "p003")):
        r.folder = os.path.join(folder, name)
    netlists = [(os.path.join(fast.folder, "extracted"), "re_oai21_1", "3e-17")]
    if peer_netlist:
        netlists.append((os.path.join(folder, "peer"), "kit_cell", "5e-17"))
    for place, cell, farads in netlists:
        os.makedirs(place)
        with open(os.path.join(place, f"{cell}.spice"), "w", encoding="utf-8") as handle:
            handle.write(EXTRACTED.format(cell=cell, farads=farads))
    evaluations = [(best, "start", slow, "screened", "4 sites"), (other, "start", fast, "screened", "5 sites"),
                   (other, "pass 1 MN2", unrouted, "rejected", unrouted.why)]
    options = types.SimpleNamespace(commit="abc1234", run=folder)
    return size.write_report(options, "re_oai21_1", "kit_cell", [best, other], [(best, slow), (other, fast)], [((other, fast), 0.99)],
                             [(other, fast, [["MN2"]], True)], other, fast, [[d.name] for d in devices], "b1_rise_yfall",
                             evaluations, 3, 0.5, widths, devices, ["A1", "A2", "B1"], "Y")


def test_report_names_the_arc_and_every_point():
    with tempfile.TemporaryDirectory() as folder:
        text = report(folder)
    assert size.REPORT_LINE.format("b1_rise_yfall") in text.splitlines(), text
    assert "| p003 | 2 | pass 1 MN2 | MN2 0.36 |" in text and "not routed within 5 sites" in text, text
    assert "engine's best form at the peer's widths | 4 | 1.0800" in text and "chosen design | 5 | 0.9900" in text, text
    assert "meets the delay row" in text, text

    # the chosen design's 30 aF on Y beside the peer's 50 aF, and X0's drain beside it
    assert "| Y | Y | 0.03000 | 0.05000 | 0.1000 | 0.1000 | 1.000 | 1.000 | 0 | 0 | 0 | 0 |" in text, text
    assert "| na | na | 0.03000 | 0.05000 | 0.4000 | 0.4000 |" in text, text
    assert text.index("## Nodes of the chosen design") < text.index("## Every evaluated point"), text


def test_report_without_the_peer_extraction_fails():
    with tempfile.TemporaryDirectory() as folder:
        expect_error(size.SizeError, lambda: report(folder, peer_netlist=False), os.path.join(folder, "peer", "kit_cell.spice"))


# ngspice output

BENCH = """*@ window 3e-9
*@ pair 0 switch A rise:fall fall:rise side
"""


def session_log(values_by_point):
    text = ""
    for (cload, tin), values in values_by_point.items():
        text += f"@point {cload} {tin}\n" + "".join(f"{k}  =  {v}\n" for k, v in values.items())
    return text


def measures(who, delay=1e-10):
    out = {"vdd_volts": "1.8", "cload_farads": "5e-15"}
    for edge in peer.EDGES:
        out.update({f"{who}0_{edge}_tp": repr(delay), f"{who}0_{edge}_q": "-1e-14", f"{who}0_{edge}_i": "-1e-9"})
    return out


def test_point_figures_by_hand():
    bench = peer.read_deck(BENCH)
    values = measures("dut", 1.1e-10)
    values.update({k: v for k, v in measures("peer", 1e-10).items() if k.startswith("peer")})
    found = size.point_figures(bench, values)
    assert abs(found.ratio - 1.1) < 1e-9, found.ratio

    # leakage 1 nA at 1.8 V is 1.8 nW; energy 1.8 V * 10 fC less 1.8 V * 1 nA * 3 ns, less C V^2 on the rise
    assert abs(found.leakage - 1.8e-9) < 1e-15, found.leakage
    fall = 1.8 * 1e-14 - 1.8 * 1e-9 * 3e-9
    rise = fall - 5e-15 * 1.8 ** 2
    assert abs(found.energy - (rise + fall) / 2) < 1e-21, found.energy


def test_missing_or_garbled_figures_fail_the_evaluation():
    points = [("5f", "50p"), ("20f", "50p")]
    whole = {p: measures("dut") for p in points}
    assert sorted(size.read_points(session_log(whole), points)) == sorted(points)
    expect_error(size.SizeError, lambda: size.read_points(session_log({points[0]: measures("dut")}), points), "no cload=20f")

    bench = peer.read_deck(BENCH)
    peer_side = {k: v for k, v in measures("peer").items() if k.startswith("peer")}
    missing = measures("dut")
    del missing["dut0_fall_tp"]
    expect_error(peer.PeerError, lambda: size.point_figures(bench, dict(peer_side, **missing)), "no dut0_fall_tp")
    garbled = measures("dut")
    garbled["dut0_rise_q"] = "failed"
    expect_error(peer.PeerError, lambda: size.point_figures(bench, dict(peer_side, **garbled)), "not a number")


def test_check_bound_just_past_two_percent_fails():
    arcs = {"a_rise_yfall": (1e-10, 1e-10, 1e-15, 1e-15)}
    mine = {"cload=5f tin=50p": size.Figures(1.0, "a_rise_yfall", 1e-15, 1e-15, 0.0, arcs)}
    printed = {"a_rise_yfall_dut_ps": "100", "a_rise_yfall_peer_ps": "100", "a_rise_yfall_dut_fj": "1", "a_rise_yfall_peer_fj": "1"}
    for value, within in (("102.04", True), ("98.04", True), ("102.05", False), ("98.03", False)):
        logs = {"cload=5f tin=50p": dict(printed, a_rise_yfall_dut_ps=value)}
        _, worst = size.compare(mine, logs)
        assert (worst[0] <= 0.02) == within, (value, worst)
    expect_error(peer.PeerError, lambda: size.compare(mine, {"cload=5f tin=50p": {}}), "no a_rise_yfall_dut_ps")
    expect_error(size.SizeError, lambda: size.compare(mine, {"cload=20f tin=50p": printed}), "points")


def test_signoff_sim_may_miss_a_row_but_not_fail():
    missed = "row re_x_delay, missed: 1.06 (at most 1) at tt cload=5f tin=50p\nNot a sign-off.\n"
    assert size.sim_ran(0, "row re_x_delay, met: 0.99\n")
    assert size.sim_ran(1, missed)
    assert not size.sim_ran(1, "error: ngspice stopped\n")
    assert not size.sim_ran(1, missed + "ngspice: fatal error\n")
    assert not size.sim_ran(2, missed)


def test_deck_keeps_one_side_of_the_bench():
    body = ("* title\n*@ window 3e-9\nvhigh high 0 {vdd}\nxdut0_rise a y re_x\nxpeer0_rise a y kit_x\ncpeer0_rise y 0 1f\n"
            ".tran 5p 4n\n.meas tran dut0_rise_tp param='1'\n.meas tran peer0_rise_tp param='1'\n.meas tran vdd_volts param='vdd'\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        models = os.path.join(folder, "sky130.lib.spice")
        with open(models, "w", encoding="utf-8") as handle:
            handle.write(".lib tt\n.include continuous/fet_tt.spice\n.endl tt\n")
        text = size.deck(body, "dut", "build/test/x.spice", ("tt", "tt", 1.8, 25.0), [("5f", "50p"), ("20f", "200p")], models)
        expect_error(size.SizeError, lambda: size.deck(body, "dut", "x.spice", ("ss", "ss", 1.6, -40.0), [("5f", "50p")],
                                                       models), "no section ss")
    assert "xdut0_rise" in text and "xpeer0_rise" not in text and "cpeer0_rise" not in text, text
    assert "dut0_rise_tp" in text and "peer0_rise_tp" not in text and "vdd_volts" in text, text
    assert f".include {os.path.join(folder, 'continuous/fet_tt.spice')}" in text and ".temp 25" in text
    assert text.count("\nrun") == 2 and "alterparam cload=20f" in text and "\nquit\n" in text, text


# layout answers

def fake_restick(folder, code, message):
    path = os.path.join(folder, "restick")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"#!/bin/sh\necho 'restick: case: {message}' >&2\necho '  gates B1 A2 A1 with 0 breaks at 4 to 4 sites: no routing' >&2\n"
                     f"exit {code}\n")
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


def evaluator(folder, restick):
    bench = os.path.join(folder, "peer_case.sp")
    with open(bench, "w", encoding="utf-8") as handle:
        handle.write("* bench\n" + BENCH)
    options = types.SimpleNamespace(run=folder, restick=restick, bench=bench, config="none.toml")
    return size.Evaluator(options, "case", "[case]\n", OAI21, [("tt", "tt", 1.8, 25.0)], [("5f", "50p")])


def test_an_unsat_layout_is_rejected_and_an_unknown_one_fails():
    if not os.path.isdir(os.environ.get("PDK_ROOT", "/nonexistent")):
        raise AssertionError("PDK_ROOT is not set, so the evaluator cannot be made")
    form = size.Form(0, size.read_devices(OAI21, "x"), (0, 2, 0), [], "", "", True, True, OAI21)
    widths = {d.name: d.width for d in form.devices}
    with tempfile.TemporaryDirectory() as folder:
        unsat = evaluator(folder, fake_restick(folder, size.UNROUTABLE, "no order could be laid out"))
        result = unsat.evaluate(form, widths, ceiling=4)
        assert not result.routed and "not routed within 4 sites" in result.why and "B1 A2 A1" in result.why, result.why
        assert not size.accept(result, point(0.99), 4)[0]
    with tempfile.TemporaryDirectory() as folder:
        unknown = evaluator(folder, fake_restick(folder, 1, "route0_4_0.smt2: unknown (rlimit exhausted)"))
        expect_error(size.SizeError, lambda: unknown.evaluate(form, widths, ceiling=4), "unknown")


if __name__ == "__main__":
    run_tests([value for name, value in sorted(globals().items()) if name.startswith("test_")])
