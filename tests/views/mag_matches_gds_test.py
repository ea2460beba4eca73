#!/usr/bin/env python3
"""Tests of mag_matches_gds.py on copies of a built cell: equal, one li1 edge 5 nm off, garbled, missing and empty."""

import os
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CELL = "re_oai21_1"
MAG = os.path.join(ROOT, "build", CELL, CELL + ".mag")
GDS = os.path.join(ROOT, "build", "gds", CELL + ".gds")


def check(mag, gds):
    result = subprocess.run([sys.executable, os.path.join(HERE, "mag_matches_gds.py"), mag, gds],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout


def copy(folder, text=None):
    path = os.path.join(folder, CELL + ".mag")
    if text is None:
        shutil.copy(MAG, path)
    else:
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
    return path


def main():
    if not (os.path.isfile(MAG) and os.path.isfile(GDS)):
        print(f"FAIL build {CELL} first: {MAG} or {GDS} is missing")
        return 1
    original = open(MAG, encoding="utf-8").read()
    lines = original.splitlines()
    at = lines.index("<< locali >>") + 1
    x0, y0, x1, y1 = map(int, lines[at].split()[1:])
    lines[at] = f"rect {x0} {y0} {x1 + 1} {y1}"
    cases = [
        ("equal copy passes", None, 0),
        ("li1 edge 5 nm off fails", "\n".join(lines) + "\n", 1),
        ("garbled file fails", "magic\ntech sky130A\n<< locali >>\nrect 0 0 banana\n", 1),
    ]
    failed = 0
    for name, text, expected in cases:
        with tempfile.TemporaryDirectory() as folder:
            code, out = check(copy(folder, text), GDS)
        ok = code == expected
        failed += not ok
        print(("ok   " if ok else "FAIL ") + name + ("" if ok else "\n" + out))
    code, out = check(os.path.join(ROOT, "build", "no_such_cell.mag"), GDS)
    ok = code == 1 and "no such file" in out
    failed += not ok
    print(("ok   " if ok else "FAIL ") + "missing file fails")

    # empty view on both sides
    with tempfile.TemporaryDirectory() as folder:
        mag = copy(folder, "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
        gds = os.path.join(folder, CELL + ".gds")
        layout = db.Layout()
        layout.create_cell(CELL)
        layout.write(gds)
        code, out = check(mag, gds)
    ok = code == 1 and f"{mag}: no shapes" in out and f"{gds}: no shapes" in out
    failed += not ok
    print(("ok   " if ok else "FAIL ") + "empty mag and empty gds fail" + ("" if ok else "\n" + out))
    print(f"{len(cases) + 2 - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
