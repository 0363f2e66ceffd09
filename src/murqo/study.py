"""Hand equations against ngspice runs of the schematic core"""

import concurrent.futures
import csv
import dataclasses
import json
from pathlib import Path

from murqo import blocks, measure, ngspice, sizing, spec as specification
from murqo.devices import Nmos

# Start-up runs begin 10 mV off balance, so that a core below its gain need decays
# instead of being kicked into a large-signal cycle.
BALANCED = 0.01
STOP_NS = 12.0


@dataclasses.dataclass(frozen=True)
class Bench:
    """One schematic core on its fixed timing capacitor, as the core bench has it."""

    cells: Path
    diode: Nmos
    ratio: int

    @classmethod
    def from_build(cls, build):
        build = Path(build)
        figures = json.loads((build / "rxo_core.figures.json").read_text())
        return cls(build / "cells", Nmos("diode", **figures["diode"]), int(figures["mirror_ratio"]))

    def deck(self, ibias, imbalance):
        half = STOP_NS / 2
        return "\n".join([
            f".param ibias_run={ibias:.6g}",
            "vdd vdd 0 {vdd}",
            "iref vdd nb {ibias_run}",
            "xbias nb 0 rxo_core_bias",
            "xdut vdd 0 op on 0 0 sp sn nb rxo_core",
            f".ic v(op)={{vdd}} v(on)={{vdd-{imbalance:g}}}",
            f".tran 5p {STOP_NS:g}n",
            f".meas tran idd_ma avg par('-1000*i(vdd)') from={half:g}n to={STOP_NS:g}n",
            f".meas tran source_min min v(sn) from={half:g}n to={STOP_NS:g}n",
            ".control",
            "run",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata core.txt v(op)-v(on)",
            ".endc",
        ])

    def run(self, corner, ibias, folder, imbalance=0.3):
        """Frequency, swing, current and lowest source voltage of one run."""
        includes = [self.cells / "rxo_core.spice", self.cells / "rxo_core.bench.spice"]
        text = ngspice.simulate(corner, self.deck(ibias, imbalance), folder, includes, name="core")
        printed = ngspice.values(text)
        for needed in ("idd_ma", "source_min"):
            if needed not in printed:
                raise ngspice.NgspiceError(f"{folder}: the run printed no {needed}")
        times, values = measure.read_waveform(Path(folder, "core.txt"))
        result = measure.oscillation(times, values)
        return {"alive": result.alive, "f_ghz": result.f_ghz, "swing_mvpp": result.swing_mvpp,
                "idd_ma": printed["idd_ma"], "source_min_v": printed["source_min"]}


def hand(table, core, diode, corner, reference):
    """Hand figures of the bench's core, whose coupling gates are grounded, on the real mirror's current."""
    i0 = sizing.ramp_current(table, core, diode, corner, reference)
    model = sizing.Core(table, core, corner, i0)
    timing = core.timing_capacitance(corner.cap)
    return {
        "f_ghz": model.frequency(timing) * 1e-9,
        "swing_mvpp": sizing.swing(i0, model.r, 0.0, 0.0) * 1e3,
        "idd_ma": sizing.supply_current(i0, reference, tails=2) * 1e3,
        "source_min_v": model.lowest_source(),
        "startup_margin": model.startup_margin(timing),
    }


def critical_reference(table, core, diode, corner, reference, steps=16):
    """The reference at which the hand start-up margin is exactly 1, by bisection on a log scale."""
    def margin(current):
        i0 = sizing.ramp_current(table, core, diode, corner, current)
        return sizing.Core(table, core, corner, i0).startup_margin(core.timing_capacitance(corner.cap))

    low, high = reference / 5, reference
    if margin(high) < 1:
        raise sizing.SizingError(f"the hand start-up margin stays under 1 up to {high * 1e6:.0f} uA at {corner.name}")
    if margin(low) >= 1:
        raise sizing.SizingError(f"the hand start-up margin is still 1 or more at {low * 1e6:.0f} uA at {corner.name}")
    for _ in range(steps):
        middle = (low * high) ** 0.5
        if margin(middle) >= 1:
            high = middle
        else:
            low = middle
    return (low * high) ** 0.5


def critical_ibias(bench, corner, folder, low, high, steps=6):
    """The least reference current at which the schematic core starts from near balance, by bisection."""
    def alive(ibias, index):
        return bench.run(corner, ibias, Path(folder, f"startup{index}"), imbalance=BALANCED)["alive"]

    if not alive(high, 0):
        raise sizing.SizingError(f"the core does not start at {high * 1e6:.1f} uA of reference at {corner.name}")
    if alive(low, 1):
        raise sizing.SizingError(f"the core still starts at {low * 1e6:.1f} uA of reference at {corner.name}")
    for index in range(steps):
        middle = (low * high) ** 0.5
        if alive(middle, index + 2):
            high = middle
        else:
            low = middle
    return (low * high) ** 0.5


def spread(spec, bench, reference, folder, jobs):
    """Frequency of the fixed-capacitor core at every condition of the frequency row."""
    points = spec.grid("frequency")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {point.name: pool.submit(bench.run, point, reference, Path(folder, f"spread_{point.name}"))
                for point in points}
        results = {name: future.result() for name, future in runs.items()}
    return points, results


def main(arguments):
    spec = specification.load(arguments.spec)
    table = sizing.load_table(arguments.table)
    build = Path(arguments.build)
    core = blocks.read(build / "rxo_core.sizes.json")
    bench = Bench.from_build(build)
    figures = json.loads((build / "rxo_core.figures.json").read_text())
    reference = figures["reference_ua"] * 1e-6
    runs = build / "study"
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # each hand figure against one run at the typical corner
    rows = []
    typical = spec.corner("tt")
    headroom_corner = spec.corner("slow").at(temp=-40)
    for corner in (typical, headroom_corner):
        print(f"murqo study: {corner.name}, one run", flush=True)
        simulated = bench.run(corner, reference, runs / f"point_{corner.name}")
        by_hand = hand(table, core, bench.diode, corner, reference)
        for figure in ("f_ghz", "swing_mvpp", "idd_ma", "source_min_v"):
            rows.append([corner.name, figure, f"{by_hand[figure]:.4g}", f"{simulated[figure]:.4g}",
                         f"{simulated[figure] / by_hand[figure]:.3f}" if by_hand[figure] else "n/a"])

    # start-up: the critical reference from the hand margin and by bisection in ngspice
    for corner in (typical, spec.corner("fast_hot")):
        print(f"murqo study: {corner.name}, start-up bisection", flush=True)
        by_hand = critical_reference(table, core, bench.diode, corner, reference)
        simulated = critical_ibias(bench, corner, runs / f"startup_{corner.name}", by_hand / 3, by_hand * 3)
        rows.append([corner.name, "critical_ibias_ua", f"{by_hand * 1e6:.4g}", f"{simulated * 1e6:.4g}",
                     f"{simulated / by_hand:.3f}"])

    with open(out / "hand_equations.csv", "w", newline="") as stream:
        stream.write("# written by murqo study: hand figures against ngspice runs of the schematic rxo_core\n")
        writer = csv.writer(stream)
        writer.writerow(["condition", "figure", "hand", "ngspice", "ratio"])
        writer.writerows(rows)
    print(f"murqo study: wrote {out / 'hand_equations.csv'}")

    # frequency spread of the fixed capacitor over the frequency row's conditions
    print("murqo study: frequency spread over the frequency row's conditions", flush=True)
    points, results = spread(spec, bench, reference, runs, arguments.jobs)
    with open(out / "frequency_spread.csv", "w", newline="") as stream:
        stream.write("# written by murqo study: the schematic rxo_core on its fixed timing capacitor\n")
        writer = csv.writer(stream)
        writer.writerow(["condition", "process", "vdd", "temp", "f_ghz", "swing_mvpp", "hand_f_ghz"])
        for point in points:
            result = results[point.name]
            by_hand = hand(table, core, bench.diode, point, reference)["f_ghz"]
            writer.writerow([point.name, point.process, f"{point.vdd:g}", f"{point.temp:g}", f"{result['f_ghz']:.4g}",
                             f"{result['swing_mvpp']:.4g}", f"{by_hand:.4g}"])
    alive = [result["f_ghz"] for result in results.values() if result["alive"]]
    dead = [name for name, result in results.items() if not result["alive"]]
    if dead:
        print(f"murqo study: dead at {', '.join(dead)}")
    if alive:
        print(f"murqo study: fixed-capacitor frequency {min(alive):.3f} to {max(alive):.3f} GHz, "
              f"ratio {max(alive) / min(alive):.3f}")
    print(f"murqo study: wrote {out / 'frequency_spread.csv'}")
    return 1 if dead else 0

