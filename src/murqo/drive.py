"""LO drive study: the qrxo driving the mixer's gates directly against a buffer for each LO phase"""

import concurrent.futures
import csv
import json
import math
from pathlib import Path

import numpy as np

from scipy import optimize

from murqo import band, bench, blocks, coupling, lo, lock, measure, mixer, netlist, ngspice, qmixer, quad, sizing, spec as specification
from murqo.devices import CapCmim, Nmos, Pmos, Rppd

OPTIONS = ("direct", "rebiased", "buffer")
QRXO = "build/signoff/qrxo/netlists/qrxo.spice"
STOP_NS = 8.0
STEP_PS = 10
QUAD_STOP_NS = quad.STOP_NS
QUAD_CORNERS = ("tt", "slow", "fast")
SEEDS = tuple(range(1, 41))
# the levels and swing are read over the last LO periods, the means over the second half of the run
LEVEL_PERIODS = 2
OUTPUTS = ("ip", "in", "qp", "qn")
LO_PORTS = ("loip", "loin", "loqp", "loqn")

# The buffer: a cap_cmim into an inverter that an rppd from its output biases at its own trip point. The feedback
# resistor's time constant with the input capacitor is a few nanoseconds, long against the LO period.
BUFFER_INPUT_UM = 8.0
BUFFER_FEEDBACK_L_UM = 40.0
BUFFER_NMOS_UM = (2.0, 4.0, 6.0, 8.0)
BUFFER_FINGER_UM = 1.0
BUFFER_P_OVER_N = 2


class DriveError(RuntimeError):
    """A drive study that cannot run or read its runs."""


def buffer(nmos_um):
    """The LO buffer with an nmos of the given width in fingers of BUFFER_FINGER_UM and a pmos twice as wide."""
    fingers = max(1, round(nmos_um / BUFFER_FINGER_UM))
    return blocks.LoBuffer(input=CapCmim("input", BUFFER_INPUT_UM, BUFFER_INPUT_UM),
                           feedback=Rppd("feedback", 0.5, BUFFER_FEEDBACK_L_UM),
                           nmos=Nmos("nmos", nmos_um, 0.13, fingers),
                           pmos=Pmos("pmos", BUFFER_P_OVER_N * nmos_um, 0.13, fingers))


def buffer_cell(nmos_um):
    """The lo_buffer subcircuit of that width, as the study runs it."""
    return netlist.subcircuit(buffer(nmos_um), generator="murqo drive-study")


def cells_file(qrxo, build, folder, nmos_um=None):
    """The extracted qrxo, the schematic qmixer, and the buffer when one is sized, in one file."""
    parts = []
    for path in (Path(qrxo), Path(build, "cells", "qmixer.spice")):
        if not path.is_file():
            raise DriveError(f"{path}: no such file; run 'make views' and 'make signoff'")
        parts.append(path.read_text())
    if nmos_um is not None:
        parts.append(buffer_cell(nmos_um))
    path = Path(folder, "cells.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path.resolve()


def drop(value):
    """The drop below vdd of a start's output, from a number or the plan's '{vdd-0.1}'."""
    try:
        return band.drop(value)
    except band.PlanError as error:
        raise DriveError(str(error)) from None


def gate_starts(option, start, vlo, divider, offset):
    """Each gate where its settled waveform passes at the start: VLO plus the divided step of its LO node from the
    node's mean, which lies about I0 R below vdd at a qrxo output and at the trip point of a buffer."""
    found = {}
    for phase, _, gate, _ in blocks.MIXER_PHASES:
        step = offset - drop(start[phase.lower()]) if option == "direct" else 0.0
        found[gate] = vlo + divider * step
    return found


def deck(plan, place, header, cells, option, figures, start, gates, stop_ns=STOP_NS, step_ps=STEP_PS):
    lines = lo.qrxo_lines(plan, place, f"* drive study, {option} drive, at code place {place}", header, cells)
    if option == "buffer":
        lines += [f"xbuf{output} {output} {port} vdd 0 lo_buffer" for output, port in zip(OUTPUTS, LO_PORTS)]
        drive = LO_PORTS
    else:
        drive = OUTPUTS
    lines += [*qmixer.held(figures), qmixer.replica_current(figures),
              f"xmix rf ifip ifin ifqp ifqn {' '.join(drive)} ilo 0 qmixer"]
    values = [f"v({net})={start[net]}" for net in OUTPUTS] + \
             [f"v(xdut.{net})={start[net]}" for net in start if net not in OUTPUTS] + \
             [f"v(xmix.{gate.lower()})={level:.6f}" for gate, level in gates.items()]
    probes = [f"v(xmix.{gate.lower()})" for _, _, gate, _ in blocks.MIXER_PHASES]
    written = {"i.txt": "v(xmix.gip)-v(xmix.gin)", "q.txt": "v(xmix.gqp)-v(xmix.gqn)"}
    written.update((f"{gate.lower()}.txt", f"v(xmix.{gate.lower()})") for _, _, gate, _ in blocks.MIXER_PHASES)
    lines += [".ic " + " ".join(values), *lo.transient(probes, stop_ns, step_ps, written)]
    return "\n".join(lines)


def read_gates(folder, f_ghz, stop_ns):
    """{gate: (mean, high, low)} over the whole periods of the run's second half and its last periods, and the least
    differential swing of the two gate pairs."""
    found = {}
    try:
        for _, _, gate, _ in blocks.MIXER_PHASES:
            times, values = measure.read_waveform(Path(folder, f"{gate.lower()}.txt"))
            found[gate] = qmixer.levels(times, values, f_ghz, settle_ns=stop_ns / 2, periods=LEVEL_PERIODS)
        swings = []
        for name in ("i", "q"):
            times, values = measure.read_waveform(Path(folder, f"{name}.txt"))
            last = times >= times[-1] - LEVEL_PERIODS * 1e-9 / f_ghz
            swings.append(float(np.ptp(values[last])))
    except (measure.MeasureError, qmixer.BenchError) as error:
        raise DriveError(str(error)) from None
    return found, min(swings)


def condition_run(plan, header, cells, mixer_cells, folder, option, figures, offset, name):
    """Frequency, current, gate swing, gate levels and the switches' ratio at one condition, without mismatch."""
    folder = Path(folder)
    vlo, divider = qmixer.settled(header, mixer_cells, folder / "settled", figures)
    place = lo.best_place(plan, name)
    start = {key: value for key, value in plan["start"].items()}
    gates = gate_starts(option, start, vlo, divider, offset)
    try:
        printed = ngspice.values(ngspice.run(deck(plan, place, header, cells, option, figures, start, gates),
                                             folder / "tran", name="drive"))
    except ngspice.NgspiceError as error:
        raise DriveError(str(error)) from None
    try:
        times, values = measure.read_waveform(folder / "tran" / "i.txt")
    except measure.MeasureError as error:
        raise DriveError(str(error)) from None
    oscillation = measure.oscillation(times, values)
    if not oscillation.alive:
        return {"f_ghz": 0.0, "reason": oscillation.reason}
    levels, swing = read_gates(folder / "tran", oscillation.f_ghz, STOP_NS)

    # the switches' resistances at the levels reached, on the schematic qmixer at the same corner
    flat = [level for _, _, gate, _ in blocks.MIXER_PHASES for level in levels[gate][1:]]
    try:
        dc = ngspice.values(ngspice.run(qmixer.dc_deck(header, mixer_cells, figures, flat), folder / "dc",
                                        name="resistance"))
    except ngspice.NgspiceError as error:
        raise DriveError(str(error)) from None
    on, off, ratio, weakest = qmixer.judge(qmixer.resistances(dc, len(flat)))
    return {"f_ghz": oscillation.f_ghz, "idd_ma": printed["idd_ma"] + figures["ilo_ua"] * 1e-3,
            "swing_mvpp": swing * 1e3, "ratio": ratio, "weakest": weakest, "on_ohm": on, "off_ohm": off,
            "vlo_v": vlo, "gate_offset_mv": max(abs(levels[gate][0] - vlo) for gate in levels) * 1e3,
            "place": place, "reason": "alive"}


def quad_sample(plan, place, header, cells, option, figures, starts, gates_for, folder, stop_ns=QUAD_STOP_NS):
    """The quadrature error at the gates of one mismatch sample, from the quad bench's two starts."""
    finals = []
    for label, _, start in starts:
        run_folder = Path(folder, label)
        initial = lock.initial(start)
        try:
            ngspice.run(deck(plan, place, header, cells, option, figures, initial, gates_for(start), stop_ns,
                             quad.STEP_PS), run_folder, name="quad")
        except ngspice.NgspiceError as error:
            raise DriveError(str(error)) from None
        phase, _, _ = quad.final_phase(run_folder)
        finals.append(phase)
    if not all(math.isfinite(phase) for phase in finals):
        return quad.FAILED_DEG
    return quad.correct([phase for _, phase, _ in starts], finals).error_deg


def choose_buffer(results, need):
    """The narrowest buffer whose weakest switch reaches the ratio needed, else the widest tried."""
    for width in sorted(results):
        if results[width].get("ratio", 0.0) >= need:
            return width
    return max(results)


FIELDS = ("option", "buffer_nmos_um", "ilo_ua", "corner", "vdd", "temp", "place", "f_ghz", "idd_ma", "swing_mvpp", "ratio",
          "weakest", "on_ohm", "off_ohm", "vlo_v", "gate_offset_mv")
QUAD_FIELDS = ("option", "corner", "mean_deg", "sigma_deg", "bound_deg", "failed")


def rebias(model, block, scale, need, current):
    """The replica current, below the sized one, at which the hand model's least ratio over the frequency row reaches
    the need with every swing scaled, or the sized current where it already does."""
    scaled = mixer.Model(model.spec, model.table, {key: value * scale for key, value in model.swings.items()})

    def margin(log_current):
        gates = scaled.gates(block.switch, block.coupling, block.replica, 10 ** log_current)
        return min(gate.ratio for gate in gates) - need

    high = math.log10(current)
    if margin(high) >= 0:
        return current
    low = high - 1
    if margin(low) < 0:
        raise DriveError(f"no replica current down to a tenth of {current * 1e6:.1f} uA reaches a ratio of {need:g}")
    return 10 ** optimize.brentq(margin, low, high, xtol=1e-4)


def main(arguments):
    spec = specification.load(arguments.spec)
    build = Path(arguments.build)
    plan = bench.read_plan(build / "qrxo.plan.json")
    figures = qmixer.read_figures(build / "qmixer.figures.json")
    block = blocks.read(build / "qmixer.sizes.json")
    core = json.loads((build / "rxo_core.figures.json").read_text())
    offset = core["i0_ma"] * 1e-3 * core["load_ohm"]
    need = spec.row("switch_ratio").low * spec.mixer.ratio_guard
    folder = (build / "drive").resolve()
    starts = quad.read_starts(quad.STARTS)
    mixer_cells = (build / "cells" / "qmixer.spice").resolve()
    grid = spec.grid("frequency")
    swings = mixer.read_swing_table(arguments.swing_table, grid)
    model = mixer.Model(spec, sizing.load_table(arguments.table), swings)

    def header_for(point, run_folder, seed=None):
        path = Path(run_folder, "header.spice")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(coupling.class_header(point, ("mos", "res", "cap"), seed) if seed else
                        f"* {point.name}\n" + ngspice.header(point))
        return path.resolve()

    def at(point, option, width, run_folder, biased):
        cells = cells_file(arguments.qrxo, build, run_folder, width if option == "buffer" else None)
        return condition_run(plan, header_for(point, run_folder), cells, mixer_cells, run_folder,
                             "buffer" if option == "buffer" else "direct", biased, offset, point.name)

    weakest_key = tuple(figures["lo_least_at"])
    weakest = next(point for point in grid if mixer.condition_key(point) == (weakest_key[0], weakest_key[1],
                                                                               weakest_key[2]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        # the narrowest buffer that reaches the ratio at the weakest swing, and direct drive there
        trials = {width: pool.submit(at, weakest, "buffer", width, folder / f"size_{width:g}", figures)
                  for width in BUFFER_NMOS_UM}
        first = pool.submit(at, weakest, "direct", None, folder / "first_direct", figures).result()
        tried = {width: future.result() for width, future in trials.items()}
        for width, result in sorted(tried.items()):
            print(f"murqo drive-study: buffer nmos {width:g} um at {weakest.name}: ratio {result.get('ratio', 0):.1f}, "
                  f"swing {result.get('swing_mvpp', 0):.0f} mV, {result.get('idd_ma', 0):.2f} mA", flush=True)
        width = choose_buffer(tried, need)
        print(f"murqo drive-study: buffer nmos {width:g} um chosen", flush=True)

        # the replica current for the swing that direct drive gives with the mixer's own load
        hand = model.gate(weakest, block.switch, block.coupling, block.replica, figures["ilo_ua"] * 1e-6)
        scale = first["swing_mvpp"] * 1e-3 / (2 * hand.swing_v)
        current = rebias(model, block, scale, need, figures["ilo_ua"] * 1e-6)
        print(f"murqo drive-study: direct drive at {weakest.name} gives {first['swing_mvpp']:.0f} mV at the gates, "
              f"{scale:.3f} of the hand model's; the replica current for a ratio of {need:g} is {current * 1e6:.1f} uA",
              flush=True)
        options = {"direct": figures, "rebiased": dict(figures, ilo_ua=current * 1e6), "buffer": figures}

        # every condition of the frequency row, every option
        futures = {(option, point.name): pool.submit(at, point, option, width, folder / option / point.name,
                                                     options[option])
                   for option in OPTIONS for point in grid}
        rows = []
        for (option, name), future in futures.items():
            result = future.result()
            point = next(point for point in grid if point.name == name)
            rows.append((option, point, result))
            print(f"murqo drive-study: {option} at {name}: {result.get('f_ghz', 0):.3f} GHz, ratio "
                  f"{result.get('ratio', 0):.1f}, swing {result.get('swing_mvpp', 0):.0f} mV, "
                  f"{result.get('idd_ma', 0):.2f} mA", flush=True)

        # the quadrature at the gates under the quadrature row's mismatch samples
        samples = {}
        for option in OPTIONS:
            kind = "buffer" if option == "buffer" else "direct"
            cells = cells_file(arguments.qrxo, build, folder / f"quad_{option}", width if kind == "buffer" else None)
            for corner_name in QUAD_CORNERS:
                point = spec.corner(corner_name)
                place = lo.best_place(plan, point.at().name)
                vlo, divider = qmixer.settled(header_for(point, folder / f"quad_{option}" / corner_name), mixer_cells,
                                              folder / f"quad_{option}" / corner_name / "settled", options[option])

                def gates_for(start, kind=kind, vlo=vlo, divider=divider):
                    return gate_starts(kind, {key: start[key] for key in OUTPUTS}, vlo, divider, offset)

                for seed in SEEDS:
                    run_folder = folder / f"quad_{option}" / f"{corner_name}_{seed}"
                    samples[option, corner_name, seed] = pool.submit(
                        quad_sample, plan, place, header_for(point, run_folder, seed), cells, kind, options[option],
                        starts, gates_for, run_folder)
        quad_rows = []
        for option in OPTIONS:
            for corner_name in QUAD_CORNERS:
                errors = np.array([samples[option, corner_name, seed].result() for seed in SEEDS])
                good = errors[np.abs(errors) < quad.FAILED_DEG]
                mean, sigma = (float(np.mean(good)), float(np.std(good, ddof=1))) if len(good) > 1 else (math.nan,) * 2
                quad_rows.append((option, corner_name, mean, sigma, abs(mean) + 3 * sigma, len(errors) - len(good)))
                print(f"murqo drive-study: {option} quadrature at {corner_name}: mean {mean:+.3f}, sigma {sigma:.3f} "
                      f"degrees, {len(errors) - len(good)} failed", flush=True)

    write(arguments.out, rows, quad_rows, width, options, arguments.source)
    return 0


def _number(value, digits=4):
    return f"{value:.{digits}g}" if isinstance(value, (int, float)) and math.isfinite(value) else "failed"


def write(out, rows, quad_rows, width, options, source):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "drive_study.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo drive-study: the extracted qrxo of {source} at the plan's code driving the "
                     f"schematic qmixer directly (direct: the sized replica current; rebiased: the current at which "
                     f"the hand model's ratio holds with the swing that direct drive gave at the weakest condition) or "
                     f"through an AC-coupled, self-biased inverter for each LO phase (buffer: nmos {width:g} um, pmos "
                     f"{BUFFER_P_OVER_N * width:g} um, the narrowest of {list(BUFFER_NMOS_UM)} whose ratio held at the "
                     f"weakest swing); {STOP_NS:g} ns runs without mismatch; idd_ma is VDD with the reference and the "
                     f"replica current ilo_ua; swing_mvpp is the least differential peak-to-peak of the two gate pairs; "
                     f"ratio is the least off- over on-resistance of the four switches at the gate levels reached, and "
                     f"weakest its switch; gate_offset_mv is the largest distance of a gate's mean from VLO\n")
        writer = csv.writer(stream)
        writer.writerow(FIELDS)
        for option, point, result in rows:
            writer.writerow([option, f"{width:g}" if option == "buffer" else "", f"{options[option]['ilo_ua']:.4g}",
                             point.name.split("_")[0],
                             f"{point.vdd:g}", f"{point.temp:g}", result.get("place", ""),
                             *(_number(result.get(key, math.nan), 5) for key in ("f_ghz", "idd_ma", "swing_mvpp",
                                                                                 "ratio")),
                             result.get("weakest", ""),
                             *(_number(result.get(key, math.nan), 5) for key in ("on_ohm", "off_ohm", "vlo_v",
                                                                                 "gate_offset_mv"))])
    print(f"murqo drive-study: wrote {path}")
    path = out / "drive_quadrature.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo drive-study: the extracted qrxo of {source} with the schematic qmixer, directly or "
                     f"through the buffers; the quadrature error at the mixer's gates (phase of GQP-GQN "
                     f"behind GIP-GIN minus 90 degrees) under the kit's mismatch at seeds {SEEDS[0]} to {SEEDS[-1]}, "
                     f"from the quad bench's two starts ({QUAD_STOP_NS:g} ns runs), at each corner's own supply and "
                     f"temperature; bound_deg is |mean| + 3 sigma; failed counts samples that were dead or unsettled\n")
        writer = csv.writer(stream)
        writer.writerow(QUAD_FIELDS)
        for option, corner_name, mean, sigma, bound, failed in quad_rows:
            writer.writerow([option, corner_name, _number(mean), _number(sigma), _number(bound), failed])
    print(f"murqo drive-study: wrote {path}")


def register(commands):
    parser = commands.add_parser("drive-study", help="compare direct drive of the mixer's gates with an LO buffer")
    parser.add_argument("--out", default="doc/results", help="folder of the study's tables (default doc/results)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each (default 2)")
    parser.add_argument("--qrxo", default=QRXO, help=f"the extracted qrxo of a sign-off (default {QRXO})")
    parser.add_argument("--source", required=True, help="words that name the sign-off run of the qrxo, for the tables")
