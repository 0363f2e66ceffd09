"""Quad bench run length"""

import concurrent.futures
import csv
import math
import os
from pathlib import Path

import numpy as np

from murqo import bench, lo, quad

NETLIST = "build/signoff/qrxo/netlists/qrxo.spice"
CORNER = "tt"
SEEDS = tuple(range(1, 41))
STOPS_NS = (3.0, 4.0, 5.0, 6.0, 6.5, 8.0)
# The folder of the runs at the quad bench's own length and step, beside the longer runs at the lo bench's step.
BENCH = "bench"


class RunLengthError(RuntimeError):
    """Sign-off runs of the quad bench that cannot be read at every length."""


def sample_folders(runs, labels):
    """Every folder under runs that holds the waveforms of both starts."""
    found = sorted({path.parent.parent for path in Path(runs).rglob("i.txt") if path.parent.name in labels})
    return [folder for folder in found if all((folder / label / "q.txt").is_file() for label in labels)]


def reading(folder, starts, stop_ns):
    """(corrected error, r) of one sample with both starts cut at stop_ns; NaN where a start has no settled phase."""
    finals = []
    for label, _, _ in starts:
        phase, _, _ = quad.final_phase(Path(folder, label), until_ns=stop_ns)
        if not math.isfinite(phase):
            return math.nan, math.nan
        finals.append(phase)
    result = quad.correct([phase for _, phase, _ in starts], finals, limit=0.999)
    return result.error_deg, result.ratio


def compare(folders, starts, stops=STOPS_NS):
    """{folder: {stop: (error, r)}} and, for each stop, (largest |error - error at the longest stop|, largest |r|,
    samples whose r exceeds the quad bench's limit, samples that the bench cannot read at that length).

    A sample that the bench cannot read at the longest stop leaves nothing to compare with, so it fails.
    """
    readings = {folder: {stop: reading(folder, starts, stop) for stop in stops} for folder in folders}
    longest = max(stops)
    if any(not math.isfinite(readings[folder][longest][0]) for folder in folders):
        raise RunLengthError(f"a sample has no settled phase at {longest:g} ns")
    summary = {}
    for stop in stops:
        read = [folder for folder in folders if math.isfinite(readings[folder][stop][0])]
        differences = np.array([readings[folder][stop][0] - readings[folder][longest][0] for folder in read])
        ratios = np.array([readings[folder][stop][1] for folder in read])
        summary[stop] = (float(np.max(np.abs(differences))) if read else math.nan,
                         float(np.max(np.abs(ratios))) if read else math.nan,
                         int(np.sum(np.abs(ratios) > quad.RATIO_LIMIT)), len(folders) - len(read))
    return readings, summary


def simulate(arguments):
    """The quad bench's two starts, each run for the longest length, at the corner's code for every seed."""
    from murqo import coupling, lock, ngspice, spec as specification

    spec = specification.load(arguments.spec)
    plan = bench.read_plan(Path(arguments.build) / "qrxo.plan.json")
    corner = spec.corner(CORNER)
    condition = bench.plan_condition(plan, corner).name
    place = lo.best_place(plan, condition)
    starts = quad.read_starts(quad.STARTS)
    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        raise RunLengthError(f"no extracted qrxo at {netlist}; run 'make signoff'")
    folder = Path(arguments.build) / "quad_length"

    def run(seed):
        sample = folder / f"{CORNER}_sample_{seed}"
        header = sample / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(coupling.class_header(corner, ("mos", "res", "cap"), seed))
        for label, _, start in starts:
            deck = lo.deck(plan, place, header.resolve(), netlist.resolve(), lock.initial(start), max(STOPS_NS), name="quad",
                           cell="qrxo")
            ngspice.run(deck, sample / label, name="quad")

            # the bench's own length and step, to be read whole
            deck = lo.deck(plan, place, header.resolve(), netlist.resolve(), lock.initial(start), quad.STOP_NS, name="quad",
                           step_ps=quad.STEP_PS, cell="qrxo")
            ngspice.run(deck, folder / BENCH / sample.name / label, name="quad")
        print(f"murqo quad-length: seed {seed} run", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(run, SEEDS))
    return folder


def main(arguments):
    starts = quad.read_starts(quad.STARTS)
    labels = [label for label, _, _ in starts]
    runs = Path(arguments.runs) if arguments.runs else simulate(arguments)
    folders = [folder for folder in sample_folders(runs, labels) if BENCH not in folder.relative_to(runs).parts]
    if not folders:
        raise RunLengthError(f"no quad bench runs with both starts under {runs}")
    print(f"murqo quad-length: {len(folders)} samples under {runs}", flush=True)
    try:
        readings, summary = compare(folders, starts)
    except quad.BenchError as error:
        raise RunLengthError(str(error)) from None
    # the bench's own runs against the longest runs at the finer step
    bench = {}
    if not arguments.runs:
        for folder in folders:
            error, ratio = reading(runs / BENCH / folder.name, starts, None)
            if not math.isfinite(error):
                raise RunLengthError(f"the bench's own run of {folder.name} has no settled phase")
            bench[folder] = (error, ratio)
        largest = max(abs(bench[folder][0] - readings[folder][max(STOPS_NS)][0]) for folder in folders)
        print(f"murqo quad-length: the bench's {quad.STOP_NS:g} ns at {quad.STEP_PS:g} ps: largest difference from "
              f"{max(STOPS_NS):g} ns at {lo.MAX_STEP_PS:g} ps {largest:.4f} degrees", flush=True)
    for stop, (difference, ratio, failed, unread) in summary.items():
        print(f"murqo quad-length: {stop:g} ns: largest difference from {max(STOPS_NS):g} ns {difference:.4f} degrees, "
              f"largest r {ratio:.4f}, {failed} samples past r = {quad.RATIO_LIMIT:g}, {unread} that the bench cannot "
              f"read", flush=True)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "quad_length.csv"
    with open(path, "w", newline="") as stream:
        origin = (f"the quad bench's waveforms under {runs}" if arguments.runs else
                  f"its own {max(STOPS_NS):g} ns runs of the quad bench's two starts at the lo bench's {lo.MAX_STEP_PS:g} ps step "
                  f"on {arguments.netlist} at {CORNER} and the plan's code, with the kit's mismatch at seeds {SEEDS[0]} to "
                  f"{SEEDS[-1]}, and runs of the bench's own {quad.STOP_NS:g} ns at its {quad.STEP_PS:g} ps step (bench_)")
        stream.write(f"# written by murqo quad-length from {origin}, {arguments.source}: "
                     f"the corrected error of each sample with both starts cut at each length, and its r; the summary "
                     f"rows give the largest difference from the {max(STOPS_NS):g} ns reading, the largest r, the samples past the "
                     f"bench's limit of r = {quad.RATIO_LIMIT:g}, and those that the bench cannot read (nan: fewer "
                     f"rising crossings than it needs)\n")
        writer = csv.writer(stream)
        bench_fields = [f"bench_{name}" for name in ("error_deg", "ratio")] if bench else []
        writer.writerow(["sample"] + [f"{name}_{stop:g}ns" for stop in STOPS_NS for name in ("error_deg", "ratio")]
                        + bench_fields)
        for folder in folders:
            writer.writerow([folder.relative_to(runs).as_posix()]
                            + [f"{value:.4f}" for stop in STOPS_NS for value in readings[folder][stop]]
                            + [f"{value:.4f}" for value in bench.get(folder, ())])
        writer.writerow(["largest_difference_deg"] + [field for stop in STOPS_NS for field in (f"{summary[stop][0]:.4f}", "")])
        writer.writerow(["largest_ratio"] + [field for stop in STOPS_NS for field in ("", f"{summary[stop][1]:.4f}")])
        writer.writerow(["past_ratio_limit"] + [field for stop in STOPS_NS for field in ("", summary[stop][2])])
        writer.writerow(["unread"] + [field for stop in STOPS_NS for field in (summary[stop][3], "")])
    print(f"murqo quad-length: wrote {path}")
    return 0


def register(commands):
    parser = commands.add_parser("quad-length", help="quad bench readings cut at shorter lengths against full runs")
    parser.add_argument("--netlist", default=NETLIST, help=f"extracted qrxo to run (default {NETLIST}, of 'make signoff')")
    parser.add_argument("--runs", help="read these runs of the quad bench instead, such as a sign-off's, and run nothing")
    parser.add_argument("--source", default="the sign-off run of this checkout", help="words that name the netlist or runs")
    parser.add_argument("--out", default="doc/results", help="folder of the table (default doc/results)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")
