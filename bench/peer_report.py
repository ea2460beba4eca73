#!/usr/bin/env python3
"""Writes the peer bench report from a signoff run: per cell and corner, the worst arc, the energy
ratio and the area against the kit peer."""

import argparse
import itertools
import json
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import peer  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "restick.limits.toml")


class ReportError(Exception):
    pass


def expected_points(limits):
    """Corner names and the (cload, tin) points of the delay rows."""
    corners = [corner["name"] for corner in limits.get("corner", [])]
    points = set()
    for row in limits.get("spec", []):
        if row.get("figure", "").endswith(".delay_ratio"):
            at = row.get("at", {})
            points.update(itertools.product(at.get("cload", []), at.get("tin", [])))
    if not corners or not points:
        raise ReportError("the limits give no corners or no delay rows with cload and tin")
    return corners, sorted(points)


def run_folder(corner, cload, tin):
    return f"{corner}_cload_{cload}_tin_{tin}"


def worst(results):
    """results: (where, figures, arc). The point with the largest delay ratio, and the one with the
    largest energy ratio."""
    if not results:
        raise ReportError("no runs to judge")
    by_delay = max(results, key=lambda r: r[1]["delay_ratio"])
    by_energy = max(results, key=lambda r: r[1]["energy_ratio"])
    return by_delay, by_energy


def slow_arcs(results):
    """results: (where, figures, arc) over every corner and point. For each arc that is slower than
    the peer's anywhere: (arc name, least ratio, greatest ratio, where the greatest is)."""
    ratios = {}
    for where, figures, _ in results:
        for name, value in figures.items():
            if name.endswith("_dut_ps") and name not in ("worst_dut_ps",):
                arc = name.removesuffix("_dut_ps")
                ratios.setdefault(arc, []).append((value / figures[f"{arc}_peer_ps"], where))
    out = []
    for arc, found in sorted(ratios.items()):
        greatest = max(found, key=lambda f: f[0])
        if greatest[0] > 1:
            out.append((arc, min(r for r, _ in found), greatest[0], greatest[1]))
    return out


def cell_results(spec_folder, cell, corner, points):
    bench = peer.read_deck(peer.read(os.path.join(ROOT, "bench", f"peer_{cell}.sp")))
    out = []
    for cload, tin in points:
        log = os.path.join(spec_folder, f"peer_{cell}", run_folder(corner, cload, tin), "run.log")
        if not os.path.exists(log):
            raise ReportError(f"{log} is missing")
        figures, arc = peer.figures(bench, peer.read_log(peer.read(log)))
        out.append(((corner, cload, tin), dict(figures), arc))
    return out


def areas(report_path, limits, cells):
    """Each cell's area row figure from signoff's report, and the row's bound, which is the peer's."""
    try:
        with open(report_path, encoding="utf-8") as handle:
            figures = json.load(handle)["figures"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{report_path}: no figures ({error})") from None
    bounds = {row.get("name"): row.get("max") for row in limits.get("spec", [])}
    out = {}
    for cell in cells:
        row = f"{cell}_area"
        value = figures.get(f"spec.{row}")
        if not isinstance(value, (int, float)):
            raise ReportError(f"{report_path} gives no figure spec.{row}")
        if not isinstance(bounds.get(row), (int, float)):
            raise ReportError(f"the limits give no bound on {row}")
        out[cell] = (float(value), float(bounds[row]))
    return out


def peer_of(cell):
    with open(os.path.join(ROOT, "cells", "cells.toml"), "rb") as handle:
        return tomllib.load(handle)[cell]["peer"]


def render(run_name, cells, table, slow, area):
    lines = ["# Peer benches", "",
             f"Made by `bench/peer_report.py` from {run_name}. Each cell runs beside its sky130_fd_sc_hd peer in "
             "one deck per corner and point, on the netlists that `signoff extract` writes, and the figures are "
             "those of `bench/peer.py`. A ratio above 1 is slower or costlier than the peer.", "",
             "| Cell | Peer | Corner | Worst arc | Delay ratio | At cload, tin | Energy ratio | At cload, tin | Area um2 | Peer um2 |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner, (by_delay, by_energy) in table[cell]:
            lines.append(f"| {cell} | {peer_of(cell).removeprefix('sky130_fd_sc_hd__')} | {corner} | "
                         f"{peer.arc_name(by_delay[2])} | {by_delay[1]['delay_ratio']:.3f} | {', '.join(by_delay[0][1:])} | "
                         f"{by_energy[1]['energy_ratio']:.3f} | {', '.join(by_energy[0][1:])} | {area[cell][0]:.3f} | {area[cell][1]:.3f} |")
    lines += ["", "Each area is the bounding box of every drawn layer, as the specification's area rows measure it: "
              "signoff's figure for the cell, and the row's bound for the peer.", "",
              "Arcs that are slower than the peer's at some corner and point, each at its slowest side state:", "",
              "| Cell | Arc | Least ratio | Greatest ratio | At |", "|---|---|---|---|---|"]
    for cell in cells:
        for arc, least, greatest, where in slow[cell]:
            lines.append(f"| {cell} | {arc} | {least:.3f} | {greatest:.3f} | {', '.join(where)} |")
    lines.append("")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff_out", help="signoff's folder of the run, e.g. build/signoff/restick")
    parser.add_argument("--out", required=True)
    parser.add_argument("--run-name", required=True, help="the run that made the figures, for the report's text")
    parser.add_argument("--cells", nargs="+", required=True)
    options = parser.parse_args(arguments)
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners, points = expected_points(limits)
    spec_folder = os.path.join(options.signoff_out, "spec")
    table = {}
    slow = {}
    for cell in options.cells:
        results = {corner: cell_results(spec_folder, cell, corner, points) for corner in corners}
        table[cell] = [(corner, worst(results[corner])) for corner in corners]
        slow[cell] = slow_arcs([r for corner in corners for r in results[corner]])
    area = areas(os.path.join(options.signoff_out, "report.json"), limits, options.cells)
    text = render(options.run_name, options.cells, table, slow, area)
    os.makedirs(os.path.dirname(options.out) or ".", exist_ok=True)
    with open(options.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ReportError, peer.PeerError, OSError, KeyError) as error:
        print(f"peer report: {error}", file=sys.stderr)
        sys.exit(1)
