"""Lag of the QRXO's coupling path"""

import concurrent.futures
import csv
import dataclasses
import math
from pathlib import Path

from murqo import band, blocks, measure, ngspice
from murqo.devices import CapCmim, DeviceError, Rppd
from murqo.kits import ihp_sg13g2 as kit
from murqo.sizing import SizingError

GENERATOR = "murqo lag-table"
TABLE = "specs/qrxo.lag.csv"
LENGTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
SIDES = (12.0, 14.0, 16.0, 18.0, 20.0, 22.0)
STOP_NS = 30.0
NEVER = "never"
DEAD = "dead"

# The intended settled start with the Q core's nodes swapped, so that Q leads I by a quarter
# period, and the I core's positive output 10 mV lower. Without the asymmetry the start sits
# exactly on the wrong-sense orbit, which a simulation can follow for a long time even where
# that orbit is unstable.
WRONG = {"ip": "{vdd-0.11}", "in": "{vdd-0.5}", "qp": "{vdd-0.07}", "qn": "{vdd-0.48}",
         "isp": "0.37", "isn": "0.37", "qsp": "0.25", "qsn": "0.43"}


class LagError(ValueError):
    """A lag table that is missing, garbled or stale, or no lag in it that sets the sense everywhere."""


def resistor(spec, length):
    return Rppd("lag", spec.lag.w_um, length)


def run_wrong(corner, core, diode, reference, load, lag, folder, stop_ns=STOP_NS):
    """Lock time in ns of the coupled cores from the wrong-sense start, inf where they oscillate but do not lock
    in the run, and NaN where either core is dead or decaying."""
    deck = band.coupled_deck(core, diode, reference, load, lag, WRONG, stop_ns, name=corner.name)
    ngspice.simulate(corner, deck, folder, name="wrong")
    times_i, values_i = measure.read_waveform(Path(folder, "i.txt"))
    times_q, values_q = measure.read_waveform(Path(folder, "q.txt"))
    for times, values in ((times_i, values_i), (times_q, values_q)):
        if not measure.oscillation(times, values).alive:
            return math.nan
    return measure.lock(times_i, values_i, times_q, values_q).lock_ns


def stamp(spec, core, diode, reference, load):
    return band.stamp(core, diode, reference, load, None, lengths=LENGTHS, width=spec.lag.w_um, wrong=WRONG,
                      wrong_stop_ns=STOP_NS)


@dataclasses.dataclass(frozen=True)
class LagTable:
    """Lock time from the wrong-sense start against the lag's length, for each corner and timing side."""

    stamp: str
    lengths: tuple
    times: dict

    def threshold(self, row):
        """The shortest length from which every longer one in the table either locks or leaves the cores dead, or None.

        A dead run says nothing about the sense, and the band plan never uses a code at which the cores
        die, so a dead length is not a failure. The row must lock at its longest length.
        """
        times = self.times[row]
        if not math.isfinite(times[-1]):
            return None
        found = self.lengths[-1]
        for length, time in reversed(list(zip(self.lengths, times))):
            if math.isinf(time):
                break
            found = length
        return found

    def write(self, path):
        with open(path, "w", newline="") as stream:
            stream.write(f"# written by {GENERATOR}: lock time in ns of the coupled schematic cores without banks "
                         f"from the wrong-sense start, against the lag rppd's length in um; '{NEVER}' where they "
                         f"did not lock in {STOP_NS:g} ns, '{DEAD}' where a core was dead or decaying\n")
            stream.write(f"# stamp {self.stamp}\n")
            writer = csv.writer(stream)
            writer.writerow(["corner_side"] + [f"{length:g}" for length in self.lengths])
            for row, times in self.times.items():
                writer.writerow([row] + [f"{time:.3f}" if math.isfinite(time) else DEAD if math.isnan(time) else NEVER
                                         for time in times])


def read_table(path):
    path = Path(path)
    stamp_found, rows = band.read_stamped(path, "corner_side", "lag-table", LagError)
    try:
        lengths = tuple(float(value) for value in rows[0][1:])
    except ValueError as error:
        raise LagError(f"{path}: {error}") from None
    if len(lengths) < 2 or list(lengths) != sorted(set(lengths)):
        raise LagError(f"{path}: the lengths {lengths} are not two or more rising values")
    times = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(lengths) + 1:
            raise LagError(f"{path}: row {number} has {len(row)} fields, not {len(lengths) + 1}")
        values = []
        for field in row[1:]:
            try:
                value = {NEVER: math.inf, DEAD: math.nan}[field] if field in (NEVER, DEAD) else float(field)
            except ValueError:
                raise LagError(f"{path}: row {number}: {field!r} is neither a lock time, '{NEVER}' nor '{DEAD}'") from None
            if field not in (NEVER, DEAD) and not (math.isfinite(value) and value >= 0):
                raise LagError(f"{path}: row {number}: {field!r} is not a lock time")
            values.append(value)
        if row[0] in times:
            raise LagError(f"{path}: row {number} repeats {row[0]}")
        times[row[0]] = values
    if not times:
        raise LagError(f"{path}: no rows")
    return LagTable(stamp_found, lengths, times)


def make_table(spec, core, diode, reference, load, folder, jobs=2, log=print):
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in spec.corners:
            for side in SIDES:
                sized = dataclasses.replace(core, timing=CapCmim("timing", side, side))
                for length in LENGTHS:
                    run_folder = Path(folder, f"{corner.name}_{side:g}_{length:g}")
                    runs[corner.name, side, length] = pool.submit(run_wrong, corner, sized, diode, reference, load,
                                                                  resistor(spec, length), run_folder)
        times = {}
        for corner in spec.corners:
            for side in SIDES:
                row = f"{corner.name}_{side:g}"
                times[row] = [runs[corner.name, side, length].result() for length in LENGTHS]
                log(f"lag table: {row} " + " ".join(f"{time:.2f}" for time in times[row]))
    return LagTable(stamp(spec, core, diode, reference, load), LENGTHS, times)


@dataclasses.dataclass(frozen=True)
class Choice:
    lag: Rppd
    threshold_um: float
    threshold_ohm: float
    weakest: tuple
    resistance_ohm: float


def length_for(spec, ohms):
    """The shortest length on the grid at which the lag reaches a resistance at typ and 27 C."""
    low, high = round(kit.RPPD_L[0] / kit.GRID), round(200.0 / kit.GRID)

    def reaches(steps):
        return resistor(spec, round(steps * kit.GRID, 4)).resistance() >= ohms

    if not reaches(high):
        raise SizingError(f"lag: {ohms:.0f} ohm needs more than {high * kit.GRID:g} um of rppd")
    if reaches(low):
        return round(low * kit.GRID, 4)
    while high - low > 1:
        middle = (low + high) // 2
        if reaches(middle):
            high = middle
        else:
            low = middle
    return round(high * kit.GRID, 4)


def size(spec, table, core, diode, reference, load):
    """The lag: the margin times the resistance of the shortest length that sets the sense in every row."""
    expected = stamp(spec, core, diode, reference, load)
    if table.stamp != expected:
        raise LagError(f"the lag table was made for another core or bench ({table.stamp}, now {expected}); "
                       f"run 'make lag-table'")
    # A row dead at every length is a capacitance at which the cores never run, so it sets nothing.
    thresholds = {row: table.threshold(row) for row, times in table.times.items()
                  if not all(math.isnan(time) for time in times)}
    unset = sorted(row for row, value in thresholds.items() if value is None)
    if unset:
        raise LagError(f"no lag in the table locks from the wrong-sense start at {', '.join(unset)}")
    weakest = max(thresholds, key=lambda row: (thresholds[row], row))
    threshold = thresholds[weakest]
    threshold_ohm = resistor(spec, threshold).resistance()
    try:
        lag = resistor(spec, length_for(spec, spec.lag.margin * threshold_ohm))
    except DeviceError as error:
        raise SizingError(f"lag: {error}") from None
    if lag.l > table.lengths[-1]:
        raise LagError(f"the lag of {lag.l:g} um lies beyond the table's longest of {table.lengths[-1]:g} um")
    return Choice(lag, threshold, threshold_ohm, (weakest, threshold), lag.resistance())


def plan_qrxo(spec, lag, band_table, core, diode, reference, load, calibration):
    """The band plan over the core with its lag, and the qrxo that they make."""
    planned = band.size(spec, band_table, core, diode, reference, load, lag, calibration)
    qrxo = blocks.Qrxo(core=dataclasses.replace(core, timing=planned.timing), bank=planned.bank, diode=diode, lag=lag)
    return planned, qrxo
