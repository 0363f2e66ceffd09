"""Quadrature phase and lock tests"""

import math
import re

import numpy as np
import pytest

from murqo.measure import MeasureError, crossings, lock, phase_track, read_waveform

FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
STEP = 1e-12
OFFSET = 0.37 * STEP
DURATION = 20e-9


def sine(phase=0.0, duration=DURATION, frequency=FREQUENCY, swing=0.5):
    """A sine delayed by phase degrees, given as a number or as a function of time."""
    times = OFFSET + np.arange(0, duration, STEP)
    delay = phase(times) if callable(phase) else phase
    return times, swing / 2 * np.sin(2 * np.pi * frequency * times - np.radians(delay))


def outputs(phase=90.0, **options):
    return {"I": sine(**options), "Q": sine(phase, **options)}


def measure(records, **limits):
    return lock(*records["I"], *records["Q"], **limits)


def silence(times, values, until):
    """Extend a record to until at a small level of the sign of its last value, so no crossing is added."""
    quiet = np.arange(times[-1] + STEP, until, STEP)
    level = np.full(quiet.size, math.copysign(1e-3, values[-1]))
    return np.concatenate([times, quiet]), np.concatenate([values, level])


# constant phase against a hand calculation

@pytest.mark.parametrize("phase", [90.0, 60.0, -90.0])
def test_constant_phase_is_read(phase):
    # Q crosses phase / 360 of the 410 ps period after I, and 0.05 degree is 57 fs, far above the interpolation error.
    track = phase_track(*sine(), *sine(phase))
    assert np.all(np.isfinite(track.phases))
    assert track.phases == pytest.approx(phase, abs=0.05)

    # check one sample at every half period, from the first falling crossing at P/2
    assert track.times[0] == pytest.approx(PERIOD / 2, abs=STEP)
    assert np.diff(track.times) == pytest.approx(PERIOD / 2, abs=STEP)
    print(f"phase {phase:+g}: worst error {np.abs(track.phases - phase).max():.2g} degrees")


def test_missing_q_crossing_reads_nan():
    times_q, values_q = sine(90.0)
    values_q = np.where(times_q > DURATION / 2, -0.2, values_q)
    track = phase_track(*sine(), times_q, values_q)
    late = track.times > DURATION / 2 + PERIOD
    assert np.all(np.isnan(track.phases[late]))
    assert track.phases[track.times < DURATION / 2 - PERIOD] == pytest.approx(90.0, abs=0.05)


# settling toward the target

@pytest.mark.parametrize("start", [0.5, -0.5])
def test_settling_lock_time(start):
    tau = 4e-9
    records = outputs(lambda t: 90 * (1 - start * np.exp(-t / tau)), duration=30e-9)
    result = measure(records)
    assert result.locked, result.reason

    # The error of 45 degrees falls to the 3 degree window at tau * ln(15) = 10.83 ns.
    hand = tau * math.log(90 * abs(start) / 3) * 1e9
    print(f"lock at {result.lock_ns:.3f} ns, {hand:.3f} ns by hand")
    assert result.lock_ns == pytest.approx(hand, abs=PERIOD * 1e9)
    assert result.phase_deg == pytest.approx(90.0, abs=0.1)


# window edges on both sides

@pytest.mark.parametrize("error, locked", [(2.9, True), (3.1, False), (-2.9, True), (-3.1, False)])
def test_window_edges(error, locked):
    result = measure(outputs(90.0 + error))
    assert result.locked is locked, result.reason
    assert result.phase_deg == pytest.approx(90.0 + error, abs=0.01)
    if locked:
        assert result.lock_ns == pytest.approx(PERIOD / 2 * 1e9, abs=1e-3)
    else:
        assert result.lock_ns == math.inf
        assert "within 3 degrees of 90" in result.reason


# which output leads

def test_swapped_outputs_swap_the_sign():
    records = outputs(90.0)
    ahead = measure(records)
    assert ahead.locked, ahead.reason
    assert ahead.phase_deg == pytest.approx(90.0, abs=0.05)
    assert phase_track(*records["Q"], *records["I"]).phases == pytest.approx(-90.0, abs=0.05)

    # check Q leading, both by swapping the records and by its own delay
    for behind in (lock(*records["Q"], *records["I"]), measure(outputs(-90.0))):
        assert not behind.locked and behind.lock_ns == math.inf
        assert behind.phase_deg == pytest.approx(-90.0, abs=0.05)


# runs that never settle

def test_drifting_phase_does_not_lock():
    # Q runs 20 MHz fast, so its phase behind I falls 7.2 degrees a nanosecond and passes 90 at 19 ns.
    times_q, values_q = sine(90 + 7.2 * 19, frequency=FREQUENCY + 20e6)
    result = lock(*sine(), times_q, values_q)
    assert not result.locked
    assert "within 3 degrees" in result.reason
    assert result.phase_deg == pytest.approx(90.0, abs=6)


@pytest.mark.parametrize("error", [6.0, -6.0])
def test_phase_leaving_the_window_does_not_lock(error):
    leave = DURATION - 1.5e-9

    def phase(t):
        return 90 + error * np.clip((t - leave) / 0.3e-9, 0, 1)

    assert measure(outputs(phase, duration=leave)).locked
    result = measure(outputs(phase))
    assert not result.locked
    assert "within 3 degrees" in result.reason


# dead outputs

DEATHS = {
    "flat": lambda times, values: np.zeros_like(values),
    "decaying": lambda times, values: values * np.exp(-times / 2e-9),
    "stopped": lambda times, values: np.where(times < DURATION / 2, values, -0.2),
}


@pytest.mark.parametrize("output, death", [
    ("Q", "flat"), ("Q", "decaying"), ("Q", "stopped"),
    ("I", "flat"), ("I", "decaying"), ("I", "stopped"),
])
def test_dead_output_does_not_lock(output, death):
    records = outputs()
    times, values = records[output]
    records[output] = times, DEATHS[death](times, values)
    result = measure(records)
    print(f"{output} {death}: {result.reason}")
    assert not result.locked
    assert result.lock_ns == math.inf
    assert re.search(rf"\b{output}\b", result.reason), result.reason


@pytest.mark.parametrize("output", ["I", "Q"])
@pytest.mark.parametrize("swing, locked", [(0.101, True), (0.099, False)])
def test_floor(output, swing, locked):
    records = outputs()
    records[output] = sine(0.0 if output == "I" else 90.0, swing=swing)
    result = measure(records)
    assert result.locked is locked, result.reason
    if not locked:
        assert f"{output} swings 99 mVpp" in result.reason


@pytest.mark.parametrize("output", ["I", "Q"])
@pytest.mark.parametrize("tail, locked", [(1.45, True), (1.55, False)])
def test_gap_after_the_last_crossing(output, tail, locked):
    records = outputs()
    times, values = records[output]
    records[output] = silence(times, values, crossings(times, values)[-1] + tail * PERIOD)
    result = measure(records)
    assert result.locked is locked, result.reason
    if not locked:
        assert result.reason.startswith(f"{output} stops crossing")


# worst sample and cycle wherever they lie

@pytest.mark.parametrize("first, second", [(6.0, -6.0), (-6.0, 6.0)])
def test_last_excursion_sets_the_lock_time(first, second):
    width = 0.5e-9

    def phase(t):
        return 90 + first * np.exp(-((t - 8e-9) / width) ** 2) + second * np.exp(-((t - 12e-9) / width) ** 2)

    # The later bump of 6 degrees falls back to 3 degrees at 12 ns + width * sqrt(ln 2) = 12.42 ns.
    result = measure(outputs(phase))
    assert result.locked, result.reason
    assert result.lock_ns == pytest.approx(12 + 0.5 * math.sqrt(math.log(2)), abs=PERIOD * 1e9)
    assert result.phase_deg == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("last, locked", [(-9, True), (-8, False)])
def test_hold_counts_the_last_eight_samples(last, locked):
    times = phase_track(*sine(), *sine(90.0)).times

    # step the phase from 96 to 90 degrees near a peak of Q, after the sample's own crossing of Q
    step = times[last] + PERIOD / 2
    result = measure(outputs(lambda t: np.where(t < step, 96.0, 90.0)))
    assert result.locked is locked, result.reason
    if locked:
        assert result.lock_ns == pytest.approx(times[last + 1] * 1e9, abs=1e-3)


@pytest.mark.parametrize("position", [0, 3])
def test_least_recent_swing_is_found_wherever_it_lies(position):
    records = outputs()
    times, values = records["Q"]
    recent = crossings(times, values)[-5:]

    # shrink one of the last four cycles of Q to 90 mVpp between its rising crossings
    cycle = (times >= recent[position]) & (times < recent[position + 1])
    records["Q"] = times, np.where(cycle, values * 0.09 / 0.5, values)
    result = measure(records)
    assert not result.locked
    assert "Q swings 90 mVpp" in result.reason


@pytest.mark.parametrize("position, locked", [(0, True), (3, True), (None, False)])
def test_longest_recent_period_sets_the_gap(position, locked):
    count = 44
    duration = (count + 0.5) * PERIOD

    # stretch one of the last four cycles of both outputs to 1.25 periods
    start = math.inf if position is None else (count - 4 + position) * PERIOD

    def slip(t):
        return 90 * np.clip((t - start) / PERIOD, 0, 1)

    records = {"I": sine(slip, duration), "Q": sine(lambda t: slip(t) + 90, duration)}

    # A gap of 1.8 periods is inside 1.5 * 1.25 = 1.875 but outside 1.5 and the mean limit of 1.59.
    times, values = records["I"]
    records["I"] = silence(times, values, crossings(times, values)[-1] + 1.8 * PERIOD)
    result = measure(records, window=30)
    assert result.locked is locked, result.reason


# missing and garbled input

@pytest.mark.parametrize("line", [None, " 2.0e-10  oops\n", " 1.0e-10  2.0e-01\n", " 0.5e-10  2.0e-01\n"])
def test_missing_or_garbled_file_raises(tmp_path, line):
    path = tmp_path / "waveform.txt"
    if line is not None:
        path.write_text(" time  v(ip)-v(in)\n 0.0e+00  -1.0e-01\n 1.0e-10  1.0e-01\n" + line)
    with pytest.raises(MeasureError, match="no such file" if line is None else "line 4"):
        read_waveform(path)


@pytest.mark.parametrize("limits", [
    {"window": 0}, {"window": math.nan}, {"hold": 0}, {"hold": 2.5}, {"floor": -1}, {"floor": 0},
])
def test_bad_limits_raise(limits):
    with pytest.raises(MeasureError):
        measure(outputs(), **limits)


@pytest.mark.parametrize("limits", [{"window": 1e-3}, {"hold": 1}, {"floor": 1e-6}])
def test_least_limits_are_taken(limits):
    result = measure(outputs(), **limits)
    assert result.locked, result.reason


SPOILS = {
    "short times": lambda times, values: (times[:-1], values),
    "short values": lambda times, values: (times, values[:-1]),
    "nan value": lambda times, values: (times, np.where(np.arange(values.size) == 100, math.nan, values)),
    "falling times": lambda times, values: (times[::-1].copy(), values),
}


@pytest.mark.parametrize("output", ["I", "Q"])
@pytest.mark.parametrize("spoil", SPOILS)
def test_bad_arrays_raise(output, spoil):
    records = outputs()
    records[output] = SPOILS[spoil](*records[output])
    with pytest.raises(MeasureError):
        measure(records)
