"""Cell bench of the quadrature mixer and its hand check"""

import argparse
import csv
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from murqo import bench, blocks, measure, mixer, ngspice, sizing, spec as specification
from murqo.blocks import MIXER_PHASES

FIGURES = "build/qmixer.figures.json"
STOP_NS = 5.0
STEP_PS = 5
SETTLE_NS = 1.0
# the gate levels are read over the last LO periods of the run
LEVEL_PERIODS = 2
PHASES = {"IP": 0.0, "IN": 180.0, "QP": -90.0, "QN": 90.0}
GATES = tuple(gate for _, _, gate, _ in MIXER_PHASES)
SWITCHES = tuple(phase for phase, _, _, _ in MIXER_PHASES)
PORTS = "rf ifip ifin ifqp ifqn loip loin loqp loqn ilo 0"
IF_PORTS = tuple(port.lower() for _, _, _, port in MIXER_PHASES)


class BenchError(bench.BenchError):
    """A mixer bench that cannot run or read its runs."""


def read_figures(path=FIGURES):
    path = Path(path)
    figures = bench.read_json(path, BenchError)
    needed = ("ilo_ua", "if_level_v", "lo_ghz", "lo_loaded_mvpp")
    if not isinstance(figures, dict) or any(not isinstance(figures.get(key), (int, float)) for key in needed):
        raise BenchError(f"{path}: not the mixer figures of murqo size")
    if figures["ilo_ua"] <= 0 or figures["lo_ghz"] <= 0 or figures["lo_loaded_mvpp"] <= 0:
        raise BenchError(f"{path}: the replica current, LO frequency and LO swing must be positive")
    return figures


def held(figures, rf_above=0.0):
    """The bench's sources that hold RF, rf_above the IF level, and the IF ports at the IF level."""
    level = figures["if_level_v"]
    return [f"vrf rf 0 {level + rf_above:g}", *(f"v{port} {port} 0 {level:g}" for port in IF_PORTS)]


def replica_current(figures):
    return f"iilo 0 ilo {figures['ilo_ua'] * 1e-6:.6g}"


def sources(figures, level="vdd"):
    """The bench's RF and IF levels, the replica's current and the four LO phases at the qrxo's weakest swing with the
    mixer as its load."""
    amplitude = figures["lo_loaded_mvpp"] * 1e-3 / 4
    lines = [*held(figures), replica_current(figures)]
    for phase, port, _, _ in MIXER_PHASES:
        lines.append(f"v{port.lower()} {port.lower()} 0 sin({{{level}}} {amplitude:.6g} {figures['lo_ghz']:g}g 0 0 "
                     f"{PHASES[phase]:g})")
    return lines


def starts(figures, vlo, divider):
    """Each gate where its settled waveform passes at the first step: VLO plus its share of its source's start."""
    amplitude = figures["lo_loaded_mvpp"] * 1e-3 / 4 * divider
    return {gate: vlo + amplitude * math.sin(math.radians(PHASES[phase])) for phase, _, gate, _ in MIXER_PHASES}


def transient_deck(header, cells, figures, start, stop_ns=STOP_NS):
    """The run from the gates' starts; the transient's operating point takes each LO source at its start, so the
    coupling capacitors begin charged as they are in the settled run."""
    lo_level = f"vdd-{figures['lo_loaded_mvpp'] * 1e-3 / 4:.6g}"
    lines = ["* qmixer bench: LO at the qrxo's weakest output swing with the mixer as its load",
             f'.include "{header}"',
             f'.include "{cells}"',
             *sources(figures, lo_level),
             f"xdut {PORTS} qmixer",
             ".ic " + " ".join(f"v(xdut.{gate.lower()})={start[gate]:.6f}" for gate in GATES),
             ".option klu",
             ".save " + " ".join(f"v(xdut.{gate.lower()})" for gate in GATES) + " v(ilo)",
             f".tran {STEP_PS}p {stop_ns:g}n 0 {STEP_PS}p",
             ".control",
             "set num_threads=1",
             "run",
             "set wr_singlescale",
             "set wr_vecnames",
             *(f"wrdata {gate.lower()}.txt v(xdut.{gate.lower()})" for gate in GATES),
             "wrdata vlo.txt v(ilo)",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def levels(times, values, lo_ghz, settle_ns=SETTLE_NS, periods=LEVEL_PERIODS):
    """The mean over whole LO periods after settle_ns, and the high and low level over the last periods, of one gate's
    waveform; both windows end at the end of the run."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    period = 1e-9 / lo_ghz
    span = times[-1] - settle_ns * 1e-9
    if span < periods * period:
        raise BenchError(f"the run ends at {times[-1] * 1e9:.2f} ns, before {settle_ns:g} ns and {periods} periods")
    start = times[-1] - math.floor(span / period + 1e-9) * period
    grid = np.linspace(start, times[-1], 64 * round((times[-1] - start) / period) + 1)
    mean = float(np.mean(np.interp(grid[:-1], times, values)))
    last = times >= times[-1] - periods * period
    return mean, float(values[last].max()), float(values[last].min())


def dc_deck(header, cells, figures, gate_levels):
    """One operating point for each gate level, with the replica's node held there, reading every switch's current."""
    lines = ["* qmixer switch resistance at the gate levels reached",
             f'.include "{header}"',
             f'.include "{cells}"',
             *held(figures, mixer.RESISTANCE_VDS),
             "vilo ilo 0 0",
             *(f"v{port.lower()} {port.lower()} 0 0" for _, port, _, _ in MIXER_PHASES),
             f"xdut {PORTS} qmixer",
             ".option klu",
             ".control",
             "set num_threads=1"]
    for index, level in enumerate(gate_levels):
        lines += [f"alter vilo dc = {level:.6f}", "op"]
        for phase, _, _, port in MIXER_PHASES:
            lines.append(f"let i{index}_{phase.lower()} = i(v{port.lower()})")
        lines.append("print " + " ".join(f"i{index}_{phase.lower()}" for phase in SWITCHES))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistances(printed, count):
    """{(level index, switch): ohm} from the currents that dc_deck printed."""
    found = {}
    for index in range(count):
        for phase in SWITCHES:
            name = f"i{index}_{phase.lower()}"
            if name not in printed:
                raise BenchError(f"the resistance run printed no {name}")
            current = printed[name]
            if not current > 0:
                raise BenchError(f"{name} = {current:g} A does not flow from RF to the IF port")
            found[index, phase] = mixer.RESISTANCE_VDS / current
    return found


def per_switch(found):
    """{switch: (on, off)} from resistances keyed by the level's index in the list [high, low] of each switch in turn,
    as dc_deck ran them."""
    return {phase: (found[2 * number, phase], found[2 * number + 1, phase]) for number, phase in enumerate(SWITCHES)}


def judge(found):
    """The largest on-resistance, the least off-resistance, the least ratio of the four switches and its switch, from
    resistances keyed as per_switch takes them."""
    switches = per_switch(found)
    ratios = {phase: off / on for phase, (on, off) in switches.items()}
    return (max(on for on, _ in switches.values()), min(off for _, off in switches.values()), min(ratios.values()),
            min(ratios, key=ratios.get))


def settled(header, cells, folder, figures):
    """VLO and the divider from LOIP to GIP at the LO frequency."""
    try:
        printed = ngspice.values(ngspice.run(ac_deck(header, cells, figures), folder, name="ac"))
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    for figure in ("divider", "vlo"):
        if figure not in printed:
            raise BenchError(f"the divider run printed no {figure}")
    if not 0 < printed["divider"] < 1:
        raise BenchError(f"the divider run gave {printed['divider']:g}, not a share between 0 and 1")
    return printed["vlo"], printed["divider"]


def run_bench(header, cells, folder, figures, stop_ns=STOP_NS):
    folder = Path(folder)
    vlo, divider = settled(header, cells, folder / "ac", figures)
    try:
        ngspice.run(transient_deck(header, cells, figures, starts(figures, vlo, divider), stop_ns), folder / "tran",
                    name="qmixer")
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    read = {}
    try:
        for gate in GATES:
            read[gate] = levels(*measure.read_waveform(folder / "tran" / f"{gate.lower()}.txt"), figures["lo_ghz"])
        vlo = levels(*measure.read_waveform(folder / "tran" / "vlo.txt"), figures["lo_ghz"])[0]
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None

    flat = [level for gate in GATES for level in read[gate][1:]]
    try:
        printed = ngspice.values(ngspice.run(dc_deck(header, cells, figures, flat), folder / "dc", name="resistance"))
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    on, off, ratio, weakest = judge(resistances(printed, len(flat)))
    return read, vlo, on, off, ratio, weakest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.qmixer", description="Cell bench of the extracted qmixer.")
    parser.add_argument("--figures", default=FIGURES, help=f"mixer figures of murqo size (default {FIGURES})")
    parser.add_argument("--stop", type=float, default=STOP_NS, help=f"length of the run in ns (default {STOP_NS:g})")
    arguments = parser.parse_args(argv)
    try:
        figures = read_figures(arguments.figures)
        header, cells, folder = bench.settings(os.environ)
        read, vlo, on, off, ratio, weakest = run_bench(header, cells, folder, figures, arguments.stop)
    except bench.BenchError as error:
        print(f"qmixer: {error}", file=sys.stderr)
        return 1

    print(f"on_ohm = {on:.6g}")
    print(f"off_ohm = {off:.6g}")
    print(f"ratio = {ratio:.6g}")
    for gate in GATES:
        print(f"{gate.lower()}_mean_v = {read[gate][0]:.6g}")
    print(f"vlo_v = {vlo:.6g}")
    print(f"gate_offset_mv = {max(abs(read[gate][0] - vlo) for gate in GATES) * 1e3:.6g}")
    swing = min(read[gate][1] - read[gate][2] for gate in GATES)
    print(f"gate_mvpp = {swing * 1e3:.6g}")
    print(f"qmixer: weakest switch {weakest}, levels " + ", ".join(
        f"{gate} {read[gate][2]:.3f} to {read[gate][1]:.3f} V" for gate in GATES), file=sys.stderr)
    return 0


# the hand model against ngspice on the schematic

CHECK_CONDITIONS = (("tt", 1.2, 27.0), ("slow", 1.08, 125.0))
CHECK_FIELDS = ("corner", "vdd", "temp", "figure", "hand", "ngspice", "ngspice_over_hand")
LEVELS = (0.0, 0.1, 0.2, 0.3)
LEVEL_FIELDS = ("if_level_v", "switch_um", "coupling_um", "ilo_ua", "worst_on_ohm", "least_ratio", "misses")


def ac_deck(header, cells, figures):
    """The divider from one LO port to its gate at the LO frequency, the others held."""
    lines = ["* qmixer divider from LOIP to GIP",
             f'.include "{header}"',
             f'.include "{cells}"',
             *(line for line in sources(figures, "0") if not line.startswith("vlo")),
             "vloip loip 0 dc 0 ac 1",
             *(f"v{port} {port} 0 0" for port in ("loin", "loqp", "loqn")),
             f"xdut {PORTS} qmixer",
             ".option klu",
             f".ac lin 1 {figures['lo_ghz']:g}g {figures['lo_ghz']:g}g",
             ".control",
             "set num_threads=1",
             "run",
             "let divider = abs(v(xdut.gip))",
             "print divider",
             "op",
             "let vlo = v(ilo)",
             "print vlo",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def check(arguments):
    """Compare the hand divider, replica level and switch resistances with ngspice runs of the schematic qmixer."""
    spec = specification.load(arguments.spec)
    table = sizing.load_table(arguments.table)
    block = blocks.read(Path(arguments.build) / "qmixer.sizes.json")
    figures = read_figures(Path(arguments.build) / "qmixer.figures.json")
    swings = mixer.read_swing_table(arguments.swing_table, spec.grid("frequency"))
    model = mixer.Model(spec, table, swings)
    cells = (Path(arguments.build) / "cells" / "qmixer.spice").resolve()
    if not cells.is_file():
        raise BenchError(f"{cells}: no such file; run 'make views'")
    folder = (Path(arguments.build) / "qmixer_check").resolve()
    rows = []
    for name, vdd, temp in CHECK_CONDITIONS:
        point = next(point for point in spec.grid("frequency") if mixer.condition_key(point) == (name, vdd, temp))
        replica, current = block.replica, figures["ilo_ua"] * 1e-6
        gate = model.gate(point, block.switch, block.coupling, replica, current)
        header = folder / f"{name}_{vdd:g}_{temp:g}.lib"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(ngspice.header(point))

        # divider of the schematic's own parts: Cc, Cg and the bias resistor, no bottom plate or wiring
        cc, cg = gate.coupling_f, gate.gate_f
        resistor = block.bias.resistance(point.res, point.temp)
        total = cc + cg
        hand_divider = cc / total * (1 - mixer.bias_loss(resistor, total, model.lo_hz))
        vlo, divider = settled(header, cells, folder / f"{point.name}_ac", figures)
        rows.append((name, vdd, temp, "divider", hand_divider, divider))
        rows.append((name, vdd, temp, "vlo_v", gate.vlo_v, vlo))

        # switch resistance at the hand model's two gate levels
        dc = ngspice.run(dc_deck(header, cells, figures, [gate.high_v, gate.low_v]), folder / f"{point.name}_dc",
                         name="resistance")
        found = resistances(ngspice.values(dc), 2)
        rows.append((name, vdd, temp, "on_ohm", gate.on_ohm, found[0, "IP"]))
        rows.append((name, vdd, temp, "off_ohm", gate.off_ohm, found[1, "IP"]))

    out = Path(arguments.out)
    with open(out, "w", newline="") as stream:
        stream.write(f"# written by murqo qmixer-check: the mixer's hand model against ngspice runs of the schematic "
                     f"qmixer of {Path(arguments.build) / 'qmixer.sizes.json'}; the divider from LOIP to GIP at "
                     f"{figures['lo_ghz']:g} GHz with the coupling capacitor, the switch's gate and the bias resistor "
                     f"only, the replica's level at {figures['ilo_ua']:.1f} uA, and the IP switch's resistance at "
                     f"{mixer.RESISTANCE_VDS * 1e3:g} mV at the hand model's two gate levels\n")
        writer = csv.writer(stream)
        writer.writerow(CHECK_FIELDS)
        for name, vdd, temp, figure, hand, simulated in rows:
            writer.writerow([name, f"{vdd:g}", f"{temp:g}", figure, f"{hand:.5g}", f"{simulated:.5g}",
                             f"{simulated / hand:.4f}"])
            print(f"murqo qmixer-check: {name}, {vdd:g} V, {temp:g} C: {figure} hand {hand:.4g}, ngspice "
                  f"{simulated:.4g} ({simulated / hand:.3f})")
    print(f"murqo qmixer-check: wrote {out}")

    # the sizing again with RF and IF held above the replica's source
    path = out.with_name("qmixer_levels.csv")
    with open(path, "w", newline="") as stream:
        stream.write("# written by murqo qmixer-check: murqo size's mixer sizing with RF and the IF ports held at each "
                     "level, all else as specified; worst_on_ohm is the largest on-resistance over the frequency row's "
                     "conditions, least_ratio the least ratio\n")
        writer = csv.writer(stream)
        writer.writerow(LEVEL_FIELDS)
        for level in LEVELS:
            changed = dataclasses.replace(spec, mixer=dataclasses.replace(spec.mixer, if_level_v=level))
            try:
                found = mixer.size(changed, table, swings)
            except mixer.MixerError as error:
                print(f"murqo qmixer-check: {level:g} V: {error}")
                writer.writerow([f"{level:g}", "", "", "", "", "", "failed"])
                continue
            block, figures = found.block, found.figures
            writer.writerow([f"{level:g}", block.switch.w, f"{block.coupling.w:g}", f"{figures['ilo_ua']:.4g}",
                             f"{figures['worst_on_ohm']:.4g}", f"{figures['least_ratio']:.4g}",
                             "; ".join(figures["misses"]) or "none"])
            print(f"murqo qmixer-check: {level:g} V: switch {block.switch.w:g} um, on {figures['worst_on_ohm']:.1f} "
                  f"ohm, ratio {figures['least_ratio']:.1f}, replica {figures['ilo_ua']:.1f} uA")
    print(f"murqo qmixer-check: wrote {path}")
    return 0


def register(commands):
    parser = commands.add_parser("qmixer-check", help="compare the mixer's hand model with ngspice on the schematic")
    parser.add_argument("--out", default="doc/results/qmixer_hand.csv", help="table to write")
    parser = commands.add_parser("ratio-check", help="compare the lo bench's switch ratio on lo_mixer with the hand "
                                                     "model's at the same run's gate levels")
    parser.add_argument("--levels", required=True, help="levels.json of one lo run of a sign-off")
    parser.add_argument("--source", required=True, help="words that name the sign-off, written into the table")
    parser.add_argument("--out", default="doc/results/lo_mixer_ratio.csv", help="table to write")


# the lo bench's switch ratio on lo_mixer against the hand model

RATIO_FIELDS = ("switch", "gate", "high_v", "low_v", "hand_on_ohm", "bench_on_ohm", "hand_off_ohm", "bench_off_ohm",
                "hand_ratio", "bench_ratio")


def read_levels(path):
    """The condition, gate levels and switch resistances that the lo bench wrote for its reported run."""
    path = Path(path)
    record = bench.read_json(path, BenchError, "run 'make signoff'")
    try:
        condition = str(record["condition"])
        levels = {gate: (float(record["gates"][gate]["high_v"]), float(record["gates"][gate]["low_v"]))
                  for gate in GATES}
        switches = {phase: (float(record["switches"][phase]["on_ohm"]), float(record["switches"][phase]["off_ohm"]))
                    for phase in SWITCHES}
        ratio = float(record["switch_ratio"])
    except (TypeError, KeyError, ValueError):
        raise BenchError(f"{path}: not the gate levels of the lo bench") from None
    numbers = [ratio, *(value for pair in (*levels.values(), *switches.values()) for value in pair)]
    if not all(math.isfinite(value) for value in numbers) or any(high <= low for high, low in levels.values()) \
            or not all(on > 0 and off > 0 for on, off in switches.values()):
        raise BenchError(f"{path}: a level or resistance is not a number, or a high level is not above its low")
    return condition, levels, switches, ratio


def hand_ratios(model, point, switch, levels):
    """{switch: (on, off)} of the hand model at each gate's high and low level."""
    return {phase: (model.resistance(point, switch, levels[gate][0]), model.resistance(point, switch, levels[gate][1]))
            for phase, _, gate, _ in MIXER_PHASES}


def ratio_check(arguments):
    spec = specification.load(arguments.spec)
    model = mixer.Model(spec, sizing.load_table(arguments.table),
                        mixer.read_swing_table(arguments.swing_table, spec.grid("frequency")))
    block = blocks.read(Path(arguments.build) / "qmixer.sizes.json")
    condition, levels, switches, ratio = read_levels(arguments.levels)
    points = [point for point in spec.grid("frequency") if point.name == condition]
    if not points:
        raise BenchError(f"{arguments.levels}: {condition} is no condition of the frequency row")
    hand = hand_ratios(model, points[0], block.switch, levels)
    out = Path(arguments.out)
    with open(out, "w", newline="") as stream:
        stream.write(f"# written by murqo ratio-check: the lo bench's switch resistances on the extracted lo_mixer at "
                     f"{condition} in {arguments.source} (the schematic qmixer's switches at the gate levels that the "
                     f"run reached, {mixer.RESISTANCE_VDS * 1e3:g} mV from RF to IF), against the hand model's at the "
                     f"same levels; the bench printed a least ratio of {ratio:.4g}\n")
        writer = csv.writer(stream)
        writer.writerow(RATIO_FIELDS)
        for phase, _, gate, _ in MIXER_PHASES:
            (hand_on, hand_off), (on, off) = hand[phase], switches[phase]
            writer.writerow([phase, gate, f"{levels[gate][0]:.5g}", f"{levels[gate][1]:.5g}", f"{hand_on:.5g}",
                             f"{on:.5g}", f"{hand_off:.5g}", f"{off:.5g}", f"{hand_off / hand_on:.5g}",
                             f"{off / on:.5g}"])
            print(f"murqo ratio-check: {phase}: hand {hand_off / hand_on:.1f} ({hand_on:.0f} / {hand_off:.0f} ohm), "
                  f"bench {off / on:.1f} ({on:.0f} / {off:.0f} ohm)")
    least = min(off / on for on, off in hand.values())
    print(f"murqo ratio-check: least ratio {least:.1f} by hand against {ratio:.1f} from the bench; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
