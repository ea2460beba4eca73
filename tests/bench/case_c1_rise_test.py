#!/usr/bin/env python3
"""Tests of bench/case_aoi221_c1_rise.sp on stand-in cells whose C1 to Y delay is set by the side inputs."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "bench", "case_aoi221_c1_rise.sp")

# An inverter from C1 to Y whose output resistance grows with a weight on each side input.
STAND_IN = """
.subckt {name} A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
bdrive drive 0 v = v(VPWR) - v(C1)
bout drive Y i = (v(drive) - v(Y)) / ({base} + {a1} * v(A1) + {a2} * v(A2) + {b1} * v(B1) + {b2} * v(B2))
.ends
"""


def run(dut, peer, body=None):
    text = body if body is not None else open(DECK, encoding="utf-8").read()
    lines = text.splitlines()
    deck = [lines[0], ".param vdd=1.8 tin=50p cload=5f",
            STAND_IN.format(name="re_aoi221_1", **dut),
            STAND_IN.format(name="sky130_fd_sc_hd__a221oi_1", **peer)] + lines[1:]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, check=False)
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[name] = float(value)
    return values


def close(a, b, tolerance=0.01):
    return abs(a - b) <= tolerance * abs(b)


def test_worst_state_in_both_orders():
    slow_a = dict(base=2e3, a1=2e3, a2=0, b1=0, b2=0)   # slowest with A1 high
    slow_b = dict(base=2e3, a1=0, a2=0, b1=0, b2=4e3)   # slowest with B2 high
    first = run(slow_a, slow_b)
    second = run(slow_b, slow_a)
    for values in (first, second):
        states = [values[f"dut{k}"] for k in range(9)]
        peers = [values[f"peer{k}"] for k in range(9)]
        assert close(values["dut_ps"], 1e12 * max(states)), values
        assert close(values["peer_ps"], 1e12 * max(peers)), values
        assert close(values["c1_rise_ratio"], max(states) / max(peers)), values
    assert first["c1_rise_ratio"] < 1 < second["c1_rise_ratio"]


def test_equal_cells_give_one():
    same = dict(base=3e3, a1=1e3, a2=1e3, b1=1e3, b2=1e3)
    assert close(run(same, same)["c1_rise_ratio"], 1.0, 1e-6)


def test_cell_that_never_rises_gives_no_ratio():
    stuck = dict(base=1e12, a1=0, a2=0, b1=0, b2=0)
    plain = dict(base=3e3, a1=0, a2=0, b1=0, b2=0)
    assert "c1_rise_ratio" not in run(stuck, plain)


def test_garbled_deck_gives_no_ratio():
    body = open(DECK, encoding="utf-8").read().replace(".tran 1p 4n", ".tran 1p")
    plain = dict(base=3e3, a1=0, a2=0, b1=0, b2=0)
    assert "c1_rise_ratio" not in run(plain, plain, body)


if __name__ == "__main__":
    failed = 0
    tests = [test_worst_state_in_both_orders, test_equal_cells_give_one,
             test_cell_that_never_rises_gives_no_ratio, test_garbled_deck_gives_no_ratio]
    for test in tests:
        try:
            test()
            print(f"ok   {test.__name__}")
        except AssertionError as error:
            failed += 1
            print(f"FAIL {test.__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
