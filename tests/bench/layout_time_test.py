#!/usr/bin/env python3
"""Tests of bench/layout_time.py with a stand-in restick."""

import contextlib
import io
import json
import os
import subprocess
import sys
import tempfile

from stand_in import expect_error, run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import layout_time  # noqa: E402

CELL = "re_oai21_1"

# The stand-in reads its settings from settings.json beside it and counts its runs in a file there,
# so that each run can sleep, report and fail in its own way.
STAND_IN = """#!{python}
import json, os, sys, time
here = os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(here, "settings.json")) as handle:
    settings = json.load(handle)
counter = os.path.join(here, "count")
run = int(open(counter).read()) if os.path.exists(counter) else 0
open(counter, "w").write(str(run + 1))

arguments = sys.argv[1:]
assert arguments[0] == "--build" and arguments[2] == "build", arguments
folder, cell = arguments[1], arguments[3]
if os.path.exists(folder):
    sys.exit("stand-in: " + folder + " is left from an earlier run")
os.makedirs(folder)
with open(os.path.join(folder, "affinity"), "w") as handle:
    handle.write(" ".join(map(str, sorted(os.sched_getaffinity(0)))))

time.sleep(settings["sleeps"][run % len(settings["sleeps"])])
if settings.get("burn"):
    burn = "import time\\nwhile time.process_time() < " + str(settings["burn"]) + ": pass"
    os.spawnv(os.P_WAIT, sys.executable, [sys.executable, "-c", burn])
name = settings.get("name", cell)
reported = settings["reported"][run % len(settings["reported"])]
sys.stderr.write("restick: " + name + ": best of 4 forms as written, 0 breaks, 2 output regions, 0 split slots\\n")
sys.stderr.write("restick: " + name + ": " + settings.get("solved", "2") + " routing problems solved, "
                 "0 more known unsat as an earlier problem with its nets renamed\\n")
if settings.get("built", True):
    sys.stderr.write("restick: " + name + " built, 1.840 um wide (" + settings.get("sites", "4") + " sites), in " + reported + " s\\n")
sys.exit(settings.get("exit", 0))
"""


def quietly(call, *arguments):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return call(*arguments)


class Stand:
    """A stand-in restick in a temporary folder, with its build folder beside it."""

    def __init__(self, **settings):
        self.folder = tempfile.TemporaryDirectory()
        self.program = os.path.join(self.folder.name, "restick")
        self.build = os.path.join(self.folder.name, "build")
        with open(self.program, "w", encoding="utf-8") as handle:
            handle.write(STAND_IN.format(python=sys.executable))
        os.chmod(self.program, 0o755)
        settings.setdefault("sleeps", [0])
        settings.setdefault("reported", ["0.1"])
        with open(os.path.join(self.folder.name, "settings.json"), "w", encoding="utf-8") as handle:
            json.dump(settings, handle)

    def run(self, *options):
        return quietly(layout_time.main, [CELL, "--restick", self.program, "--build", self.build, "--core", "none", *options])

    def measure(self, runs):
        return quietly(layout_time.measure, self.program, CELL, runs, None, self.build)

    def script(self, *options):
        """The script as make runs it: exit code and stderr."""
        command = [sys.executable, os.path.join(ROOT, "bench", "layout_time.py"), CELL,
                   "--restick", self.program, "--build", self.build, *options]
        result = subprocess.run(command, capture_output=True, text=True, check=False)
        return result.returncode, result.stderr

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.folder.cleanup()


class StandInClock:
    """Reads recorded wall times: each run's two readings are 0 at its start and its time at its end,
    so that the differences are the recorded figures exactly."""

    def __init__(self, walls):
        self.readings = []
        for wall in walls:
            self.readings += [0.0, wall]

    def __call__(self):
        return self.readings.pop(0)


def test_median_least_and_greatest_in_both_orders():
    # the stand-in sleeps not at all; the walls are the stand-in clock's, so load cannot change them
    for walls in ([0.35, 0.05, 0.20], [0.20, 0.05, 0.35], [0.05, 0.35, 0.20]):
        clock = StandInClock(walls)
        with Stand(reported=[f"{wall:.2f}" for wall in walls]) as stand:
            real, layout_time.clock = layout_time.clock, clock
            try:
                [row] = stand.run()
            finally:
                layout_time.clock = real
        assert clock.readings == [], (walls, clock.readings)
        assert row.reported_text == "0.20", (walls, row)
        assert (row.least, row.wall, row.greatest) == (0.05, 0.20, 0.35), (walls, row)
        assert (row.cell, row.sites, row.solved) == (CELL, 4, 2), row


# Only a lower bound: a loaded machine may stretch the wall time of a real sleep without limit
def test_wall_time_of_a_known_sleep():
    with Stand(sleeps=[0.30], reported=["0.3"]) as stand:
        runs = stand.measure(1)
    assert runs[0].wall >= 0.30, runs
    assert runs[0].reported == 0.3 and runs[0].reported_text == "0.3", runs


def test_cpu_time_counts_the_children():
    with Stand(burn=0.2) as stand:
        runs = stand.measure(1)
    assert 0.2 <= runs[0].cpu <= 0.6, runs


def test_every_run_has_a_fresh_folder():
    with Stand() as stand:
        stand.run("--runs", "2")
        stand.run("--runs", "2")
        assert sorted(os.listdir(os.path.join(stand.build, CELL))) == ["run1", "run2"]


def test_runs_are_pinned_to_the_core():
    core = max(os.sched_getaffinity(0))
    with Stand() as stand:
        stand.run("--runs", "1", "--core", str(core))
        with open(os.path.join(stand.build, CELL, "run1", "affinity"), encoding="utf-8") as handle:
            assert handle.read() == str(core)


def test_the_report_says_how_it_was_made():
    with Stand() as stand:
        out = os.path.join(stand.folder.name, "reports", "layout-time.md")
        stand.run("--runs", "1", "--out", out)
        with open(out, encoding="utf-8") as handle:
            text = handle.read()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    assert f"at commit {commit} on a" in text and "unpinned" in text and "nproc" in text, text
    assert f"| {CELL} | 4 | 2 |" in text, text


def test_a_failing_build_fails():
    with Stand(exit=1) as stand:
        expect_error(layout_time.BenchError, stand.run, f"{CELL}: run 1 of 3 exited with code 1")


def test_a_missing_binary_fails():
    with Stand() as stand:
        os.remove(stand.program)
        expect_error(layout_time.BenchError, stand.run, "no such program")


def test_a_missing_built_line_fails():
    with Stand(built=False) as stand:
        expect_error(layout_time.BenchError, stand.run, f"{CELL}: restick printed no built line")


def test_a_built_line_naming_another_cell_fails():
    with Stand(name="re_aoi211_1") as stand:
        expect_error(layout_time.BenchError, stand.run, f"{CELL}: the built line names re_aoi211_1")


def test_garbled_numbers_fail():
    for settings, words in (({"reported": ["1.x"]}, "cannot read the reported time from '1.x'"),
                            ({"reported": ["nan"]}, "the reported time 'nan' is not a finite"),
                            ({"sites": "four"}, "cannot read the sites"),
                            ({"solved": "2.5"}, "cannot read the routing problems solved")):
        with Stand(**settings) as stand:
            expect_error(layout_time.BenchError, stand.run, f"{CELL}: {words}")


def test_runs_that_differ_fail():
    with Stand(reported=["0.1"]) as stand:
        runs = stand.measure(2)
    runs[1].sites = 5
    expect_error(layout_time.BenchError, lambda: layout_time.summarize(CELL, runs), "differ in sites (4, 5)")


def test_zero_runs_and_bad_options_fail():
    with Stand() as stand:
        for options, words in ((["--runs", "0"], "at least one run"),
                               (["--core", "fast"], "neither a core number nor none"),
                               (["--core", "100000"], "may run only on cores")):
            code, stderr = stand.script(*options)
            assert code != 0 and words in stderr, (options, code, stderr)
        code, stderr = stand.script("--core", "none")
        assert code == 0, stderr
    with Stand(exit=3) as stand:
        code, stderr = stand.script("--core", "none")
        assert code == 1 and f"{CELL}: run 1 of 3 exited with code 3" in stderr and " s wall" not in stderr, stderr


if __name__ == "__main__":
    run_tests([value for name, value in list(globals().items()) if name.startswith("test_")])
