"""LO bench of the QRXO: band and bank code search"""

import argparse
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

from murqo import measure, ngspice

PLAN = "build/qrxo.plan.json"
STOP_NS = 8.0
# The largest step whose frequency and swing stay within 0.2 % of a 1 ps run on the extracted qrxo.
MAX_STEP_PS = 10
MAX_RUNS = 4
PLACES = 32
OUTPUTS = ("ip", "in", "qp", "qn")


class BenchError(RuntimeError):
    """A bench that cannot run: a missing or garbled plan or setting, or a simulation that failed."""


@dataclasses.dataclass(frozen=True)
class Run:
    place: int
    alive: bool
    f_ghz: float
    swing_mvpp: float
    idd_ma: float
    reason: str


# search

def inside(f_ghz, band):
    return band[0] <= f_ghz <= band[1]


def distance(f_ghz, band):
    """How far a frequency lies outside the band, relative to the nearer edge; 0 inside."""
    low, high = band
    if f_ghz < low:
        return (low - f_ghz) / low
    if f_ghz > high:
        return (f_ghz - high) / high
    return 0.0


def known(predicted):
    """Places that the plan predicts; it leaves out codes at which the schematic cores did not settle."""
    return [place for place in range(len(predicted)) if predicted[place] is not None]


def first_place(predicted, band):
    """The predicted place nearest the band's centre on a log scale."""
    centre = math.sqrt(band[0] * band[1])
    return min(known(predicted), key=lambda place: abs(math.log(predicted[place] / centre)))


def search(predicted, band, simulate, max_runs=MAX_RUNS):
    """Run codes from the prediction until one lies in band, the oscillator is dead, or no code is left.

    The frequency falls along the code order, so a run above the band moves to a later place and
    one below it to an earlier place. Each next place comes from the prediction scaled by the last
    run's error. Returns the run to report and every run made, in order.
    """
    if len(predicted) != PLACES or not known(predicted) or \
            not all(value > 0 for value in predicted if value is not None):
        raise BenchError(f"the prediction must hold {PLACES} frequencies, positive where given")
    centre = math.sqrt(band[0] * band[1])
    place = first_place(predicted, band)
    runs = []
    while len(runs) < max_runs:
        run = simulate(place)
        runs.append(run)
        if not run.alive or inside(run.f_ghz, band):
            break

        # next place by the corrected prediction, on the side the run asks for
        scale = run.f_ghz / predicted[place]
        tried = {earlier.place for earlier in runs}
        later = run.f_ghz > band[1]
        candidates = [other for other in known(predicted)
                      if other not in tried and (other > place if later else other < place)]
        if not candidates:
            break
        place = min(candidates, key=lambda other: abs(math.log(predicted[other] * scale / centre)))

    dead = [run for run in runs if not run.alive]
    if dead:
        return dead[0], runs
    return min(runs, key=lambda run: (distance(run.f_ghz, band), abs(math.log(run.f_ghz / centre)))), runs


# one ngspice run

def deck(plan, place, header, cells, start=None, stop_ns=STOP_NS, name="lo", probes=(), step_ps=MAX_STEP_PS):
    """The bench at a code place, from the plan's start in the intended sense unless another is given, with a maximum
    time step of step_ps.

    Extra probes are saved besides the outputs and written to nodes.txt.
    """
    lines = qrxo_lines(plan, place, f"* {name} bench at code place {place}", header, cells)
    lines.append("* bench capacitors standing in for the mixer's gate load")
    lines += [f"cmixer_{net} {net} 0 {plan['load_f']:.6g}" for net in OUTPUTS]

    start = start or plan["start"]
    values = [f"v({net})={start[net]}" for net in OUTPUTS] + \
             [f"v(xdut.{net})={start[net]}" for net in start if net not in OUTPUTS]
    # KLU solves the extracted netlist about four times faster than the default solver, with the same result.
    # Only the probed nodes are saved, to keep the extracted runs small.
    lines += [".ic " + " ".join(values), *transient(["v(ip)", "v(in)", "v(qp)", "v(qn)", *probes], stop_ns, step_ps,
                                                    {"i.txt": "v(ip)-v(in)", "q.txt": "v(qp)-v(qn)",
                                                     **({"nodes.txt": " ".join(probes)} if probes else {})})]
    return "\n".join(lines)


def qrxo_lines(plan, place, title, header, cells):
    """The deck's title and includes, the supply, the reference, the code's bits and the qrxo."""
    bits = plan["bits"][place]
    lines = [title,
             f'.include "{header}"',
             f'.include "{cells}"',
             "vdd vdd 0 {vdd}",
             f"iref vdd ibias {plan['reference_a']:.6g}"]
    lines += [f"v{bit.lower()} {bit.lower()} 0 {{vdd*{int(bits[bit])}}}" for bit in ("B0", "B1", "B2", "K0", "K1")]
    lines.append("xdut vdd 0 ibias ip in qp qn b0 b1 b2 k0 k1 qrxo")
    return lines


def transient(saved, stop_ns, step_ps, written):
    """The transient and its control block: the supply's mean current over the second half as idd_ma, and each file
    of written {name: vectors}."""
    return [".option klu",
            " ".join([".save", *saved, "i(vdd)"]),
            f".tran {step_ps:g}p {stop_ns:g}n 0 {step_ps:g}p",
            ".control",
            "set num_threads=1",
            "run",
            f"meas tran idd_avg avg i(vdd) from={stop_ns / 2:g}n to={stop_ns:g}n",
            "let idd_ma = -1000 * idd_avg",
            "print idd_ma",
            "set wr_singlescale",
            "set wr_vecnames",
            *(f"wrdata {name} {vectors}" for name, vectors in written.items()),
            ".endc",
            ".end",
            ""]


def read_run(folder, place, printed):
    """The run's figures from its waveforms and printed measures; dead where it decays, stops or turns."""
    if "idd_ma" not in printed:
        raise BenchError(f"{folder}: the run printed no idd_ma")
    try:
        times, values = measure.read_waveform(Path(folder, "i.txt"))
        quadrature = measure.read_waveform(Path(folder, "q.txt"))
        in_phase = measure.oscillation(times, values)
        in_quadrature = measure.oscillation(*quadrature)
        sense = measure.i_leads_q(times, values, *quadrature)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if not in_phase.alive:
        return Run(place, False, 0.0, 0.0, printed["idd_ma"], f"I: {in_phase.reason}")
    if not in_quadrature.alive:
        return Run(place, False, 0.0, 0.0, printed["idd_ma"], f"Q: {in_quadrature.reason}")
    if not sense:
        return Run(place, False, 0.0, 0.0, printed["idd_ma"],
                   f"the run ended with Q leading I at {in_phase.f_ghz:.4g} GHz")
    return Run(place, True, in_phase.f_ghz, min(in_phase.swing_mvpp, in_quadrature.swing_mvpp), printed["idd_ma"],
               in_phase.reason)


def simulator(plan, header, cells, folder, log):
    def simulate(place):
        run_folder = Path(folder, f"code{place:02d}")
        try:
            text = ngspice.run(deck(plan, place, header, cells), run_folder, name="lo")
        except ngspice.NgspiceError as error:
            raise BenchError(str(error)) from None
        run = read_run(run_folder, place, ngspice.values(text))
        state = f"{run.f_ghz:.4f} GHz, {run.swing_mvpp:.0f} mVpp" if run.alive else f"dead ({run.reason})"
        log(f"lo: code place {place} {plan['codes'][place]}: {state}")
        return run
    return simulate


# plan and settings

def read_plan(path):
    path = Path(path)
    try:
        plan = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file; run 'murqo size'") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    needed = ("band_ghz", "reference_a", "load_f", "codes", "bits", "predicted_ghz", "start")
    if not isinstance(plan, dict) or any(key not in plan for key in needed):
        raise BenchError(f"{path}: not a band plan of murqo size")
    if len(plan["codes"]) != PLACES or len(plan["bits"]) != PLACES:
        raise BenchError(f"{path}: the plan does not hold {PLACES} codes")
    return plan


def settings(environment):
    """The header, netlist and run folder that signoff gives a command bench."""
    for setting in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(setting):
            raise BenchError(f"the setting {setting} is missing")
    return environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"]


def best_place(plan, name):
    """The place that the plan predicts nearest the band's centre at one of its conditions."""
    return first_place(plan["predicted_ghz"][name], tuple(plan["band_ghz"]))


def condition(environment):
    try:
        corner = environment["SIGNOFF_CORNER"]
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BenchError(f"the setting {error.args[0]} is missing") from None
    except ValueError as error:
        raise BenchError(f"a supply or temperature setting is not a number ({error})") from None
    return f"{corner}_{vdd:g}V_{temp:g}C"


def prediction(plan, name):
    """The plan's prediction at a condition, or, for a condition it does not hold, the mean of those it does."""
    predicted = plan["predicted_ghz"]
    if name in predicted:
        return predicted[name]
    every = list(predicted.values())
    means = []
    for place in range(PLACES):
        given = [values[place] for values in every if values[place] is not None]
        means.append(sum(given) / len(given) if given else None)
    return means


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.lo", description="LO bench of the extracted qrxo.")
    parser.add_argument("--plan", default=PLAN, help=f"band plan of murqo size (default {PLAN})")
    arguments = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        plan = read_plan(arguments.plan)
        name = condition(os.environ)
        header, cells, folder = settings(os.environ)
        band = tuple(plan["band_ghz"])
        predicted = prediction(plan, name)
        simulate = simulator(plan, header, cells, folder, log)
        chosen, runs = search(predicted, band, simulate)
    except BenchError as error:
        log(f"lo: {error}")
        return 1

    error_pct = 100 * (chosen.f_ghz / predicted[chosen.place] - 1) if chosen.alive else -100.0
    print(f"f_ghz = {chosen.f_ghz:.6g}")
    print(f"idd_ma = {chosen.idd_ma:.6g}")
    print(f"out_swing_mvpp = {chosen.swing_mvpp:.6g}")
    print(f"code_place = {chosen.place}")
    print(f"plan_error_pct = {error_pct:.4g}")
    print(f"runs = {len(runs)}")
    log(f"lo: {name}: reported code place {chosen.place} {plan['codes'][chosen.place]} after {len(runs)} run(s); "
        f"{'in band' if chosen.alive and inside(chosen.f_ghz, band) else chosen.reason if not chosen.alive else 'out of band'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
