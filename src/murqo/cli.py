"""Murqo command line"""

import argparse
import dataclasses
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from murqo import band, bench, blocks, conversion, coupling, crossings, crosstalk, drive, lag, mixer, netlist, ngspice, pnoise, qmixer, quadrature, runlength, sense, sizing, spec as specification
from murqo.devices import um
from murqo.kits import ihp_sg13g2 as kit

LAYOUT = Path(__file__).resolve().with_name("layout.py")


class ViewError(RuntimeError):
    """A view that could not be written."""


def sized(arguments, spec, table):
    """The core of the hand equations, its coupling width from the quadrature budget of the coupling table."""
    budget = quadrature.Budget(quadrature.read_table(arguments.coupling_table), spec.coupling.sigma_guard)
    return sizing.size_core(spec, table, budget)


def mixer_load(arguments, spec, table, result):
    """The mixer sized from the swing table, the load that it puts on the sized core's outputs, and the same load with
    the gate levels at the listed crossings as well, for the plan."""
    swings = mixer.read_swing_table(arguments.swing_table, spec.grid("frequency"))
    found = mixer.size(spec, table, swings)
    offset = result.i0 * result.figures["load_ohm"]
    load = mixer.as_load(spec, table, swings, found, offset)
    at_crossings = mixer.as_load(spec, table, swings, found, offset, spec.crossing_grid())
    return found, load, dataclasses.replace(load, levels=load.levels + at_crossings.levels)


def size(arguments):
    spec = specification.load(arguments.spec)
    table = sizing.load_table(arguments.table)
    result = sized(arguments, spec, table)
    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)

    # the mixer, from the qrxo's output swing of a sign-off; it sizes nothing of the qrxo but the load below
    sized_mixer, load, planned_load = mixer_load(arguments, spec, table, result)

    # lag of the coupling path, then the band plan over the sized core, both from tables made with the mixer's load
    chosen = lag.size(spec, lag.read_table(arguments.lag_table), result.core, result.diode, result.reference, load)
    planned, qrxo = lag.plan_qrxo(spec, chosen.lag, band.read_table(arguments.band_table), result.core, result.diode,
                                  result.reference, load, band.read_calibration(arguments.calibration))
    core = qrxo.core
    for block in (core, planned.bank, qrxo):
        blocks.write(block, build / f"{block.cell}.sizes.json")
    # The tables' stamps hold the load without the crossings' levels; the plan holds them for the benches.
    record = planned.record(result.reference, planned_load, spec.grid("frequency"),
                            stand_in=spec.core.output_load_ff * 1e-15, crossings=spec.crossing_grid())
    (build / "qrxo.plan.json").write_text(json.dumps(record, indent=1) + "\n")

    # start-up at fast_hot on the smallest code
    startup = spec.corner("fast_hot")
    smallest = 2 * planned.timing.capacitance(startup.cap) + planned.bank.capacitance(planned.bank.code_at(0), startup.cap)
    margin = band.startup_margin(spec, table, core, result.diode, result.reference, startup, smallest)

    # The core's own search judged start-up on its hand timing capacitor; the drawn one replaces it.
    misses = [miss for miss in result.figures["misses"] if not miss.startswith("start-up")]
    if margin < spec.targets.startup_margin:
        misses.insert(0, f"start-up margin {margin:.2f} at {startup.name} on the smallest code is under the target "
                         f"of {spec.targets.startup_margin:g}")
    figures = dict(result.figures, reference_ua=result.reference * 1e6, diode=_device(result.diode),
                   timing_ff=core.timing_capacitance() * 1e15, plan=planned.figures(), startup_margin=margin,
                   lag={"l_um": chosen.lag.l, "w_um": chosen.lag.w, "ohm": chosen.resistance_ohm,
                        "threshold_um": chosen.threshold_um, "threshold_ohm": chosen.threshold_ohm,
                        "weakest": chosen.weakest[0]},
                   startup_margin_hand_timing=result.figures["startup_margin"], smallest_code_ff=smallest * 1e15,
                   misses=misses)
    (build / f"{core.cell}.figures.json").write_text(json.dumps(figures, indent=2) + "\n")

    print(f"murqo size: I0 {result.i0 * 1e3:.2f} mA, switch {core.switch.w:g}u x {core.switch.l:g}u "
          f"ng {core.switch.ng}, load {figures['load_ohm']:.1f} ohm, timing {figures['timing_ff']:.0f} fF")
    plan_figures = planned.figures()
    print(f"murqo size: bank fine {planned.bank.fine.w:g} um, band {planned.bank.band.w:g} um, widest step "
          f"{plan_figures['widest_step_pct']:.2f} %, margins {plan_figures['top_margin_pct']:.2f} % above and "
          f"{plan_figures['bottom_margin_pct']:.2f} % below the band")
    coupled = result.figures["coupling"]
    print(f"murqo size: coupling {coupled['w_um']:g} um in {coupled['ng']} fingers, quadrature bound "
          f"{coupled['bound_deg']:.2f} of {coupled['limit_deg']:g} degrees at {coupled['worst_corner']} (mean "
          f"{coupled['mean_deg']:+.2f}, sigma {coupled['sigma_deg']:.2f} times {coupled['guard']:g}), start-up "
          f"{coupled['startup_margin']:.2f} on the hand timing capacitor")
    print(f"murqo size: lag {chosen.lag.w:g} x {chosen.lag.l:g} um, {chosen.resistance_ohm:.0f} ohm, "
          f"{spec.lag.margin:g} times the {chosen.threshold_ohm:.0f} ohm that {chosen.weakest[0]} needs")
    print(f"murqo size: start-up margin {margin:.2f} at {startup.name} on the smallest code ({smallest * 1e15:.0f} fF)")
    for miss in misses:
        print(f"murqo size: miss: {miss}")

    blocks.write(sized_mixer.block, build / "qmixer.sizes.json")
    (build / "qmixer.figures.json").write_text(json.dumps(sized_mixer.figures, indent=2) + "\n")
    block, found = sized_mixer.block, sized_mixer.figures
    print(f"murqo size: mixer switch {block.switch.w:g}u in {block.switch.ng} fingers, coupling {block.coupling.w:g} um "
          f"square, bias {found['bias_ohm_typ']:.0f} ohm ({found['bias_tau_ns']:.2f} ns, {found['bias_loss_pct']:.2f} % "
          f"of the swing), replica {block.replica.w:g}u at {found['ilo_ua']:.1f} uA")
    print(f"murqo size: mixer ratio {found['least_ratio']:.1f} (needs {found['ratio_needed']:g}) and on-resistance "
          f"{found['worst_on_ohm']:.1f} ohm at {', '.join(str(part) for part in found['worst_on_at'])}, gate swing "
          f"{found['least_gate_mvpp']:.0f} mV peak-to-peak, {found['largest_load_ff']:.1f} fF on each LO output")
    for miss in found["misses"]:
        print(f"murqo size: miss: {miss}")

    # join the qrxo and the mixer in one block
    joined = blocks.LoMixer(qrxo=qrxo, mixer=block)
    blocks.write(joined, build / f"{joined.cell}.sizes.json")
    print(f"murqo size: wrote {build / f'{joined.cell}.sizes.json'}")
    return 0


def _device(device):
    return {"w": device.w, "l": device.l, "ng": device.ng}


def bias_netlist(cell, figures, generator="murqo.cli views"):
    """The bench's reference: its current and the mirror's diode, which sits outside the core."""
    diode = figures["diode"]
    return "\n".join([
        f"* {cell} bench bias, written by {generator} from the sizing; do not edit",
        f".param ibias={figures['reference_ua'] * 1e-6:.6g}",
        f".subckt {cell}_bias NB VSS",
        f"XMB NB NB VSS VSS {kit.NMOS_MODEL} w={um(diode['w'])} l={um(diode['l'])} ng={diode['ng']}",
        f".ends {cell}_bias",
        "",
    ])


CELLS = ("rxo_core", "cap_bank", "qrxo", "qmixer", "lo_mixer")


def views(arguments):
    build = Path(arguments.build)
    figures_path = build / "rxo_core.figures.json"
    needed = [build / f"{cell}.sizes.json" for cell in CELLS] + [figures_path]
    for path in needed:
        if not path.is_file():
            raise ViewError(f"{path} is missing; run 'murqo size' first")
    figures = json.loads(figures_path.read_text())

    for cell in CELLS:
        sizes = build / f"{cell}.sizes.json"
        block = blocks.read(sizes)

        # netlist
        path = netlist.write(block, build / "cells")
        print(f"murqo views: wrote {path}")

        # layout and LEF in KLayout
        gds = build / "gds" / f"{cell}.gds"
        lef_path = build / "lef" / f"{cell}.lef"
        lef_path.parent.mkdir(parents=True, exist_ok=True)
        draw(sizes, gds, lef_path)

    bench = build / "cells" / "rxo_core.bench.spice"
    bench.write_text(bias_netlist("rxo_core", figures))
    print(f"murqo views: wrote {bench}")
    return 0


def klayout(command):
    """Run KLayout with the kit's PCells, in a temporary folder of its own.

    The kit's PCell library writes preprocessed modules into the temporary folder under fixed names and deletes
    them after loading, so two KLayout runs that start together in one folder can lose each other's files.
    """
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory(prefix="murqo-klayout-") as private:
        environment = dict(os.environ, KLAYOUT_PATH=str(Path(pdk_root, kit.NAME, "libs.tech", "klayout")),
                           TMPDIR=private)
        return subprocess.run(["klayout", *command], env=environment, capture_output=True, text=True)


def draw(sizes, gds, lef_path):
    result = klayout(["-zz", "-r", str(LAYOUT), "-rd", f"sizes={sizes}", "-rd", f"gds_out={gds}", "-rd",
                      f"lef_out={lef_path}"])
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or not Path(gds).is_file() or not Path(lef_path).is_file():
        sys.stderr.write(result.stderr)
        raise ViewError(f"klayout failed drawing {sizes} (exit code {result.returncode})")


def band_table(arguments):
    spec = specification.load(arguments.spec)
    table = sizing.load_table(arguments.table)
    result = sized(arguments, spec, table)
    _, load, _ = mixer_load(arguments, spec, table, result)
    chosen = lag.size(spec, lag.read_table(arguments.lag_table), result.core, result.diode, result.reference, load)
    table, points = band.make_table(spec, result.core, result.diode, result.reference, load, chosen.lag,
                                    Path(arguments.build) / "band", jobs=arguments.jobs)
    table.write(arguments.out, points)
    print(f"murqo band-table: wrote {arguments.out}")
    return 0


def lag_table(arguments):
    spec = specification.load(arguments.spec)
    table = sizing.load_table(arguments.table)
    result = sized(arguments, spec, table)
    _, load, _ = mixer_load(arguments, spec, table, result)
    found = lag.make_table(spec, result.core, result.diode, result.reference, load, Path(arguments.build) / "lag",
                           jobs=arguments.jobs)
    found.write(arguments.out)
    print(f"murqo lag-table: wrote {arguments.out}")
    return 0


def calibrate(arguments):
    calibration = band.read_calibration(arguments.calibration)
    updated, seen = band.recalibrate(calibration, arguments.runs)
    band.write_calibration(arguments.calibration, updated, arguments.source)
    for name in calibration:
        change = f"{calibration[name]:.4f} to {updated[name]:.4f}" if name in seen else "kept, no run printed a plan_error"
        print(f"murqo calibrate: {name}: {change}")
    print(f"murqo calibrate: wrote {arguments.calibration}")
    return 0


def study(arguments):
    from murqo import study as studies
    return studies.main(arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="murqo", description="Size, draw and study Murqo's blocks.")
    parser.add_argument("--spec", default="specs/qrxo.toml", help="design specification (default specs/qrxo.toml)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--table", default=sizing.TABLE, help=f"characterisation table (default {sizing.TABLE})")
    parser.add_argument("--band-table", default=band.TABLE, help=f"frequency table of the band plan (default {band.TABLE})")
    parser.add_argument("--lag-table", default=lag.TABLE, help=f"lock times against the lag (default {lag.TABLE})")
    parser.add_argument("--coupling-table", default=quadrature.TABLE,
                        help=f"quadrature error against coupling width (default {quadrature.TABLE})")
    parser.add_argument("--swing-table", default=mixer.SWING_TABLE,
                        help=f"the qrxo's output swing at each condition, for the mixer (default {mixer.SWING_TABLE})")
    parser.add_argument("--calibration", default=band.CALIBRATION,
                        help=f"period ratio of the extracted qrxo at each condition (default {band.CALIBRATION})")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size", help="size the relaxation core from the specification")
    commands.add_parser("views", help="write the netlists, GDS and LEF of the sized core")
    tabled = commands.add_parser("band-table", help="simulate the coupled schematic cores against the timing capacitance")
    tabled.add_argument("--out", default=band.TABLE, help=f"table to write (default {band.TABLE})")
    tabled.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each (default 2)")
    lagged = commands.add_parser("lag-table", help="simulate the coupled schematic cores from the wrong sense against the lag")
    lagged.add_argument("--out", default=lag.TABLE, help=f"table to write (default {lag.TABLE})")
    lagged.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each (default 2)")
    studied = commands.add_parser("study", help="compare the hand equations with ngspice runs of the schematic core")
    studied.add_argument("--out", default="doc/results", help="folder of the study's CSV (default doc/results)")
    studied.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each (default 2)")
    calibrated = commands.add_parser("calibrate", help="correct the calibration by the plan_error row of a sign-off run")
    calibrated.add_argument("--runs", default="build/signoff/qrxo/spec/lo", help="the lo bench's runs of a sign-off")
    calibrated.add_argument("--source", required=True, help="words that name the run, written into the file")
    crossings.register(commands)
    sense.register(commands)
    coupling.register(commands)
    coupling.register_mismatch(commands)
    coupling.register_budget(commands)
    quadrature.register(commands)
    crosstalk.register(commands)
    runlength.register(commands)
    mixer.register(commands)
    qmixer.register(commands)
    drive.register(commands)
    conversion.register(commands)
    pnoise.register(commands)
    arguments = parser.parse_args(argv)

    handlers = {"size": size, "views": views, "band-table": band_table, "lag-table": lag_table, "study": study, "crossings": crossings.main, "sense": sense.main, "coupling": coupling.main, "mismatch": coupling.resistor_mismatch, "budget": coupling.budget, "coupling-table": quadrature.main, "calibrate": calibrate, "crosstalk": crosstalk.study, "quad-length": runlength.main, "swing-table": mixer.swing_table, "qmixer-check": qmixer.check, "ratio-check": qmixer.ratio_check, "drive-study": drive.main, "gain-check": conversion.gain_check, "mixer-study": conversion.study, "pnoise-study": pnoise.study, "pnoise-split": pnoise.split_study}
    try:
        return handlers[arguments.command](arguments)
    except (specification.SpecError, sizing.SizingError, band.PlanError, lag.LagError, quadrature.CouplingError, bench.BenchError, blocks.BlockError, ViewError, ngspice.NgspiceError, crosstalk.CrosstalkError, runlength.RunLengthError, mixer.MixerError, qmixer.BenchError, drive.DriveError, ValueError, OSError) as error:
        print(f"murqo {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
