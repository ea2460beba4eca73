#!/usr/bin/env python3
"""Compares each cell's .mag, as Magic writes it to GDS, with restick's own GDS on the drawn layers."""

import os
import subprocess
import sys
import tempfile

import klayout.db as db

# nwell, diff, poly, licon, li1, mcon, met1; implants, hvtp and npc are Magic's to generate
DRAWN = [(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)]


def magic_gds(mag, out):
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    cell = os.path.splitext(os.path.basename(mag))[0]
    script = f"gds write {out}\nquit -noprompt\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(f"load {cell}\n" + script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, handle.name],
                            cwd=os.path.dirname(os.path.abspath(mag)), capture_output=True, text=True, check=False)
    os.unlink(handle.name)
    if result.returncode != 0 or not os.path.exists(out):
        raise RuntimeError(f"{mag}: Magic wrote no GDS ({result.returncode})\n{result.stdout[-800:]}{result.stderr[-800:]}")
    for line in result.stdout.splitlines() + result.stderr.splitlines():
        if line.startswith("Error") or "error while reading" in line.lower():
            raise RuntimeError(f"{mag}: {line}")


def differences(ours, theirs, theirs_from=None):
    a, b = db.Layout(), db.Layout()
    a.read(ours)
    b.read(theirs)
    if len(a.top_cells()) != 1 or len(b.top_cells()) != 1:
        raise RuntimeError(f"{ours} or {theirs} does not hold exactly one top cell")
    out = []
    ours_drawn = theirs_drawn = False
    for layer, datatype in DRAWN:
        first = db.Region(a.top_cell().begin_shapes_rec(a.layer(layer, datatype)))
        second = db.Region(b.top_cell().begin_shapes_rec(b.layer(layer, datatype)))
        ours_drawn |= not first.is_empty()
        theirs_drawn |= not second.is_empty()
        if first.is_empty() and second.is_empty():
            continue
        xor = first ^ second
        if not xor.is_empty():
            out.append(f"{layer}/{datatype}: {xor.area() / 1e6:.6f} um2 differ at {xor.bbox().to_dtype(0.001)}")

    # two empty views agree on every layer, so an empty view is a failure of its own
    for path, drawn in ((ours, ours_drawn), (theirs_from or theirs, theirs_drawn)):
        if not drawn:
            out.append(f"{path}: no shapes on any drawn layer")
    return out


def main(pairs):
    if not pairs or len(pairs) % 2:
        print("usage: mag_matches_gds.py CELL.mag CELL.gds [...]", file=sys.stderr)
        return 2
    failed = 0
    for mag, gds in zip(pairs[::2], pairs[1::2]):
        for path in (mag, gds):
            if not os.path.isfile(path):
                print(f"FAIL {path}: no such file")
                failed += 1
                break
        else:
            with tempfile.TemporaryDirectory() as folder:
                written = os.path.join(folder, "magic.gds")
                try:
                    magic_gds(mag, written)
                    found = differences(gds, written, mag)
                except RuntimeError as error:
                    found = [str(error)]
            print(("FAIL " if found else "ok   ") + mag + "".join("\n     " + f for f in found))
            failed += bool(found)
    print(f"{len(pairs) // 2 - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
