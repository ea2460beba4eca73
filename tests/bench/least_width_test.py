#!/usr/bin/env python3
"""Tests of bench/least_width.py on stand-in cells whose output sits at a set fraction of VDD."""

import os
import re
import subprocess
import sys
import tempfile

from stand_in import run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "bench", "least_width.py")
sys.path.insert(0, os.path.dirname(BENCH))
import least_width  # noqa: E402

CELL = "re_oai21_1_wmin"
OAI21 = "!((A1 | A2) & B1)"

# expected Y for A1 A2 B1 counted up from 000, A1 first
OAI21_TABLE = [1, 1, 1, 0, 1, 0, 1, 0]

# Y sits at {high} of VPWR where the condition holds and at {low} of VPWR elsewhere.
STAND_IN = """* stand-in for {cell}
.subckt {cell} A1 A2 B1 VGND VNB VPB VPWR Y
bout Y VGND v = {condition} ? {high} * v(VPWR) : {low} * v(VPWR)
.ends
"""
HALF = "v(VPWR) / 2"
OAI21_HIGH = f"!((v(A1) > {HALF} || v(A2) > {HALF}) && v(B1) > {HALF})"
NAND3_HIGH = f"!(v(A1) > {HALF} && v(A2) > {HALF} && v(B1) > {HALF})"

CELLS_TOML = """[{cell}]
function = "{function}"
output = "Y"
"""

NO_MODELS = """* no models: the stand-ins are behavioural
.lib tt
.endl tt
.lib ss
.endl ss
"""

# An inverter at the least widths, written as a schematic. The combined models bin special_nfet_01v8
# from 0.36 um and nfet_01v8 only from 0.42 um, so the misnamed copy must fail.
INVERTER = """* inverter at the least widths
.SUBCKT case_inv_least A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
"""
MISNAMED_INVERTER = INVERTER.replace("special_nfet_01v8", "nfet_01v8")

LIMITS = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = -40
"""

# Y sits at a fixed {high} volts where the condition holds, whatever VPWR is
STAND_IN_VOLTS = """* stand-in for {cell} with a fixed high level
.subckt {cell} A1 A2 B1 VGND VNB VPB VPWR Y
bout Y VGND v = {condition} ? {high} : 0
.ends
"""


def stand_in(high=1.0, low=0.0, condition=OAI21_HIGH, cell=CELL):
    return STAND_IN.format(cell=cell, condition=condition, high=high, low=low)


last_deck = []


def bench(netlist, function=OAI21, cell=CELL, library=None, ngspice=None, toml=None, program=None, corner="tt",
          limits=LIMITS, schematic=False):
    """Run the bench in a fresh folder; return its exit code and what it printed. The deck and any
    schematic netlist that the bench wrote are kept in last_deck."""
    last_deck.clear()
    with tempfile.TemporaryDirectory() as folder:
        paths = {}
        toml = toml or CELLS_TOML.format(cell=cell, function=function)
        files = (("cell.spice", netlist), ("cells.toml", toml), ("models.lib", NO_MODELS), ("ngspice", ngspice),
                 ("limits.toml", limits))
        for name, text in files:
            if text is not None:
                paths[name] = os.path.join(folder, name)
                with open(paths[name], "w", encoding="utf-8") as handle:
                    handle.write(text)
        command = [sys.executable, BENCH, cell, paths.get("cell.spice", os.path.join(folder, "missing.spice")),
                   paths["cells.toml"], library or paths["models.lib"],
                   "--limits", paths.get("limits.toml", os.path.join(folder, "missing.toml")), "--corner", corner,
                   "--run", os.path.join(folder, "run")]
        if schematic:
            command.append("--schematic")
        if ngspice is not None:
            os.chmod(paths["ngspice"], 0o755)
            command += ["--ngspice", paths["ngspice"]]
        if program is not None:
            command += ["--ngspice", program]
        result = subprocess.run(command, capture_output=True, text=True, check=False)
        for name in ("deck.sp", "schematic.spice"):
            if os.path.exists(os.path.join(folder, "run", name)):
                with open(os.path.join(folder, "run", name), encoding="utf-8") as handle:
                    last_deck.append(handle.read())
    return result.returncode, result.stdout + result.stderr


def state_lines(output):
    """Each printed state as (inputs, expected, level, verdict)."""
    found = []
    for line in output.splitlines():
        match = re.match(r"^\s*((?:[01]\s+)+)([01])\s+(-?[0-9.]+)\s+(ok|MISS)$", line)
        if match:
            found.append((tuple(int(bit) for bit in match.group(1).split()), int(match.group(2)),
                          float(match.group(3)), match.group(4)))
    return found


def missed(output):
    return [index for index, line in enumerate(state_lines(output)) if line[3] == "MISS"]


def passes(result):
    code, output = result
    assert code == 0, output
    assert f"PASS {CELL}" in output, output
    assert len(state_lines(output)) == 8, output


def fails(result, reason=None):
    code, output = result
    assert code != 0, output
    assert "FAIL" in output and "PASS" not in output, output
    if reason is not None:
        assert reason in output, output


def test_rail_to_rail_passes_with_every_state():
    code, output = bench(stand_in())
    passes((code, output))
    lines = state_lines(output)
    assert [line[0] for line in lines] == [(a1, a2, b1) for a1 in (0, 1) for a2 in (0, 1) for b1 in (0, 1)], output
    assert [line[1] for line in lines] == OAI21_TABLE, output


def test_mid_rail_fails_every_state():
    code, output = bench(stand_in(high=0.5, low=0.5))
    fails((code, output), "8 of 8")
    assert missed(output) == list(range(8)), output
    assert all(abs(line[2] - 0.9) < 1e-3 for line in state_lines(output)), output


def test_high_just_past_the_limit_fails():
    code, output = bench(stand_in(high=0.89))
    fails((code, output), "5 of 8")
    assert missed(output) == [index for index, bit in enumerate(OAI21_TABLE) if bit], output


def test_high_just_inside_the_limit_passes():
    code, output = bench(stand_in(high=0.91))
    passes((code, output))
    assert all(abs(line[2] - 0.91 * 1.8) < 1e-3 for line in state_lines(output) if line[1]), output


def test_low_just_past_the_limit_fails():
    code, output = bench(stand_in(low=0.11))
    fails((code, output), "3 of 8")
    assert missed(output) == [index for index, bit in enumerate(OAI21_TABLE) if not bit], output


def test_low_just_inside_the_limit_passes():
    code, output = bench(stand_in(low=0.09))
    passes((code, output))
    assert all(abs(line[2] - 0.09 * 1.8) < 1e-3 for line in state_lines(output) if not line[1]), output


def test_wrong_function_fails_only_where_it_differs():
    # a nand3 differs from oai21 where B1 and exactly one of A1 and A2 are high
    code, output = bench(stand_in(condition=NAND3_HIGH))
    fails((code, output), "2 of 8")
    assert missed(output) == [3, 5], output


def test_function_comes_from_the_cells_file():
    code, output = bench(stand_in(condition=NAND3_HIGH), function="!(A1 & A2 & B1)")
    passes((code, output))
    assert [line[1] for line in state_lines(output)] == [1, 1, 1, 1, 1, 1, 1, 0], output


def test_states_follow_the_netlist_port_order():
    code, output = bench(stand_in().replace("A1 A2 B1 VGND", "B1 A2 A1 VGND"))
    passes((code, output))
    assert re.search(r"^\s*B1\s+A2\s+A1\s+Y\b", output, re.M), output
    expected = [0 if b1 and (a2 or a1) else 1 for b1 in (0, 1) for a2 in (0, 1) for a1 in (0, 1)]
    assert [line[1] for line in state_lines(output)] == expected, output


def test_missing_netlist_fails():
    fails(bench(None), "no netlist")


def test_netlist_without_the_cell_fails():
    fails(bench(stand_in(cell="re_oai21_1_nokit")), f"no .subckt {CELL}")


def test_netlist_without_ends_fails():
    fails(bench(stand_in().replace(".ends", "")), "has no .ends")


def test_garbled_device_line_fails():
    fails(bench(stand_in().replace("? ", "? (")), "ngspice")


def test_port_outside_the_function_fails():
    fails(bench(stand_in().replace("B1 VGND", "B1 C1 VGND", 1)), "port C1")


def test_garbled_function_fails():
    fails(bench(stand_in(), function="!((A1 | A2) & "), "function")


def test_missing_cell_in_cells_file_fails():
    fails(bench(stand_in(), toml=CELLS_TOML.format(cell="re_nokit", function=OAI21)), f"no function for {CELL}")


def fake_ngspice(text, code=0, signal=None):
    ending = f"os.kill(os.getpid(), {signal})" if signal else f"sys.exit({code})"
    return f"#!{sys.executable}\nimport os, sys\nsys.stdout.write({text!r})\nsys.stdout.flush()\n{ending}\n"


def printed(levels):
    return "".join(f"level{index}              =  {level:e}\n" for index, level in enumerate(levels))


GOOD_LEVELS = [1.8 * bit for bit in OAI21_TABLE]


def test_fake_ngspice_with_good_levels_passes():
    passes(bench(stand_in(), ngspice=fake_ngspice(printed(GOOD_LEVELS))))


def test_garbled_level_fails():
    text = printed(GOOD_LEVELS).replace("level3              =  0.000000e+00", "level3              =  0.0x0e+00")
    fails(bench(stand_in(), ngspice=fake_ngspice(text)), "cannot read ngspice line")


def test_level_not_a_number_fails():
    text = printed(GOOD_LEVELS).replace("level5              =  0.000000e+00", "level5              =  nan")
    fails(bench(stand_in(), ngspice=fake_ngspice(text)), "cannot read ngspice line")


def test_missing_level_fails():
    text = "".join(line + "\n" for line in printed(GOOD_LEVELS).splitlines() if not line.startswith("level6"))
    fails(bench(stand_in(), ngspice=fake_ngspice(text)), "no level6")


def test_level_printed_twice_fails():
    fails(bench(stand_in(), ngspice=fake_ngspice(printed(GOOD_LEVELS) * 2)), "twice")


def test_error_with_exit_zero_fails():
    text = printed(GOOD_LEVELS) + "Error: measure  level7  find(AT) : out of interval\n"
    fails(bench(stand_in(), ngspice=fake_ngspice(text)), "out of interval")


def test_nonzero_exit_fails():
    fails(bench(stand_in(), ngspice=fake_ngspice(printed(GOOD_LEVELS), code=1)), "exited with 1")


def test_crash_fails():
    fails(bench(stand_in(), ngspice=fake_ngspice(printed(GOOD_LEVELS), signal=11)), "killed by signal 11")


def test_empty_output_fails():
    fails(bench(stand_in(), ngspice=fake_ngspice("")), "no level0")


def test_missing_ngspice_fails():
    fails(bench(stand_in(), program=os.path.join(ROOT, "build", "nokit", "ngspice")), "cannot start")


def combined_library():
    library = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert os.path.isfile(library), f"no combined library at {library}"
    return library


def test_combined_models_refuse_a_036_um_nfet_01v8():
    toml = CELLS_TOML.format(cell="case_inv_least", function="!A")
    code, output = bench(MISNAMED_INVERTER, cell="case_inv_least", library=combined_library(), toml=toml, schematic=True)
    assert code != 0, output
    assert "FAIL case_inv_least" in output and "PASS" not in output, output
    assert "could not find a valid modelname" in output, output


def test_combined_models_take_a_036_um_special_nfet_at_both_corners():
    toml = CELLS_TOML.format(cell="case_inv_least", function="!A")
    for corner, vdd in (("tt", 1.8), ("ss", 1.6)):
        code, output = bench(INVERTER, cell="case_inv_least", library=combined_library(), toml=toml, schematic=True,
                             corner=corner)
        assert code == 0 and "PASS case_inv_least" in output, output
        levels = [float(line.split()[2]) for line in output.splitlines() if re.match(r"^\s*[01]\s+[01]\s+-?[0-9.]+\s+ok$", line)]
        assert len(levels) == 2 and abs(levels[0] - vdd) < 0.01 and abs(levels[1]) < 0.01, output
        assert "\nXMN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n" in last_deck[1], last_deck


def test_schematic_without_a_transistor_fails():
    fails(bench(stand_in(), schematic=True), "no transistor")


def test_slow_corner_takes_its_own_vdd_and_temperature():
    passes(bench(stand_in(high=0.91), corner="ss"))
    assert ".temp -40\n" in last_deck[0] and "vvpwr vpwr 0 1.6\n" in last_deck[0] and ".lib" in last_deck[0], last_deck[0]
    assert " ss\n" in last_deck[0].splitlines()[1] + "\n", last_deck[0]


def test_high_level_is_judged_against_the_corners_vdd():
    # 0.9 of 1.6 V is 1.44 V and 0.9 of 1.8 V is 1.62 V
    passes(bench(STAND_IN_VOLTS.format(cell=CELL, condition=OAI21_HIGH, high=1.45), corner="ss"))
    fails(bench(STAND_IN_VOLTS.format(cell=CELL, condition=OAI21_HIGH, high=1.43), corner="ss"), "5 of 8")
    fails(bench(STAND_IN_VOLTS.format(cell=CELL, condition=OAI21_HIGH, high=1.45), corner="tt"), "5 of 8")


def test_missing_or_garbled_corner_fails():
    fails(bench(stand_in(), corner="ff"), "0 corners named ff")
    fails(bench(stand_in(), limits=None), "no limits file")
    fails(bench(stand_in(), limits=LIMITS.replace("vdd = 1.6", "vdd = 1.6.0")), "limits.toml")
    fails(bench(stand_in(), limits=LIMITS.replace("vdd = 1.6\n", ""), corner="ss"), "corner ss has no vdd")
    fails(bench(stand_in(), limits=LIMITS + LIMITS.split("\n\n")[1], corner="ss"), "2 corners named ss")


def test_functions_read_with_precedence():
    mux = least_width.parse_function("!(S & A1 | !S & A0)")
    for s in (False, True):
        for a0 in (False, True):
            for a1 in (False, True):
                assert least_width.evaluate(mux, dict(S=s, A0=a0, A1=a1)) == (not (a1 if s else a0))
    tree = least_width.parse_function("A | B & C")
    assert least_width.evaluate(tree, dict(A=True, B=False, C=False))
    assert not least_width.evaluate(tree, dict(A=False, B=True, C=False))


if __name__ == "__main__":
    run_tests([test_rail_to_rail_passes_with_every_state, test_mid_rail_fails_every_state,
               test_high_just_past_the_limit_fails, test_high_just_inside_the_limit_passes,
               test_low_just_past_the_limit_fails, test_low_just_inside_the_limit_passes,
               test_wrong_function_fails_only_where_it_differs, test_function_comes_from_the_cells_file,
               test_states_follow_the_netlist_port_order,
               test_missing_netlist_fails, test_netlist_without_the_cell_fails, test_netlist_without_ends_fails,
               test_garbled_device_line_fails, test_port_outside_the_function_fails, test_garbled_function_fails,
               test_missing_cell_in_cells_file_fails, test_fake_ngspice_with_good_levels_passes,
               test_garbled_level_fails, test_level_not_a_number_fails, test_missing_level_fails,
               test_level_printed_twice_fails, test_error_with_exit_zero_fails, test_nonzero_exit_fails,
               test_crash_fails, test_empty_output_fails, test_missing_ngspice_fails,
               test_combined_models_refuse_a_036_um_nfet_01v8,
               test_combined_models_take_a_036_um_special_nfet_at_both_corners,
               test_schematic_without_a_transistor_fails, test_slow_corner_takes_its_own_vdd_and_temperature,
               test_high_level_is_judged_against_the_corners_vdd, test_missing_or_garbled_corner_fails,
               test_functions_read_with_precedence])
