#!/usr/bin/env python3
"""Tests of bench/nets.py on hand-written netlists and on a cut of re_mux2i_1 and its peer."""

import contextlib
import io
import os
import sys
import tempfile

from stand_in import expect_error, run_tests

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "bench"))
import nets  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# drain and source sides differ on every device, so a swap of AD and AS changes Y's sums
HAND = """* hand case
.subckt hand A B VGND VNB VPB VPWR Y
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.65 l=0.15
X1 mid B VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.02 pd=0.2 as=0.5 ps=5 w=0.42 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.7 pd=7 as=0.04 ps=0.4 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.008 pd=0.08 as=0.9 ps=9 w=1 l=0.15
Cw0 Y A 1e-16
Cw1 VGND Y 2e-17
Cw2 mid Y 3e-18
Cw3 A B 5e-17
.ends hand
"""


def netlist(folder, name, text):
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def cell(name, lines):
    return f"* {name}\n.subckt {name} A B VGND VNB VPB VPWR Y\n" + "\n".join(lines) + f"\n.ends {name}\n"


def device(number, drain, gate, source, model=NFET):
    body = "VNB" if model == NFET else "VPB"
    return f"X{number} {drain} {gate} {source} {body} {model} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15"


def rows(lines):
    """Table rows by our net and the peer's, each a list of its cells."""
    found = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        found[(cells[0], cells[1])] = cells[2:]
    return found


def table(ours, theirs, inputs=("A", "B")):
    with tempfile.TemporaryDirectory() as folder:
        return nets.net_table(netlist(folder, "ours", ours), netlist(folder, "peer", theirs), list(inputs))


# figures

def test_hand_sums_of_y():
    found = rows(table(HAND, HAND))
    # wiring 0.1 + 0.02 + 0.003 = 0.123 fF (Cw3 is not on Y)
    # n: X0's drain only, 0.1 um2 and 1 um
    # p: X2's source and X3's drain, 0.04 + 0.008 = 0.048 um2 and 0.4 + 0.08 = 0.48 um
    expected = ["0.1230", "0.1230", "0.1000", "0.1000", "1.000", "1.000", "0.04800", "0.04800", "0.4800", "0.4800"]
    assert found[("Y", "Y")] == expected, found
    # mid: X0's source 0.3 and X1's drain 0.02 = 0.32 um2, 3 + 0.2 = 3.2 um, wiring 0.003 fF
    assert found[("mid", "mid")][::2] == ["0.003000", "0.3200", "3.200", "0", "0"], found
    assert list(found)[0] == ("Y", "Y") and len(found) == 2, found


def test_real_y_and_every_inner_net_of_mux2i():
    ours = os.path.join(HERE, "nets_re_mux2i_1.spice")
    theirs = os.path.join(HERE, "nets_sky130_fd_sc_hd__mux2i_1.spice")
    lines = nets.net_table(ours, theirs, ["A0", "A1", "S"])
    found = rows(lines)
    # ours: wiring 39.65 + 67.41 + 94.77 + 13.12 + 15.34 + 16.4 + 28.63 + 5.72 + 3.93 + 16.7 + 144.76 + 4.52 = 450.95 aF,
    # n 0.17225 + 0.17225 um2 and 1.18 + 1.18 um, p 0.265 + 0.265 um2 and 1.53 + 1.53 um
    # peer: wiring 36.64 + 103.05 + 7.64 + 16.96 + 3.3 + 8.24 + 18.26 + 84.84 + 43.95 + 1.61 = 324.49 aF,
    # n 0.08775 + 0.08775 um2 and 0.92 + 0.92 um, p 0.1525 + 0.1525 um2 and 1.305 + 1.305 um
    expected = [0.45095, 0.32449, 0.3445, 0.1755, 2.36, 1.84, 0.53, 0.305, 3.06, 2.61]
    assert all(abs(float(c) - e) <= 1e-3 * e for c, e in zip(found[("Y", "Y")], expected, strict=True)), found
    assert list(found)[1:] == [("na", "a_193_47"), ("nb", "a_27_47"), ("pa", "a_204_297"), ("pb", "a_27_297"),
                               ("s_n", "a_283_205")], found


# matching

N_PAIR = (("n", "A"), ("n", "B"))
P_PAIR = (("p", "A"), ("p", "B"))


def test_polarity_alone_tells_two_nets_apart_in_either_order():
    for peer in ({"a_1": P_PAIR, "a_9": N_PAIR}, {"a_9": N_PAIR, "a_1": P_PAIR}):
        for ours in ({"na": N_PAIR, "pa": P_PAIR}, {"pa": P_PAIR, "na": N_PAIR}):
            assert sorted(nets.match(ours, peer)) == [("na", "a_9"), ("pa", "a_1")], (ours, peer)
            assert sorted(nets.match(peer, ours)) == [("a_1", "pa"), ("a_9", "na")], (ours, peer)


def test_polarity_match_from_netlists_in_either_order():
    ours = [device(0, "Y", "A", "na"), device(1, "na", "B", "VGND"), device(2, "Y", "A", "pa", PFET), device(3, "pa", "B", "VPWR", PFET)]
    theirs = [device(0, "Y", "A", "a_1", PFET), device(1, "a_1", "B", "VPWR", PFET), device(2, "Y", "A", "a_9"), device(3, "a_9", "B", "VGND")]
    for order in (1, -1):
        found = rows(table(cell("ours", ours[::order]), cell("peer", theirs[::order])))
        assert list(found) == [("Y", "Y"), ("na", "a_9"), ("pa", "a_1")], found


def test_shared_signature_gives_no_pair():
    shared = {"n1": N_PAIR, "n2": N_PAIR}
    for ours, peer in ((shared, {"a_5": N_PAIR}), ({"a_5": N_PAIR}, shared)):
        pairs = nets.match(ours, peer)
        assert all(None in pair for pair in pairs) and len(pairs) == 3, pairs
    fingers = [device(0, "Y", "A", "n1"), device(1, "n1", "B", "VGND"), device(2, "Y", "A", "n2"), device(3, "n2", "B", "VGND")]
    found = rows(table(cell("ours", fingers), cell("peer", [device(0, "Y", "A", "a_5"), device(1, "a_5", "B", "VGND")])))
    assert list(found) == [("Y", "Y"), ("n1", "-"), ("n2", "-"), ("-", "a_5")], found
    assert found[("n1", "-")][1::2] == ["-"] * 5 and found[("-", "a_5")][::2] == ["-"] * 5, found


# refusals

def refused(text, words, inputs=("A", "B")):
    with tempfile.TemporaryDirectory() as folder:
        path = netlist(folder, "bad", text)
        expect_error(nets.NetError, lambda: nets.net_table(path, netlist(folder, "good", HAND), list(inputs)), words)
        expect_error(nets.NetError, lambda: nets.net_table(netlist(folder, "good", HAND), path, list(inputs)), words)


def test_garbled_capacitor_value_fails():
    refused(HAND.replace("Cw2 mid Y 3e-18", "Cw2 mid Y 3e-18x"), "bad.spice:9: capacitance '3e-18x'")
    refused(HAND.replace("Cw2 mid Y 3e-18", "Cw2 mid Y"), "bad.spice:9: a wiring capacitor needs")


def test_unknown_element_fails():
    refused(HAND.replace("Cw3 A B 5e-17", "R0 A B 10"), "bad.spice:10: cannot read 'R0 A B 10'")
    refused(HAND.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_g5v0d10v5 "), "bad.spice:6: sky130_fd_pr__pfet_g5v0d10v5 is not")


def test_missing_value_subckt_or_port_fails():
    refused(HAND.replace(" ps=5", ""), "bad.spice:4: a transistor needs")
    refused(HAND.replace(" ps=5", " ps="), "bad.spice:4: ps '' is not a number")
    refused(HAND.replace(".subckt hand A B VGND VNB VPB VPWR Y\n", ""), "bad.spice:2: 'X0 Y A mid")
    refused("* nothing here\n", "bad.spice: no .subckt")
    refused(HAND.replace(".ends hand\n", ""), "hand has no .ends")
    refused(HAND, "C is not a port of hand", inputs=("A", "C"))


def test_missing_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        missing = os.path.join(folder, "none.spice")
        expect_error(nets.NetError, lambda: nets.net_table(missing, netlist(folder, "good", HAND), ["A", "B"]), "none.spice")
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            code = nets.main([missing, os.path.join(folder, "good.spice"), "--inputs", "A,B"])
        assert code == 1 and output.getvalue().startswith("FAIL nets:"), output.getvalue()


if __name__ == "__main__":
    run_tests([value for name, value in sorted(globals().items()) if name.startswith("test_")])
