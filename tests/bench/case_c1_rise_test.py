#!/usr/bin/env python3
"""Tests of bench/case_aoi221_c1_rise.sp on stand-in cells whose C1 to Y delay is set by the side inputs."""

import math
import os
import re

from stand_in import run_tests, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "bench", "case_aoi221_c1_rise.sp")
VDD = 1.8
TIN = 50e-12
CLOAD = 5e-15

# side states A1 A2 B1 B2 that instance K of each cell must carry
STATES = [(1, 0, 1, 0), (1, 0, 0, 1), (1, 0, 0, 0), (0, 1, 1, 0), (0, 1, 0, 1),
          (0, 1, 0, 0), (0, 0, 1, 0), (0, 0, 0, 1), (0, 0, 0, 0)]

# An inverter from C1 to Y whose output resistance grows with a weight on each side input.
STAND_IN = """
.subckt {name} A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
bdrive drive 0 v = v(VPWR) - v(C1)
bout drive Y i = (v(drive) - v(Y)) / ({base} + {a1} * v(A1) + {a2} * v(A2) + {b1} * v(B1) + {b2} * v(B2))
.ends
"""


def run(dut, peer, body=None):
    text = body if body is not None else open(DECK, encoding="utf-8").read()
    return simulate(text, dict(vdd=VDD, tin=TIN, cload=CLOAD),
                    [STAND_IN.format(name="re_aoi221_1", **dut),
                     STAND_IN.format(name="sky130_fd_sc_hd__a221oi_1", **peer)])


def close(a, b, tolerance=0.01):
    return abs(a - b) <= tolerance * abs(b)


def resistance(weights, state):
    return weights["base"] + VDD * sum(level * weights[pin] for level, pin in zip(state, ("a1", "a2", "b1", "b2")))


def delay(ohms):
    # RC response to the full-swing ramp, timed from the ramp's midpoint
    ramp = TIN / 0.6
    tau = ohms * CLOAD

    def level(t):
        return (t - tau * (1 - math.exp(-t / tau))) / ramp

    if level(ramp) < 0.5:
        return ramp / 2 + tau * math.log(2 * (1 - level(ramp)))
    low, high = 0.0, ramp
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return (low + high) / 2 - ramp / 2


def state_mismatches(values, dut, peer):
    out = []
    for side, weights in (("dut", dut), ("peer", peer)):
        for k, state in enumerate(STATES):
            expected = delay(resistance(weights, state))
            measured = values.get(f"{side}{k}")
            if measured is None or not close(measured, expected):
                out.append(f"{side}{k} = {measured}, expected {expected:.4e} for A1 A2 B1 B2 = {state}")
    return out


def tie(body, instance, state):
    nodes = " ".join("high" if level else "0" for level in state)
    edited = re.sub(rf"^({instance}) \S+ \S+ \S+ \S+ c1 ", rf"\1 {nodes} c1 ", body, count=1, flags=re.M)
    assert edited != body, f"{instance} is missing or already carries {state}"
    return edited


def exchange_cells(body, k):
    cells = {"re_aoi221_1": "sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__a221oi_1": "re_aoi221_1"}
    lines = body.splitlines()
    for instance in (f"xdut{k}", f"xpeer{k}"):
        at = [i for i, line in enumerate(lines) if line.startswith(instance + " ")]
        assert len(at) == 1, f"{len(at)} {instance} lines"
        *nodes, cell = lines[at[0]].split()
        lines[at[0]] = " ".join(nodes + [cells[cell]])
    return "\n".join(lines) + "\n"


# Binary weights give every side state its own resistance. The peer sits 1k higher, so dutK and
# peerK never read alike either.
DUT = dict(base=2e3, a1=1e3, a2=2e3, b1=4e3, b2=8e3)
PEER = dict(base=3e3, a1=1e3, a2=2e3, b1=4e3, b2=8e3)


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


def test_each_state_has_its_own_delay():
    values = run(DUT, PEER)
    found = state_mismatches(values, DUT, PEER)
    assert not found, found
    assert close(values["dut_ps"], 1e12 * max(delay(resistance(DUT, state)) for state in STATES)), values
    assert close(values["peer_ps"], 1e12 * max(delay(resistance(PEER, state)) for state in STATES)), values


def caught(body):
    found = state_mismatches(run(DUT, PEER, body), DUT, PEER)
    assert found, "mutated deck still matches every state"
    return found


def test_dut0_tied_low_fails():
    body = tie(open(DECK, encoding="utf-8").read(), "xdut0", (0, 0, 0, 0))
    found = caught(body)
    assert {line.split()[0] for line in found} == {"dut0"}, found


def test_peer3_tied_low_fails():
    body = tie(open(DECK, encoding="utf-8").read(), "xpeer3", (0, 0, 0, 0))
    found = caught(body)
    assert {line.split()[0] for line in found} == {"peer3"}, found


def test_dut_and_peer_exchanged_at_one_k_fail():
    body = exchange_cells(open(DECK, encoding="utf-8").read(), 3)
    found = caught(body)
    assert {line.split()[0] for line in found} == {"dut3", "peer3"}, found


def test_dut_states_out_of_peer_order_fail():
    # each side still holds all nine states, so only the per-instance check can see this
    body = open(DECK, encoding="utf-8").read()
    body = tie(tie(body, "xdut3", STATES[4]), "xdut4", STATES[3])
    found = caught(body)
    assert {line.split()[0] for line in found} == {"dut3", "dut4"}, found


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
    run_tests([test_worst_state_in_both_orders, test_each_state_has_its_own_delay,
               test_dut0_tied_low_fails, test_peer3_tied_low_fails,
               test_dut_and_peer_exchanged_at_one_k_fail, test_dut_states_out_of_peer_order_fail,
               test_equal_cells_give_one, test_cell_that_never_rises_gives_no_ratio,
               test_garbled_deck_gives_no_ratio])
