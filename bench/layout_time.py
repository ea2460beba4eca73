#!/usr/bin/env python3
"""Times restick's layout of each cell, a few runs a cell on one core, and prints the table."""

import argparse
import math
import os
import re
import resource
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESTICK = os.path.join(ROOT, "build", "target", "release", "restick")
FOLDER = os.path.join(ROOT, "build", "layout-time")

BUILT = re.compile(r"^restick: (\S+) built, (.*)$")
BUILT_FIGURES = re.compile(r"^(\S+) um wide \((\S+) sites\), in (\S+) s$")
SOLVED = re.compile(r"^restick: (\S+): (\S+) routing problems solved, (\S+) more known unsat\b")
TAIL_LINES = 12

# the wall clock of time_command; its tests put a stand-in clock here that reads recorded figures
clock = time.perf_counter


class BenchError(Exception):
    pass


@dataclass
class Run:
    sites: int
    solved: int
    reported: float
    reported_text: str
    wall: float = 0.0
    cpu: float = 0.0


@dataclass
class Row:
    cell: str
    sites: int
    solved: int
    wall: float
    least: float
    greatest: float
    cpu: float
    reported_text: str


# restick's progress lines

def number(cell, what, text, kind):
    try:
        value = kind(text)
    except ValueError:
        raise BenchError(f"{cell}: cannot read {what} from {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"{cell}: {what} {text!r} is not a finite count or time")
    return value


def read_run(cell, stderr):
    """The sites, routing problems solved and reported time from the stderr of one build of cell."""
    built = []
    solved = []
    for line in stderr.splitlines():
        line = line.rstrip()
        if match := BUILT.match(line):
            built.append(match)
        elif match := SOLVED.match(line):
            solved.append(match)
    if not built:
        raise BenchError(f"{cell}: restick printed no built line")
    if len(built) > 1:
        raise BenchError(f"{cell}: restick printed {len(built)} built lines")
    if built[0].group(1) != cell:
        raise BenchError(f"{cell}: the built line names {built[0].group(1)}")
    figures = BUILT_FIGURES.match(built[0].group(2))
    if not figures:
        raise BenchError(f"{cell}: cannot read the built line {built[0].group(0)!r}")
    if len(solved) != 1:
        raise BenchError(f"{cell}: restick printed {len(solved)} lines of routing problems solved, expected one")
    if solved[0].group(1) != cell:
        raise BenchError(f"{cell}: the routing line names {solved[0].group(1)}")
    number(cell, "the width", figures.group(1), float)
    sites = number(cell, "the sites", figures.group(2), int)
    reported = number(cell, "the reported time", figures.group(3), float)
    count = number(cell, "the routing problems solved", solved[0].group(2), int)
    number(cell, "the routing problems known unsat", solved[0].group(3), int)
    return Run(sites, count, reported, figures.group(3))


# runs

def tail(text):
    lines = text.rstrip().splitlines()[-TAIL_LINES:]
    return "\n".join("  " + line for line in lines) if lines else "  (nothing on stderr)"


def time_command(command):
    """Run command with its stderr captured; wall time, CPU time of it and its children, exit code, stderr."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = clock()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True, check=False)
    wall = clock() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu, result.returncode, result.stderr


def measure(restick, cell, runs, core, folder):
    """Build cell runs times, each in a fresh folder of its own under folder."""
    pin = [] if core is None else ["taskset", "-c", str(core)]
    out = []
    for index in range(1, runs + 1):
        where = os.path.join(folder, cell, f"run{index}")
        shutil.rmtree(where, ignore_errors=True)
        if os.path.exists(where):
            raise BenchError(f"{cell}: cannot remove {where} left by an earlier run")
        wall, cpu, code, stderr = time_command(pin + [restick, "--build", where, "build", cell])
        if code != 0:
            how = f"was killed by signal {-code}" if code < 0 else f"exited with code {code}"
            raise BenchError(f"{cell}: run {index} of {runs} {how}; the end of its stderr:\n{tail(stderr)}")
        try:
            run = read_run(cell, stderr)
        except BenchError as error:
            raise BenchError(f"{error} (run {index} of {runs}); the end of its stderr:\n{tail(stderr)}") from None
        run.wall, run.cpu = wall, cpu
        print(f"{cell}: run {index} of {runs}, {wall:.2f} s wall, {cpu:.2f} s CPU", file=sys.stderr)
        out.append(run)
    return out


def summarize(cell, runs):
    """With an even count the lower of the two middle runs is taken as the median, so that every
    figure in the row, restick's own time among them, belongs to a run that took place."""
    if not runs:
        raise BenchError(f"{cell}: no runs")
    for what in ("sites", "solved"):
        values = sorted({getattr(run, what) for run in runs})
        if len(values) > 1:
            raise BenchError(f"{cell}: the runs differ in {what} ({', '.join(map(str, values))})")
    by_wall = sorted(runs, key=lambda run: run.wall)
    middle = by_wall[(len(runs) - 1) // 2]
    cpu = statistics.median_low(run.cpu for run in runs)
    return Row(cell, runs[0].sites, runs[0].solved, middle.wall, by_wall[0].wall, by_wall[-1].wall, cpu,
               middle.reported_text)


# report

def render(rows, runs, core):
    where = "unpinned" if core is None else f"on core {core}"
    lines = [f"Times in seconds over {runs} runs of `restick build` per cell, {where}.", "",
             "| Cell | Sites | Routing problems solved | Median wall | Least wall | Greatest wall | Median CPU | restick's time of the median run |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.sites} | {row.solved} | {row.wall:.2f} | {row.least:.2f} | "
                     f"{row.greatest:.2f} | {row.cpu:.2f} | {row.reported_text} |")
    return "\n".join(lines) + "\n"


def output_of(command):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    except OSError as error:
        raise BenchError(f"cannot run {shlex.join(command)}: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{shlex.join(command)} exited with code {result.returncode}: {result.stderr.strip()}")
    return result.stdout.strip()


def provenance(arguments, core):
    commit = output_of(["git", "rev-parse", "--short", "HEAD"])
    state = "a clean tree" if not output_of(["git", "status", "--porcelain"]) else "a tree with changes"
    where = "unpinned" if core is None else f"pinned to core {core}"
    command = shlex.join(["bench/layout_time.py"] + arguments)
    return f"Made by `{command}` at commit {commit} on {state}, {where}, with nproc {output_of(['nproc'])}."


# options

def core_option(text):
    if text == "none":
        return None
    try:
        core = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is neither a core number nor none") from None
    if core < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a core number")
    return core


def check_options(options):
    if options.runs < 1:
        raise BenchError(f"--runs {options.runs}: at least one run is needed")
    if not (os.path.isfile(options.restick) and os.access(options.restick, os.X_OK)):
        raise BenchError(f"{options.restick}: no such program (build it with cargo build --release)")
    if options.core is not None:
        if shutil.which("taskset") is None:
            raise BenchError("taskset is not installed, so the runs cannot be pinned (give --core none to run unpinned)")
        allowed = os.sched_getaffinity(0)
        if options.core not in allowed:
            raise BenchError(f"--core {options.core}: this process may run only on cores {sorted(allowed)}")
    # restick's z3 runner reads paths from lines split at spaces
    if any(character.isspace() for character in options.build):
        raise BenchError(f"--build {options.build!r}: the folder must not contain spaces")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--restick", default=RESTICK, help="the restick program, a release build")
    parser.add_argument("--runs", type=int, default=3)
    parser.add_argument("--core", type=core_option, default=0, help="the core to pin every run to, or none")
    parser.add_argument("--build", default=FOLDER, help="the folder that holds the runs' build folders")
    parser.add_argument("--out", help="a file to write the table to as well")
    options = parser.parse_args(arguments)
    options.restick = os.path.abspath(options.restick)
    options.build = os.path.abspath(options.build)
    check_options(options)

    rows = []
    for cell in options.cells:
        rows.append(summarize(cell, measure(options.restick, cell, options.runs, options.core, options.build)))
    text = render(rows, options.runs, options.core)

    if options.out:
        report = f"# Layout time\n\n{provenance(arguments, options.core)}\n\n{text}"
        os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
        with open(options.out, "w", encoding="utf-8") as handle:
            handle.write(report)
    print(text, end="")
    return rows


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"layout time: {error}", file=sys.stderr)
        sys.exit(1)
