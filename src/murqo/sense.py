"""Sense margin of the QRXO's lag over random starts"""

import concurrent.futures
import csv
import dataclasses
import json
import math
import os
from pathlib import Path

from murqo import bench, blocks, lo, lock, netlist, ngspice, spec as specification

SEED = 64064
COUNT = 64
# shorter lags beside the chosen one and the weakest row's threshold, in um
SHORTER = (2.0, 1.0)


@dataclasses.dataclass(frozen=True)
class Outcome:
    locked: bool
    lock_ns: float
    phase_deg: float


def cells_file(build, qrxo, length, folder):
    """The schematic qrxo with its lag at another length, and the cells it instantiates, in one file."""
    resized = dataclasses.replace(qrxo, lag=dataclasses.replace(qrxo.lag, l=length))
    path = Path(folder, f"qrxo_lag{length:g}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(netlist.subcircuit(block, "murqo sense") for block in
                              (resized.core, resized.bank, resized)))
    return path.resolve()


def run(corner, plan, place, cells, start, folder, stop_ns):
    """One start at one corner and code, judged as the lock bench judges it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + ngspice.header(corner))
    deck = lo.deck(plan, place, header.resolve(), cells, lock.initial(start), stop_ns, name="sense", cell="qrxo")
    ngspice.run(deck, folder, name="sense")
    locked, _ = lock.judge(folder)
    return Outcome(locked.locked, locked.lock_ns, locked.phase_deg)


def main(arguments):
    spec = specification.load(arguments.spec)
    build = Path(arguments.build)
    plan = bench.read_plan(build / "qrxo.plan.json")
    qrxo = blocks.read(build / "qrxo.sizes.json")
    figures = json.loads((build / "rxo_core.figures.json").read_text())
    lengths = sorted({qrxo.lag.l, figures["lag"]["threshold_um"], *SHORTER}, reverse=True)
    starts = lock.draw(COUNT, SEED)
    folder = build / "sense"

    # every corner, lag and start
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = {}
        for corner in spec.corners:
            name = bench.plan_condition(plan, corner).name
            place = lo.best_place(plan, name)
            for length in lengths:
                cells = cells_file(build, qrxo, length, folder)
                for number, start in enumerate(starts, start=1):
                    run_folder = folder / f"{corner.name}_lag{length:g}_start{number:02d}"
                    runs[corner.name, length, number] = pool.submit(run, corner, plan, place, cells, start,
                                                                    run_folder, arguments.stop)

        rows = []
        for corner in spec.corners:
            for length in lengths:
                outcomes = [runs[corner.name, length, number].result() for number in range(1, COUNT + 1)]
                good = [outcome for outcome in outcomes if outcome.locked]
                longest = max((outcome.lock_ns for outcome in good), default=math.nan)
                wrong = sum(1 for outcome in outcomes if not outcome.locked and outcome.phase_deg < 0)
                ohms = dataclasses.replace(qrxo.lag, l=length).resistance()
                rows.append([corner.name, f"{length:g}", f"{ohms:.0f}", COUNT, len(good), wrong,
                             f"{longest:.2f}" if good else ""])
                print(f"murqo sense: {corner.name}, lag {length:g} um ({ohms:.0f} ohm): {len(good)} of {COUNT} "
                      f"locked with I leading Q, {wrong} ended with Q leading I", flush=True)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "sense_margin.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo sense (make study): {COUNT} starts drawn with seed {SEED} on the schematic "
                     f"qrxo at the band plan's code for each corner, {arguments.stop:g} ns each; the lock bench's "
                     f"judgement\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "lag_um", "lag_ohm", "starts", "i_leads_q", "q_leads_i", "longest_lock_ns"])
        writer.writerows(rows)
    print(f"murqo sense: wrote {path}")
    return 0


def register(commands):
    parser = commands.add_parser("sense", help="random starts at every corner for the chosen lag and shorter ones")
    parser.add_argument("--out", default="doc/results", help="folder of the table (default doc/results)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--stop", type=float, default=lock.STOP_NS, help=f"run length in ns (default {lock.STOP_NS:g})")
