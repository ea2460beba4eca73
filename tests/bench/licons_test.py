#!/usr/bin/env python3
"""Tests of bench/licons.py on small GDS files made here, and on one kit cell against its Magic view."""

import os
import subprocess
import sys
import tempfile

import klayout.db as db

from stand_in import expect_error, run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "bench", "licons.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import licons  # noqa: E402

DIFF, TAP, POLY, LICON = (65, 20), (65, 44), (66, 20), (66, 44)
KIT = os.path.join(os.environ.get("PDK_ROOT", "/PDK_ROOT unset"), "sky130A", "libs.ref", "sky130_fd_sc_hd")


def cut(x, y):
    return (x, y, x + 170, y + 170)


# one nfet strip with a contact each side, and a gate contact on its poly pad (nm)
STRIP = {DIFF: [(0, 0, 1000, 650)], POLY: [(430, -130, 580, 780), (380, 800, 630, 1100)],
         LICON: [cut(130, 240), cut(700, 240), cut(420, 870)]}


def make_gds(folder, cells, name="cells.gds"):
    """cells: cell name to {(layer, datatype): [(left, bottom, right, top) in nm]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, shapes in cells.items():
        cell = layout.create_cell(cell_name)
        for layer, boxes in shapes.items():
            for box in boxes:
                cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, check=False)
    return result.returncode, result.stdout, result.stderr


def test_a_licon_inside_diffusion_counts():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"one": {DIFF: [(0, 0, 1000, 650)], LICON: [cut(200, 200)]}})
        found = licons.count(path, "one")
        assert (found.diffusion, found.tap, found.gate) == (1, 0, 0), vars(found)


def test_a_licon_past_the_diffusion_edge_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"past": {DIFF: [(0, 0, 1000, 650)], LICON: [cut(200, 200), cut(835, 200)]}})
        expect_error(licons.LiconError, lambda: licons.count(path, "past"), "licon at (0.835, 0.200) um is only partly over diffusion")
        code, out, error = run("count", path, "past")
        assert code == 1 and "partly over diffusion" in error and "| past |" not in out, (code, out, error)


def test_a_licon_over_poly_is_not_counted():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"strip": STRIP})
        found = licons.count(path, "strip")
        assert (found.diffusion, found.gate) == (2, 1), vars(found)
        code, out, _ = run("count", path, "strip")
        assert code == 0 and "| strip | " in out and "| 2 | 0 | 1 |" in out and licons.NOT_COUNTED in out, out


def test_strips_of_two_and_three_count_two_and_three():
    column = [cut(125, 100 + 340 * row) for row in range(3)]
    cells = {"two": {DIFF: [(0, 0, 420, 1000)], LICON: column[:2]},
             "three": {DIFF: [(0, 0, 420, 1000)], LICON: column}}
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, cells)
        assert licons.count(path, "two").diffusion == 2
        assert licons.count(path, "three").diffusion == 3
        code, out, error = run("count", path, "two", path, "three", "--expect", "two=2", "--expect", "three=3")
        assert code == 0 and "| two |" in out and "| three |" in out, (code, out, error)


def test_licons_over_tap_count_apart():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"tapped": {DIFF: [(0, 0, 1000, 650)], TAP: [(0, -400, 1000, -60)],
                                            LICON: [cut(200, 200), cut(200, -320), cut(540, -320)]}})
        found = licons.count(path, "tapped")
        assert (found.diffusion, found.tap) == (1, 2), vars(found)


def test_stray_and_odd_licons_fail():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"stray": {DIFF: [(0, 0, 1000, 650)], LICON: [cut(200, 200), cut(200, 900)]},
                                 "bar": {DIFF: [(0, 0, 1000, 650)], LICON: [(200, 200, 370, 540)]},
                                 "both": {DIFF: [(0, 0, 1000, 650)], POLY: [(100, 100, 500, 500)], LICON: [cut(200, 200)]}})
        expect_error(licons.LiconError, lambda: licons.count(path, "stray"), "over no diffusion, tap or poly")
        expect_error(licons.LiconError, lambda: licons.count(path, "bar"), "not one 0.17 um cut")
        expect_error(licons.LiconError, lambda: licons.count(path, "both"), "over diffusion and poly at once")


def test_a_missing_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        missing = os.path.join(folder, "none.gds")
        expect_error(licons.LiconError, lambda: licons.count(missing, "one"), "no such file")
        code, out, error = run("count", missing, "one")
        assert code == 1 and "none.gds: no such file" in error and not out, (code, out, error)


def test_a_missing_cell_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"strip": STRIP})
        code, out, error = run("count", path, "strip", path, "other")
        assert code == 1 and "holds no cell other" in error and not out, (code, out, error)


def test_a_file_without_licons_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"bare": {DIFF: [(0, 0, 1000, 650)], POLY: [(430, -130, 580, 780)]}})
        expect_error(licons.LiconError, lambda: licons.count(path, "bare"), "no licon layer 66/44")
        path = make_gds(folder, {"bare": {DIFF: [(0, 0, 1000, 650)]}, "strip": STRIP}, "beside.gds")
        expect_error(licons.LiconError, lambda: licons.count(path, "bare"), "holds no licon")
        path = make_gds(folder, {"gates": {DIFF: [(0, 0, 1000, 650)], POLY: [(0, 800, 400, 1100)], LICON: [cut(100, 870)]}}, "gates.gds")
        expect_error(licons.LiconError, lambda: licons.count(path, "gates"), "no licon over diffusion or tap")
        code, out, error = run("count", path, "gates")
        assert code == 1 and not out, (code, out, error)


def test_garbled_arguments_fail():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"strip": STRIP})
        cases = [(("count", path), "give GDS CELL pairs, not 1 argument"),
                 (("count",), "give GDS CELL pairs, not 0 arguments"),
                 (("count", path, "strip", "--expect", "strip=two"), "give CELL=N"),
                 (("count", path, "strip", "--expect", "strip"), "give CELL=N"),
                 (("count", path, "strip", "--expect", "other=2"), "--expect names other"),
                 (("count", path, "strip", "--expect"), "expected one argument"),
                 (("tally", path, "strip"), "invalid choice")]
        for arguments, words in cases:
            code, out, error = run(*arguments)
            assert code != 0 and words in error and "| strip |" not in out, (arguments, code, out, error)

        # a file that is not GDS at all
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "w", encoding="utf-8") as handle:
            handle.write("not a layout\n")
        code, out, error = run("count", garbled, "strip")
        assert code == 1 and "not a readable GDS file" in error, (code, out, error)


def test_expect_must_match():
    with tempfile.TemporaryDirectory() as folder:
        path = make_gds(folder, {"strip": STRIP})
        out_file = os.path.join(folder, "table.md")
        code, out, error = run("count", path, "strip", "--expect", "strip=3", "--out", out_file)
        assert code == 1 and "strip in " in error and "holds 2 diffusion licons, expected 3" in error, (code, error)
        assert not os.path.exists(out_file), "a failed count wrote its table"
        code, out, error = run("count", path, "strip", "--expect", "strip=2", "--out", out_file)
        assert code == 0 and "| strip |" in out and os.path.isfile(out_file), (code, out, error)


def test_report_holds_the_gds_against_the_summary():
    with tempfile.TemporaryDirectory() as folder:
        build = os.path.join(folder, "build")
        os.makedirs(os.path.join(build, "gds"))
        os.makedirs(os.path.join(build, "strip"))
        make_gds(os.path.join(build, "gds"), {"strip": STRIP}, "strip.gds")
        kit = make_gds(folder, {"kit_strip": {**STRIP, LICON: STRIP[LICON] + [cut(130, 20)]}}, "kit.gds")
        cells_file = os.path.join(folder, "cells.toml")
        with open(cells_file, "w", encoding="utf-8") as handle:
            handle.write('[strip]\npeer = "kit_strip"\n')
        summary = os.path.join(build, "strip", "summary.toml")
        report = os.path.join(folder, "reports", "licons.md")
        arguments = ("report", "strip", "--build", build, "--kit", kit, "--cells-file", cells_file, "--out", report)

        with open(summary, "w", encoding="utf-8") as handle:
            handle.write('cell = "strip"\n')
        code, _, error = run(*arguments)
        assert code == 1 and summary in error and "has no key licons" in error and not os.path.exists(report), (code, error)

        with open(summary, "w", encoding="utf-8") as handle:
            handle.write('cell = "strip"\nlicons = 3\n')
        code, _, error = run(*arguments)
        assert code == 1 and "holds 2 diffusion licons" in error and "gives licons = 3" in error, (code, error)
        assert not os.path.exists(report), "a failed report was written"

        with open(summary, "w", encoding="utf-8") as handle:
            handle.write('cell = "strip"\nlicons = 2\n')
        code, out, error = run(*arguments)
        assert code == 0, (code, error)
        with open(report, encoding="utf-8") as handle:
            assert "| strip | 2 | 2 | kit_strip | 3 |" in handle.read(), out

        os.remove(summary)
        code, _, error = run(*arguments)
        assert code == 1 and f"{summary}: no such file" in error, (code, error)


def mag_cuts(path):
    """Licon cuts over diffusion in a Magic view, from its ndiffc and pdiffc boxes. The tech's
    cifoutput makes each box's cuts with squares-grid 0 170 170, so a box of L um holds
    (L + 0.17) // 0.34 cuts along each side."""
    scale, layer, cuts = None, None, 0
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["magscale"]:
                scale = 0.01 * int(words[1]) / int(words[2])
            elif words[:1] == ["<<"]:
                layer = words[1]
            elif words[:1] == ["rect"] and layer in ("ndiffc", "pdiffc"):
                left, bottom, right, top = (int(word) * scale for word in words[1:5])
                cuts += int((right - left + 0.17 + 1e-6) // 0.34) * int((top - bottom + 0.17 + 1e-6) // 0.34)
    assert scale, f"{path} gives no magscale"
    return cuts


def test_the_kit_o21ai_1_agrees_with_its_magic_view():
    name = "sky130_fd_sc_hd__o21ai_1"
    found = licons.count(os.path.join(KIT, "gds", "sky130_fd_sc_hd.gds"), name)
    drawn = mag_cuts(os.path.join(KIT, "mag", f"{name}.mag"))
    assert found.diffusion == drawn == 11 and found.gate == 3, (found.diffusion, drawn, found.gate)


if __name__ == "__main__":
    run_tests([value for name, value in list(globals().items()) if name.startswith("test_")])
