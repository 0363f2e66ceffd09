"""Lock bench of the QRXO"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from murqo import bench, lag, lo, measure, ngspice

STARTS = "benches/lock_starts.csv"
# The longest lock on lo_mixer took 3.3 ns (slow, start 7), and a lock needs its last four cycles, about 1.7 ns, in
# the window, so 8 ns reads every lock up to about 6 ns; a later one reads as not locked, stricter than the row's
# 60 ns. The 36 lock and sense runs of 12 ns at tt, slow, fast and fast_hot, with the mixer's ratio guard at 2.0,
# read the same lock times to 0.1 ps when cut at 8 ns and at 6 ns (doc/budget.rst).
STOP_NS = 8.0
# Printed for a start that has not locked by the end of its run: longer than any run or lock-time limit.
UNSETTLED_NS = 1000.0
OUTPUTS = ("ip", "in", "qp", "qn")
TIMING = ("isp", "isn", "qsp", "qsn")
# Outputs are drawn below vdd, the timing nodes above ground, in V.
OUTPUT_RANGE = (0.05, 0.65)
TIMING_RANGE = (0.15, 0.55)
LEAST_DIFFERENTIAL = 0.05


class BenchError(bench.BenchError):
    """A lock bench that cannot run."""


# starts

def _core(generator):
    """One core's outputs and timing nodes, drawn until both its differentials are at least the least one."""
    while True:
        outputs = generator.uniform(*OUTPUT_RANGE, size=2)
        timing = generator.uniform(*TIMING_RANGE, size=2)
        if abs(outputs[0] - outputs[1]) >= LEAST_DIFFERENTIAL and abs(timing[0] - timing[1]) >= LEAST_DIFFERENTIAL:
            return [round(float(value), 3) for value in outputs], [round(float(value), 3) for value in timing]


def draw(count, seed, in_phase=True):
    """Starts of both cores with a non-zero differential on each; the first has the Q core in the I core's state."""
    generator = np.random.default_rng(seed)
    starts = []
    for number in range(count):
        outputs_i, timing_i = _core(generator)
        outputs_q, timing_q = (outputs_i, timing_i) if in_phase and number == 0 else _core(generator)
        starts.append(dict(zip(OUTPUTS + TIMING, outputs_i + outputs_q + timing_i + timing_q)))
    return starts


def write_starts(path, starts, source):
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by {source}: outputs in V below vdd, timing nodes in V above ground\n")
        writer = csv.writer(stream)
        writer.writerow(["start", *OUTPUTS, *TIMING])
        for number, start in enumerate(starts, start=1):
            writer.writerow([number] + [f"{start[node]:.3f}" for node in OUTPUTS + TIMING])


def read_starts(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or rows[0] != ["start", *OUTPUTS, *TIMING]:
        raise BenchError(f"{path}: the header must be 'start,{','.join(OUTPUTS + TIMING)}'")
    starts = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != len(rows[0]):
                raise ValueError
            name = int(row[0])
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise BenchError(f"{path}: row {number} is not a start number and {len(OUTPUTS + TIMING)} voltages") from None
        if name in starts:
            raise BenchError(f"{path}: row {number} repeats start {name}")
        ranges = [OUTPUT_RANGE] * len(OUTPUTS) + [TIMING_RANGE] * len(TIMING)
        if not all(math.isfinite(value) and low <= value <= high for value, (low, high) in zip(values, ranges)):
            raise BenchError(f"{path}: row {number} holds a voltage outside the drawn ranges")
        start = dict(zip(OUTPUTS + TIMING, values))
        if min(abs(start["ip"] - start["in"]), abs(start["qp"] - start["qn"]),
               abs(start["isp"] - start["isn"]), abs(start["qsp"] - start["qsn"])) < LEAST_DIFFERENTIAL - 1e-9:
            raise BenchError(f"{path}: row {number} is too near the balanced start, which a simulation never leaves")
        starts[name] = start
    if not starts:
        raise BenchError(f"{path}: no starts")
    return starts


def initial(start):
    """The .ic values of a start: outputs below vdd, timing nodes as they are."""
    values = {node: f"{{vdd-{start[node]:g}}}" for node in OUTPUTS}
    values.update({node: f"{start[node]:g}" for node in TIMING})
    return values


def chosen_start(arguments, environment):
    """The .ic values of the run: the wrong-sense start, or the numbered start of the sign-off parameter."""
    if arguments.wrong_sense:
        return "wrong-sense", lag.WRONG
    starts = read_starts(arguments.starts)
    text = environment.get("SIGNOFF_START")
    if text is None:
        raise BenchError("the setting SIGNOFF_START is missing, and --wrong-sense is not given")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value == int(value)):
        raise BenchError(f"SIGNOFF_START = {text!r} is not a start number")
    number = int(value)
    if number not in starts:
        raise BenchError(f"{arguments.starts} has no start {number}")
    return f"start {number}", initial(starts[number])


# run

def judge(folder):
    """Lock and frequency of a finished run."""
    try:
        times_i, values_i = measure.read_waveform(Path(folder, "i.txt"))
        times_q, values_q = measure.read_waveform(Path(folder, "q.txt"))
        locked = measure.lock(times_i, values_i, times_q, values_q)
        oscillation = measure.oscillation(times_i, values_i)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return locked, oscillation


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.lock", description="Lock bench of the extracted qrxo.")
    parser.add_argument("--plan", default=bench.PLAN, help=f"band plan of murqo size (default {bench.PLAN})")
    parser.add_argument("--starts", default=STARTS, help=f"numbered starts (default {STARTS})")
    parser.add_argument("--wrong-sense", action="store_true", help="start settled with Q leading I instead")
    parser.add_argument("--stop", type=float, default=STOP_NS, help=f"length of the run in ns (default {STOP_NS:g})")
    parser.add_argument("--cell", choices=lo.CELLS, default="lo_mixer",
                        help="the extracted cell: lo_mixer, or the qrxo alone with bench capacitors (default lo_mixer)")
    arguments = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        plan = bench.read_plan(arguments.plan)
        header, cells, run_folder = bench.settings(os.environ)
        condition = bench.condition(plan, os.environ)
        name = condition.name
        label, start = chosen_start(arguments, os.environ)
        if arguments.cell == "lo_mixer":
            lo.check_nodes(cells, lo.inner_nodes(arguments.cell, start))
        place, _ = lo.code(plan, condition, header, cells, Path(run_folder, "search"), log, arguments.cell)

        # one run at the plan's code
        folder = Path(run_folder, "lock")
        deck = lo.deck(plan, place, header, cells, start, arguments.stop, name="lock", cell=arguments.cell,
                       condition=name)
        try:
            ngspice.run(deck, folder, name="lock")
        except ngspice.NgspiceError as error:
            raise BenchError(str(error)) from None
        locked, oscillation = judge(folder)
        # a lock read while the mixer's gates still move fails
        unsettled = None
        if arguments.cell == "lo_mixer" and oscillation.alive:
            unsettled = lo.unsettled(lo.read_gates(folder, oscillation.f_ghz, arguments.stop))
    except bench.BenchError as error:
        log(f"lock: {error}")
        return 1

    held = locked.locked and unsettled is None
    print(f"lock_ns = {locked.lock_ns if held else UNSETTLED_NS:.6g}")
    print(f"i_leads_q = {int(held)}")
    print(f"f_ghz = {oscillation.f_ghz:.6g}")
    print(f"code_place = {place}")
    log(f"lock: {name}, {label}, code place {place} {plan['codes'][place]}, {arguments.stop:g} ns: {locked.reason}; "
        f"final phase {locked.phase_deg:.2f} degrees" + (f"; {unsettled}" if unsettled else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
