"""Quadrature bench of the QRXO"""

import argparse
import csv
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from murqo import bench, lo, lock, measure, ngspice

STARTS = "benches/quad_starts.csv"
STOP_NS = 6.5
# The phase of Q behind I moves by hundredths of a degree between a 10 ps and a 20 ps step, where the frequency
# moves by about half a percent, because both cores take the same steps; the reading costs a third less at 20 ps.
# On lo_mixer, 24 samples at 25 ps read within 0.019 degrees of the same at 20 ps, and cost a fifth less; at 30 ps
# they moved by up to 0.17 degrees (doc/budget.rst).
STEP_PS = 25
TARGET_DEG = 90.0
# The part of the starting difference that may remain at the end for the reading to stand.
RATIO_LIMIT = 0.3
# Printed for a sample whose reading cannot stand: far outside any quadrature limit.
FAILED_DEG = 1000.0
FINAL_SAMPLES = 8


class BenchError(bench.BenchError):
    """A quad bench that cannot run."""


@dataclasses.dataclass(frozen=True)
class Reading:
    """The corrected quadrature error of one sample, or a failed one with its reason."""

    error_deg: float
    ratio: float
    mean_error_deg: float
    reason: str

    @property
    def stands(self):
        return math.isfinite(self.error_deg) and abs(self.error_deg) < FAILED_DEG


def correct(starts, finals, limit=RATIO_LIMIT, target=TARGET_DEG):
    """The error of the settled phase from two starts on either side of the target and their final phases.

    Both runs approach target + e along the same decay, so the mean of their final errors is
    e (1 - r), with r the ratio of their final to their starting difference, and e is that mean
    over (1 - r). A reading where r exceeds the limit has not settled enough to stand.
    """
    values = [float(value) for value in (*starts, *finals)]
    if len(starts) != 2 or len(finals) != 2 or not all(math.isfinite(value) for value in values):
        raise BenchError(f"two finite starting and final phases are needed, not {starts!r} and {finals!r}")
    if isinstance(limit, bool) or not (isinstance(limit, (int, float)) and 0 < limit < 1):
        raise BenchError(f"the limit of r must lie between 0 and 1, not {limit!r}")
    start_difference = starts[0] - starts[1]
    if start_difference == 0:
        raise BenchError("the two starts have the same phase")
    ratio = (finals[0] - finals[1]) / start_difference
    mean_error = (finals[0] + finals[1]) / 2 - target
    if not abs(ratio) <= limit:
        return Reading(FAILED_DEG, ratio, mean_error,
                       f"r = {ratio:.3g} exceeds {limit:g}: the starts have not settled enough")
    return Reading(mean_error / (1 - ratio), ratio, mean_error,
                   f"mean error {mean_error:+.3f} degrees over 1 - r = {1 - ratio:.3g}")


def read_starts(path):
    """The two starts {name: (phase, .ic values)}, outputs below vdd and timing nodes as they are."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file; run 'python3 benches/quad_starts.py'") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    nodes = lock.OUTPUTS + lock.TIMING
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or rows[0] != ["start", "phase_deg", *nodes]:
        raise BenchError(f"{path}: the header must be 'start,phase_deg,{','.join(nodes)}'")
    starts = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != len(rows[0]):
                raise ValueError
            phase = float(row[1])
            values = [float(field) for field in row[2:]]
        except ValueError:
            raise BenchError(f"{path}: row {number} is not a name, a phase and {len(nodes)} voltages") from None
        if not all(math.isfinite(value) and 0 <= value <= 1.0 for value in values) or not math.isfinite(phase):
            raise BenchError(f"{path}: row {number} holds a value outside 0 to 1 V or a phase that is not finite")
        starts.append((row[0], phase, dict(zip(nodes, values))))
    if len(starts) != 2:
        raise BenchError(f"{path}: {len(starts)} starts, two are needed")
    if starts[0][1] == starts[1][1]:
        raise BenchError(f"{path}: the two starts have the same phase")
    return starts


def final_phase(folder, samples=FINAL_SAMPLES, until_ns=None):
    """The mean phase of Q behind I over the last samples of a run, or of its first until_ns, or the reason it has none."""
    try:
        times_i, values_i = measure.read_waveform(Path(folder, "i.txt"))
        times_q, values_q = measure.read_waveform(Path(folder, "q.txt"))
        if until_ns is not None:
            until = until_ns * 1e-9
            if min(times_i[-1], times_q[-1]) < until * (1 - 1e-6):
                raise BenchError(f"{folder}: the run ends before {until_ns:g} ns")
            values_i, times_i = values_i[times_i <= until], times_i[times_i <= until]
            values_q, times_q = values_q[times_q <= until], times_q[times_q <= until]
        oscillation_i = measure.oscillation(times_i, values_i)
        oscillation_q = measure.oscillation(times_q, values_q)
        track = measure.phase_track(times_i, values_i, times_q, values_q)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    for name, oscillation in (("I", oscillation_i), ("Q", oscillation_q)):
        if not oscillation.alive:
            return math.nan, 0.0, f"{name}: {oscillation.reason}"
    last = track.phases[-samples:]
    if len(last) < samples or not np.all(np.isfinite(last)):
        return math.nan, oscillation_i.f_ghz, f"fewer than {samples} phase samples at the end"
    return float(np.mean(last)), oscillation_i.f_ghz, "settled"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.quad", description="Quadrature bench of the extracted qrxo.")
    parser.add_argument("--plan", default=bench.PLAN, help=f"band plan of murqo size (default {bench.PLAN})")
    parser.add_argument("--starts", default=STARTS, help=f"the two starts (default {STARTS})")
    parser.add_argument("--stop", type=float, default=STOP_NS, help=f"length of each run in ns (default {STOP_NS:g})")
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
        starts = read_starts(arguments.starts)
        if arguments.cell == "lo_mixer":
            lo.check_nodes(cells, lo.inner_nodes(arguments.cell, lock.initial(starts[0][2])))
        place, _ = lo.code(plan, condition, header, cells, Path(run_folder, "search"), log, arguments.cell)

        # both starts at the plan's code, with the sample's one mismatch
        finals, frequencies, reasons = [], [], []
        for label, _, start in starts:
            folder = Path(run_folder, label)
            deck = lo.deck(plan, place, header, cells, lock.initial(start), arguments.stop, name="quad", step_ps=STEP_PS,
                           cell=arguments.cell, condition=name)
            try:
                ngspice.run(deck, folder, name="quad")
            except ngspice.NgspiceError as error:
                raise BenchError(str(error)) from None
            phase, frequency, reason = final_phase(folder)
            # a phase read while the mixer's gates still move fails
            if arguments.cell == "lo_mixer" and math.isfinite(phase):
                unsettled = lo.unsettled(lo.read_gates(folder, frequency, arguments.stop))
                if unsettled:
                    phase, reason = math.nan, unsettled
            finals.append(phase)
            frequencies.append(frequency)
            reasons.append(f"{label}: {reason}")
    except bench.BenchError as error:
        log(f"quad: {error}")
        return 1

    if all(math.isfinite(phase) for phase in finals):
        reading = correct([phase for _, phase, _ in starts], finals)
    else:
        reading = Reading(FAILED_DEG, math.nan, math.nan, "dead or decaying: " + "; ".join(reasons))
    print(f"error_deg = {reading.error_deg:.6g}")
    if math.isfinite(reading.ratio):
        print(f"ratio = {reading.ratio:.4g}")
    print(f"f_ghz = {min(frequencies):.6g}")
    print(f"code_place = {place}")
    log(f"quad: {name}, code place {place}, {arguments.stop:g} ns: final phases "
        + ", ".join(f"{phase:.3f}" for phase in finals) + f"; {reading.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
