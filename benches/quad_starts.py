"""Starts of the quad bench"""

import csv
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "src"))

from murqo import bench, lo, measure, ngspice, spec as specification  # noqa: E402

OFFSET_DEG = 20.0
STOP_NS = 12.0
NODES = ("ip", "in", "qp", "qn", "isp", "isn", "qsp", "qsn")
CORE_I = ("ip", "in", "isp", "isn")
CORE_Q = ("qp", "qn", "qsp", "qsn")


def settled_run(build, folder):
    """A settled run of the schematic qrxo at tt, 1.2 V and 27 C, at the plan's code, saving every start node."""
    plan = bench.read_plan(Path(build) / "qrxo.plan.json")
    corner = specification.load(ROOT / "specs" / "qrxo.toml").corner("tt")
    place = lo.best_place(plan, "tt_1.2V_27C")
    cells = Path(folder, "cells.spice")
    cells.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text("\n".join(Path(build, "cells", f"{cell}.spice").read_text()
                               for cell in ("rxo_core", "cap_bank", "qrxo")))
    header = Path(folder, "header.spice")
    header.write_text("* tt\n" + ngspice.header(corner))
    probes = [f"v({node})" if node in lo.OUTPUTS else f"v(xdut.{node})" for node in NODES]
    deck = lo.deck(plan, place, header.resolve(), cells.resolve(), stop_ns=STOP_NS, name="quad start", probes=probes)
    ngspice.run(deck, folder, name="quad_start")
    return place, corner.vdd


def read_nodes(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    data = np.array([[float(field) for field in row] for row in rows])
    return data[:, 0], {node: data[:, 1 + index] for index, node in enumerate(NODES)}


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build"
    folder = build / "quad_starts"

    # settle, then read both cores at one rising crossing of I, the Q core shifted by the offset
    place, vdd = settled_run(build, folder)
    times, values = read_nodes(folder / "nodes.txt")
    differential = values["ip"] - values["in"]
    edges = measure.crossings(times, differential)
    period = float(np.diff(edges[-6:-1]).mean())
    # An eighth of a period after the crossing, so that neither core sits with its outputs balanced.
    moment = float(edges[-4]) + period / 8
    starts = []
    for sign, name in ((+1, "late"), (-1, "early")):
        shift = sign * OFFSET_DEG / 360 * period
        start = {node: float(np.interp(moment, times, values[node])) for node in CORE_I}
        start.update({node: float(np.interp(moment - shift, times, values[node])) for node in CORE_Q})
        starts.append((name, 90 + sign * OFFSET_DEG, start))

    # write outputs below vdd and timing nodes as they are
    path = HERE / "quad_starts.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by benches/quad_starts.py from a settled schematic run at tt, 1.2 V and 27 C at code "
                     f"place {place}: outputs in V below vdd, timing nodes in V above ground\n")
        writer = csv.writer(stream)
        writer.writerow(["start", "phase_deg", *NODES])
        for name, phase, start in starts:
            writer.writerow([name, f"{phase:g}"] + [f"{vdd - start[node]:.4f}" if node in lo.OUTPUTS
                                                    else f"{start[node]:.4f}" for node in NODES])
    print(f"quad_starts: period {period * 1e9:.4f} ns; wrote {path}")


if __name__ == "__main__":
    main()
