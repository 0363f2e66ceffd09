"""Mixer bench of lo_mixer: conversion gain and image rejection on the QRXO's own LO

Two runs of the extracted lo_mixer at the code that the corner's content gives, each with one RF tone: above the
plan's predicted LO frequency by the IF offset (the wanted tone) and below it (the image). RF comes from a bench source
with a stated resistance at the DC level that the mixer's sizing assumed, and each IF port sees a stated RC load. The
LO frequency read in the same run sets the IF at which the outputs are fitted (Design review of the plan, finding 15).
"""

import argparse
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

from murqo import bench, blocks, lo, measure, ngspice

# The RF source: a matched 50 ohm port, as a lab source or an LNA with a 50 ohm output match drives it. Its open-circuit
# amplitude gives about 10 mV at the RF port, where the switches' drain-source voltage stays small against their gate
# overdrive; the gain at half that level is checked once in the study.
RF_OHM = 50.0
RF_SOURCE_MV = 20.0
# Each IF port's load, standing in for the next stage's input: 2 kohm in parallel with 0.5 pF, a pole at 159 MHz.
IF_OHM = 2000.0
IF_FARAD = 0.5e-12
# The IF offset from the predicted LO frequency. The plan's error moves the real IF by up to about 10 MHz.
IF_MHZ = 100.0
# The fit starts after the gates and the IF nodes have settled, and takes every whole IF period from there to the end.
SETTLE_NS = 6.0
STOP_NS = 30.0
STEP_PS = lo.MAX_STEP_PS
LEAST_PERIODS = 2
# Printed for a run whose LO is dead, whose gates have not settled, or that holds too few IF periods: far below any
# gain or rejection that a working mixer gives.
FAILED_DB = -1000.0
PAIRS = {"I": ("ifip", "ifin"), "Q": ("ifqp", "ifqn")}
SIDES = ("upper", "lower")


class BenchError(bench.BenchError):
    """A mixer bench that cannot run or read its runs."""


# the deck

def ports(rf_hz, rf_mv=RF_SOURCE_MV, if_level_v=0.0):
    """The RF source with its resistance, at the IF level with one tone, and the RC load of each IF port."""
    lines = [f"vrfs rfs 0 dc {if_level_v:g} sin({if_level_v:g} {rf_mv * 1e-3:.6g} {rf_hz:.12g} 0 0 0)",
             f"rrfs rfs rf {RF_OHM:g}"]
    for _, _, _, port in blocks.MIXER_PHASES:
        name = port.lower()
        lines += [f"vl{name} l{name} 0 {if_level_v:g}", f"rl{name} {name} l{name} {IF_OHM:g}",
                  f"cl{name} {name} l{name} {IF_FARAD:.6g}"]
    return lines


WRITTEN = {"rf.txt": "v(rf)", "ifi.txt": "v(ifip)-v(ifin)", "ifq.txt": "v(ifqp)-v(ifqn)"}
SAVED = ("v(rf)", "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)")


def deck(plan, place, header, cells, condition, rf_hz, stop_ns=STOP_NS, rf_mv=RF_SOURCE_MV, name="mixer", vlo_v=None):
    """The tone run's deck: the replica fed from VDD at the sized current, or, for the study, ILO held at vlo_v."""
    load = lo.mixer_load(plan)
    replica = load.sources()[-1] if vlo_v is None else f"vilo ilo 0 {vlo_v:.6g}"
    return lo.deck(plan, place, header, cells, stop_ns=stop_ns, name=name, step_ps=STEP_PS, cell="lo_mixer",
                   condition=condition, ports=ports(rf_hz, rf_mv, load.if_level_v) + [replica],
                   written_more=WRITTEN, saved_more=SAVED)


# reading a run

@dataclasses.dataclass(frozen=True)
class Reading:
    """One tone run: the LO frequency, the RF port's tone, and each IF pair's tone at the IF that the LO gives."""

    f_lo_hz: float
    rf_hz: float
    rf: measure.Tone
    pairs: dict

    @property
    def if_hz(self):
        return abs(self.rf_hz - self.f_lo_hz)

    def gain(self, pair):
        return self.pairs[pair].amplitude / self.rf.amplitude


def read_tones(folder, rf_hz, f_lo_hz, settle_ns=SETTLE_NS, least=LEAST_PERIODS):
    """The RF port's tone and both IF pairs' tones of a finished run, fitted over the same whole IF periods."""
    folder = Path(folder)
    if not (f_lo_hz > 0 and rf_hz > 0) or abs(rf_hz - f_lo_hz) <= 0:
        raise BenchError(f"the RF tone {rf_hz:g} Hz and the LO {f_lo_hz:g} Hz give no IF")
    if_hz = abs(rf_hz - f_lo_hz)
    try:
        pairs = {}
        for pair in PAIRS:
            pairs[pair] = measure.tone(*measure.read_waveform(folder / f"if{pair.lower()}.txt"), if_hz,
                                       settle_ns * 1e-9, least)
        # the RF tone over the same stretch of the run as the IF fit
        times, values = measure.read_waveform(folder / "rf.txt")
        start = pairs["I"].start_s
        rf = measure.tone(times[times >= start - 1e-12], values[times >= start - 1e-12], rf_hz, start, least)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if rf.amplitude <= 0:
        raise BenchError(f"{folder}: the RF port holds no tone at {rf_hz:g} Hz")
    return Reading(f_lo_hz, rf_hz, rf, pairs)


def weaker(reading):
    """The IF pair with the smaller gain, and that gain."""
    pair = min(PAIRS, key=reading.gain)
    return pair, reading.gain(pair)


def combined(reading):
    """I and Q joined after the bench with an ideal 90 degree shift: I - jQ, which passes the tone above the LO when I
    leads Q at the LO (Q then leads I by 90 degrees at the IF) and cancels the one below it."""
    return reading.pairs["I"].phasor - 1j * reading.pairs["Q"].phasor


def image_rejection_db(upper, lower):
    """The wanted tone's combined output over the image tone's, each over its own RF port amplitude, in dB."""
    wanted = abs(combined(upper)) / upper.rf.amplitude
    image = abs(combined(lower)) / lower.rf.amplitude
    if wanted <= 0:
        raise BenchError("the wanted tone gives no combined output")
    if image <= wanted * 1e-9:
        raise BenchError("the image tone gives no combined output, so the rejection has no bound")
    return 20 * math.log10(wanted / image)


def imbalance(reading):
    """Q's gain over I's, and the IF phase of Q behind I less 90 degrees where I and Q are in quadrature for the tone
    above the LO (Q leading I by 90 degrees), in degrees."""
    ratio = reading.pairs["Q"].amplitude / reading.pairs["I"].amplitude
    lead = reading.pairs["Q"].phase_deg - reading.pairs["I"].phase_deg
    error = (lead - 90.0 + 180.0) % 360.0 - 180.0
    return ratio, error


def textbook_db(ratio, error_deg):
    """Image rejection from a gain ratio and a phase error: (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2)."""
    cos = math.cos(math.radians(error_deg))
    below = 1 - 2 * ratio * cos + ratio ** 2
    if below <= 0:
        raise BenchError(f"a gain ratio of {ratio:g} and a phase error of {error_deg:g} degrees reject without bound")
    return 10 * math.log10((1 + 2 * ratio * cos + ratio ** 2) / below)


# the bench

def run_side(plan, place, header, cells, condition, rf_hz, folder, stop_ns=STOP_NS, rf_mv=RF_SOURCE_MV, vlo_v=None):
    """One tone run: its reading and the mixer's gates, or no reading and the reason (a dead LO, unsettled gates, too
    few IF periods)."""
    try:
        ngspice.run(deck(plan, place, header, cells, condition, rf_hz, stop_ns, rf_mv, vlo_v=vlo_v), folder,
                    name="mixer")
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    try:
        oscillation = measure.oscillation(*measure.read_waveform(Path(folder, "i.txt")))
        quadrature = measure.oscillation(*measure.read_waveform(Path(folder, "q.txt")))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    for name, found in (("I", oscillation), ("Q", quadrature)):
        if not found.alive:
            return None, f"the LO's {name} output is dead: {found.reason}", None
    gates = lo.read_gates(folder, oscillation.f_ghz, stop_ns)
    reason = lo.unsettled(gates)
    if reason:
        return None, reason, gates
    try:
        return read_tones(folder, rf_hz, oscillation.f_ghz * 1e9), "read", gates
    except BenchError as error:
        if "whole period" in str(error):
            return None, str(error), gates
        raise


def write_levels(path, condition, place, reading, gates, figures):
    """The upper run's gate levels, LO and IF frequencies and the bench's figures, for the hand check of the gain."""
    record = {"generator": "murqo.conversion", "condition": condition, "place": place, "f_lo_hz": reading.f_lo_hz,
              "if_hz": reading.if_hz, "rf_ohm": RF_OHM, "if_ohm": IF_OHM, "if_farad": IF_FARAD,
              "vlo_v": gates.vlo_v,
              "gates": {gate: {"mean_v": mean, "high_v": high, "low_v": low}
                        for gate, (mean, high, low) in gates.levels.items()},
              "figures": figures}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


# the hand model of the gain

HAND_STEPS = 720


def conductances(resistance, high, low, steps=HAND_STEPS):
    """A switch's conductance over one LO period, its gate a sinusoid between low and high, from resistance(gate_v),
    which raises mixer.MixerError where the switch carries no current."""
    from murqo import mixer

    found = []
    for step in range(steps):
        gate = (high + low) / 2 + (high - low) / 2 * math.cos(2 * math.pi * step / steps)
        try:
            found.append(1.0 / resistance(gate))
        except mixer.MixerError:
            found.append(0.0)
    return found


def hand_gain(found, load_ohm=IF_OHM, load_farad=IF_FARAD, if_hz=IF_MHZ * 1e6):
    """The differential gain from the RF port to an IF pair, the conduction fraction and the on-resistance, from a
    switch's conductance over one LO period.

    Each IF node is held by its capacitor over the LO period, so its IF voltage v follows
    C dv/dt = g0 (v_lo - v) - v / R, where v_lo = A |g1| / g0 is the RF tone taken through the switch's conduction
    window: g0 is the mean conductance and |g1| the amplitude of its fundamental. The two switches of a pair conduct
    half a period apart, so their IF voltages are opposite and the pair's is twice one: 2 |g1| / |g0 + 1/R + j w C|.
    The conduction window as a rectangle, on for the fraction d of the period at the peak's on-resistance Ron, gives
    2 sinc(pi d) (d / Ron) / |d / Ron + 1/R + j w C|, sinc(x) = sin(x) / x."""
    count = len(found)
    if count < 8 or not all(math.isfinite(value) and value >= 0 for value in found) or max(found) <= 0:
        raise BenchError("a switch's conductance over the period must be eight or more finite values, some above 0")
    mean = sum(found) / count
    first = abs(sum(value * complex(math.cos(2 * math.pi * step / count), -math.sin(2 * math.pi * step / count))
                    for step, value in enumerate(found)) / count)
    load = complex(1 / load_ohm, 2 * math.pi * if_hz * load_farad)
    peak = max(found)
    share = sum(1 for value in found if value >= peak / 2) / count
    sinc = math.sin(math.pi * share) / (math.pi * share)
    return {"fourier": 2 * first / abs(mean + load), "rectangle": 2 * sinc * (share * peak) / abs(share * peak + load),
            "share": share, "on_ohm": 1 / peak, "g0_s": mean, "g1_s": first}


def gain_check(arguments):
    """The mixer bench's gain at one condition against the hand model at the gate levels of the same run."""
    from murqo import blocks as block_records, mixer, sizing, spec as specification

    record = bench.read_json(arguments.levels, BenchError, "run 'make signoff'")
    try:
        name = str(record["condition"])
        levels = {gate: (float(record["gates"][gate]["high_v"]), float(record["gates"][gate]["low_v"]))
                  for gate in blocks.QuadMixer.gates}
        measured = float(record["figures"]["gain_db"])
        if_hz, load_ohm, load_farad = (float(record[key]) for key in ("if_hz", "if_ohm", "if_farad"))
    except (TypeError, KeyError, ValueError):
        raise BenchError(f"{arguments.levels}: not the levels of the mixer bench") from None
    spec = specification.load(arguments.spec)
    model = mixer.Model(spec, sizing.load_table(arguments.table),
                        mixer.read_swing_table(arguments.swing_table, spec.grid("frequency")))
    switch = block_records.read(Path(arguments.build) / "qmixer.sizes.json").switch
    points = [point for point in spec.grid("frequency") if point.name == name]
    if not points:
        raise BenchError(f"{arguments.levels}: {name} is no condition of the frequency row")
    rows = []
    for gate, (high, low) in levels.items():
        found = hand_gain(conductances(lambda gate_v: model.resistance(points[0], switch, gate_v), high, low),
                          load_ohm, load_farad, if_hz)
        rows.append((gate, high, low, found))
    out = Path(arguments.out)
    with open(out, "w", newline="") as stream:
        stream.write(f"# written by murqo gain-check: the mixer bench's weakest gain on the extracted lo_mixer at {name} "
                     f"in {arguments.source}, against the hand model (murqo.conversion.hand_gain) of each gate's "
                     f"switch at the gate levels that the same run reached, with the bench's IF load\n")
        stream.write("gate,high_v,low_v,share,on_ohm,hand_fourier_db,hand_rectangle_db,bench_db\n")
        for gate, high, low, found in rows:
            stream.write(f"{gate},{high:.5g},{low:.5g},{found['share']:.4g},{found['on_ohm']:.5g},"
                         f"{20 * math.log10(found['fourier']):.4g},{20 * math.log10(found['rectangle']):.4g},"
                         f"{measured:.4g}\n")
    weakest = min(rows, key=lambda row: row[3]["fourier"])
    print(f"murqo gain-check: {name}: bench {measured:.2f} dB; hand {20 * math.log10(weakest[3]['fourier']):.2f} dB "
          f"(Fourier) and {20 * math.log10(weakest[3]['rectangle']):.2f} dB (rectangle, conduction fraction "
          f"{weakest[3]['share']:.3f}, {weakest[3]['on_ohm']:.0f} ohm on) at {weakest[0]}; wrote {out}")
    return 0


# the study: linearity, the gate bias VLO and a quadrature error set on purpose

STUDY_VALUES = "build/signoff/qrxo/spec/values.csv"
VLO_STEPS_MV = (-60, -40, -20, 0, 20, 40, 60)
# capacitors added across one core's timing nodes in a copy of the netlist, which slow that core against the other:
# the Q core's for a positive value, the I core's for a negative one
SKEW_FF = (-40.0, -20.0, 0.0, 5.0, 10.0, 20.0, 40.0)
TIMING_NODES = {"Q": ("xqrxo_qsp", "xqrxo_qsn"), "I": ("xqrxo_isp", "xqrxo_isn")}


def skewed(text, farad):
    """The extracted lo_mixer with a capacitor of |farad| across the Q core's timing nodes where farad is positive and
    the I core's where it is negative, added before the cell's .ends."""
    nodes = TIMING_NODES["Q" if farad > 0 else "I"]
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt lo_mixer")]
    if len(starts) != 1:
        raise BenchError("the netlist holds no single .subckt lo_mixer")
    ends = [index for index, line in enumerate(lines) if index > starts[0] and line.lower().startswith(".ends")]
    tokens = set(" ".join(lines[starts[0]:ends[0] if ends else None]).lower().split())
    missing = [node for node in nodes if node not in tokens]
    if not ends or missing:
        raise BenchError(f"the lo_mixer netlist has no .ends or no net {', '.join(missing)}")
    lines.insert(ends[0], f"cskew_study {' '.join(nodes)} {abs(farad):.6g}")
    return "\n".join(lines) + "\n"


def quadrature_bounds(path, corner="tt"):
    """The quad bench's 3 sigma bounds (mean less and plus 3 sigma) at a corner, from a sign-off's spec/values.csv."""
    import csv as reader

    path = Path(path)
    try:
        rows = list(reader.reader(path.read_text().splitlines()))
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error}); run 'make signoff'") from None
    found = []
    for row in rows[1:]:
        if len(row) >= 3 and row[0] == "quadrature" and row[1].startswith(f"{corner}, 3sigma"):
            try:
                found.append(float(row[2]))
            except ValueError:
                raise BenchError(f"{path}: the quadrature value {row[2]!r} is not a number") from None
    if len(found) != 2:
        raise BenchError(f"{path}: {len(found)} quadrature bounds at {corner}, not two")
    return min(found), max(found)


def study(arguments):
    import concurrent.futures
    import csv

    from murqo import quad

    _, build, plan, corner, condition, source = bench.study_setting(arguments)
    place, f_ghz = lo.code(plan, condition, None, None, None, print)
    lo.check_nodes(source, lo.inner_nodes("lo_mixer", plan["start"]) + [node for pair in TIMING_NODES.values()
                                                                           for node in pair])
    bounds = quadrature_bounds(arguments.values)
    folder = build / "mixer_study"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + ngspice.header(corner))
    text = source.read_text()
    vlo_hand = lo.mixer_load(plan).level(condition.name)[0]

    def pair(label, cells, rf_mv=RF_SOURCE_MV, vlo_v=None):
        """Both tone runs of one case: the gain, the rejection, the LO's quadrature error and the VLO read."""
        used = plan
        if vlo_v is not None:
            used = json.loads(json.dumps(plan))
            used["mixer"]["levels"][condition.name][0] = vlo_v
        readings, errors, levels = {}, [], []
        for side, sign in zip(SIDES, (1, -1)):
            run_folder = folder / label / side
            reading, reason, gates = run_side(used, place, header.resolve(), cells, condition.name,
                                              f_ghz * 1e9 + sign * IF_MHZ * 1e6, run_folder, rf_mv=rf_mv, vlo_v=vlo_v)
            if reading is None:
                return {"label": label, "reason": reason}
            phase, _, why = quad.final_phase(run_folder)
            if not math.isfinite(phase):
                return {"label": label, "reason": why}
            readings[side] = reading
            errors.append(phase - 90.0)
            levels.append(gates.vlo_v)
        upper, lower = readings["upper"], readings["lower"]
        ratio, error = imbalance(upper)
        return {"label": label, "reason": "read", "gain_db": 20 * math.log10(min(weaker(reading)[1]
                                                                                 for reading in readings.values())),
                "irr_db": image_rejection_db(upper, lower), "quadrature_deg": sum(errors) / 2,
                "if_phase_error_deg": error, "imbalance_db": 20 * math.log10(ratio),
                "irr_textbook_db": textbook_db(ratio, error), "vlo_v": sum(levels) / 2, "rf_mv": upper.rf.amplitude * 1e3}

    cells = {}
    for farad in SKEW_FF:
        path = folder / f"skew_{farad:g}fF.spice"
        path.write_text(text if farad == 0 else skewed(text, farad * 1e-15))
        cells[farad] = path.resolve()
    cases = {("level", RF_SOURCE_MV): (f"level_{RF_SOURCE_MV:g}mV", cells[0.0], RF_SOURCE_MV, None),
             ("level", RF_SOURCE_MV / 2): (f"level_{RF_SOURCE_MV / 2:g}mV", cells[0.0], RF_SOURCE_MV / 2, None)}
    cases.update({("vlo", step): (f"vlo_{step:+d}mV", cells[0.0], RF_SOURCE_MV, vlo_hand + step * 1e-3)
                  for step in VLO_STEPS_MV})
    cases.update({("skew", farad): (f"skew_{farad:g}fF", cells[farad], RF_SOURCE_MV, None) for farad in SKEW_FF})
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: pool.submit(pair, *case) for key, case in cases.items()}
        results = {key: future.result() for key, future in futures.items()}
    for key, found in results.items():
        print(f"murqo mixer-study: {found['label']}: " + (", ".join(f"{name} {value:.4g}" for name, value in found.items()
                                                             if isinstance(value, float)) or found["reason"]), flush=True)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    fields = ("gain_db", "irr_db", "quadrature_deg", "if_phase_error_deg", "imbalance_db", "irr_textbook_db", "vlo_v",
              "rf_mv")
    said = (f"the mixer bench's two tone runs on the extracted lo_mixer {source} of {arguments.source}, at tt, 1.2 V "
            f"and 27 C, code place {place}; quadrature_deg is the LO's phase of Q behind I less 90 degrees over the "
            f"last eight phase samples, the mean of both runs; a case whose runs give no reading is left empty")
    tables = {"mixer_linearity.csv": ("rf_source_mv", [(key[1], results[key]) for key in results if key[0] == "level"]),
              "mixer_vlo.csv": ("vlo_step_mv", [(key[1], results[key]) for key in results if key[0] == "vlo"]),
              "mixer_quadrature.csv": ("skew_ff", [(key[1], results[key]) for key in results if key[0] == "skew"])}
    notes = {"mixer_linearity.csv": f"the RF source at {RF_SOURCE_MV:g} mV and 6 dB below",
             "mixer_vlo.csv": f"ILO held by a voltage source at the hand model's VLO ({vlo_hand:.4f} V) plus the step, "
                              f"in place of the replica's current",
             "mixer_quadrature.csv": f"a capacitor across the Q core's timing nodes ({', '.join(TIMING_NODES['Q'])}) for "
                                     f"a positive skew_ff and the I core's ({', '.join(TIMING_NODES['I'])}) for a "
                                     f"negative one, in a copy of the netlist; the quad bench's 3 sigma bounds at tt in "
                                     f"the same sign-off are "
                                     f"{bounds[0]:.3f} and {bounds[1]:.3f} degrees"}
    for name, (first, rows) in tables.items():
        with open(out / name, "w", newline="") as stream:
            stream.write(f"# written by murqo mixer-study (make study): {notes[name]}; {said}\n")
            writer = csv.writer(stream)
            writer.writerow([first, *fields, "reason"])
            for value, found in rows:
                writer.writerow([f"{value:g}", *(f"{found[field]:.5g}" if field in found else "" for field in fields),
                                 found["reason"]])
        print(f"murqo mixer-study: wrote {out / name}")
    plot(out / "mixer_irr.png", [found for _, found in tables["mixer_quadrature.csv"][1]], bounds, arguments.source)
    return 0


def plot(path, cases, bounds, source):
    """Image rejection against the LO's quadrature error, the textbook curve at no gain error, and the 3 sigma bounds."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    read = [case for case in cases if case["reason"] == "read"]
    if not read:
        raise BenchError("no case of the quadrature sweep gave a reading to plot")
    largest = max(4.0, max(abs(case["quadrature_deg"]) for case in read) * 1.2, abs(bounds[0]) * 1.5,
                  abs(bounds[1]) * 1.5)
    errors = [largest * (index - 200) / 200 for index in range(401) if index != 200]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    axes.plot(errors, [textbook_db(1.0, error) for error in errors], color="0.6", label="textbook, no gain error")
    axes.plot([case["quadrature_deg"] for case in read], [case["irr_db"] for case in read], "o", color="C0",
              label="mixer bench, LO quadrature error")
    axes.plot([case["if_phase_error_deg"] for case in read], [case["irr_db"] for case in read], "x", color="C1",
              label="mixer bench, IF phase error")
    for bound in bounds:
        axes.axvline(bound, color="C3", linestyle="--")
    axes.plot([], [], color="C3", linestyle="--", label="quad bench, 3 sigma bounds at tt")
    axes.set_xlabel("quadrature error, degrees")
    axes.set_ylabel("image rejection, dB")
    axes.set_ylim(20, 70)
    axes.legend(fontsize=8)
    axes.set_title(f"lo_mixer at tt, 1.2 V, 27 C; {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    print(f"murqo mixer-study: wrote {path}")


def register(commands):
    parser = commands.add_parser("gain-check", help="compare the mixer bench's gain with the hand model's at the "
                                                    "gate levels of the same run")
    parser.add_argument("--levels", required=True, help="levels.json of one mixer run of a sign-off")
    parser.add_argument("--source", required=True, help="words that name the sign-off, written into the table")
    parser.add_argument("--out", default="doc/results/mixer_gain_check.csv", help="table to write")
    parser = commands.add_parser("mixer-study", help="run the mixer bench on the extracted lo_mixer at tt against the RF "
                                                     "level, the gate bias VLO and a quadrature error set on purpose")
    parser.add_argument("--values", default=STUDY_VALUES, help=f"the sign-off's values (default {STUDY_VALUES})")
    bench.study_arguments(parser, "folder of the tables and the plot (default doc/results)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.conversion",
                                     description="Mixer bench of the extracted lo_mixer: conversion gain and image "
                                                 "rejection on the QRXO's own LO.")
    parser.add_argument("--plan", default=bench.PLAN, help=f"band plan of murqo size (default {bench.PLAN})")
    parser.add_argument("--stop", type=float, default=STOP_NS, help=f"length of each run in ns (default {STOP_NS:g})")
    parser.add_argument("--rf-mv", type=float, default=RF_SOURCE_MV,
                        help=f"open-circuit amplitude of the RF source in mV (default {RF_SOURCE_MV:g})")
    arguments = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        plan = bench.read_plan(arguments.plan)
        header, cells, folder = bench.settings(os.environ)
        condition = bench.condition(plan, os.environ)
        lo.check_nodes(cells, lo.inner_nodes("lo_mixer", plan["start"]))
        place, f_ghz = lo.code(plan, condition, header, cells, Path(folder, "search"), log)
        readings, reasons, gates = {}, [], {}
        for side, sign in zip(SIDES, (1, -1)):
            rf_hz = f_ghz * 1e9 + sign * IF_MHZ * 1e6
            readings[side], reason, gates[side] = run_side(plan, place, header, cells, condition.name, rf_hz,
                                                           Path(folder, side), arguments.stop, arguments.rf_mv)
            reasons.append(f"{side}: {reason}")
    except bench.BenchError as error:
        log(f"mixer: {error}")
        return 1

    if all(readings.values()):
        upper, lower = readings["upper"], readings["lower"]
        weakest = min(((side,) + weaker(readings[side]) for side in SIDES), key=lambda found: found[2])
        ratio, error = imbalance(upper)
        try:
            rejection, textbook = image_rejection_db(upper, lower), textbook_db(ratio, error)
        except BenchError as reason:
            log(f"mixer: {reason}")
            return 1
        figures = {"gain_db": 20 * math.log10(weakest[2]), "irr_db": rejection,
                   "gain_i_db": 20 * math.log10(upper.gain("I")), "gain_q_db": 20 * math.log10(upper.gain("Q")),
                   "imbalance_db": 20 * math.log10(ratio), "phase_error_deg": error,
                   "irr_textbook_db": textbook, "f_ghz": upper.f_lo_hz * 1e-9,
                   "if_mhz": upper.if_hz * 1e-6, "rf_mv": upper.rf.amplitude * 1e3,
                   "gate_offset_mv": max(gates[side].offset_v for side in SIDES) * 1e3}
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        write_levels(Path(folder, "levels.json"), condition.name, place, upper, gates["upper"], figures)
        log(f"mixer: {condition.name}, code place {place}: weakest gain {weakest[1]} of the {weakest[0]} tone; IF "
            f"{upper.if_hz * 1e-6:.2f} and {lower.if_hz * 1e-6:.2f} MHz over {upper.pairs['I'].periods} and "
            f"{lower.pairs['I'].periods} periods")
    else:
        print(f"gain_db = {FAILED_DB:g}")
        print(f"irr_db = {FAILED_DB:g}")
        print(f"f_ghz = {0.0:g}")
        log(f"mixer: {condition.name}, code place {place}: no reading; " + "; ".join(reasons))
    print(f"code_place = {place}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
