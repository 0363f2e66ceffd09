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

from murqo import coupling, lo, lock, ngspice, quad, spec as specification

GENERATOR = "murqo coupling-table"
TABLE = "specs/qrxo.coupling.csv"
WIDTHS = (2.0, 5.0, 7.5, 10.0, 12.5, 15.0, 17.5, 20.0, 25.0, 30.0, 40.0)
CORNERS = ("tt", "slow", "fast")
SEEDS = tuple(range(1, 41))
# The extracted qrxo netlists whose error without mismatch gives the layout's own error, as WIDTH=PATH.
EXTRACTED = ("20=build/signoff/qrxo/netlists/qrxo.spice",
             "2=build/signoff/qrxo/faults/coupling_tenth/run/netlists/qrxo.spice",
             "10=build/coupling_half/build/signoff/qrxo/netlists/qrxo.spice")
FAILED = "failed"
SCHEMATIC = "schematic"
LAYOUT = "extracted"
FIELDS = ("netlist", "width_um", "skew_deg", *(f"{corner}_{figure}" for corner in CORNERS
                                                 for figure in ("mean_deg", "sigma_deg")))


class CouplingError(ValueError):
    """A coupling table that is missing, garbled or stale, or a budget that cannot be formed from it."""


def stamp(core, diode, reference):
    """A digest of what the table depends on and the coupling choice does not change: the pair, the tails, the diode
    and the reference, and the table's own widths, corners, seeds and run lengths."""
    record = {name: dataclasses.asdict(getattr(core, name)) for name in ("switch", "tail", "dummy")}
    text = json.dumps({"core": record, "diode": dataclasses.asdict(diode), "reference": reference, "widths": WIDTHS,
                       "corners": CORNERS, "seeds": SEEDS, "stop_ns": quad.STOP_NS, "skew": coupling.SKEW,
                       "skew_stop_ns": coupling.STOP_NS}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


@dataclasses.dataclass(frozen=True)
class CouplingTable:
    """Per coupling width: the error from a 1 % load skew, and the mean and sigma of the error under the kit's mismatch
    at each corner on the schematic; and the error without mismatch of extracted netlists at a few widths."""

    stamp: str
    skew: dict
    mean: dict
    sigma: dict
    extracted: dict

    @property
    def widths(self):
        return tuple(sorted(self.skew))

    def write(self, path, source):
        with open(path, "w", newline="") as stream:
            stream.write(f"# written by {GENERATOR} from {source}: quadrature error in degrees (phase of Q behind I "
                         f"minus 90) of the schematic qrxo with the coupling devices at each width and all else as "
                         f"built; skew_deg is the error that the Q core's loads {coupling.SKEW * 100:g} % higher add at "
                         f"tt ({coupling.STOP_NS:g} ns runs); the corners' mean and sigma are over the kit's mismatch "
                         f"at seeds {SEEDS[0]} to {SEEDS[-1]} ({quad.STOP_NS:g} ns runs, the quad bench's two starts), "
                         f"'{FAILED}' where a sample was dead or its r exceeded {quad.RATIO_LIMIT:g}; the extracted "
                         f"rows hold the error without mismatch\n")
            stream.write(f"# stamp {self.stamp}\n")
            writer = csv.writer(stream)
            writer.writerow(FIELDS)
            for width in self.widths:
                row = [SCHEMATIC, f"{width:g}", _number(self.skew[width])]
                for corner in CORNERS:
                    row += [_number(self.mean[corner][width]), _number(self.sigma[corner][width])]
                writer.writerow(row)
            for width in sorted(self.extracted):
                row = [LAYOUT, f"{width:g}", ""]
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
        raise CouplingError(f"{path}: row {number}: {field!r} is not a number of degrees") from None
    if not math.isfinite(value):
        raise CouplingError(f"{path}: row {number}: {field!r} is not a finite number of degrees")
    return value


def read_table(path):
    from murqo import band

    path = Path(path)
    stamp_found, rows = band.read_stamped(path, "netlist", "coupling-table", CouplingError)
    if tuple(rows[0]) != FIELDS:
        raise CouplingError(f"{path}: the header must be '{','.join(FIELDS)}'")
    skew, mean, sigma, extracted = {}, {corner: {} for corner in CORNERS}, {corner: {} for corner in CORNERS}, {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise CouplingError(f"{path}: row {number} has {len(row)} fields, not {len(FIELDS)}")
        width = _field(path, number, row[1], allow_failed=False)
        if width <= 0:
            raise CouplingError(f"{path}: row {number}: the width {width:g} um is not positive")
        if row[0] == SCHEMATIC:
            if width in skew:
                raise CouplingError(f"{path}: row {number} repeats the schematic width {width:g} um")
            skew[width] = _field(path, number, row[2])
            for index, corner in enumerate(CORNERS):
                mean[corner][width] = _field(path, number, row[3 + 2 * index])
                value = _field(path, number, row[4 + 2 * index])
                if value < 0:
                    raise CouplingError(f"{path}: row {number}: the sigma {value:g} at {corner} is negative")
                sigma[corner][width] = value
        elif row[0] == LAYOUT:
            if width in extracted:
                raise CouplingError(f"{path}: row {number} repeats the extracted width {width:g} um")
            if any(row[4 + 2 * index] for index in range(len(CORNERS))) or row[2]:
                raise CouplingError(f"{path}: row {number}: an extracted row holds only the mean at each corner")
            extracted[width] = {corner: _field(path, number, row[3 + 2 * index], allow_failed=False)
                                for index, corner in enumerate(CORNERS)}
        else:
            raise CouplingError(f"{path}: row {number}: {row[0]!r} is neither '{SCHEMATIC}' nor '{LAYOUT}'")
    if len(skew) < 3:
        raise CouplingError(f"{path}: {len(skew)} schematic widths, three or more are needed")
    return CouplingTable(stamp_found, skew, mean, sigma, extracted)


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

    The schematic's mean and sigma at each corner are interpolated in the logarithm of the width.
    The layout's own error is taken as a fixed offset plus an equivalent load skew, each fitted at
    every corner to the extracted rows by least squares:

        layout(w) = offset + skew_share * skew(w)

    where skew(w) is the error that a 1 % load skew adds on the schematic. The bound at a corner is
    |mean + layout| + 3 guard sigma, the guard covering the sampling error of two 40-sample sigmas.
    """

    def __init__(self, table, guard):
        if not (isinstance(guard, (int, float)) and not isinstance(guard, bool) and guard >= 1):
            raise CouplingError(f"the sigma guard must be 1 or more, not {guard!r}")
        if len(table.extracted) < 2:
            raise CouplingError(f"{len(table.extracted)} extracted widths in the coupling table, two or more are needed "
                                f"to fit the layout's own error")
        self.table, self.guard = table, guard
        widths = np.array(table.widths)
        skews = np.array([table.skew[width] for width in table.widths])
        if not np.all(np.isfinite(skews)):
            raise CouplingError("the coupling table holds a failed skew reading")
        self.skew = interpolate.PchipInterpolator(np.log(widths), skews, extrapolate=False)
        self.fits = {}
        for corner in CORNERS:
            known = sorted(table.extracted)
            design = np.array([[1.0, self._skew(width)] for width in known])
            values = np.array([table.extracted[width][corner] for width in known])
            if not np.all(np.isfinite(design)):
                raise CouplingError(f"an extracted width lies outside the schematic widths {widths[0]:g} to "
                                    f"{widths[-1]:g} um")
            self.fits[corner] = tuple(np.linalg.lstsq(design, values, rcond=None)[0])
        # The live span: the widths between which every corner's samples all stand.
        live = [width for width in table.widths
                if all(math.isfinite(table.sigma[corner][width]) and math.isfinite(table.mean[corner][width])
                       for corner in CORNERS)]
        if len(live) < 2:
            raise CouplingError("fewer than two widths of the coupling table hold a reading at every corner")
        self.span = (live[0], live[-1])
        if any(width not in live for width in table.widths if self.span[0] <= width <= self.span[1]):
            raise CouplingError("a width inside the live span of the coupling table failed at some corner")
        self.mean = {corner: interpolate.PchipInterpolator(np.log(live), [table.mean[corner][w] for w in live])
                     for corner in CORNERS}
        self.sigma = {corner: interpolate.PchipInterpolator(np.log(live), [table.sigma[corner][w] for w in live])
                      for corner in CORNERS}

    def _skew(self, width):
        return float(self.skew(math.log(width)))

    def skew_at(self, width):
        """The error in degrees that a 1 % load skew adds at a width on the schematic."""
        if not self.span[0] <= width <= self.span[1]:
            raise CouplingError(f"{width:g} um lies outside the live span of the coupling table, {self.span[0]:g} to "
                                f"{self.span[1]:g} um")
        return self._skew(width)

    def check(self, core, diode, reference):
        """Refuse a table made for another pair, tail, diode or reference than the sized core's."""
        expected = stamp(core, diode, reference)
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
    return lock.plan_condition(plan, {"SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": str(corner.vdd),
                                      "SIGNOFF_TEMP": str(corner.temp)})


def _reading(plan, place, header, cells, starts, folder):
    """The corrected error of one sample on the quad bench's terms: infinite where it would fail the row."""
    error, ratio, _ = coupling.run_pair(plan, place, header, cells, starts, folder, quad.STOP_NS)
    if not math.isfinite(error) or not abs(ratio) <= quad.RATIO_LIMIT:
        return math.inf
    return error


def make_table(arguments, log=print):
    build, plan, qrxo, starts, tt, tt_place = coupling.setting(arguments)
    spec = specification.load(arguments.spec)
    spec_corners = {name: spec.corner(name) for name in CORNERS}
    places = {name: lo.best_place(plan, _condition(plan, corner)) for name, corner in spec_corners.items()}
    folder = build / "coupling_table"
    header = folder / "header_tt.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(f"* {tt.name}\n" + ngspice.header(tt))
    all_classes = ("mos", "res", "cap")

    def sample(cells, name, seed, run_folder):
        sample_header = run_folder / "header.spice"
        sample_header.parent.mkdir(parents=True, exist_ok=True)
        sample_header.write_text(coupling.class_header(spec_corners[name], all_classes, seed))
        return _reading(plan, places[name], sample_header.resolve(), cells, starts, run_folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        skews, samples = {}, {}
        for width in WIDTHS:
            factor = width / qrxo.core.coupling.w
            for skew in (0.0, coupling.SKEW):
                run_folder = folder / f"skew_{width:g}_{skew:g}"
                cells, _ = coupling.schematic_cells(qrxo, factor, skew, run_folder)
                skews[width, skew] = pool.submit(coupling.run_pair, plan, tt_place, header.resolve(), cells, starts,
                                                 run_folder, coupling.STOP_NS)
            cells, _ = coupling.schematic_cells(qrxo, factor, 0.0, folder / f"cells_{width:g}")
            for name in CORNERS:
                for seed in SEEDS:
                    samples[width, name, seed] = pool.submit(sample, cells, name, seed,
                                                             folder / f"{name}_{width:g}_{seed}")
        extracted_runs = {}
        for entry in arguments.extracted:
            width, source = entry.split("=", 1)
            width = float(width)
            if not Path(source).is_file():
                raise CouplingError(f"no extracted netlist at {source} for {width:g} um; run 'make signoff' and the "
                                    f"builds that doc/qrxo.rst names")
            for name, corner in spec_corners.items():
                run_folder = folder / f"extracted_{width:g}_{name}"
                run_folder.mkdir(parents=True, exist_ok=True)
                cells = run_folder / "cells.spice"
                cells.write_text(Path(source).read_text())
                corner_header = run_folder / "header.spice"
                corner_header.write_text(f"* {corner.name}\n" + ngspice.header(corner))
                extracted_runs[width, name] = pool.submit(_reading, plan, places[name], corner_header.resolve(),
                                                          cells.resolve(), starts, run_folder)

        skew, mean, sigma = {}, {name: {} for name in CORNERS}, {name: {} for name in CORNERS}
        for width in WIDTHS:
            with_skew, without = skews[width, coupling.SKEW].result(), skews[width, 0.0].result()
            skew[width] = with_skew[0] - without[0] if max(abs(with_skew[1]), abs(without[1])) <= quad.RATIO_LIMIT \
                else math.inf
            for name in CORNERS:
                errors = np.array([samples[width, name, seed].result() for seed in SEEDS])
                if np.all(np.isfinite(errors)):
                    mean[name][width], sigma[name][width] = float(errors.mean()), float(errors.std(ddof=1))
                else:
                    mean[name][width] = sigma[name][width] = math.inf
            log(f"coupling table: {width:g} um: skew {skew[width]:+.3f} deg; "
                + "; ".join(f"{name} {mean[name][width]:+.3f} +- {sigma[name][width]:.3f}" for name in CORNERS))
        extracted = {}
        for (width, name), future in extracted_runs.items():
            extracted.setdefault(width, {})[name] = future.result()
        for width, values in sorted(extracted.items()):
            log(f"coupling table: extracted {width:g} um: " + "; ".join(f"{name} {values[name]:+.3f}" for name in CORNERS))
            if not all(math.isfinite(value) for value in values.values()):
                raise CouplingError(f"the extracted qrxo at {width:g} um failed at a corner without mismatch")
    return CouplingTable(stamp(qrxo.core, qrxo.diode, spec.targets.reference_ua * 1e-6), skew, mean, sigma, extracted)


def main(arguments):
    table = make_table(arguments)
    table.write(arguments.out, f"{arguments.build}/qrxo.sizes.json")
    print(f"murqo coupling-table: wrote {arguments.out}")
    return 0


def register(commands):
    parser = commands.add_parser("coupling-table", help="quadrature error against coupling width on the schematic, for "
                                                        "the coupling's sizing")
    parser.add_argument("--out", default=TABLE, help=f"table to write (default {TABLE})")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--extracted", nargs="*", default=list(EXTRACTED),
                        help="extracted qrxo netlists as WIDTH=PATH (default: the sign-off run's, the coupling_tenth "
                             "fault run's, and build/coupling_half's)")
