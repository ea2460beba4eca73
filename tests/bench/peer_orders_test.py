#!/usr/bin/env python3
"""Tests of bench/peer_orders.py on small GDS files made here, and on two kit cells."""

import os
import subprocess
import sys
import tempfile
import tomllib

import klayout.db as db

from stand_in import expect_error, run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "bench", "peer_orders.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import peer_orders  # noqa: E402

DIFF, POLY, LICON, LI, LI_LABEL, NSDM, PSDM = (65, 20), (66, 20), (66, 44), (67, 20), (67, 5), (93, 44), (94, 20)
KIT = os.path.join(os.environ.get("PDK_ROOT", "/PDK_ROOT unset"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_GDS = os.path.join(KIT, "gds", "sky130_fd_sc_hd.gds")
KIT_NETLIST = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")


# cells in nm: an nfet strip in nsdm below a pfet strip in psdm, as in a kit row
def frame(width):
    return {NSDM: [(0, -190, width, 1015)], PSDM: [(0, 1355, width, 2910)],
            DIFF: [(100, 235, width - 100, 885), (100, 1485, width - 100, 2485)],
            POLY: [], LICON: [], LI: [], LI_LABEL: []}


def contact(shapes, x, y, label):
    """A poly pad at (x, y), its licon, an li1 pad over it and a label on that, if any."""
    shapes[POLY].append((x - 60, y, x + 210, y + 330))
    shapes[LICON].append((x - 10, y + 80, x + 160, y + 250))
    shapes[LI].append((x - 50, y + 5, x + 200, y + 325))
    if label:
        shapes[LI_LABEL].append((label, x + 75, y + 165))


def column(shapes, x, label, bottom=105, top=2615, pad=995):
    shapes[POLY].append((x, bottom, x + 150, top))
    contact(shapes, x, pad, label)


def make_gds(folder, cells, name="kit.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, shapes in cells.items():
        cell = layout.create_cell(cell_name)
        for layer, items in shapes.items():
            target = cell.shapes(layout.layer(*layer))
            for item in items:
                if isinstance(item[0], str):
                    target.insert(db.Text(item[0], db.Trans(item[1], item[2])))
                else:
                    target.insert(db.Box(*item))
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def three_gates():
    shapes = frame(1500)
    for x, label in ((300, "B"), (700, "A"), (1100, "C")):
        column(shapes, x, label)
    return shapes


def twice_crossed():
    """A at 300, then one poly shape S whose legs at 700 and 1100 meet above the pfet strip, then C at 1500."""
    shapes = frame(1900)
    column(shapes, 300, "A")
    column(shapes, 700, "S", top=2765)
    shapes[POLY] += [(1100, 105, 1250, 2765), (700, 2615, 1250, 2765)]
    column(shapes, 1500, "C")
    return shapes


def rows(path, cell, inputs, internal=None):
    return peer_orders.gate_rows(peer_orders.read_layout(path), path, cell, internal or {}, inputs)


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, check=False)
    return result.returncode, result.stdout, result.stderr


# a three-input nand as the kit would list it, and our cell beside it
NAND3_NETLIST = """.subckt small A B C VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_1# B a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_2# C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""
NAND3_CDL = ".SUBCKT re_nand3 A B C VGND VNB VPB VPWR Y\n.ENDS re_nand3\n"
NAND3_CELLS = '# cells\n\n[re_nand3]\nfunction = "!(A & B & C)"\npeer = "{peer}"\ndrive = 1\n\n[re_other]\nfunction = "!A"\n'


def nand3_folder(folder, peer="small"):
    gds = make_gds(folder, {"small": three_gates()})
    netlist = os.path.join(folder, "kit.spice")
    cells = os.path.join(folder, "cells.toml")
    for path, text in ((netlist, NAND3_NETLIST), (cells, NAND3_CELLS.format(peer=peer)),
                       (os.path.join(folder, "re_nand3.cdl"), NAND3_CDL)):
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
    return cells, gds, netlist


def test_three_gates_read_left_to_right():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"small": three_gates()})
        found = rows(path, "small", ["A", "B", "C"])
        assert found == {"n": ["B", "A", "C"], "p": ["B", "A", "C"]}, found


def test_a_poly_crossing_a_strip_twice_gives_two_columns():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"twice": twice_crossed()})
        found = rows(path, "twice", ["A", "C", "S"])
        assert found == {"n": ["A", "S", "S", "C"], "p": ["A", "S", "S", "C"]}, found


def test_the_unlabelled_gate_net_is_the_internal_net():
    one, two = three_gates(), three_gates()
    one[LI_LABEL] = [label for label in one[LI_LABEL] if label[0] != "A"]
    two[LI_LABEL] = [label for label in two[LI_LABEL] if label[0] == "C"]
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"one": one, "two": two})
        found = rows(path, "one", ["B", "C"], {"B_N": "!B"})
        assert found == {"n": ["B", "B_N", "C"], "p": ["B", "B_N", "C"]}, found
        expect_error(peer_orders.OrderError, lambda: rows(path, "two", ["C"], {"B_N": "!B"}),
                     "two in " + path + " has 2 unlabelled gate nets and the cell 1 internal net")
        expect_error(peer_orders.OrderError, lambda: rows(path, "one", ["B", "C"]),
                     "has 1 unlabelled gate net and the cell 0 internal nets")


def test_rows_that_differ_are_both_kept():
    """A and B swap places between the rows, each row's poly pads in its own gap."""
    shapes = frame(1100)
    for x, label in ((300, "A"), (700, "B")):
        column(shapes, x, label, top=1325)
    for x, label in ((300, "B"), (700, "A")):
        column(shapes, x, label, bottom=1355, pad=2615)
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"swapped": shapes})
        found = rows(path, "swapped", ["A", "B"])
        assert found == {"n": ["A", "B"], "p": ["B", "A"]}, found
        text = peer_orders.render([("re_swapped", "swapped", found, ["n A 0", "n B 1"])])
        table = tomllib.loads(text)["re_swapped"]
        assert table == {"peer": "swapped", "nfet_gates": ["A", "B"], "pfet_gates": ["B", "A"],
                         "stacks": ["n A 0", "n B 1"]}, table


def test_bad_labels_and_cells_without_transistors_fail():
    spaced, stray, foreign = three_gates(), three_gates(), three_gates()
    spaced[LI_LABEL][0] = ("B 1", 375, 1160)
    stray[LI_LABEL].append(("A", 375, 2000))
    bare = frame(1500)
    bare[POLY] = [(300, 2700, 450, 2900)]
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"spaced": spaced, "stray": stray, "foreign": foreign, "bare": bare})
        expect_error(peer_orders.OrderError, lambda: rows(path, "spaced", ["A", "B", "C"]),
                     f"spaced in {path}: cannot read the label 'B 1' at (0.375, 1.160) um")
        expect_error(peer_orders.OrderError, lambda: rows(path, "stray", ["A", "B", "C"]),
                     "the label A at (0.375, 2.000) um lies on no li1 shape")
        expect_error(peer_orders.OrderError, lambda: rows(path, "foreign", ["A", "B"]),
                     "the gate net C is neither an input (A, B) nor an internal net")
        expect_error(peer_orders.OrderError, lambda: rows(path, "bare", ["A"]), f"bare in {path}: no transistor found")


def test_the_script_writes_each_peer_table():
    with tempfile.TemporaryDirectory() as folder:
        cells, gds, netlist = nand3_folder(folder)
        out = os.path.join(folder, "out", "orders.toml")
        code, _, error = run("--cells", cells, "--gds", gds, "--netlist", netlist, "--out", out)
        assert code == 0, (code, error)
        with open(out, encoding="utf-8") as handle:
            text = handle.read()
        assert text == (peer_orders.HEADER + '\n\n[re_nand3]\npeer = "small"\ngates = ["B", "A", "C"]\n'
                        'stacks = ["n A 0", "n B 1", "n C 2", "p A 0", "p B 0", "p C 0"]\n'), text
        assert list(tomllib.loads(text)) == ["re_nand3"]


def test_missing_files_fail():
    with tempfile.TemporaryDirectory() as folder:
        cells, gds, netlist = nand3_folder(folder)
        out = os.path.join(folder, "orders.toml")
        missing = os.path.join(folder, "none")
        cases = [((missing + ".toml", gds, netlist), f"cells file {missing}.toml: no such file"),
                 ((cells, missing + ".gds", netlist), f"kit GDS {missing}.gds: no such file"),
                 ((cells, gds, missing + ".spice"), f"kit netlist {missing}.spice")]
        for (cells_file, gds_file, netlist_file), words in cases:
            code, _, error = run("--cells", cells_file, "--gds", gds_file, "--netlist", netlist_file, "--out", out)
            assert code == 1 and words in error and not os.path.exists(out), (code, error)
        os.remove(os.path.join(folder, "re_nand3.cdl"))
        code, _, error = run("--cells", cells, "--gds", gds, "--netlist", netlist, "--out", out)
        assert code == 1 and "re_nand3: " in error and "re_nand3.cdl" in error and not os.path.exists(out), (code, error)


def test_a_peer_absent_from_the_gds_fails():
    with tempfile.TemporaryDirectory() as folder:
        cells, gds, netlist = nand3_folder(folder, peer="nokit_cell")
        out = os.path.join(folder, "orders.toml")
        code, _, error = run("--cells", cells, "--gds", gds, "--netlist", netlist, "--out", out)
        assert code == 1 and f"re_nand3: kit GDS {gds} holds no cell nokit_cell" in error, (code, error)
        assert not os.path.exists(out)


def test_the_kit_mux2i_1_and_a221oi_1():
    found = rows(KIT_GDS, "sky130_fd_sc_hd__mux2i_1", ["A0", "A1", "S"], {"S_N": "!S"})
    assert found == {"n": ["A0", "A1", "S_N", "S", "S"], "p": ["A0", "A1", "S_N", "S", "S"]}, found
    found = rows(KIT_GDS, "sky130_fd_sc_hd__a221oi_1", ["A1", "A2", "B1", "B2", "C1"])
    assert found == {"n": ["C1", "B2", "B1", "A1", "A2"], "p": ["C1", "B2", "B1", "A1", "A2"]}, found


def test_the_committed_orders_match_a_fresh_run():
    with tempfile.TemporaryDirectory() as folder:
        texts = []
        for run_number in range(2):
            out = os.path.join(folder, f"orders{run_number}.toml")
            code, _, error = run("--cells", os.path.join(ROOT, "cells", "cells.toml"), "--gds", KIT_GDS,
                                 "--netlist", KIT_NETLIST, "--out", out)
            assert code == 0, (code, error)
            with open(out, encoding="utf-8") as handle:
                texts.append(handle.read())
    assert texts[0] == texts[1], "two runs differ"
    with open(os.path.join(ROOT, "cells", "peer_orders.toml"), encoding="utf-8") as handle:
        assert handle.read() == texts[0], "cells/peer_orders.toml differs from a fresh make peer-orders"


if __name__ == "__main__":
    run_tests([value for name, value in list(globals().items()) if name.startswith("test_")])
