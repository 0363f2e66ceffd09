"""LO bench of the QRXO: band and bank code search"""

import argparse
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from murqo import band, bench, blocks, measure, ngspice, qmixer
from murqo.bench import PLAN, PLACES, BenchError

# the schematic qmixer, on which the switches' resistances are read at the gate levels that a run reached
MIXER_CELLS = "build/cells/qmixer.spice"
STOP_NS = 8.0
# The largest step whose frequency and swing stay within 0.2 % of a 1 ps run on the extracted qrxo.
MAX_STEP_PS = 10
MAX_RUNS = 4
OUTPUTS = ("ip", "in", "qp", "qn")
CELLS = ("lo_mixer", "qrxo")
# The extracted lo_mixer names the inner nets of its qrxo and its qmixer after the subcells' instances.
INNER = {"lo_mixer": "xqrxo_", "qrxo": ""}
GATE_INNER = "xmixer_"
GATES = tuple(gate for _, _, gate, _ in blocks.MIXER_PHASES)
# A reading whose gate means lie further than this from VLO, the replica's level, has not settled (finding 13).
GATE_TOLERANCE_V = 0.010
# the gates' levels and swing are read over the last LO periods of a run, their means over its second half
LEVEL_PERIODS = 2


@dataclasses.dataclass(frozen=True)
class Gates:
    """The mixer's gates in one run: {gate: (mean, high, low)}, VLO, the largest distance of a mean from VLO and the
    least differential peak-to-peak of the two gate pairs."""

    levels: dict
    vlo_v: float
    offset_v: float
    swing_mvpp: float

    def settled(self):
        return self.offset_v <= GATE_TOLERANCE_V


@dataclasses.dataclass(frozen=True)
class Run:
    place: int
    alive: bool
    f_ghz: float
    swing_mvpp: float
    idd_ma: float
    reason: str
    gates: Gates = None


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

def mixer_load(plan):
    """The mixer's sources and gate levels of a plan, as band.MixerLoad."""
    record = plan.get("mixer")
    try:
        return band.MixerLoad(mixer=blocks.from_record(record["mixer"]), ilo_a=float(record["ilo_a"]),
                              if_level_v=float(record["if_level_v"]), offset_v=float(record["offset_v"]),
                              levels=tuple((name, float(vlo), float(divider))
                                           for name, (vlo, divider) in record["levels"].items()))
    except (TypeError, KeyError, ValueError, blocks.BlockError) as error:
        raise BenchError(f"the plan holds no mixer for lo_mixer's benches ({error!r}); run 'murqo size'") from None


def gate_node(gate):
    return f"xdut.{GATE_INNER}{gate.lower()}"


def deck(plan, place, header, cells, start=None, stop_ns=STOP_NS, name="lo", probes=(), step_ps=MAX_STEP_PS,
         cell="lo_mixer", condition=None, ports=None, written_more=None, saved_more=()):
    """The bench at a code place, from the plan's start in the intended sense unless another is given, with a maximum
    time step of step_ps.

    On lo_mixer, the mixer is the load: RF and the IF ports are held and ILO is fed by the bench, and each gate starts
    where its settled waveform passes at the condition (band.MixerLoad.gate_starts). ports, where given, replaces the
    sources that hold RF and the IF ports and feed ILO with the bench's own lines. On the qrxo alone, a bench capacitor on each
    output stands in for the mixer's gates. Extra probes are saved besides the outputs and written to nodes.txt, and
    written_more {file: vectors} writes more files of the vectors that saved_more saves.
    """
    if cell not in CELLS:
        raise BenchError(f"the bench runs on {' or '.join(CELLS)}, not {cell}")
    start = start or plan["start"]
    title = f"* {name} bench on {cell} at code place {place}"
    values = [f"v({net})={start[net]}" for net in OUTPUTS] + \
             [f"v(xdut.{INNER[cell]}{net})={start[net]}" for net in start if net not in OUTPUTS]
    written = {"i.txt": "v(ip)-v(in)", "q.txt": "v(qp)-v(qn)"}
    saved = ["v(ip)", "v(in)", "v(qp)", "v(qn)", *probes, *saved_more]
    if cell == "qrxo":
        lines = qrxo_lines(plan, place, title, header, cells)
        lines.append("* bench capacitors standing in for the mixer's gate load")
        lines += [f"cmixer_{net} {net} 0 {plan['load_f']:.6g}" for net in OUTPUTS]
    else:
        if condition is None:
            raise BenchError("a bench on lo_mixer needs the condition of its gate levels")
        load = mixer_load(plan)
        lines = qrxo_lines(plan, place, title, header, cells, cell)
        if ports is None:
            lines += ["* RF and the IF ports held, and the replica fed from VDD, at the levels that the sizing chose",
                      *load.sources()]
        else:
            lines += ["* the bench's own sources and loads on RF, the IF ports and ILO", *ports]
        try:
            gates = load.gate_starts(condition, start)
        except band.PlanError as error:
            raise BenchError(str(error)) from None
        values += [f"v({gate_node(gate)})={value:.6f}" for gate, value in gates.items()]
        saved += [f"v({gate_node(gate)})" for gate in GATES] + ["v(ilo)"]
        written.update((f"{gate.lower()}.txt", f"v({gate_node(gate)})") for gate in GATES)
        written.update({"ilo.txt": "v(ilo)", "gi.txt": f"v({gate_node('GIP')})-v({gate_node('GIN')})",
                        "gq.txt": f"v({gate_node('GQP')})-v({gate_node('GQN')})"})
    if probes:
        written["nodes.txt"] = " ".join(probes)
    written.update(written_more or {})
    # KLU solves the extracted netlist about four times faster than the default solver, with the same result.
    # Only the probed nodes are saved, to keep the extracted runs small.
    lines += [".ic " + " ".join(values), *transient(saved, stop_ns, step_ps, written)]
    return "\n".join(lines)


def inner_nodes(cell, start):
    """The inner nets that a deck on the cell names, as the extracted netlist spells them."""
    found = [f"{INNER[cell]}{net}" for net in start if net not in OUTPUTS]
    if cell == "lo_mixer":
        found += [f"{GATE_INNER}{gate.lower()}" for gate in GATES]
    return found


def check_nodes(cells, names):
    """Fail unless the extracted netlist holds every inner net that the deck sets or probes, so that a renamed net
    cannot leave a start or a probe on nothing."""
    path = Path(cells)
    try:
        text = path.read_text(errors="replace").lower()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    tokens = set(text.split())
    missing = [name for name in names if name.lower() not in tokens]
    if missing:
        raise BenchError(f"{path}: no net {', '.join(missing)}")


def qrxo_lines(plan, place, title, header, cells, cell="qrxo"):
    """The deck's title and includes, the supply, the reference, the code's bits and the qrxo or lo_mixer."""
    bits = plan["bits"][place]
    lines = [title,
             f'.include "{header}"',
             f'.include "{cells}"',
             "vdd vdd 0 {vdd}",
             f"iref vdd ibias {plan['reference_a']:.6g}"]
    lines += [f"v{bit.lower()} {bit.lower()} 0 {{vdd*{int(bits[bit])}}}" for bit in ("B0", "B1", "B2", "K0", "K1")]
    if cell == "lo_mixer":
        lines.append("xdut vdd 0 ibias ip in qp qn b0 b1 b2 k0 k1 rf ifip ifin ifqp ifqn ilo lo_mixer")
    else:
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


def read_gates(folder, f_ghz, stop_ns):
    """The mixer's gates in a finished run on lo_mixer: each gate's mean over the whole LO periods of the run's second
    half and its high and low level over the last periods, VLO over the same whole periods, and the least
    differential peak-to-peak of the two gate pairs over the last periods."""
    folder = Path(folder)
    try:
        levels = {gate: qmixer.levels(*measure.read_waveform(folder / f"{gate.lower()}.txt"), f_ghz,
                                      settle_ns=stop_ns / 2, periods=LEVEL_PERIODS) for gate in GATES}
        vlo = qmixer.levels(*measure.read_waveform(folder / "ilo.txt"), f_ghz, settle_ns=stop_ns / 2,
                            periods=LEVEL_PERIODS)[0]
        swings = []
        for name in ("gi", "gq"):
            times, values = measure.read_waveform(folder / f"{name}.txt")
            last = times >= times[-1] - LEVEL_PERIODS * 1e-9 / f_ghz
            swings.append(float(np.ptp(values[last])))
    except (measure.MeasureError, qmixer.BenchError) as error:
        raise BenchError(str(error)) from None
    offset = max(abs(mean - vlo) for mean, _, _ in levels.values())
    if not all(math.isfinite(value) for value in (vlo, offset, *swings)):
        raise BenchError(f"{folder}: a gate level is not a number")
    return Gates(levels, vlo, offset, min(swings) * 1e3)


def unsettled(gates):
    """The reason a run's gates fail the settling check, or None where they pass."""
    if gates.settled():
        return None
    worst = max(gates.levels, key=lambda gate: abs(gates.levels[gate][0] - gates.vlo_v))
    return (f"the gates have not settled: {worst}'s mean lies {(gates.levels[worst][0] - gates.vlo_v) * 1e3:+.1f} mV "
            f"from VLO ({gates.vlo_v:.4f} V), more than {GATE_TOLERANCE_V * 1e3:g} mV")


def read_run(folder, place, printed, cell="qrxo", stop_ns=STOP_NS):
    """The run's figures from its waveforms and printed measures; dead where it decays, stops or turns, or where the
    mixer's gates have not settled."""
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
    gates = read_gates(folder, in_phase.f_ghz, stop_ns) if cell == "lo_mixer" else None
    reason = unsettled(gates) if gates is not None else None
    if reason:
        return Run(place, False, 0.0, 0.0, printed["idd_ma"], reason, gates)
    return Run(place, True, in_phase.f_ghz, min(in_phase.swing_mvpp, in_quadrature.swing_mvpp), printed["idd_ma"],
               in_phase.reason, gates)


def switch_ratio(header, mixer_cells, folder, plan, gates):
    """{switch: (on, off)} in ohm of the schematic qmixer's four switches at the high and low gate levels that a run
    reached, at the run's corner, and the largest on-resistance, least off-resistance, least ratio and its switch."""
    if not Path(mixer_cells).is_file():
        raise BenchError(f"{mixer_cells}: no such file; run 'make views'")
    load = mixer_load(plan)
    flat = [level for gate in GATES for level in gates.levels[gate][1:]]
    try:
        printed = ngspice.values(ngspice.run(qmixer.dc_deck(header, Path(mixer_cells).resolve(),
                                                            {"if_level_v": load.if_level_v}, flat),
                                             Path(folder), name="resistance"))
        found = qmixer.resistances(printed, len(flat))
    except (ngspice.NgspiceError, qmixer.BenchError) as error:
        raise BenchError(str(error)) from None
    return qmixer.per_switch(found), qmixer.judge(found)


def simulator(plan, header, cells, folder, log, cell="qrxo", condition=None):
    def simulate(place):
        run_folder = Path(folder, f"code{place:02d}")
        try:
            text = ngspice.run(deck(plan, place, header, cells, cell=cell, condition=condition), run_folder, name="lo")
        except ngspice.NgspiceError as error:
            raise BenchError(str(error)) from None
        run = read_run(run_folder, place, ngspice.values(text), cell)
        state = f"{run.f_ghz:.4f} GHz, {run.swing_mvpp:.0f} mVpp" if run.alive else f"dead ({run.reason})"
        log(f"lo: code place {place} {plan['codes'][place]}: {state}")
        return run
    return simulate


# the code for a corner

def best_place(plan, name):
    """The place that the plan predicts nearest the band's centre at one of its conditions."""
    return first_place(plan["predicted_ghz"][name], tuple(plan["band_ghz"]))


def prediction(plan, condition):
    """The plan's prediction at one of its conditions, or, at a listed crossing, for which it holds none, the mean of
    its conditions' predictions, which the search corrects after its first run."""
    predicted = plan["predicted_ghz"]
    if not condition.crossing:
        if condition.name not in predicted:
            raise BenchError(f"the plan holds no prediction at its condition {condition.name}")
        return predicted[condition.name]
    every = list(predicted.values())
    means = []
    for place in range(PLACES):
        given = [values[place] for values in every if values[place] is not None]
        means.append(sum(given) / len(given) if given else None)
    return means


def code(plan, condition, header, cells, folder, log, cell="lo_mixer"):
    """The code place of a bench at a condition and the LO frequency expected there: the plan's best place and its
    prediction at one of its conditions, and at a listed crossing the place that the lo bench's search finds there, its
    runs in folder, with the frequency that the search read (the mean prediction where the run was dead)."""
    if not condition.crossing:
        place = best_place(plan, condition.name)
        return place, plan["predicted_ghz"][condition.name][place]
    predicted = prediction(plan, condition)
    simulate = simulator(plan, header, cells, folder, log, cell, condition.name)
    chosen, runs = search(predicted, tuple(plan["band_ghz"]), simulate)
    log(f"lo search at the crossing {condition.name}: code place {chosen.place} after {len(runs)} run(s); "
        f"{chosen.reason if not chosen.alive else f'{chosen.f_ghz:.4f} GHz'}")
    return chosen.place, chosen.f_ghz if chosen.alive else predicted[chosen.place]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.lo", description="LO bench of the extracted lo_mixer.")
    parser.add_argument("--plan", default=PLAN, help=f"band plan of murqo size (default {PLAN})")
    parser.add_argument("--cell", choices=CELLS, default="lo_mixer",
                        help="the extracted cell: lo_mixer, or the qrxo alone with bench capacitors (default lo_mixer)")
    parser.add_argument("--mixer-cells", default=MIXER_CELLS,
                        help=f"the schematic qmixer for the switches' resistances (default {MIXER_CELLS})")
    arguments = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    mixed = arguments.cell == "lo_mixer"
    try:
        plan = bench.read_plan(arguments.plan)
        header, cells, folder = bench.settings(os.environ)
        found = bench.condition(plan, os.environ)
        name = found.name
        if mixed:
            check_nodes(cells, inner_nodes(arguments.cell, plan["start"]))
        band_ghz = tuple(plan["band_ghz"])
        predicted = prediction(plan, found)
        simulate = simulator(plan, header, cells, folder, log, arguments.cell, name)
        chosen, runs = search(predicted, band_ghz, simulate)
        if mixed and chosen.alive:
            switches, (on, off, ratio, weakest) = switch_ratio(header, arguments.mixer_cells,
                                                               Path(folder, "resistance"), plan, chosen.gates)
            write_levels(Path(folder, "levels.json"), name, chosen, switches, ratio)
    except BenchError as error:
        log(f"lo: {error}")
        return 1

    error_pct = 100 * (chosen.f_ghz / predicted[chosen.place] - 1) if chosen.alive else -100.0
    print(f"f_ghz = {chosen.f_ghz:.6g}")
    print(f"idd_ma = {chosen.idd_ma:.6g}")
    print(f"out_swing_mvpp = {chosen.swing_mvpp:.6g}")
    if mixed:
        print(f"swing_mvpp = {chosen.gates.swing_mvpp if chosen.alive else 0.0:.6g}")
        print(f"switch_ratio = {ratio if chosen.alive else 0.0:.6g}")
        print(f"gate_offset_mv = {chosen.gates.offset_v * 1e3 if chosen.gates else 0.0:.6g}")
    print(f"code_place = {chosen.place}")
    print(f"plan_error_pct = {error_pct:.4g}")
    print(f"runs = {len(runs)}")
    log(f"lo: {name} ({found.describe()}{', a listed crossing' if found.crossing else ''}): reported code place {chosen.place} {plan['codes'][chosen.place]} after {len(runs)} run(s); "
        f"{'in band' if chosen.alive and inside(chosen.f_ghz, band_ghz) else chosen.reason if not chosen.alive else 'out of band'}")
    if mixed and chosen.alive:
        log(f"lo: weakest switch {weakest}, ratio {ratio:.1f} ({on:.0f} ohm on, {off:.0f} ohm off); gates " +
            ", ".join(f"{gate} {low:.3f} to {high:.3f} V" for gate, (_, high, low) in chosen.gates.levels.items()))
    return 0


def write_levels(path, name, run, switches, ratio):
    """The gate levels of the reported run and the switches' resistances read at them, for the hand check of the
    ratio."""
    gates = run.gates
    record = {"generator": "murqo.lo", "condition": name, "place": run.place, "f_ghz": run.f_ghz,
              "vlo_v": gates.vlo_v,
              "gates": {gate: {"mean_v": mean, "high_v": high, "low_v": low}
                        for gate, (mean, high, low) in gates.levels.items()},
              "switches": {phase: {"on_ohm": on, "off_ohm": off} for phase, (on, off) in switches.items()},
              "swing_mvpp": gates.swing_mvpp, "switch_ratio": ratio}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
