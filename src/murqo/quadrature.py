"""Quadrature error against coupling width: the coupling table and the budget that sizes the coupling"""

import concurrent.futures
import csv
import dataclasses
import hashlib
import json
import math
import os
from pathlib import Path

import numpy as np
from scipy import interpolate

from murqo import band, bench, coupling, lag, lo, ngspice, quad, sizing, spec as specification

GENERATOR = "murqo coupling-table"
TABLE = "specs/qrxo.coupling.csv"
WIDTHS = (2.0, 5.0, 7.5, 10.0, 12.5, 15.0, 17.5, 20.0, 22.5, 25.0, 30.0, 40.0)
CORNERS = ("tt", "slow", "fast")
SEEDS = tuple(range(1, 41))
# The table's own run length, kept when the quad bench's changes, so that its stamp and rows still hold.
STOP_NS = 8.0
# The extracted qrxo netlists whose error without mismatch gives the layout's own error, as WIDTH=PATH.
EXTRACTED = ("22.5=build/signoff/qrxo/netlists/qrxo.spice",
             "2.25=build/signoff/qrxo/faults/coupling_tenth/run/netlists/qrxo.spice",
             "11.25=build/coupling_half/build/signoff/qrxo/netlists/qrxo.spice")
FAILED = "failed"
SCHEMATIC = "schematic"
LAYOUT = "extracted"
FIELDS = ("netlist", "width_um", "lag_um", "plan_margin_pct", "skew_deg",
          *(f"{corner}_{figure}" for corner in CORNERS for figure in ("mean_deg", "sigma_deg")))


class CouplingError(ValueError):
    """A coupling table that is missing, garbled or stale, or a budget that cannot be formed from it."""


def stamp(core, diode, reference, spec=None):
    """A digest of what the table depends on and the coupling choice does not change: the pair, the tails, the diode,
    the reference, the choices that size the load, lag and plan, and the table's own widths, corners, seeds and runs."""
    record = {name: dataclasses.asdict(getattr(core, name)) for name in ("switch", "tail", "dummy")}
    choices = None
    if spec is not None:
        choices = {name: dataclasses.asdict(getattr(spec, name)) for name in ("targets", "core", "bank", "plan", "lag")}
        choices.update(corners=[dataclasses.asdict(corner) for corner in spec.corners], band=list(spec.band))
    text = json.dumps({"core": record, "diode": dataclasses.asdict(diode), "reference": reference, "widths": WIDTHS,
                       "corners": CORNERS, "seeds": SEEDS, "stop_ns": STOP_NS, "skew": coupling.SKEW,
                       "skew_stop_ns": coupling.STOP_NS, "choices": choices}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


@dataclasses.dataclass(frozen=True)
class CouplingTable:
    """Per coupling width, the qrxo that murqo size makes at that width: its lag, its band plan's least margin, the
    error from a 1 % load skew, and the mean and sigma of the error under the kit's mismatch at each corner, on the
    schematic; and the error without mismatch and from the skew of extracted netlists at a few widths."""

    stamp: str
    lag: dict
    margin: dict
    skew: dict
    mean: dict
    sigma: dict
    extracted: dict
    extracted_skew: dict

    @property
    def widths(self):
        return tuple(sorted(self.skew))

    def write(self, path, source):
        with open(path, "w", newline="") as stream:
            stream.write(f"# written by {GENERATOR} from {source}: quadrature error in degrees (phase of Q behind I "
                         f"minus 90) of the schematic qrxo that murqo size makes with the coupling devices at each "
                         f"width, with its own lag table, lag, band table and plan; lag_um is its lag's length and "
                         f"plan_margin_pct the plan's least margin beyond the band; skew_deg is the error that the Q "
                         f"core's loads {coupling.SKEW * 100:g} % higher add at tt ({coupling.STOP_NS:g} ns runs); the "
                         f"corners' mean and sigma are over the kit's mismatch at seeds {SEEDS[0]} to {SEEDS[-1]} "
                         f"({STOP_NS:g} ns runs, the quad bench's two starts), '{FAILED}' where no lag or plan "
                         f"was found, or a sample was dead or its r exceeded {quad.RATIO_LIMIT:g}; the extracted rows "
                         f"hold the error without mismatch and the skew's at tt\n")
            stream.write(f"# stamp {self.stamp}\n")
            writer = csv.writer(stream)
            writer.writerow(FIELDS)
            for width in self.widths:
                row = [SCHEMATIC, f"{width:g}", _number(self.lag[width]), _number(self.margin[width]),
                       _number(self.skew[width])]
                for corner in CORNERS:
                    row += [_number(self.mean[corner][width]), _number(self.sigma[corner][width])]
                writer.writerow(row)
            for width in sorted(self.extracted):
                row = [LAYOUT, f"{width:g}", "", "", _number(self.extracted_skew[width])]
                for corner in CORNERS:
                    row += [_number(self.extracted[width][corner]), ""]
                writer.writerow(row)


def _number(value):
    return f"{value:.4f}" if math.isfinite(value) else FAILED


def _field(path, number, field, allow_failed=True):
    if allow_failed and field == FAILED:
        return math.inf
    try:
        value = float(field)
    except ValueError:
        raise CouplingError(f"{path}: row {number}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise CouplingError(f"{path}: row {number}: {field!r} is not a finite number")
    return value


def read_table(path):
    path = Path(path)
    stamp_found, rows = band.read_stamped(path, "netlist", "coupling-table", CouplingError)
    if tuple(rows[0]) != FIELDS:
        raise CouplingError(f"{path}: the header must be '{','.join(FIELDS)}'")
    lags, margins, skew = {}, {}, {}
    mean, sigma = {corner: {} for corner in CORNERS}, {corner: {} for corner in CORNERS}
    extracted, extracted_skew = {}, {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise CouplingError(f"{path}: row {number} has {len(row)} fields, not {len(FIELDS)}")
        width = _field(path, number, row[1], allow_failed=False)
        if width <= 0:
            raise CouplingError(f"{path}: row {number}: the width {width:g} um is not positive")
        if row[0] == SCHEMATIC:
            if width in skew:
                raise CouplingError(f"{path}: row {number} repeats the schematic width {width:g} um")
            lags[width] = _field(path, number, row[2])
            if lags[width] <= 0:
                raise CouplingError(f"{path}: row {number}: the lag of {lags[width]:g} um is not positive")
            margins[width] = _field(path, number, row[3])
            skew[width] = _field(path, number, row[4])
            for index, corner in enumerate(CORNERS):
                mean[corner][width] = _field(path, number, row[5 + 2 * index])
                value = _field(path, number, row[6 + 2 * index])
                if value < 0:
                    raise CouplingError(f"{path}: row {number}: the sigma {value:g} at {corner} is negative")
                sigma[corner][width] = value
        elif row[0] == LAYOUT:
            if width in extracted:
                raise CouplingError(f"{path}: row {number} repeats the extracted width {width:g} um")
            if row[2] or row[3] or any(row[6 + 2 * index] for index in range(len(CORNERS))):
                raise CouplingError(f"{path}: row {number}: an extracted row holds only the skew and each corner's mean")
            extracted_skew[width] = _field(path, number, row[4], allow_failed=False)
            extracted[width] = {corner: _field(path, number, row[5 + 2 * index], allow_failed=False)
                                for index, corner in enumerate(CORNERS)}
        else:
            raise CouplingError(f"{path}: row {number}: {row[0]!r} is neither '{SCHEMATIC}' nor '{LAYOUT}'")
    if len(skew) < 3:
        raise CouplingError(f"{path}: {len(skew)} schematic widths, three or more are needed")
    return CouplingTable(stamp_found, lags, margins, skew, mean, sigma, extracted, extracted_skew)


# the budget over the width

@dataclasses.dataclass(frozen=True)
class Prediction:
    """The quadrature row's figures that the budget predicts at one width and corner."""

    corner: str
    mean_deg: float
    sigma_deg: float
    layout_deg: float
    bound_deg: float


class Budget:
    """The quadrature error of the extracted qrxo against the coupling width, from the coupling table.

    The schematic's skew reading, mean and sigma at each corner are interpolated in the logarithm
    of the width, over the live span where a lag and a plan were found and every sample stood.
    The layout's own error is taken as a fixed offset plus an equivalent load skew, fitted at each
    corner to the extracted rows by least squares on their own skew readings:

        layout(w) = offset + skew_share * skew(w)

    The bound at a corner is |mean + layout| + 3 guard sigma, the guard covering the sampling
    error of two 40-sample sigmas.
    """

    def __init__(self, table, guard):
        if not (isinstance(guard, (int, float)) and not isinstance(guard, bool) and guard >= 1):
            raise CouplingError(f"the sigma guard must be 1 or more, not {guard!r}")
        if len(table.extracted) < 2:
            raise CouplingError(f"{len(table.extracted)} extracted widths in the coupling table, two or more are needed "
                                f"to fit the layout's own error")
        self.table, self.guard = table, guard

        # fit the layout's own error
        self.fits = {}
        known = sorted(table.extracted)
        design = np.array([[1.0, table.extracted_skew[width]] for width in known])
        if np.ptp(design[:, 1]) < 0.01:
            raise CouplingError("the extracted rows' skew readings lie within 0.01 degrees of each other, so the "
                                "layout's offset and skew share cannot be told apart")
        for corner in CORNERS:
            values = np.array([table.extracted[width][corner] for width in known])
            self.fits[corner] = tuple(float(value) for value in np.linalg.lstsq(design, values, rcond=None)[0])

        # The live span: the widths between which a lag and a plan were found, the plan reaches past both ends of
        # the band, and every sample stood.
        def alive(width):
            figures = [table.lag[width], table.margin[width], table.skew[width]]
            figures += [table.sigma[corner][width] for corner in CORNERS] + [table.mean[corner][width] for corner in CORNERS]
            return all(math.isfinite(value) for value in figures) and table.margin[width] > 0

        live = [width for width in table.widths if alive(width)]
        if len(live) < 2:
            raise CouplingError("fewer than two widths of the coupling table hold every reading")
        self.span = (live[0], live[-1])
        if any(width not in live for width in table.widths if self.span[0] <= width <= self.span[1]):
            raise CouplingError("a width inside the live span of the coupling table failed")
        at = np.log(live)
        self.skew = interpolate.PchipInterpolator(at, [table.skew[width] for width in live])
        self.mean = {corner: interpolate.PchipInterpolator(at, [table.mean[corner][width] for width in live])
                     for corner in CORNERS}
        self.sigma = {corner: interpolate.PchipInterpolator(at, [table.sigma[corner][width] for width in live])
                      for corner in CORNERS}

    def _skew(self, width):
        return float(self.skew(math.log(width)))

    def skew_at(self, width):
        """The error in degrees that a 1 % load skew adds at a width on the schematic."""
        if not self.span[0] <= width <= self.span[1]:
            raise CouplingError(f"{width:g} um lies outside the live span of the coupling table, {self.span[0]:g} to "
                                f"{self.span[1]:g} um")
        return self._skew(width)

    def check(self, core, diode, reference, spec):
        """Refuse a table made for another pair, tail, diode, reference or choices than the sized core's."""
        expected = stamp(core, diode, reference, spec)
        if self.table.stamp != expected:
            raise CouplingError(f"the coupling table was made for another core ({self.table.stamp}, now {expected}); "
                                f"run 'make coupling-table'")

    def layout(self, corner, width):
        offset, share = self.fits[corner]
        return offset + share * self._skew(width)

    def predict(self, corner, width):
        if not self.span[0] <= width <= self.span[1]:
            raise CouplingError(f"{width:g} um lies outside the live span of the coupling table, {self.span[0]:g} to "
                                f"{self.span[1]:g} um")
        at = math.log(width)
        layout = self.layout(corner, width)
        mean = float(self.mean[corner](at)) + layout
        sigma = float(self.sigma[corner](at))
        return Prediction(corner, mean, sigma, layout, abs(mean) + 3 * self.guard * sigma)

    def worst(self, width):
        """The corner of the largest bound, ties to the first corner of the row."""
        predictions = [self.predict(corner, width) for corner in CORNERS]
        return max(predictions, key=lambda prediction: prediction.bound_deg)


# making the table

def _condition(plan, corner):
    return bench.plan_condition(plan, corner).name


def _reading(plan, place, header, cells, starts, folder, stop_ns=STOP_NS):
    """The corrected error of one sample on the quad bench's terms, infinite where it would fail the row, and r."""
    error, ratio, _ = coupling.run_pair(plan, place, header, cells, starts, folder, stop_ns)
    if not math.isfinite(error) or not abs(ratio) <= quad.RATIO_LIMIT:
        return math.inf, ratio
    return error, ratio


def design_at(spec, search, point, width, calibration, folder, jobs):
    """The qrxo and band plan that murqo size makes with the coupling at a width, from its own lag and band tables.

    The switch and the mirror are the first search's; the load follows the coupling's share of the
    swing, and the lag and the plan are sized from tables made for this core.
    """
    solved = search.point(point.fingers, point.ratio, sizing.coupling_device(spec.core, width))
    if solved is None:
        raise CouplingError(f"the core with {width:g} um of coupling is not solved by the hand equations")
    core, diode, reference = solved.core, search.diode, search.reference
    load = spec.core.output_load_ff * 1e-15

    def quiet(text):
        pass

    # lag, then band plan
    lag_table = lag.make_table(spec, core, diode, reference, load, Path(folder, "lag"), jobs=jobs, log=quiet)
    chosen = lag.size(spec, lag_table, core, diode, reference, load)
    band_table, _ = band.make_table(spec, core, diode, reference, load, chosen.lag, Path(folder, "band"), jobs=jobs,
                                    log=quiet)
    planned, qrxo = lag.plan_qrxo(spec, chosen.lag, band_table, core, diode, reference, load, calibration)
    plan_path = Path(folder, "qrxo.plan.json")
    plan_path.write_text(json.dumps(planned.record(reference, load, spec.grid("frequency"))))
    figures = planned.figures()
    return qrxo, bench.read_plan(plan_path), chosen.lag.l, min(figures["top_margin_pct"], figures["bottom_margin_pct"])


def make_table(arguments, log=print):
    spec = specification.load(arguments.spec)
    corners = {name: spec.corner(name) for name in CORNERS}
    build = Path(arguments.build)
    folder = build / "coupling_table"
    starts = quad.read_starts(quad.STARTS)
    calibration = band.read_calibration(arguments.calibration)
    kept = read_table(arguments.schematic_from) if arguments.schematic_from else None
    if kept is None:
        search, point, _, _ = sizing.first_search(spec, sizing.load_table(arguments.table))
    all_classes = ("mos", "res", "cap")

    # each width's qrxo, one width at a time with every job on its tables
    designs = {}
    for width in () if kept else WIDTHS:
        try:
            designs[width] = design_at(spec, search, point, width, calibration, folder / f"design_{width:g}",
                                       arguments.jobs)
            log(f"coupling table: {width:g} um: lag {designs[width][2]:g} um, plan margin {designs[width][3]:+.2f} %")
        except (CouplingError, lag.LagError, band.PlanError, sizing.SizingError) as error:
            designs[width] = None
            log(f"coupling table: {width:g} um: no design ({error})")

    def header_for(corner, seed, run_folder):
        path = run_folder / "header.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(coupling.class_header(corner, all_classes, seed) if seed else
                        f"* {corner.name}\n" + ngspice.header(corner))
        return path.resolve()

    def sample(cells, plan, place, name, seed, run_folder, stop_ns=STOP_NS):
        return _reading(plan, place, header_for(corners[name], seed, run_folder), cells, starts, run_folder, stop_ns)

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        skews, samples = {}, {}
        for width, design in designs.items():
            if design is None:
                continue
            qrxo, plan = design[0], design[1]
            places = {name: lo.best_place(plan, _condition(plan, corner)) for name, corner in corners.items()}
            for skew in (0.0, coupling.SKEW):
                run_folder = folder / f"skew_{width:g}_{skew:g}"
                cells, _ = coupling.schematic_cells(qrxo, 1.0, skew, run_folder)
                skews[width, skew] = pool.submit(sample, cells, plan, places["tt"], "tt", 0, run_folder,
                                                 coupling.STOP_NS)
            cells, _ = coupling.schematic_cells(qrxo, 1.0, 0.0, folder / f"cells_{width:g}")
            for name in CORNERS:
                for seed in SEEDS:
                    samples[width, name, seed] = pool.submit(sample, cells, plan, places[name], name, seed,
                                                             folder / f"{name}_{width:g}_{seed}")

        # extracted netlists at the built plan's codes, without mismatch, and with the skew at tt
        built_plan = bench.read_plan(build / "qrxo.plan.json")
        built_places = {name: lo.best_place(built_plan, _condition(built_plan, corner)) for name, corner in corners.items()}
        extracted_runs = {}
        for entry in arguments.extracted:
            width, source = entry.split("=", 1)
            width = float(width)
            if not Path(source).is_file():
                raise CouplingError(f"no extracted netlist at {source} for {width:g} um; run 'make signoff' and "
                                    f"'make coupling-half'")
            text = Path(source).read_text()
            for name, skew in [(name, 0.0) for name in CORNERS] + [("tt", coupling.SKEW)]:
                run_folder = folder / f"extracted_{width:g}_{name}_{skew:g}"
                run_folder.mkdir(parents=True, exist_ok=True)
                cells = run_folder / "cells.spice"
                cells.write_text(coupling.skew_extracted(text)[0] if skew else text)
                stop_ns = coupling.STOP_NS if name == "tt" else STOP_NS
                extracted_runs[width, name, skew] = pool.submit(sample, cells.resolve(), built_plan, built_places[name],
                                                                name, 0, run_folder, stop_ns)

        lags, margins, skew = {}, {}, {}
        mean, sigma = {name: {} for name in CORNERS}, {name: {} for name in CORNERS}
        for width, design in designs.items():
            if design is None:
                lags[width] = margins[width] = skew[width] = math.inf
                for name in CORNERS:
                    mean[name][width] = sigma[name][width] = math.inf
                continue
            lags[width], margins[width] = design[2], design[3]
            skew[width] = skews[width, coupling.SKEW].result()[0] - skews[width, 0.0].result()[0]
            for name in CORNERS:
                errors = np.array([samples[width, name, seed].result()[0] for seed in SEEDS])
                if np.all(np.isfinite(errors)):
                    mean[name][width], sigma[name][width] = float(errors.mean()), float(errors.std(ddof=1))
                else:
                    mean[name][width] = sigma[name][width] = math.inf
            log(f"coupling table: {width:g} um: skew {skew[width]:+.3f} deg; "
                + "; ".join(f"{name} {mean[name][width]:+.3f} +- {sigma[name][width]:.3f}" for name in CORNERS))
        extracted, extracted_skew = {}, {}
        for entry in arguments.extracted:
            width = float(entry.split("=", 1)[0])
            extracted[width] = {name: extracted_runs[width, name, 0.0].result()[0] for name in CORNERS}
            extracted_skew[width] = extracted_runs[width, "tt", coupling.SKEW].result()[0] - extracted[width]["tt"]
            log(f"coupling table: extracted {width:g} um: skew {extracted_skew[width]:+.3f} deg; "
                + "; ".join(f"{name} {extracted[width][name]:+.3f}" for name in CORNERS))
            if not all(math.isfinite(value) for value in (*extracted[width].values(), extracted_skew[width])):
                raise CouplingError(f"the extracted qrxo at {width:g} um failed without mismatch or with the skew")
    if kept:
        return CouplingTable(kept.stamp, kept.lag, kept.margin, kept.skew, kept.mean, kept.sigma, extracted, extracted_skew)
    return CouplingTable(stamp(point.core, search.diode, search.reference, spec), lags, margins, skew, mean, sigma,
                         extracted, extracted_skew)


def main(arguments):
    table = make_table(arguments)
    schematic = f"the schematic rows of {arguments.schematic_from}" if arguments.schematic_from else "the first search of murqo size"
    table.write(arguments.out, f"{schematic} and the extracted netlists of {', '.join(arguments.extracted)}")
    print(f"murqo coupling-table: wrote {arguments.out}")
    return 0


def register(commands):
    parser = commands.add_parser("coupling-table", help="quadrature error against coupling width on the schematic, for "
                                                        "the coupling's sizing")
    parser.add_argument("--out", default=TABLE, help=f"table to write (default {TABLE})")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--schematic-from", help="take the schematic rows from this table and run the extracted rows only, "
                                                 "for a layout change that leaves the schematic as it is")
    parser.add_argument("--extracted", nargs="*", default=list(EXTRACTED),
                        help="extracted qrxo netlists as WIDTH=PATH (default: the sign-off run's, the coupling_tenth "
                             "fault run's, and build/coupling_half's)")
