"""sg13_lv_nmos characterisation table"""

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from murqo.kits import ihp_sg13g2 as kit

GENERATOR = "murqo.characterise"
VERSION = "2"
REFERENCE_WIDTH = 10.0
REFERENCE_FINGERS = 2
TOLERANCE = 1e-9

# Reader settings shape the answers, not the sweep, so they stay out of the stored record.
READER_FIELDS = ("vdsat_vds", "vdsat_fraction", "vdsat_fit_low", "vdsat_fit_high")


class TableError(ValueError):
    """A table that is missing, garbled or stale, or a question outside it."""


class MissingTableError(TableError):
    """A table file that does not exist."""


class StaleTableError(TableError):
    """A table written by another generator version or with other sweep settings."""


@dataclasses.dataclass(frozen=True)
class Settings:
    """Sweep grid, bias points and knee rule of the table; voltages in V, lengths in um."""

    processes: tuple = ("tt", "ss", "ff")
    temperatures: tuple = (-40.0, 27.0, 125.0)
    lengths: tuple = (0.13, 0.5, 1.0, 2.0)
    vgs_step: float = 0.02
    vgs_stop: float = 1.32
    vds: tuple = (0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.35, 0.45, 0.6, 0.8, 1.0, 1.32)
    vsb: tuple = (0.0, 0.15, 0.3, 0.45, 0.6)
    capacitance_vgs: float = 0.6
    capacitance_vds: float = 0.5
    capacitance_vsb: float = 0.3
    capacitance_frequency: float = 1e9
    vdsat_vds: float = 1.0
    vdsat_fraction: float = 0.95
    vdsat_fit_low: float = 0.6
    vdsat_fit_high: float = 1.0

    def vgs_grid(self):
        count = int(round(self.vgs_stop / self.vgs_step)) + 1
        return np.round(np.arange(count) * self.vgs_step, 9)

    def record(self):
        """The sweep settings as they are stored in the table."""
        fields = dataclasses.asdict(self)
        record = {name: list(value) if isinstance(value, tuple) else value for name, value in fields.items()
                  if name not in READER_FIELDS}
        record.update(device=kit.NMOS_MODEL, kit=kit.NAME, width=REFERENCE_WIDTH, fingers=REFERENCE_FINGERS)
        return record

    def check(self):
        for name in ("temperatures", "lengths", "vds", "vsb"):
            values = getattr(self, name)
            if len(values) < 2 and name in ("vds", "vsb"):
                raise ValueError(f"settings: {name} needs at least two values to interpolate")
            if list(values) != sorted(set(values)):
                raise ValueError(f"settings: {name} = {values} is not strictly rising")
        for length in self.lengths:
            if not kit.NMOS_L[0] <= length <= kit.NMOS_L[1]:
                raise ValueError(f"settings: length {length:g} um lies outside the model range {kit.NMOS_L}")
        for process in self.processes:
            if process not in ("tt", "ss", "ff", "sf", "fs"):
                raise ValueError(f"settings: process {process!r} is not a MOS corner of cornerMOSlv.lib")
        if self.vgs_step <= 0 or abs(self.vgs_stop / self.vgs_step - round(self.vgs_stop / self.vgs_step)) > 1e-6:
            raise ValueError(f"settings: vgs_stop {self.vgs_stop:g} V is not a whole number of {self.vgs_step:g} V steps")
        for name in ("vdsat_vds", "vdsat_fit_low", "vdsat_fit_high"):
            if not self.vds[0] <= getattr(self, name) <= self.vds[-1]:
                raise ValueError(f"settings: {name} {getattr(self, name):g} V lies outside the vds grid")
        if not self.vdsat_fit_low < self.vdsat_fit_high:
            raise ValueError(f"settings: vdsat_fit_low {self.vdsat_fit_low:g} V is not below "
                             f"vdsat_fit_high {self.vdsat_fit_high:g} V")
        if not 0 < self.vdsat_fraction < 1:
            raise ValueError(f"settings: vdsat_fraction {self.vdsat_fraction:g} is not between 0 and 1")


# ngspice runs

def corner_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the IHP SG13G2 models cannot be found")
    library = Path(root, kit.NAME, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    if not library.is_file():
        raise RuntimeError(f"{library} is missing")
    return library


def run_ngspice(deck, folder):
    """Run a deck in batch mode in its own folder and return its stdout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", ""), kit.NAME, "libs.tech", "ngspice", ".spiceinit")
    if not spiceinit.is_file():
        raise RuntimeError(f"{spiceinit} is missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)

    # The machine default PDK names another kit, and .spiceinit loads the OSDI models through $PDK.
    environment = dict(os.environ, PDK=kit.NAME, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)

    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if re.search(r"error|no such|cannot|can't|not found|singular|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or complaints:
        detail = "\n".join(complaints[:10]) or f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed in {folder}:\n{detail}")
    return result.stdout


def read_columns(path, columns):
    """Rows of a wrdata file, each with exactly `columns` finite numbers."""
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise RuntimeError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(row) != columns:
            raise RuntimeError(f"{path}:{number}: {len(row)} values where {columns} were expected")
        rows.append(row)
    data = np.array(rows, dtype=float).reshape(-1, columns)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: non-finite value")
    return data


def corner_deck(process, temperature, settings):
    count = len(settings.lengths)
    vgs = settings.vgs_grid()
    lines = [f"sg13_lv_nmos characterisation, mos_{process} at {temperature:g} C",
             f".lib {corner_library()} mos_{process}",
             f".temp {temperature:g}",
             "Vs s 0 dc 0",
             "Vg gx s dc 0",
             "Vd dx s dc 0"]

    # add one device per length with its own gate and drain sources
    for index, length in enumerate(settings.lengths, 1):
        lines += [f"Vg{index} g{index} gx dc 0 ac 0",
                  f"Vd{index} d{index} dx dc 0 ac 0",
                  f"XM{index} d{index} g{index} s 0 {kit.NMOS_MODEL} "
                  f"w={REFERENCE_WIDTH:g}u l={length:g}u ng={REFERENCE_FINGERS}"]

    gm = " ".join(f"@n.xm{index}.n{kit.NMOS_MODEL}[gm]" for index in range(1, count + 1))
    currents = " ".join(f"i(vd{index}) @n.xm{index}.n{kit.NMOS_MODEL}[gm]" for index in range(1, count + 1))
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set appendwrite",
              f"save all {gm}",
              f"foreach vsb {' '.join(f'{value:g}' for value in settings.vsb)}",
              "  alter vs dc = $vsb",
              f"  foreach vds {' '.join(f'{value:g}' for value in settings.vds)}",
              "    alter vd dc = $vds",
              f"    dc vg {vgs[0]:g} {vgs[-1]:g} {settings.vgs_step:g}",
              f"    wrdata dc.txt v(s) v(dx,s) {currents}",
              "  end",
              "end"]

    # measure the gate, then the drain on and off, each with a 1 V AC source
    omega = 2 * math.pi * settings.capacitance_frequency
    frequency = f"{settings.capacitance_frequency:g}"

    def measure(source):
        vectors = []
        for index in range(1, count + 1):
            lines.append(f"let c{index} = -imag(i({source}{index})) / {omega!r}")
            vectors.append(f"c{index}")
        lines.append(f"wrdata cap.txt {' '.join(vectors)}")

    lines += [f"alter vs dc = {settings.capacitance_vsb:g}",
              f"alter vd dc = {settings.capacitance_vds:g}",
              f"alter vg dc = {settings.capacitance_vgs:g}"]
    lines += [f"alter vg{index} acmag = 1" for index in range(1, count + 1)]
    lines.append(f"ac lin 1 {frequency} {frequency}")
    measure("vg")

    # The gate's AC current that leaves through the drain source is the gate-drain capacitance.
    drains = []
    for index in range(1, count + 1):
        lines.append(f"let d{index} = imag(i(vd{index})) / {omega!r}")
        drains.append(f"d{index}")
    lines.append(f"wrdata cap.txt {' '.join(drains)}")
    lines += [f"alter vg{index} acmag = 0" for index in range(1, count + 1)]
    lines += [f"alter vd{index} acmag = 1" for index in range(1, count + 1)]
    lines.append(f"ac lin 1 {frequency} {frequency}")
    measure("vd")
    lines.append("alter vg dc = 0")
    lines.append(f"ac lin 1 {frequency} {frequency}")
    measure("vd")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_corner(process, temperature, settings, folder):
    """Records of one process and temperature, one for each length."""
    run_ngspice(corner_deck(process, temperature, settings), folder)
    vgs = settings.vgs_grid()
    count = len(settings.lengths)
    shape = (len(settings.vsb), len(settings.vds), len(vgs))

    # check that the rows come in the sweep order
    sweep = read_columns(folder / "dc.txt", 3 + 2 * count)
    if len(sweep) != math.prod(shape):
        raise RuntimeError(f"{folder / 'dc.txt'}: {len(sweep)} rows where {math.prod(shape)} were expected")
    expected = np.meshgrid(settings.vsb, settings.vds, vgs, indexing="ij")
    for column, grid, name in zip(range(3), (expected[2], expected[0], expected[1]), ("vgs", "vsb", "vds")):
        if np.max(np.abs(sweep[:, column] - grid.ravel())) > 1e-6:
            raise RuntimeError(f"{folder / 'dc.txt'}: the {name} column does not follow the sweep")

    capacitance = read_columns(folder / "cap.txt", 1 + count)
    if len(capacitance) != 4:
        raise RuntimeError(f"{folder / 'cap.txt'}: {len(capacitance)} rows where 4 were expected")

    records = []
    for index, length in enumerate(settings.lengths):
        current = -sweep[:, 3 + 2 * index].reshape(shape)
        gm = sweep[:, 4 + 2 * index].reshape(shape)
        cgg, cgd, cdd_on, cdd_off = capacitance[:, 1 + index] / REFERENCE_WIDTH
        where = f"mos_{process}, {temperature:g} C, L = {length:g} um"

        # A sign slip on the drain source would show as a negative on-current.
        if current[0, -1, -1] <= 0 or gm[0, -1, -1] <= 0:
            raise RuntimeError(f"{where}: on-current {current[0, -1, -1]:.3g} A or gm {gm[0, -1, -1]:.3g} S "
                               "is not positive")
        for name, value in (("Cgg", cgg), ("Cgd", cgd), ("Cdd on", cdd_on), ("Cdd off", cdd_off)):
            if not value > 0:
                raise RuntimeError(f"{where}: {name} = {value:.3g} F/um is not positive")
        records.append({"process": process, "temperature": temperature, "length": length,
                        "current": current.tolist(), "gm": gm.tolist(),
                        "cgg_per_um": cgg, "cgd_per_um": cgd, "cdd_on_per_um": cdd_on, "cdd_off_per_um": cdd_off})
    return records


def build(path, settings=Settings(), log=print):
    """Sweep every corner and write the table to path; nothing is written if a run fails."""
    settings.check()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    records = []
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="characterise-", dir=path.parent) as scratch:
        for process in settings.processes:
            for temperature in settings.temperatures:
                began = time.monotonic()
                folder = Path(scratch, f"{process}_{temperature:g}")
                records += run_corner(process, temperature, settings, folder)
                lengths = ", ".join(f"{length:g}" for length in settings.lengths)
                log(f"characterise: mos_{process} at {temperature:g} C, L = {lengths} um, "
                    f"{time.monotonic() - began:.1f} s", flush=True)

        table = {"generated": f"by {GENERATOR} from ngspice sweeps of {kit.NMOS_MODEL}; do not edit",
                 "generator": GENERATOR, "version": VERSION, "settings": settings.record(), "corners": records}

        # write beside the target and rename, so an interrupted build leaves no partial table
        partial = Path(scratch, path.name)
        partial.write_text(json.dumps(table))
        os.replace(partial, path)
    log(f"characterise: wrote {path} in {time.monotonic() - start:.1f} s", flush=True)
    return path


def ensure(path, settings=Settings(), log=print):
    """The table at path, built first if it is missing or stale."""
    path = Path(path)
    try:
        return NmosTable.load(path, settings)
    except StaleTableError as error:
        log(f"characterise: rebuilding, {error}", flush=True)
    except MissingTableError:
        log(f"characterise: {path} is missing, building it", flush=True)
    build(path, settings, log)
    return NmosTable.load(path, settings)


# reader

def _match(values, value, name, unit):
    for index, candidate in enumerate(values):
        if abs(candidate - value) <= TOLERANCE:
            return index
    listed = ", ".join(f"{candidate:g}" for candidate in values)
    raise TableError(f"{name} = {value!r} {unit} is not in the table ({listed} {unit})")


def _locate(grid, value, name):
    """Lower grid index and fraction for linear interpolation."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise TableError(f"{name} = {value!r} is not a finite number")
    if value < grid[0] - TOLERANCE or value > grid[-1] + TOLERANCE:
        raise TableError(f"{name} = {value:g} V lies outside the table's {grid[0]:g} to {grid[-1]:g} V")
    index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    fraction = float(np.clip((value - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0))
    return index, fraction


def _blend(low, high, fraction):
    return low + (high - low) * fraction


class NmosTable:
    """Interpolated sg13_lv_nmos current, gm and capacitances from a characterisation table."""

    def __init__(self, path, settings, corners):
        self.path = Path(path)
        self.settings = settings
        self.vgs_grid = settings.vgs_grid()
        self.vds_grid = np.array(settings.vds, dtype=float)
        self.vsb_grid = np.array(settings.vsb, dtype=float)
        self._corners = corners

    @classmethod
    def load(cls, path, settings=Settings()):
        path = Path(path)
        if not path.is_file():
            raise MissingTableError(f"characterisation table {path} is missing")
        try:
            table = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise TableError(f"characterisation table {path} is garbled: {error}") from None
        if not isinstance(table, dict) or table.get("generator") != GENERATOR:
            raise TableError(f"characterisation table {path} is garbled: it was not written by {GENERATOR}")
        if table.get("version") != VERSION:
            raise StaleTableError(f"characterisation table {path} is stale: generator version "
                                  f"{table.get('version')!r}, not {VERSION!r}")
        # older tables also carry the reader settings
        stored = table.get("settings")
        if isinstance(stored, dict):
            stored = {name: value for name, value in stored.items() if name not in READER_FIELDS}
        if stored != settings.record():
            raise StaleTableError(f"characterisation table {path} is stale: it was swept with other settings")

        shape = (len(settings.vsb), len(settings.vds), len(settings.vgs_grid()))
        corners = {}
        try:
            for record in table["corners"]:
                key = (record["process"], float(record["temperature"]), float(record["length"]))
                if key in corners:
                    raise TableError(f"corner {key} appears twice")
                entry = {name: np.array(record[name], dtype=float) for name in ("current", "gm")}
                for name in ("cgg_per_um", "cgd_per_um", "cdd_on_per_um", "cdd_off_per_um"):
                    entry[name] = float(record[name])
                for name in ("current", "gm"):
                    if entry[name].shape != shape:
                        raise TableError(f"{name} of corner {key} has shape {entry[name].shape}, not {shape}")
                if not all(np.all(np.isfinite(value)) for value in entry.values()):
                    raise TableError(f"corner {key} holds a non-finite value")
                corners[key] = entry
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"characterisation table {path} is garbled: {error}") from None

        for process in settings.processes:
            for temperature in settings.temperatures:
                for length in settings.lengths:
                    if (process, float(temperature), float(length)) not in corners:
                        raise TableError(f"characterisation table {path} is garbled: it lacks {process}, "
                                         f"{temperature:g} C, L = {length:g} um")
        return cls(path, settings, corners)

    def _corner(self, process, temp, l):
        if process not in self.settings.processes:
            raise TableError(f"process {process!r} is not in the table ({', '.join(self.settings.processes)})")
        temperature = self.settings.temperatures[_match(self.settings.temperatures, temp, "temperature", "C")]
        length = self.settings.lengths[_match(self.settings.lengths, l, "length", "um")]
        return self._corners[(process, float(temperature), float(length))]

    @staticmethod
    def _scale(w):
        if not isinstance(w, (int, float)) or isinstance(w, bool) or not math.isfinite(w) or w <= 0:
            raise TableError(f"width w = {w!r} um is not a positive number")
        return w / REFERENCE_WIDTH

    def _plane(self, array, vds, vsb):
        """Values along the vgs grid, interpolated to vds and vsb."""
        row, row_fraction = _locate(self.vsb_grid, vsb, "vsb")
        column, column_fraction = _locate(self.vds_grid, vds, "vds")
        low = _blend(array[row, column], array[row, column + 1], column_fraction)
        high = _blend(array[row + 1, column], array[row + 1, column + 1], column_fraction)
        return _blend(low, high, row_fraction)

    def _along_vgs(self, curve, vgs):
        index, fraction = _locate(self.vgs_grid, vgs, "vgs")
        return float(_blend(curve[index], curve[index + 1], fraction))

    def _solve_vgs(self, corner, current, vds, vsb):
        """vgs on the reference device for a current; the upper crossing where leakage makes the foot uneven."""
        if not isinstance(current, (int, float)) or isinstance(current, bool) or not math.isfinite(current) \
                or current <= 0:
            raise TableError(f"current = {current!r} A is not a positive number")
        curve = self._plane(corner["current"], vds, vsb)
        if current > curve[-1]:
            raise TableError(f"current = {current:.4g} A (at 10 um) exceeds the {curve[-1]:.4g} A that the device "
                             f"carries at vgs = {self.vgs_grid[-1]:g} V")
        if current < curve[0]:
            raise TableError(f"current = {current:.4g} A (at 10 um) is below the {curve[0]:.4g} A that the device "
                             "leaks at vgs = 0")
        below = np.nonzero(curve <= current)[0]
        index = int(below[-1])
        if index == len(curve) - 1:
            return float(self.vgs_grid[-1])
        fraction = (current - curve[index]) / (curve[index + 1] - curve[index])
        return float(_blend(self.vgs_grid[index], self.vgs_grid[index + 1], fraction))

    def current(self, process, temp, l, w, vgs, vds, vsb=0.0):
        scale = self._scale(w)
        corner = self._corner(process, temp, l)
        return scale * self._along_vgs(self._plane(corner["current"], vds, vsb), vgs)

    def vgs(self, process, temp, l, w, current, vds, vsb=0.0):
        scale = self._scale(w)
        return self._solve_vgs(self._corner(process, temp, l), current / scale, vds, vsb)

    def gm(self, process, temp, l, w, current, vds, vsb=0.0):
        scale = self._scale(w)
        corner = self._corner(process, temp, l)
        vgs = self._solve_vgs(corner, current / scale, vds, vsb)
        return scale * self._along_vgs(self._plane(corner["gm"], vds, vsb), vgs)

    def vdsat(self, process, temp, l, w, current, vsb=0.0):
        """Knee vds at which the current falls to vdsat_fraction of the saturated line."""
        scale = self._scale(w)
        corner = self._corner(process, temp, l)
        settings = self.settings
        vgs = self._solve_vgs(corner, current / scale, settings.vdsat_vds, vsb)

        # current along the vds grid at that vgs and vsb
        index, fraction = _locate(self.vgs_grid, vgs, "vgs")
        row, row_fraction = _locate(self.vsb_grid, vsb, "vsb")
        array = corner["current"]
        plane = _blend(array[row], array[row + 1], row_fraction)
        curve = _blend(plane[:, index], plane[:, index + 1], fraction)

        # saturated line through the anchor
        anchor, low, high = (float(np.interp(vds, self.vds_grid, curve)) for vds in
                             (settings.vdsat_vds, settings.vdsat_fit_low, settings.vdsat_fit_high))
        slope = (high - low) / (settings.vdsat_fit_high - settings.vdsat_fit_low)
        line = anchor + slope * (self.vds_grid - settings.vdsat_vds)

        # The curve and the line are both linear between grid points, so their margin is too.
        margin = curve - settings.vdsat_fraction * line
        if margin[0] >= 0:
            raise TableError(f"vdsat for current = {current:.4g} A lies below the table's lowest vds "
                             f"{self.vds_grid[0]:g} V")
        above = np.nonzero(margin >= 0)[0]
        if not len(above):
            raise TableError(f"vdsat for current = {current:.4g} A: the current never reaches "
                             f"{settings.vdsat_fraction:g} of its saturated line")
        step = int(above[0])
        share = -margin[step - 1] / (margin[step] - margin[step - 1])
        return float(_blend(self.vds_grid[step - 1], self.vds_grid[step], share))

    def gate_capacitance(self, process, temp, l, w):
        return self._scale(w) * REFERENCE_WIDTH * self._corner(process, temp, l)["cgg_per_um"]

    def gate_drain_capacitance(self, process, temp, l, w):
        return self._scale(w) * REFERENCE_WIDTH * self._corner(process, temp, l)["cgd_per_um"]

    def drain_capacitance(self, process, temp, l, w, on):
        name = "cdd_on_per_um" if on else "cdd_off_per_um"
        return self._scale(w) * REFERENCE_WIDTH * self._corner(process, temp, l)[name]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m murqo.characterise TABLE.json", file=sys.stderr)
        return 2
    try:
        build(arguments[0])
    except (RuntimeError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
