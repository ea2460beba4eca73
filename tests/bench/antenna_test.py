#!/usr/bin/env python3
"""Tests of bench/antenna.py on a hand-drawn cell and on the kit peers of the library's cells."""

import contextlib
import io
import os
import sys
import tempfile
import tomllib

from stand_in import expect_error, run_tests

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import antenna  # noqa: E402
import klayout.db as db  # noqa: E402
import size  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/PDK_ROOT unset"), "sky130A", "libs.ref", "sky130_fd_sc_hd")

SCHEMATIC = """* hand: Y = !(A·B)
.SUBCKT hand A B VGND VNB VPB VPWR Y
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.995 l=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS hand
"""

# The hand layout, in um: an nfet strip cut by A's gate and a pfet strip cut by B's, with one contact region of
# each on Y's li1 and the others on li1 of their own. Y's diffusion is 0.4 x 0.65 = 0.26 left of A and
# 0.275 x 1.0 = 0.275 left of B, 0.535 in all; the regions right of the gates, 0.3575 and 0.275, are not Y's.
NDIFF = (0.0, 0.0, 1.1, 0.65)
PDIFF = (0.0, 1.5, 0.7, 2.5)
GATES = ((0.4, -0.13, 0.55, 0.78), (0.275, 1.37, 0.425, 2.63))
Y_CONTACTS = ((0.1, 0.2, 0.27, 0.37), (0.05, 1.9, 0.22, 2.07))
OTHER_CONTACTS = ((0.75, 0.2, 0.92, 0.37), (0.48, 1.9, 0.65, 2.07))
Y_LI1 = ((0.05, 0.15, 0.32, 0.42), (0.0, 1.85, 0.27, 2.12), (0.05, 0.15, 0.22, 2.12))
OTHER_LI1 = ((0.7, 0.15, 0.97, 0.42), (0.43, 1.85, 0.7, 2.12))


def hand_gds(folder, extra=0.0, label="Y", dbu=0.0001):
    """The hand layout as hand.gds, with a sliver of diffusion extra um high and 0.0001 um wide on the left
    of Y's nfet region."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("hand")

    def draw(spec, boxes):
        index = layout.layer(*spec)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))

    draw(antenna.DIFF_LAYER, [NDIFF, PDIFF] + ([(-0.0001, 0.1, 0.0, 0.1 + extra)] if extra else []))
    draw(antenna.POLY_LAYER, GATES)
    draw(antenna.LICON_LAYER, Y_CONTACTS + OTHER_CONTACTS)
    draw(antenna.LI1_LAYER, Y_LI1 + OTHER_LI1)
    top.shapes(layout.layer(*antenna.LI1_LABEL)).insert(db.DText(label, db.DTrans(db.DVector(0.135, 1.0))))
    for name, x, y in (("A", 0.475, 0.9), ("B", 0.35, 1.2)):
        draw(antenna.POLY_LAYER, [(x - 0.075, y - 0.1, x + 0.075, y + 0.1)])
        draw(antenna.LI1_LAYER, [(x + 0.03, y - 0.085, x + 0.2, y + 0.085)])
        top.shapes(layout.layer(*antenna.LI1_LABEL)).insert(db.DText(name, db.DTrans(db.DVector(x + 0.115, y))))
    path = os.path.join(folder, "hand.gds")
    layout.write(path)
    return path


# A: (0.995 + 0.65) x 0.15 = 0.24675; B: (1.0 + 0.42) x 0.15 = 0.213; Y: 0.535 as above
LEF = """VERSION 5.8 ;
MACRO hand
    CLASS CORE ;
    PIN A
        DIRECTION INPUT ;
        ANTENNAGATEAREA 0.246750 ;
        PORT
            LAYER li1 ;
                RECT 0.145 0.955 0.345 1.275 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        ANTENNAGATEAREA 0.213000 ;
    END B
    PIN VGND
        DIRECTION INOUT ;
    END VGND
    PIN VNB
    END VNB
    PIN VPB
    END VPB
    PIN VPWR
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        ANTENNADIFFAREA 0.535000 ;
    END Y
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ;
    END
END hand
END LIBRARY
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def check(lef=LEF, schematic=SCHEMATIC, extra=0.0, label="Y"):
    with tempfile.TemporaryDirectory() as folder:
        return antenna.check_cell("hand", write(folder, "hand.lef", lef), write(folder, "hand.cdl", schematic),
                                  hand_gds(folder, extra, label))


def misses(rows):
    return {(row.pin, row.key): row.miss for row in rows if row.miss}


def refused(words, lef=LEF, schematic=SCHEMATIC, label="Y"):
    expect_error(antenna.AntennaError, lambda: check(lef, schematic, label=label), words)


# figures

def test_hand_areas_hold():
    rows = check()
    found = {(row.pin, row.key): round(row.expected, 9) for row in rows}
    assert found == {("A", "ANTENNAGATEAREA"): 0.24675, ("B", "ANTENNAGATEAREA"): 0.213,
                     ("Y", "ANTENNADIFFAREA"): 0.535}, found
    assert not misses(rows), misses(rows)


def test_kit_peers_lef_agrees_with_their_devices_and_layout():
    # For example sky130_fd_sc_hd__mux2i_1's LEF gives A0 and A1 0.2475, S 0.495 and Y 0.4805 um2
    netlist = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
    text = antenna.read_text(netlist, "netlist")
    with open(os.path.join(ROOT, "cells", "cells.toml"), "rb") as handle:
        peers = sorted({entry["peer"] for entry in tomllib.load(handle).values() if "peer" in entry})
    assert len(peers) == 10, peers
    found = {}
    for cell in peers:
        ports = antenna.least_width.read_ports(netlist, cell)
        devices = size.kit_devices(text, cell, netlist)
        pins = antenna.read_lef(os.path.join(KIT, "lef", "sky130_fd_sc_hd.lef"), cell)
        rows = antenna.judge(pins, ports, antenna.gate_areas(devices),
                             antenna.diffusion_areas(os.path.join(KIT, "gds", "sky130_fd_sc_hd.gds"), cell))
        assert not misses(rows) and len(rows) == len(ports) - 4, (cell, rows)
        found[cell] = {(row.pin, row.key): row.lef for row in rows}
    assert found["sky130_fd_sc_hd__mux2i_1"] == {("A0", "ANTENNAGATEAREA"): "0.247500", ("A1", "ANTENNAGATEAREA"): "0.247500",
                                                 ("S", "ANTENNAGATEAREA"): "0.495000", ("Y", "ANTENNADIFFAREA"): "0.480500"}, found


# limits

def test_one_unit_in_the_last_place_misses():
    for old, new, key in (("0.246750", "0.246751", ("A", "ANTENNAGATEAREA")), ("0.246750", "0.246749", ("A", "ANTENNAGATEAREA")),
                          ("0.535000", "0.535001", ("Y", "ANTENNADIFFAREA")), ("0.535000", "0.534999", ("Y", "ANTENNADIFFAREA"))):
        found = misses(check(lef=LEF.replace(old, new)))
        assert list(found) == [key] and "is not" in found[key], (new, found)


def test_rounding_is_half_the_last_printed_place():
    # a sliver of 0.0001 x 0.004 um makes Y's diffusion 0.5350004 um2: six places round it to 0.535000,
    # seven must give 0.5350004; a sliver of 0.0001 x 0.006 um makes it 0.5350006, which six places round up
    assert not misses(check(extra=0.004))
    assert not misses(check(lef=LEF.replace("0.535000", "0.5350004"), extra=0.004))
    found = misses(check(lef=LEF.replace("0.535000", "0.5350000"), extra=0.004))
    assert list(found) == [("Y", "ANTENNADIFFAREA")], found
    assert list(misses(check(extra=0.006))) == [("Y", "ANTENNADIFFAREA")]
    assert not misses(check(lef=LEF.replace("0.535000", "0.535001"), extra=0.006))


def test_both_strips_and_no_other_region_count():
    # nfet region alone, pfet region alone, and with the regions right of the gates
    for value in ("0.260000", "0.275000", "1.167500"):
        found = misses(check(lef=LEF.replace("0.535000", value)))
        assert list(found) == [("Y", "ANTENNADIFFAREA")], (value, found)


# missing and unexpected statements

def test_missing_statement_misses():
    for line, key in (("        ANTENNAGATEAREA 0.213000 ;\n", ("B", "ANTENNAGATEAREA")),
                      ("        ANTENNADIFFAREA 0.535000 ;\n", ("Y", "ANTENNADIFFAREA"))):
        found = misses(check(lef=LEF.replace(line, "")))
        assert found == {key: "missing"}, found


def test_statement_where_the_net_has_none_misses():
    found = misses(check(lef=LEF.replace("ANTENNAGATEAREA 0.213000 ;", "ANTENNAGATEAREA 0.213000 ;\n ANTENNADIFFAREA 0.100000 ;")))
    assert list(found) == [("B", "ANTENNADIFFAREA")] and "the net has none" in found[("B", "ANTENNADIFFAREA")], found
    found = misses(check(lef=LEF.replace("    END VGND\n", "        ANTENNADIFFAREA 0.100000 ;\n    END VGND\n")))
    assert found == {("VGND", "ANTENNADIFFAREA"): "a supply takes no antenna area"}, found


def test_missing_pin_misses():
    found = misses(check(lef=LEF.replace("    PIN B\n", "    PIN C\n").replace("    END B\n", "    END C\n")))
    assert found == {("B", "PIN"): "the LEF has no such pin"}, found


# garbled and missing inputs

def test_garbled_statement_fails():
    refused("is not a decimal area", lef=LEF.replace("0.213000", "0.213x00"))
    refused("is not a decimal area", lef=LEF.replace("0.213000", "-0.213000"))
    refused("has 4 decimal places", lef=LEF.replace("0.213000", "0.2130"))
    refused("cannot read 'ANTENNAGATEAREA 0.213000'", lef=LEF.replace("0.213000 ;", "0.213000"))
    refused("cannot read 'ANTENNAGATEAREA 0.213000 LAYER li1 ;'", lef=LEF.replace("0.213000 ;", "0.213000 LAYER li1 ;"))
    refused("ANTENNAMODEL is not read", lef=LEF.replace("ANTENNAGATEAREA 0.213000 ;", "ANTENNAMODEL OXIDE1 ;"))
    refused("ANTENNAGATEAREA a second time in PIN B", lef=LEF.replace("ANTENNAGATEAREA 0.213000 ;", "ANTENNAGATEAREA 0.213000 ;\nANTENNAGATEAREA 0.213000 ;"))
    refused("outside a PIN", lef=LEF.replace("        LAYER li1 ;\n            RECT 0.000", "        ANTENNAGATEAREA 0.1 ;\n            RECT 0.000"))


def test_garbled_lef_fails():
    refused("no MACRO hand", lef=LEF.replace("MACRO hand", "MACRO other"))
    refused("MACRO hand has no END hand", lef=LEF.replace("END hand\n", ""))
    refused("MACRO hand a second time", lef=LEF + LEF.replace("VERSION 5.8 ;\n", ""))
    refused("PIN B a second time", lef=LEF.replace("    PIN VNB\n    END VNB\n", "    PIN B\n    END B\n"))


def test_garbled_schematic_or_layout_fails():
    refused("cannot read transistor line", schematic=SCHEMATIC.replace("w=0.42 l=0.15", "w=0.42"))
    refused("no .subckt hand", schematic=SCHEMATIC.replace(".SUBCKT hand", ".SUBCKT other"))
    refused("no li1 label names the net of Y", label="Z")
    with tempfile.TemporaryDirectory() as folder:
        path = hand_gds(folder)
        expect_error(antenna.AntennaError, lambda: antenna.diffusion_areas(path, "other"), "holds no cell other")
        bare = db.Layout()
        bare.create_cell("hand").shapes(bare.layer(*antenna.DIFF_LAYER)).insert(db.DBox(*NDIFF))
        bare_path = os.path.join(folder, "bare.gds")
        bare.write(bare_path)
        expect_error(antenna.AntennaError, lambda: antenna.diffusion_areas(bare_path, "hand"), "has no poly layer 66/20")
        junk = write(folder, "junk.gds", "not a layout\n")
        expect_error(antenna.AntennaError, lambda: antenna.diffusion_areas(junk, "hand"), "not a readable GDS file")


def test_missing_file_fails():
    for missing in ("hand.lef", "hand.cdl", "hand.gds"):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "hand.lef", LEF)
            write(folder, "hand.cdl", SCHEMATIC)
            hand_gds(folder)
            os.remove(os.path.join(folder, missing))
            output = io.StringIO()
            with contextlib.redirect_stderr(output):
                code = antenna.main(["--lef", folder, "--cells", folder, "--gds", folder, "hand"])
            assert code == 1 and missing in output.getvalue(), (missing, output.getvalue())


def test_main_passes_only_where_every_statement_holds():
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "hand.cdl", SCHEMATIC)
        hand_gds(folder)
        for lef, expected in ((LEF, 0), (LEF.replace("0.213000", "0.213001"), 1)):
            write(folder, "hand.lef", lef)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                code = antenna.main(["--lef", folder, "--cells", folder, "--gds", folder, "hand"])
            assert code == expected, output.getvalue()
        assert "antenna: hand B ANTENNAGATEAREA:" in output.getvalue(), output.getvalue()
        assert "2 of 3 statements hold in 1 cells" in output.getvalue(), output.getvalue()


if __name__ == "__main__":
    run_tests([value for name, value in sorted(globals().items()) if name.startswith("test_")])
