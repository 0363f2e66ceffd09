"""LO bench at the crossings of the specification's ranges"""

import argparse
import concurrent.futures
import csv
import os
import sys
from pathlib import Path

from murqo import bench, lo, ngspice, qmixer, spec as specification
from murqo.spec import Corner

NETLIST = bench.STUDY_NETLIST
MIXER_NETLIST = "build/signoff/qrxo/spec/qmixer/tt/cells.spice"

# The crossing that missed the switch_ratio row before the mixer's ratio guard went from 1.5 to 2.0, which the
# crossing bench of signoff/qrxo.toml runs on every sign-off: ss transistors with bcs passives, 1.08 V and 125 C.
# It must be one of the crossings that specs/qrxo.toml lists, which the band plan holds.
BENCH_CROSSING = Corner("ss_bcs_1.08V_125C", "ss", 1.08, 125.0, "bcs", "bcs")


def run(point, plan, cells, folder, max_runs, mixer_cells):
    """The lo bench's search on lo_mixer at one listed crossing, as a bench at a corner of its content would run it,
    and the switches' ratio at the gate levels of the run it reports."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a name of its own, beside the header that signoff writes into a bench's folder
    header = folder / "crossing_header.spice"
    header.write_text(f"* {point.name}\n" + ngspice.header(point))
    condition = bench.plan_condition(plan, point)
    if not condition.crossing:
        raise bench.BenchError(f"{point.name} has the content of the plan's condition {condition.name}, not of a crossing")
    lines = []
    simulate = lo.simulator(plan, header.resolve(), Path(cells).resolve(), folder, lines.append, "lo_mixer",
                            condition.name)
    chosen, runs = lo.search(lo.prediction(plan, condition), tuple(plan["band_ghz"]), simulate, max_runs)
    ratio = 0.0
    if chosen.alive:
        _, (_, _, ratio, _) = lo.switch_ratio(header.resolve(), mixer_cells, folder / "resistance", plan, chosen.gates)
    return chosen, runs, lines, ratio


def mixer_run(point, figures, cells, folder):
    """The qmixer cell bench at one crossing condition."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {point.name}\n" + ngspice.header(point))
    return qmixer.run_bench(header.resolve(), Path(cells).resolve(), folder, figures)


def mixer(arguments, points):
    """The qmixer cell bench at every crossing condition, into crossings_qmixer.csv."""
    figures = qmixer.read_figures(Path(arguments.build) / "qmixer.figures.json")
    cells = Path(arguments.netlist or MIXER_NETLIST)
    if not cells.is_file():
        raise bench.BenchError(f"{cells}: no extracted qmixer; run 'make' first")
    runs_folder = Path(arguments.build) / "crossings_qmixer"
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {point.name: pool.submit(mixer_run, point, figures, cells, runs_folder / point.name)
                   for point in points}
        results = {name: future.result() for name, future in futures.items()}

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "crossings_qmixer.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo crossings --qmixer: the qmixer cell bench on {cells}, its LO at the qrxo's "
                     f"weakest swing with the mixer's load ({figures['lo_loaded_mvpp']:.1f} mV) at every condition\n")
        writer = csv.writer(stream)
        writer.writerow(["condition", "process", "res", "cap", "vdd", "temp", "on_ohm", "off_ohm", "ratio", "weakest",
                         "gate_mvpp", "vlo_v", "gate_offset_mv"])
        for point in points:
            read, vlo, on, off, ratio, weakest = results[point.name]
            swing = min(high - low for _, high, low in read.values())
            offset = max(abs(mean - vlo) for mean, _, _ in read.values())
            writer.writerow([point.name, point.process, point.res, point.cap, f"{point.vdd:g}", f"{point.temp:g}",
                             f"{on:.1f}", f"{off:.0f}", f"{ratio:.1f}", weakest, f"{swing * 1e3:.1f}", f"{vlo:.4f}",
                             f"{offset * 1e3:.2f}"])
            print(f"murqo crossings: {point.name}: ratio {ratio:.1f}, on {on:.0f} ohm, gate offset "
                  f"{offset * 1e3:.2f} mV", flush=True)
    print(f"murqo crossings: wrote {path}")
    return 0


def main(arguments):
    spec = specification.load(arguments.spec)
    points = spec.crossing_grid()
    if arguments.qmixer:
        return mixer(arguments, points)
    plan = bench.read_plan(Path(arguments.build) / "qrxo.plan.json")
    cells = Path(arguments.netlist or NETLIST)
    if not cells.is_file():
        raise bench.BenchError(f"{cells}: no extracted lo_mixer; run 'make' first")
    lo.check_nodes(cells, lo.inner_nodes("lo_mixer", plan["start"]))
    mixer_cells = Path(arguments.build) / "cells" / "qmixer.spice"
    runs_folder = Path(arguments.build) / "crossings"

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {point.name: pool.submit(run, point, plan, cells, runs_folder / point.name, arguments.max_runs,
                                           mixer_cells)
                   for point in points}
        results = {name: future.result() for name, future in futures.items()}

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    band = tuple(plan["band_ghz"])
    swing_row, ratio_row = spec.row("mixer_swing").low, spec.row("switch_ratio").low
    missed = []
    with open(out / "crossings.csv", "w", newline="") as stream:
        stream.write(f"# written by murqo crossings: the lo bench's search on the extracted lo_mixer {cells}; swing_mvpp "
                     f"is the least differential peak-to-peak of the mixer's two gate pairs and switch_ratio the least "
                     f"off- over on-resistance of its four switches at the gate levels reached, as the lo bench prints "
                     f"them; meets is 1 where the frequency, mixer_swing and switch_ratio rows are met\n")
        writer = csv.writer(stream)
        writer.writerow(["condition", "process", "res", "cap", "vdd", "temp", "code_place", "f_ghz", "in_band",
                         "out_swing_mvpp", "swing_mvpp", "switch_ratio", "gate_offset_mv", "idd_ma", "runs", "meets"])
        for point in points:
            chosen, runs, lines, ratio = results[point.name]
            print(f"murqo crossings: {point.name}: " + "; ".join(lines), flush=True)
            in_band = chosen.alive and lo.inside(chosen.f_ghz, band)
            swing = chosen.gates.swing_mvpp if chosen.alive else 0.0
            meets = in_band and swing >= swing_row and ratio >= ratio_row
            if not meets:
                missed.append(point.name)
            writer.writerow([point.name, point.process, point.res, point.cap, f"{point.vdd:g}", f"{point.temp:g}",
                             chosen.place, f"{chosen.f_ghz:.4f}", int(in_band), f"{chosen.swing_mvpp:.0f}",
                             f"{swing:.0f}", f"{ratio:.1f}",
                             f"{chosen.gates.offset_v * 1e3:.2f}" if chosen.gates else "", f"{chosen.idd_ma:.3f}",
                             len(runs), int(meets)])
    print(f"murqo crossings: wrote {out / 'crossings.csv'}; {len(points) - len(missed)} of {len(points)} meet the rows"
          + (f", missed at {', '.join(missed)}" if missed else ""))
    return 0


def register(commands):
    parser = commands.add_parser("crossings", help="run the lo bench on lo_mixer at every crossing of transistor and passive corners that specs/qrxo.toml lists")
    parser.add_argument("--netlist", help=f"extracted netlist (default {NETLIST}, with --qmixer {MIXER_NETLIST})")
    parser.add_argument("--qmixer", action="store_true", help="run the qmixer cell bench in place of the lo bench")
    parser.add_argument("--out", default="doc/results", help="folder of the table (default doc/results)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--max-runs", type=int, default=8, help="most codes tried at a condition (default 8)")


def signoff_bench(argv=None):
    """The crossing bench of signoff run: the lo bench's search on the extracted lo_mixer at BENCH_CROSSING, with a
    header of the kit's models at that crossing, which no corner of the specification holds."""
    parser = argparse.ArgumentParser(prog="python3 -m murqo.crossings",
                                     description="The lo bench on the extracted lo_mixer at one crossing.")
    parser.add_argument("--plan", default=bench.PLAN, help=f"band plan of murqo size (default {bench.PLAN})")
    parser.add_argument("--mixer-cells", default=lo.MIXER_CELLS,
                        help=f"the schematic qmixer for the switches' resistances (default {lo.MIXER_CELLS})")
    arguments = parser.parse_args(argv)
    point = BENCH_CROSSING
    try:
        plan = bench.read_plan(arguments.plan)
        _, cells, folder = bench.settings(os.environ)
        lo.check_nodes(cells, lo.inner_nodes("lo_mixer", plan["start"]))
        chosen, runs, lines, ratio = run(point, plan, cells, folder, lo.MAX_RUNS, Path(arguments.mixer_cells))
    except bench.BenchError as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"crossing: {line}", file=sys.stderr)
    print(f"f_ghz = {chosen.f_ghz:.6g}")
    print(f"swing_mvpp = {chosen.gates.swing_mvpp if chosen.alive else 0.0:.6g}")
    print(f"switch_ratio = {ratio:.6g}")
    print(f"runs = {len(runs)}")
    print(f"crossing: {point.name} ({point.process}, {point.res} resistors, {point.cap} capacitors): code place "
          f"{chosen.place} after {len(runs)} run(s); {chosen.reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(signoff_bench())
