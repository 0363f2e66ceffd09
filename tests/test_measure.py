"""Oscillator waveform measurement tests"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from murqo.measure import MeasureError, Oscillation, crossings, main, oscillation, read_waveform, tone

CASES = Path(__file__).parent / "cases" / "measure"
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")
STEP = 1e-12
OFFSET = 0.37 * STEP


def sine(frequency, vpp, duration=10e-9, step=STEP):
    times = OFFSET + np.arange(0, duration, step)
    return times, vpp / 2 * np.sin(2 * np.pi * frequency * times)


def train(periods, swings, step=STEP):
    """Whole sine cycles of the given periods and swings, with one lead and one tail cycle added.

    The rising crossings then fall on the start of every given cycle and on the start of the tail,
    so exactly the given cycles are the ten that are measured.
    """
    periods = [periods[0], *periods, periods[-1]]
    swings = [swings[0], *swings, swings[-1]]
    starts = np.concatenate([[0.0], np.cumsum(periods)])
    times = OFFSET + np.arange(0, starts[-1] - step, step)
    cycle = np.searchsorted(starts, times, side="right") - 1
    phase = (times - starts[cycle]) / np.array(periods)[cycle]
    return times, np.array(swings)[cycle] / 2 * np.sin(2 * np.pi * phase)


def steady(count=10, period=0.41e-9, swing=0.5):
    return [period] * count, [swing] * count


# steady waveforms against a hand calculation

def test_sine_frequency_and_swing():
    result = oscillation(*sine(2.44e9, 0.5))
    assert result.alive, result.reason
    assert result.f_ghz == pytest.approx(2.44, rel=1e-3)
    assert result.swing_mvpp == pytest.approx(500, rel=1e-3)


def test_square_wave_frequency_and_swing():
    times, values = sine(2.44e9, 2.0)
    values = 0.25 * np.tanh(4 * values) / np.tanh(4)
    result = oscillation(times, values)
    assert result.alive, result.reason
    assert result.f_ghz == pytest.approx(2.44, rel=1e-3)
    assert result.swing_mvpp == pytest.approx(500, rel=1e-3)


def test_crossings_are_interpolated_rising_edges():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([-1.0, 3.0, 1.0, -1.0, -3.0, 1.0])
    assert crossings(times, values) == pytest.approx([0.25, 4.75])


def test_crossing_through_exact_zeros_takes_the_middle():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([-1.0, 0.0, 0.0, 0.0, 1.0])
    assert crossings(times, values) == pytest.approx([2.0])


def test_result_is_frozen():
    result = oscillation(*sine(2.44e9, 0.5))
    assert isinstance(result, Oscillation)
    with pytest.raises(AttributeError):
        result.f_ghz = 1.0


# amplitude floor

@pytest.mark.parametrize("swing, alive", [(0.101, True), (0.099, False)])
def test_floor(swing, alive):
    result = oscillation(*train(*steady(swing=swing)))
    assert result.alive is alive, result.reason
    if not alive:
        assert "floor" in result.reason
        assert result.f_ghz == 0 and result.swing_mvpp == 0


def test_swing_exactly_at_floor_passes():
    times, values = sine(2.44e9, 1.0)
    values = np.where(values > 0, 0.05, -0.05)
    result = oscillation(times, values)
    assert result.alive, result.reason
    assert result.swing_mvpp == pytest.approx(100)


@pytest.mark.parametrize("where", [0, 4])
def test_one_period_below_floor_fails_wherever_it_lies(where):
    periods, swings = steady(swing=0.3)
    swings[:5] = [0.09] * 5
    swings[5 + where] = 0.09
    result = oscillation(*train(periods, swings))
    assert not result.alive
    assert "90 mVpp" in result.reason


def test_ghost_swing_of_a_starved_core_fails():
    result = oscillation(*train(*steady(period=1 / 3.40e9, swing=5e-11)))
    assert not result.alive
    assert result.f_ghz == 0


# period agreement

@pytest.mark.parametrize("change, alive", [(0.0195, True), (0.0205, False), (-0.0195, True), (-0.0205, False)])
def test_period_change(change, alive):
    periods, swings = steady()
    periods[5:] = [0.41e-9 * (1 + change)] * 5
    result = oscillation(*train(periods, swings))
    assert result.alive is alive, result.reason
    if alive:
        assert result.f_ghz == pytest.approx(1 / (0.41 * (1 + change)), rel=1e-5)
    else:
        assert "mean period" in result.reason


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_unequal_periods_give_the_mean(order):
    periods, swings = steady()
    last = [0.40e-9, 0.41e-9, 0.41e-9, 0.41e-9, 0.42e-9]
    periods[5:] = last if order == "short first" else last[::-1]
    result = oscillation(*train(periods, swings))
    assert result.alive, result.reason
    assert result.f_ghz == pytest.approx(1 / 0.41, rel=1e-5)


# swing shrink and growth

@pytest.mark.parametrize("shrink, alive", [(0.0195, True), (0.0205, False)])
def test_swing_shrink(shrink, alive):
    periods, swings = steady()
    swings[5:] = [0.5 * (1 - shrink)] * 5
    result = oscillation(*train(periods, swings))
    assert result.alive is alive, result.reason
    if alive:
        assert result.swing_mvpp == pytest.approx(500 * (1 - shrink), rel=1e-4)
    else:
        assert "shrunk" in result.reason


def test_growing_swing_passes():
    periods, _ = steady()
    swings = list(np.linspace(0.3, 0.6, 10))
    result = oscillation(*train(periods, swings))
    assert result.alive, result.reason
    assert result.swing_mvpp == pytest.approx(swings[5] * 1e3, rel=1e-4)


def test_decaying_swing_fails():
    periods, _ = steady()
    swings = list(0.4 * 0.9 ** np.arange(10))
    result = oscillation(*train(periods, swings))
    assert not result.alive
    assert result.f_ghz == 0 and result.swing_mvpp == 0
    assert "shrunk" in result.reason


@pytest.mark.parametrize("where", [0, 4])
def test_least_swing_is_found_wherever_it_lies(where):
    periods, swings = steady()
    swings[0] = 0.3
    swings[5 + where] = 0.3
    result = oscillation(*train(periods, swings))
    assert result.alive, result.reason
    assert result.swing_mvpp == pytest.approx(300, rel=1e-4)


@pytest.mark.parametrize("where", [0, 4])
def test_least_swing_before_is_found_wherever_it_lies(where):
    periods, swings = steady()
    swings[where] = 0.45
    swings[5:] = [0.445] * 5
    result = oscillation(*train(periods, swings))
    assert result.alive, result.reason
    swings[where] = 0.5
    result = oscillation(*train(periods, swings))
    assert not result.alive
    assert "shrunk" in result.reason


# crossing count and a stopped record

def test_ten_crossings_are_too_few():
    periods, swings = steady(count=9)
    result = oscillation(*train(periods, swings))
    assert not result.alive
    assert result.reason.startswith("10 rising crossings")


def test_eleven_crossings_are_enough():
    result = oscillation(*train(*steady()))
    assert result.alive, result.reason


@pytest.mark.parametrize("tail, alive", [(1.0195, True), (1.0205, False)])
def test_record_tail_after_the_last_crossing(tail, alive):
    times, values = train(*steady())
    last_crossing = 11 * 0.41e-9
    quiet = np.arange(times[-1] + STEP, last_crossing + tail * 0.41e-9, STEP)
    times = np.concatenate([times, quiet])
    values = np.concatenate([values, np.full(quiet.size, -1e-3)])
    result = oscillation(times, values)
    assert result.alive is alive, result.reason


def test_oscillation_that_stops_fails():
    times, values = train(*steady())
    quiet = times[-1] + STEP * np.arange(1, 2000)
    times = np.concatenate([times, quiet])
    values = np.concatenate([values, np.full(quiet.size, -0.2)])
    result = oscillation(times, values)
    assert not result.alive
    assert "no rising crossing" in result.reason


# bad arrays and limits

@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 2.0]),
])
def test_bad_arrays_raise(times, values):
    with pytest.raises(MeasureError):
        oscillation(times, values)
    with pytest.raises(MeasureError):
        crossings(times, values)


@pytest.mark.parametrize("limits", [{"floor": -0.1}, {"tolerance": math.nan}, {"floor": True}])
def test_bad_limits_raise(limits):
    with pytest.raises(MeasureError):
        oscillation(*sine(2.44e9, 0.5), **limits)


# reading files

GOOD = " time            v(op)-v(on)    \n 0.0e+00  -1.0e-01 \n 1.0e-10  1.0e-01 \n"
GARBLED = {
    "empty": ("", 1),
    "blank": ("\n  \n", 1),
    "one column": (" time\n 0.0\n 1.0e-10\n", 1),
    "three columns": (" time  v(op)  v(on)\n 0.0 1.0 0.9\n 1.0e-10 1.0 0.9\n", 1),
    "no header": (" 0.0e+00  -1.0e-01 \n 1.0e-10  1.0e-01 \n", 1),
    "header only": (" time  v(op)-v(on)\n", 2),
    "short line": (GOOD + " 2.0e-10\n", 4),
    "non-numeric": (GOOD + " 2.0e-10  oops\n", 4),
    "time repeats": (GOOD + " 1.0e-10  2.0e-01\n", 4),
    "time falls": (GOOD + " 0.5e-10  2.0e-01\n", 4),
    "nan": (GOOD + " 2.0e-10  nan\n", 4),
}


def test_read_good_file(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    times, values = read_waveform(path)
    assert times.tolist() == [0.0, 1e-10]
    assert values.tolist() == [-0.1, 0.1]


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_raises(tmp_path, name):
    text, line = GARBLED[name]
    path = tmp_path / f"{name.replace(' ', '_')}.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=rf"{re.escape(str(path))}: line {line}:"):
        read_waveform(path)


def test_missing_file_raises(tmp_path):
    path = tmp_path / "missing.txt"
    with pytest.raises(MeasureError, match=re.escape(str(path))):
        read_waveform(path)
    assert issubclass(MeasureError, ValueError)


# command line

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "murqo.measure", *map(str, arguments)],
                          capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if FIGURE.match(line))


def test_cli_missing_file_exits_1(tmp_path):
    path = tmp_path / "missing.txt"
    done = command(path)
    assert done.returncode == 1
    assert str(path) in done.stderr
    assert not figures(done.stdout)


def test_cli_garbled_file_exits_1(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED["non-numeric"][0])
    done = command(path)
    assert done.returncode == 1
    assert f"{path}: line 4" in done.stderr
    assert not figures(done.stdout)


def test_cli_steady_prints_two_figures():
    done = command(CASES / "steady.txt")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 2
    assert all(FIGURE.match(line) for line in lines)
    assert set(figures(done.stdout)) == {"f_ghz", "swing_mvpp"}
    assert float(figures(done.stdout)["f_ghz"]) > 1


def test_cli_dead_prints_zero_and_reason():
    done = command(CASES / "dead.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"f_ghz": "0", "swing_mvpp": "0"}
    dead = [line for line in done.stdout.splitlines() if line.startswith("oscillation: dead (")]
    assert len(dead) == 1
    assert not FIGURE.match(dead[0])
    assert " = " not in dead[0]


def test_cli_floor_option(capsys):
    assert main([str(CASES / "steady.txt"), "--floor", "2.0"]) == 0
    assert "oscillation: dead" in capsys.readouterr().out


def test_cli_bad_tolerance_exits_1(capsys):
    assert main([str(CASES / "steady.txt"), "--tolerance", "-1"]) == 1
    captured = capsys.readouterr()
    assert "tolerance" in captured.err
    assert not figures(captured.out)


# waveforms from ngspice

def case(name):
    return read_waveform(CASES / f"{name}.txt"), json.loads((CASES / f"{name}.json").read_text())


@pytest.mark.parametrize("name", ["steady", "decaying", "dead"])
def test_ngspice_header_is_kept(name):
    header = (CASES / f"{name}.txt").read_text().splitlines()[0].split()
    assert header == ["time", "v(op)-v(on)"]


def test_ngspice_steady_agrees_with_ngspice_measure():
    (times, values), record = case("steady")
    result = oscillation(times, values)
    assert result.alive, result.reason
    assert result.f_ghz == pytest.approx(record["ngspice_f_ghz"], rel=5e-3)
    assert crossings(times, values)[-6:] == pytest.approx(record["rise_times_s"], abs=1e-13)
    assert result.swing_mvpp > 100


def test_ngspice_decaying_is_dead_despite_a_plain_frequency():
    (times, values), record = case("decaying")
    assert record["ngspice_f_ghz"] > 1
    result = oscillation(times, values)
    assert not result.alive
    assert result.f_ghz == 0 and result.swing_mvpp == 0


def test_ngspice_dead_is_dead():
    (times, values), _ = case("dead")
    result = oscillation(times, values)
    assert not result.alive
    assert result.f_ghz == 0 and result.swing_mvpp == 0


# a tone's amplitude and phase

IF_HZ = 97e6
LO_HZ = 2.44e9


def tone_wave(amplitude=0.012, phase_deg=-37.0, f_hz=IF_HZ, stop_s=30e-9, seed=1):
    """A tone with a mean, its second harmonic, an LO ripple larger than itself and a settling tail, on the uneven
    steps that ngspice takes."""
    steps = np.random.default_rng(seed).uniform(5e-12, 15e-12, int(stop_s / 10e-12) + 200)
    times = np.cumsum(steps)
    times = times[times <= stop_s]
    values = (amplitude * np.cos(2 * np.pi * f_hz * times + math.radians(phase_deg)) + 0.3
              + 0.04 * np.cos(2 * np.pi * LO_HZ * times) + 0.05 * np.exp(-times / 2e-9)
              + 0.25 * amplitude * np.cos(2 * np.pi * 2 * f_hz * times))
    return times, values


@pytest.mark.parametrize("amplitude, phase", [(0.012, -37.0), (0.012, 37.0), (0.024, 120.0), (0.006, -150.0)])
def test_tone_of_known_amplitude_and_phase(amplitude, phase):
    found = tone(*tone_wave(amplitude, phase), IF_HZ, 8e-9)
    print(found)
    assert found.amplitude == pytest.approx(amplitude, rel=2e-3)
    assert found.phase_deg == pytest.approx(phase, abs=0.3)
    assert found.periods == 2 and found.start_s >= 8e-9
    assert abs(found.phasor) == pytest.approx(found.amplitude)


def test_tone_phase_keeps_its_sign_between_two_signals():
    # Q lags I by 90 degrees: the phases differ by -90, never +90
    i = tone(*tone_wave(0.01, 20.0), IF_HZ, 8e-9)
    q = tone(*tone_wave(0.01, -70.0), IF_HZ, 8e-9)
    assert q.phase_deg - i.phase_deg == pytest.approx(-90.0, abs=0.3)


def test_tone_takes_every_whole_period_after_the_settling():
    found = tone(*tone_wave(), IF_HZ, 1e-9)
    assert found.periods == math.floor(29e-9 * IF_HZ)


@pytest.mark.parametrize("settle_ns, passes", [(30.0 - 2.01 / IF_HZ * 1e9, True), (30.0 - 1.99 / IF_HZ * 1e9, False)],
                         ids=["just over two periods", "just under two periods"])
def test_tone_needs_two_whole_periods_after_the_settling(settle_ns, passes):
    times, values = tone_wave()
    times[-1] = 30e-9
    if passes:
        assert tone(times, values, IF_HZ, settle_ns * 1e-9).periods == 2
    else:
        with pytest.raises(MeasureError, match="whole period"):
            tone(times, values, IF_HZ, settle_ns * 1e-9)


@pytest.mark.parametrize("f_hz", [0.0, -IF_HZ, math.nan, True, "97e6"])
def test_tone_at_no_frequency_fails(f_hz):
    with pytest.raises(MeasureError, match="frequency"):
        tone(*tone_wave(), f_hz, 8e-9)


def test_tone_of_a_garbled_waveform_fails():
    times, values = tone_wave()
    values[10] = math.nan
    with pytest.raises(MeasureError):
        tone(times, values, IF_HZ, 8e-9)
    with pytest.raises(MeasureError):
        tone(times[::-1], values, IF_HZ, 8e-9)
