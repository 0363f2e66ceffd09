"""Oscillator waveform measurement"""

import argparse
import dataclasses
import math
import numbers
import sys
from pathlib import Path

import numpy as np

FLOOR = 0.100
TOLERANCE = 0.02
PERIODS = 5


class MeasureError(ValueError):
    """A waveform that cannot be read or measured."""


@dataclasses.dataclass(frozen=True)
class Oscillation:
    alive: bool
    f_ghz: float
    swing_mvpp: float
    reason: str


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_waveform(path):
    """Times and values from a two-column ngspice wrdata file with a header of vector names."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: line 1: the file is empty")

    # check the header of vector names
    header = lines[0].split()
    if len(header) < 2:
        raise MeasureError(f"{path}: line 1: the header has {len(header)} column(s), a time and a value are needed")
    if all(_number(field) is not None for field in header):
        raise MeasureError(f"{path}: line 1: a header of vector names is expected (set wr_vecnames in ngspice)")
    if len(header) != 2:
        raise MeasureError(f"{path}: line 1: the header has {len(header)} columns, only a time and one value are taken")

    # parse the data lines
    times = []
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number}: {len(fields)} column(s) where a time and a value are expected")
        time, value = (_number(field) for field in fields)
        if time is None or value is None:
            raise MeasureError(f"{path}: line {number}: {line.strip()!r} is not a pair of numbers")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}: line {number}: {line.strip()!r} is not finite")
        if times and time <= times[-1]:
            raise MeasureError(f"{path}: line {number}: the time {time:g} s does not increase on {times[-1]:g} s")
        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise MeasureError(f"{path}: line {len(lines) + 1}: {len(times)} data line(s), at least two are needed")
    return np.array(times), np.array(values)


def _checked(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError(f"times and values must be 1-D of one length, not {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("times and values must be finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must increase")
    return times, values


def crossings(times, values):
    """Times at which the value rises through zero, interpolated linearly between samples."""
    times, values = _checked(times, values)

    # skip samples that are exactly zero
    kept = np.flatnonzero(values != 0)
    before, after = kept[:-1], kept[1:]
    rising = (values[before] < 0) & (values[after] > 0)
    before, after = before[rising], after[rising]

    # interpolate between neighbours, and take the middle of a run of zeros
    low, high = values[before], values[after]
    between = times[before] - low * (times[after] - times[before]) / (high - low)
    run = after - before > 1
    middle = (times[np.minimum(before + 1, len(times) - 1)] + times[np.maximum(after - 1, 0)]) / 2
    return np.where(run, middle, between)


def _swings(times, values, edges):
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = values[(times >= start) & (times <= stop)]
        swings.append(float(inside.max() - inside.min()))
    return np.array(swings)


def _dead(reason):
    return Oscillation(alive=False, f_ghz=0.0, swing_mvpp=0.0, reason=reason)


def oscillation(times, values, floor=FLOOR, tolerance=TOLERANCE):
    """Frequency and swing over the last five whole periods, or a dead result with its reason."""
    times, values = _checked(times, values)
    for name, limit in (("floor", floor), ("tolerance", tolerance)):
        if isinstance(limit, bool) or not isinstance(limit, numbers.Real) or not (math.isfinite(limit) and limit >= 0):
            raise MeasureError(f"the {name} must be a finite number of at least 0, not {limit!r}")

    # take the last ten whole periods
    edges = crossings(times, values)
    needed = 2 * PERIODS + 1
    if len(edges) < needed:
        return _dead(f"{len(edges)} rising crossings, at least {needed} are needed")
    edges = edges[-needed:]
    periods = np.diff(edges)
    swings = _swings(times, values, edges)
    last_period = float(periods[PERIODS:].mean())
    before_period = float(periods[:PERIODS].mean())
    last_swing = float(swings[PERIODS:].min())
    before_swing = float(swings[:PERIODS].min())

    # apply every condition
    failures = []
    if last_swing < floor:
        failures.append(f"least swing {last_swing * 1e3:.4g} mVpp in the last five periods is below "
                        f"the {floor * 1e3:.4g} mV floor")
    drift = last_period / before_period - 1
    if abs(drift) > tolerance:
        failures.append(f"mean period {last_period * 1e9:.6g} ns of the last five periods is {drift * 100:+.3g} % "
                        f"against {before_period * 1e9:.6g} ns of the five before, beyond {tolerance * 100:.3g} %")
    shrink = 1 - last_swing / before_swing
    if shrink > tolerance:
        failures.append(f"least swing {last_swing * 1e3:.4g} mVpp of the last five periods has shrunk "
                        f"{shrink * 100:.3g} % from {before_swing * 1e3:.4g} mVpp of the five before, "
                        f"beyond {tolerance * 100:.3g} %")

    # The record must end within the longest recent period of the last crossing, because an
    # oscillator that stops after ten good periods would otherwise still read alive.
    tail = float(times[-1] - edges[-1])
    longest = float(periods[PERIODS:].max())
    if tail > longest * (1 + tolerance):
        failures.append(f"no rising crossing in the last {tail * 1e9:.4g} ns of the record, "
                        f"longer than the longest recent period of {longest * 1e9:.6g} ns")

    if failures:
        return _dead(", and ".join(failures))
    return Oscillation(alive=True, f_ghz=1e-9 / last_period, swing_mvpp=last_swing * 1e3,
                       reason=f"ten steady periods, the last five of {last_period * 1e9:.6g} ns")


def i_leads_q(times_i, values_i, times_q, values_q, periods=PERIODS):
    """True when, over the last periods of I, each rising crossing of Q follows one of I within half a period."""
    edges_i = crossings(times_i, values_i)
    edges_q = crossings(times_q, values_q)
    if len(edges_i) < periods + 2 or len(edges_q) < 2:
        return False
    period = float(np.diff(edges_i[-periods - 1:]).mean())
    lags = []
    for edge in edges_i[-periods - 1:-1]:
        later = edges_q[edges_q > edge]
        if not len(later):
            return False
        lags.append((later[0] - edge) / period)
    return all(0 < lag < 0.5 for lag in lags)


# phase of Q behind I

TARGET_DEG = 90.0
WINDOW_DEG = 3.0
HOLD_CYCLES = 4


@dataclasses.dataclass(frozen=True)
class PhaseTrack:
    """Phase of Q behind I in degrees, in (-180, 180], at each rising and falling crossing of I.

    A sample is NaN where Q has no crossing of the same kind within that period of I.
    """

    times: np.ndarray
    phases: np.ndarray


@dataclasses.dataclass(frozen=True)
class Lock:
    locked: bool
    lock_ns: float
    phase_deg: float
    reason: str


def _edges(times, values):
    return {"rising": crossings(times, values), "falling": crossings(times, -values)}


def phase_track(times_i, values_i, times_q, values_q):
    """The phase of Q behind I, cycle by cycle, from the zero crossings of the two differential outputs.

    Each crossing of I is paired with the next crossing of Q in the same direction, and the delay
    is read against that period of I. Rising and falling crossings both give samples, so an
    offset of either output shifts them in opposite directions and drops out of their mean.
    """
    edges_i = _edges(times_i, values_i)
    edges_q = _edges(times_q, values_q)
    times, phases = [], []
    for kind in ("rising", "falling"):
        starts, later = edges_i[kind], edges_q[kind]
        for start, stop in zip(starts[:-1], starts[1:]):
            times.append(start)
            following = later[(later >= start) & (later < stop)]
            if not len(following):
                phases.append(math.nan)
                continue
            phase = 360.0 * (following[0] - start) / (stop - start)
            phases.append(phase - 360.0 if phase > 180.0 else phase)
    order = np.argsort(times, kind="stable")
    return PhaseTrack(np.array(times)[order], np.array(phases)[order])


def lock(times_i, values_i, times_q, values_q, target=TARGET_DEG, window=WINDOW_DEG, hold=HOLD_CYCLES, floor=FLOOR):
    """When the phase of Q behind I enters the window about the target and stays there to the end of the run.

    The last 2 * hold samples must all lie in the window, and both outputs must keep swinging above
    the floor and crossing to the end of the record, or the run has not locked. The phase given
    is the mean of the samples of the last hold cycles.
    """
    times_i, values_i = _checked(times_i, values_i)
    times_q, values_q = _checked(times_q, values_q)
    for name, limit in (("window", window), ("floor", floor)):
        if isinstance(limit, bool) or not isinstance(limit, numbers.Real) or not (math.isfinite(limit) and limit > 0):
            raise MeasureError(f"the {name} must be a finite number above 0, not {limit!r}")
    if isinstance(hold, bool) or not isinstance(hold, int) or hold < 1:
        raise MeasureError(f"the hold must be a whole number of cycles of at least 1, not {hold!r}")

    def unlocked(reason):
        return Lock(False, math.inf, math.nan, reason)

    # both outputs alive to the end
    for name, times, values in (("I", times_i, values_i), ("Q", times_q, values_q)):
        edges = crossings(times, values)
        if len(edges) < hold + 2:
            return unlocked(f"{name} has {len(edges)} rising crossings")
        recent = edges[-hold - 1:]
        period = float(np.diff(recent).max())
        if times[-1] - edges[-1] > 1.5 * period:
            return unlocked(f"{name} stops crossing {(times[-1] - edges[-1]) * 1e9:.3g} ns before the end")
        swing = float(_swings(times, values, recent).min())
        if swing < floor:
            return unlocked(f"{name} swings {swing * 1e3:.3g} mVpp in its last cycles, under the "
                            f"{floor * 1e3:.3g} mV floor")

    track = phase_track(times_i, values_i, times_q, values_q)
    needed = 2 * hold
    if len(track.phases) < needed:
        return unlocked(f"{len(track.phases)} phase samples, at least {needed} are needed")
    last = track.phases[-needed:]
    phase = float(np.mean(last)) if np.all(np.isfinite(last)) else math.nan

    # the last excursion from the window
    inside = np.abs(track.phases - target) <= window
    if not np.all(inside[-needed:]):
        return Lock(False, math.inf, phase,
                    f"the phase of the last {hold} cycles is not within {window:g} degrees of {target:g}")
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if len(outside) else 0
    return Lock(True, float(track.times[first]) * 1e9, phase,
                f"within {window:g} degrees of {target:g} from {track.times[first] * 1e9:.4g} ns")


# a tone in a waveform

# points of the uniform grid on which a tone is fitted, for each period of the tone
TONE_POINTS = 2048
LEAST_TONE_PERIODS = 2


@dataclasses.dataclass(frozen=True)
class Tone:
    """A tone A cos(2 pi f t + phase) fitted over whole periods of a waveform, t from the waveform's zero."""

    amplitude: float
    phase_deg: float
    f_hz: float
    start_s: float
    periods: int

    @property
    def phasor(self):
        return self.amplitude * np.exp(1j * math.radians(self.phase_deg))


def tone(times, values, f_hz, settle_s, least=LEAST_TONE_PERIODS):
    """The amplitude and phase of the tone at f_hz over the most whole periods of it that end at the waveform's end and
    start at or after settle_s, at least least of them.

    The waveform is interpolated by a cubic spline onto a uniform grid (linear interpolation between ngspice's 10 ps
    points would lower a 2.5 GHz tone by about 0.2 %) and weighted by a Hann window over those periods, so that its
    mean, its harmonics and its slow settling leak nothing into the tone, and a tone far above it (the LO's ripple)
    little.
    """
    from scipy import interpolate

    times, values = _checked(times, values)
    if isinstance(f_hz, bool) or not isinstance(f_hz, numbers.Real) or not (math.isfinite(f_hz) and f_hz > 0):
        raise MeasureError(f"the tone's frequency {f_hz!r} is not a positive number")
    if not (isinstance(least, int) and least >= 1):
        raise MeasureError(f"the least number of periods {least!r} is not a whole number of one or more")
    start = max(float(settle_s), float(times[0]))
    periods = math.floor((times[-1] - start) * f_hz * (1 + 1e-9))
    if periods < least:
        raise MeasureError(f"the waveform holds {(times[-1] - start) * 1e9:.3g} ns after {start * 1e9:.3g} ns, "
                           f"{periods} whole period(s) of {f_hz / 1e6:.4g} MHz, not {least}")
    span = periods / f_hz
    grid = np.linspace(times[-1] - span, times[-1], periods * TONE_POINTS, endpoint=False)
    sampled = interpolate.CubicSpline(times, values)(grid)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (grid - grid[0]) / span)
    angle = 2 * np.pi * f_hz * grid
    in_phase = 2 * np.sum(window * sampled * np.cos(angle)) / np.sum(window)
    quadrature = 2 * np.sum(window * sampled * np.sin(angle)) / np.sum(window)
    return Tone(float(math.hypot(in_phase, quadrature)), math.degrees(math.atan2(-quadrature, in_phase)), float(f_hz),
                float(grid[0]), periods)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.measure",
                                     description="Frequency and swing of an oscillator waveform from ngspice wrdata.")
    parser.add_argument("file", help="wrdata file of time and v(op)-v(on)")
    parser.add_argument("--floor", type=float, default=FLOOR, help=f"least swing in V pp (default {FLOOR})")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"relative period and swing tolerance (default {TOLERANCE})")
    arguments = parser.parse_args(argv)

    try:
        times, values = read_waveform(arguments.file)
        result = oscillation(times, values, floor=arguments.floor, tolerance=arguments.tolerance)
    except MeasureError as error:
        print(f"murqo.measure: {error}", file=sys.stderr)
        return 1

    print(f"f_ghz = {result.f_ghz:.6g}")
    print(f"swing_mvpp = {result.swing_mvpp:.6g}")
    if not result.alive:
        print(f"oscillation: dead ({result.reason})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
