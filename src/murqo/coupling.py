"""Quadrature error against coupling width"""

import concurrent.futures
import csv
import dataclasses
import math
import os
import re
from pathlib import Path

from murqo import bench, blocks, lo, lock, netlist, ngspice, quad, spec as specification
from murqo.devices import Nmos, Rppd
from murqo.kits import ihp_sg13g2 as kit

FACTORS = (0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
EXTRACTED = ("1=build/signoff/qrxo/netlists/qrxo.spice",
             "0.1=build/signoff/qrxo/faults/coupling_tenth/run/netlists/qrxo.spice",
             "0.5=build/coupling_half/build/signoff/qrxo/netlists/qrxo.spice")
SKEW = 0.01
# Weak coupling settles slowly, so the runs are long enough for r to fall under its limit there too.
STOP_NS = 40.0
CORNER = "tt"
CONDITION = "tt_1.2V_27C"


@dataclasses.dataclass(frozen=True)
class Point:
    factor: float
    coupling: Nmos
    skew: float
    error_deg: float
    ratio: float
    baseline_deg: float
    baseline_ratio: float
    f_ghz: float


def coupling_at(core, factor):
    """The coupling device at a multiple of its width, with enough fingers to stay within the kit's finger width and
    each finger on the grid."""
    width = core.coupling.w * factor
    fingers = core.coupling.ng
    while width / fingers > kit.NMOS_FINGER_W[1]:
        fingers *= 2
    finger = round(width / fingers / kit.GRID) * kit.GRID
    return Nmos(core.coupling.name, round(finger * fingers, 4), core.coupling.l, fingers)


def skewed_load(load, skew=SKEW):
    """The load on the grid whose resistance is nearest (1 + skew) times the load's, by the model's own width."""
    target = load.resistance() * (1 + skew)
    candidates = [Rppd(load.name, round(load.w - step * kit.GRID, 4), load.l, load.b, load.ps) for step in range(0, 40)]
    return min(candidates, key=lambda candidate: abs(candidate.resistance() - target))


def renamed(text, old, new):
    return text.replace(f".subckt {old} ", f".subckt {new} ").replace(f".ends {old}", f".ends {new}")


def schematic_cells(qrxo, factor, skew, folder):
    """The schematic qrxo with its coupling at a multiple of its width and the Q core's loads skewed."""
    core = dataclasses.replace(qrxo.core, coupling=coupling_at(qrxo.core, factor))
    core_q = dataclasses.replace(core, load=skewed_load(core.load, skew)) if skew else core
    top = netlist.subcircuit(dataclasses.replace(qrxo, core=core), "murqo coupling")
    top = re.sub(r"(?m)^(XQ .*) rxo_core$", r"\1 rxo_core_q", top)
    text = "\n".join([netlist.subcircuit(core, "murqo coupling"),
                      renamed(netlist.subcircuit(core_q, "murqo coupling"), "rxo_core", "rxo_core_q"),
                      netlist.subcircuit(qrxo.bank, "murqo coupling"), top])
    path = Path(folder, "cells.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.resolve(), core_q.load.resistance() / core.load.resistance() - 1


def skew_extracted(text, skew=SKEW):
    """An extracted qrxo with the Q core's two loads (the rppd from VDD to QP and QN) narrowed by a skew, and the skew
    in resistance that the grid allows."""
    found = 0
    applied = math.nan
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("X") and "rppd" in fields:
            nets = {field.split("__")[0].upper() for field in fields[1:3]}
            if "VDD" in nets and nets & {"QP", "QN"}:
                load = {key: float(value[:-1]) for key, value in (field.split("=") for field in fields if "=" in field
                                                                 and field.split("=")[0] in ("w", "l"))}
                original = Rppd("load", load["w"], load["l"])
                skewed = skewed_load(original, skew)
                applied = skewed.resistance() / original.resistance() - 1
                line = re.sub(r"\bw=[\d.]+u", f"w={skewed.w:g}u", line)
                found += 1
        lines.append(line)
    if found != 2:
        raise ValueError(f"{found} loads of the Q core found in the extracted netlist, not two")
    return "\n".join(lines) + "\n", applied


def run_pair(plan, place, header, cells, starts, folder, stop_ns):
    """The corrected error and r of the two starts on one netlist."""
    finals, frequencies = [], []
    for label, _, start in starts:
        run_folder = Path(folder, label)
        deck = lo.deck(plan, place, header, cells, lock.initial(start), stop_ns, name="coupling", cell="qrxo")
        ngspice.run(deck, run_folder, name="coupling")
        phase, frequency, reason = quad.final_phase(run_folder)
        if not math.isfinite(phase):
            return math.nan, math.nan, 0.0
        finals.append(phase)
        frequencies.append(frequency)
    reading = quad.correct([phase for _, phase, _ in starts], finals, limit=0.999)
    return reading.error_deg, reading.ratio, min(frequencies)


def setting(arguments):
    """The band plan, the sized qrxo, the quad bench's starts, the corner and the code of the studies."""
    spec = specification.load(arguments.spec)
    build = Path(arguments.build)
    plan = bench.read_plan(build / "qrxo.plan.json")
    return (build, plan, blocks.read(build / "qrxo.sizes.json"), quad.read_starts(quad.STARTS), spec.corner(CORNER),
            lo.best_place(plan, CONDITION))


def main(arguments):
    build, plan, qrxo, starts, corner, place = setting(arguments)
    folder = build / "coupling"
    header = folder / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(f"* {corner.name}\n" + ngspice.header(corner))

    # schematic sweep, with and without the skew
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = {}
        for factor in FACTORS:
            for skew in (0.0, SKEW):
                run_folder = folder / f"schematic_{factor:g}_{skew:g}"
                cells, applied = schematic_cells(qrxo, factor, skew, run_folder)
                runs[factor, skew] = (applied, pool.submit(run_pair, plan, place, header.resolve(), cells, starts,
                                                           run_folder, arguments.stop))
        points = []
        for factor in FACTORS:
            applied, skewed = runs[factor, SKEW]
            error, ratio, frequency = skewed.result()
            baseline, baseline_ratio, _ = runs[factor, 0.0][1].result()
            points.append(Point(factor, coupling_at(qrxo.core, factor), applied, error, ratio, baseline,
                                baseline_ratio, frequency))
            print(f"murqo coupling: schematic, {factor:g} times the coupling: error {error:+.3f} degrees "
                  f"(r {ratio:.3g}) with the skew, {baseline:+.3f} without, {frequency:.3f} GHz", flush=True)

    # extracted points, from the sign-off runs' netlists
    extracted = {}
    for entry in arguments.extracted:
        factor, source = float(entry.split("=", 1)[0]), entry.split("=", 1)[1]
        if not source or not Path(source).is_file():
            print(f"murqo coupling: extracted, {factor:g} times: no netlist at {source}; not run", flush=True)
            continue
        results = []
        applied = 0.0
        for skew in (0.0, SKEW):
            run_folder = folder / f"extracted_{factor:g}_{skew:g}"
            run_folder.mkdir(parents=True, exist_ok=True)
            text = Path(source).read_text()
            cells = run_folder / "cells.spice"
            if skew:
                text, applied = skew_extracted(text)
            cells.write_text(text)
            results.append(run_pair(plan, place, header.resolve(), cells.resolve(), starts, run_folder, arguments.stop))
        extracted[factor] = (results, applied)
        print(f"murqo coupling: extracted, {factor:g} times: error {results[1][0]:+.3f} degrees (r {results[1][1]:.3g}) "
              f"with the skew, {results[0][0]:+.3f} without", flush=True)

    write(points, extracted, Path(arguments.out), arguments)
    return 0


def write(points, extracted, out, arguments):
    out.mkdir(parents=True, exist_ok=True)
    path = out / "coupling_sweep.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo coupling (make study): quadrature error at {CONDITION} with the Q core's loads "
                     f"{SKEW * 100:g} % higher, two starts of {arguments.stop:g} ns corrected by 1 - r, and the same "
                     f"without the skew\n")
        writer = csv.writer(stream)
        writer.writerow(["netlist", "factor", "coupling_w_um", "coupling_ng", "skew_pct", "error_deg", "ratio",
                         "baseline_deg", "baseline_ratio", "skew_error_deg", "f_ghz"])
        for point in points:
            writer.writerow(["schematic", f"{point.factor:g}", f"{point.coupling.w:g}", point.coupling.ng,
                             f"{point.skew * 100:.3f}", f"{point.error_deg:.4f}", f"{point.ratio:.4g}",
                             f"{point.baseline_deg:.4f}", f"{point.baseline_ratio:.4g}",
                             f"{point.error_deg - point.baseline_deg:.4f}", f"{point.f_ghz:.4f}"])
        for factor, (((baseline, baseline_ratio, _), (error, ratio, frequency)), applied) in sorted(extracted.items()):
            writer.writerow(["extracted", f"{factor:g}", "", "", f"{applied * 100:.3f}", f"{error:.4f}", f"{ratio:.4g}",
                             f"{baseline:.4f}", f"{baseline_ratio:.4g}", f"{error - baseline:.4f}", f"{frequency:.4f}"])
    print(f"murqo coupling: wrote {path}")

    # plot of the error that the skew adds
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("murqo coupling: matplotlib is missing, so no plot was written; install murqo's study extra")
        return
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.plot([point.factor for point in points], [abs(point.error_deg - point.baseline_deg) for point in points],
              "o-", label="schematic")
    if extracted:
        factors = sorted(extracted)
        axes.plot(factors, [abs(extracted[factor][0][1][0] - extracted[factor][0][0][0]) for factor in factors], "s",
                  label="extracted")
    axes.set_xscale("log")
    axes.set_yscale("log")
    chosen = next(point.coupling.w for point in points if point.factor == 1.0)
    axes.set_xlabel(f"coupling width / chosen width ({chosen:g} um)")
    axes.set_ylabel(f"|quadrature error| from a {SKEW * 100:g} % load skew (degrees)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    axes.set_title("written by murqo coupling (make study)", fontsize=8)
    figure.savefig(out / "coupling_sweep.svg", metadata={"Description": "written by murqo coupling (make study) from "
                                                                       "doc/results/coupling_sweep.csv"})
    print(f"murqo coupling: wrote {out / 'coupling_sweep.svg'}")


# kit mismatch of one rppd

RESISTORS = ((4.0, 1.68), (8.0, 3.36), (1.0, 3.885))
SAMPLES = 40


def resistor_sample(seed, width, length, folder):
    """Two rppd of one size in one mismatch sample, their resistances in ohm from a 1 mA source each."""
    resistor = Rppd("sample", width, length)
    deck = "\n".join([f"* rppd mismatch sample {seed}",
                      f".lib {ngspice.model_folder()}/cornerRES.lib res_typ_mismatch",
                      f".option seed={seed}",
                      ".temp 27",
                      "ia 0 a 1m", resistor.spice("ra", "a", "0", "0"),
                      "ib 0 b 1m", resistor.spice("rb", "b", "0", "0"),
                      ".control", "op", "let ra_ohm = v(a) * 1000", "let rb_ohm = v(b) * 1000", "print ra_ohm rb_ohm",
                      ".endc", ".end", ""])
    printed = ngspice.values(ngspice.run(deck, Path(folder), name="rppd"))
    if "ra_ohm" not in printed or "rb_ohm" not in printed:
        raise ngspice.NgspiceError(f"{folder}: the run printed no resistance")
    return printed["ra_ohm"], printed["rb_ohm"]


def resistor_mismatch(arguments):
    """Relative sigma of one rppd and of the difference of two, at each size, over fixed seeds."""
    import numpy as np

    folder = Path(arguments.build) / "rppd_mismatch"
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for width, length in RESISTORS:
            futures = [pool.submit(resistor_sample, seed, width, length, folder / f"{width:g}x{length:g}_{seed}")
                       for seed in range(1, SAMPLES + 1)]
            values = np.array([future.result() for future in futures])
            single = values[:, 0].std(ddof=1) / values[:, 0].mean()
            pair = ((values[:, 0] - values[:, 1]) / values.mean(axis=1)).std(ddof=1)
            rows.append([f"{width:g}", f"{length:g}", f"{width * length:g}", f"{values.mean():.2f}",
                         f"{single * 100:.3f}", f"{pair * 100:.3f}", f"{single * 100 * math.sqrt(width * length):.3f}"])
            print(f"murqo mismatch: rppd {width:g} x {length:g} um: {values.mean():.1f} ohm, sigma {single * 100:.3f} % "
                  f"alone and {pair * 100:.3f} % between two", flush=True)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "rppd_mismatch.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo mismatch (make study): {SAMPLES} samples with seeds 1 to {SAMPLES} of two "
                     f"rppd of each size at typ and 27 C\n")
        writer = csv.writer(stream)
        writer.writerow(["w_um", "l_um", "area_um2", "mean_ohm", "sigma_pct", "pair_sigma_pct", "sigma_pct_times_root_area"])
        writer.writerows(rows)
    print(f"murqo mismatch: wrote {path}")
    return 0


# quadrature spread of each device class's mismatch

CLASSES = {"all": ("mos", "res", "cap"), "mos": ("mos",), "res": ("res",), "cap": ("cap",)}
BUDGET_SAMPLES = 40


def class_header(corner, classes, seed):
    """The corner's models with the mismatch of the given device classes only, at one seed."""
    folder = ngspice.model_folder()
    twin = {"mos": "_mismatch" if "mos" in classes else "", "res": "_mismatch" if "res" in classes else "",
            "cap": "_mismatch" if "cap" in classes else ""}
    return "\n".join([f"* {corner.name}, mismatch of {', '.join(classes)}, seed {seed}",
                      f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{twin['mos']}",
                      f".lib {folder}/cornerRES.lib res_{corner.res}{twin['res']}",
                      f".lib {folder}/cornerCAP.lib cap_{corner.cap}{twin['cap']}",
                      f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""])


def budget(arguments):
    """The quadrature error's spread on the schematic qrxo with each device class's mismatch alone and all together."""
    import numpy as np

    build, plan, qrxo, starts, corner, place = setting(arguments)
    folder = build / "budget"
    cells, _ = schematic_cells(qrxo, 1.0, 0.0, folder)

    def sample(name, seed):
        run_folder = folder / f"{name}_{seed}"
        header = run_folder / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(class_header(corner, CLASSES[name], seed))
        return run_pair(plan, place, header.resolve(), cells, starts, run_folder, quad.STOP_NS)[0]

    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {(name, seed): pool.submit(sample, name, seed) for name in CLASSES
                   for seed in range(1, BUDGET_SAMPLES + 1)}
        for name in CLASSES:
            errors = np.array([futures[name, seed].result() for seed in range(1, BUDGET_SAMPLES + 1)])
            rows.append([name, len(errors), f"{errors.mean():.4f}", f"{errors.std(ddof=1):.4f}"])
            print(f"murqo budget: {name}: mean {errors.mean():+.3f} degrees, sigma {errors.std(ddof=1):.3f} degrees "
                  f"over {len(errors)} samples", flush=True)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "quadrature_budget.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo budget (make study): quadrature error of the schematic qrxo at {CONDITION}, "
                     f"the quad bench's two starts of {quad.STOP_NS:g} ns, with the mismatch of each device class alone "
                     f"and of all, seeds 1 to {BUDGET_SAMPLES}\n")
        writer = csv.writer(stream)
        writer.writerow(["mismatch", "samples", "mean_deg", "sigma_deg"])
        writer.writerows(rows)
    print(f"murqo budget: wrote {path}")
    return 0


def register_budget(commands):
    parser = commands.add_parser("budget", help="quadrature spread of each device class's mismatch on the schematic")
    parser.add_argument("--out", default="doc/results", help="folder of the table (default doc/results)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")


def register_mismatch(commands):
    parser = commands.add_parser("mismatch", help="kit mismatch of one rppd at several sizes")
    parser.add_argument("--out", default="doc/results", help="folder of the table (default doc/results)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")


def register(commands):
    parser = commands.add_parser("coupling", help="quadrature error against coupling width under a 1 %% load skew")
    parser.add_argument("--out", default="doc/results", help="folder of the table and plot (default doc/results)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--stop", type=float, default=STOP_NS, help=f"run length in ns (default {STOP_NS:g})")
    parser.add_argument("--extracted", nargs="*", default=list(EXTRACTED),
                        help="extracted qrxo netlists as FACTOR=PATH (default: the sign-off run's, the coupling_tenth "
                             "fault run's, and build/coupling_half's)")
