"""Mixer bench tests: the tones of a run, the weaker IF pair, the image rejection and the deck"""

import math

import numpy as np
import pytest

from murqo import conversion
from murqo.conversion import BenchError, Reading
from murqo.measure import Tone

LO_HZ = 2.445e9
IF_HZ = 97e6


def write(path, times, values, name):
    path.write_text(f"time {name}\n" + "".join(f"{t:.12e} {v:.9e}\n" for t, v in zip(times, values)))


def run_folder(tmp_path, rf_mv=10.0, i_mv=12.0, q_mv=12.0, q_lead_deg=90.0, stop_s=30e-9, files=("rf", "ifi", "ifq"),
               rf_hz=LO_HZ + IF_HZ):
    """Waveform files of one tone run: the RF port's tone and the two IF pairs, with the LO's ripple on each."""
    steps = np.random.default_rng(3).uniform(5e-12, 15e-12, int(stop_s / 10e-12) + 200)
    times = np.cumsum(steps)
    times = times[times <= stop_s]
    if_hz = abs(rf_hz - LO_HZ)
    ripple = 0.03 * np.cos(2 * np.pi * LO_HZ * times)
    waves = {"rf": rf_mv * 1e-3 * np.cos(2 * np.pi * rf_hz * times + 0.4),
             "ifi": i_mv * 1e-3 * np.cos(2 * np.pi * if_hz * times + 0.2) + ripple,
             "ifq": q_mv * 1e-3 * np.cos(2 * np.pi * if_hz * times + 0.2 + math.radians(q_lead_deg)) - ripple}
    folder = tmp_path / f"run{len(list(tmp_path.iterdir()))}"
    folder.mkdir()
    for name in files:
        write(folder / f"{name}.txt", times, waves[name], f"v({name})")
    return folder


def reading(i_gain, q_gain, q_lead_deg, rf_hz=LO_HZ + IF_HZ):
    """A reading of phasors: RF of 10 mV, I at i_gain times it, Q at q_gain times it and q_lead_deg ahead of I."""
    def tone(amplitude, phase):
        return Tone(amplitude, phase, abs(rf_hz - LO_HZ), 1e-8, 2)
    return Reading(LO_HZ, rf_hz, Tone(0.01, 0.0, rf_hz, 1e-8, 2),
                   {"I": tone(0.01 * i_gain, 10.0), "Q": tone(0.01 * q_gain, 10.0 + q_lead_deg)})


# the tones of a run

def test_tones_of_a_run(tmp_path):
    found = conversion.read_tones(run_folder(tmp_path, 10.0, 12.0, 11.0, 90.0), LO_HZ + IF_HZ, LO_HZ)
    print(found)
    assert found.rf.amplitude == pytest.approx(0.010, rel=2e-3)
    assert found.gain("I") == pytest.approx(1.2, rel=3e-3) and found.gain("Q") == pytest.approx(1.1, rel=3e-3)
    assert found.pairs["Q"].phase_deg - found.pairs["I"].phase_deg == pytest.approx(90.0, abs=0.3)
    assert found.if_hz == pytest.approx(IF_HZ)


def test_a_gain_of_twice_reads_twice(tmp_path):
    single = conversion.read_tones(run_folder(tmp_path, 10.0, 10.0, 10.0), LO_HZ + IF_HZ, LO_HZ)
    double = conversion.read_tones(run_folder(tmp_path, 10.0, 20.0, 20.0), LO_HZ + IF_HZ, LO_HZ)
    assert double.gain("I") / single.gain("I") == pytest.approx(2.0, rel=3e-3)


def test_the_if_follows_the_lo_read_in_the_run(tmp_path):
    # an LO read 20 MHz above the one that made the waveform fits the IF 20 MHz low, and reads a lower gain
    folder = run_folder(tmp_path, rf_hz=LO_HZ + IF_HZ, stop_s=40e-9)
    shifted = conversion.read_tones(folder, LO_HZ + IF_HZ, LO_HZ + 20e6)
    right = conversion.read_tones(folder, LO_HZ + IF_HZ, LO_HZ)
    assert shifted.if_hz == pytest.approx(IF_HZ - 20e6) and shifted.pairs["I"].f_hz == pytest.approx(IF_HZ - 20e6)
    assert right.gain("I") == pytest.approx(1.2, rel=3e-3) and shifted.gain("I") < 0.9 * right.gain("I")


@pytest.mark.parametrize("stop_ns, passes", [(conversion.SETTLE_NS + 2.02e9 / IF_HZ, True),
                                             (conversion.SETTLE_NS + 1.98e9 / IF_HZ, False)],
                         ids=["two periods after settling", "just short of two"])
def test_a_run_too_short_for_the_offset_fails(tmp_path, stop_ns, passes):
    folder = run_folder(tmp_path, stop_s=stop_ns * 1e-9)
    if passes:
        assert conversion.read_tones(folder, LO_HZ + IF_HZ, LO_HZ).pairs["I"].periods == 2
    else:
        with pytest.raises(BenchError, match="whole period"):
            conversion.read_tones(folder, LO_HZ + IF_HZ, LO_HZ)


@pytest.mark.parametrize("missing", ["rf", "ifi", "ifq"])
def test_a_missing_file_fails(tmp_path, missing):
    folder = run_folder(tmp_path, files=[name for name in ("rf", "ifi", "ifq") if name != missing])
    with pytest.raises(BenchError, match="no such file"):
        conversion.read_tones(folder, LO_HZ + IF_HZ, LO_HZ)


@pytest.mark.parametrize("text", ["time v(ifi)\n1e-9 0.1\n2e-9 abc\n", "", "1e-9 0.1\n2e-9 0.2\n"],
                         ids=["not a number", "empty", "no header"])
def test_a_garbled_file_fails(tmp_path, text):
    folder = run_folder(tmp_path)
    (folder / "ifi.txt").write_text(text)
    with pytest.raises(BenchError):
        conversion.read_tones(folder, LO_HZ + IF_HZ, LO_HZ)


def test_no_if_fails(tmp_path):
    with pytest.raises(BenchError, match="no IF"):
        conversion.read_tones(run_folder(tmp_path), LO_HZ, LO_HZ)


# the weaker pair and the image rejection

@pytest.mark.parametrize("i_gain, q_gain, expected", [(1.2, 1.1, "Q"), (1.1, 1.2, "I")], ids=["Q weaker", "I weaker"])
def test_the_weaker_pair_in_both_orders(i_gain, q_gain, expected):
    pair, gain = conversion.weaker(reading(i_gain, q_gain, 90.0))
    assert pair == expected and gain == pytest.approx(1.1)


def test_an_ideal_mixer_rejects_the_image_without_bound():
    upper = reading(1.2, 1.2, 90.0)
    lower = reading(1.2, 1.2, -90.0, LO_HZ - IF_HZ)
    assert abs(conversion.combined(upper)) == pytest.approx(2 * 0.012)
    assert abs(conversion.combined(lower)) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(BenchError, match="without bound|no bound"):
        conversion.image_rejection_db(upper, lower)


@pytest.mark.parametrize("ratio, error", [(1.0, 1.0), (1.05, 0.0), (0.97, -2.0), (1.02, 3.0)])
def test_image_rejection_against_the_textbook_relation(ratio, error):
    # a mixer whose Q has the same gain ratio and phase error for both tones, as the textbook relation assumes
    upper = reading(1.2, 1.2 * ratio, 90.0 + error)
    lower = reading(1.2, 1.2 * ratio, -90.0 - error, LO_HZ - IF_HZ)
    found = conversion.image_rejection_db(upper, lower)
    print(ratio, error, found)
    assert found == pytest.approx(conversion.textbook_db(*conversion.imbalance(upper)), abs=1e-6)
    assert conversion.imbalance(upper) == pytest.approx((ratio, error))


def test_one_degree_gives_the_known_rejection():
    # 1 degree and no gain error: (1 + cos 1) / (1 - cos 1) = 41.2 dB
    assert conversion.textbook_db(1.0, 1.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))), abs=1e-9)
    assert conversion.textbook_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)


def test_the_wrong_sense_gives_a_negative_rejection():
    # with Q leading I at the LO the tone below the LO is the one that the combiner passes
    upper = reading(1.2, 1.2, -88.0)
    lower = reading(1.2, 1.2, 88.0, LO_HZ - IF_HZ)
    assert conversion.image_rejection_db(upper, lower) < -30


def test_the_gain_is_over_each_runs_own_rf_amplitude():
    upper = reading(1.2, 1.2, 89.0)
    lower = reading(1.2, 1.2, -89.0, LO_HZ - IF_HZ)
    louder = Reading(lower.f_lo_hz, lower.rf_hz, Tone(0.02, 0.0, lower.rf_hz, 1e-8, 2),
                     {pair: Tone(2 * tone.amplitude, tone.phase_deg, tone.f_hz, 1e-8, 2)
                      for pair, tone in lower.pairs.items()})
    assert conversion.image_rejection_db(upper, louder) == pytest.approx(conversion.image_rejection_db(upper, lower))


# the deck

def test_ports_hold_the_source_and_the_loads():
    lines = conversion.ports(2.5e9, 20.0, 0.0)
    text = "\n".join(lines)
    print(text)
    assert "vrfs rfs 0 dc 0 sin(0 0.02 2500000000 0 0 0)" in text and "rrfs rfs rf 50" in text
    for port in ("ifip", "ifin", "ifqp", "ifqn"):
        assert f"rl{port} {port} l{port} 2000" in text and f"cl{port} {port} l{port} 5e-13" in text
    assert not any(line.startswith(("vrf rf", "vifip")) for line in lines)


# the hand model of the gain

def rectangle(share, on_ohm=100.0, steps=720):
    """A switch that conducts at on_ohm for share of the period, centred on the gate's peak."""
    half = share * steps / 2
    return [1 / on_ohm if min(step, steps - step) < half else 0.0 for step in range(steps)]


@pytest.mark.parametrize("share", [0.5, 0.25])
def test_hand_gain_of_a_rectangular_window_into_an_open_load(share):
    found = conversion.hand_gain(rectangle(share), load_ohm=1e15, load_farad=0.0)
    expected = 2 * math.sin(math.pi * share) / (math.pi * share)
    print(share, found)
    # the window of whole steps differs from the continuous one by under half a percent, far below a factor of 2
    assert found["fourier"] == pytest.approx(expected, rel=5e-3)
    assert found["rectangle"] == pytest.approx(expected, rel=5e-3)
    assert found["share"] == pytest.approx(share, abs=2 / 720) and found["on_ohm"] == pytest.approx(100.0)


def test_hand_gain_against_the_load():
    # g0 = 5 mS and |g1| = 1/(100 pi) S for half a period at 100 ohm; 2 kohm adds 0.5 mS and 0.5 pF at 100 MHz j0.314 mS
    found = conversion.hand_gain(rectangle(0.5), load_ohm=2000.0, load_farad=0.5e-12, if_hz=100e6)
    expected = 2 / (100 * math.pi) / abs(complex(0.005 + 0.0005, 2 * math.pi * 100e6 * 0.5e-12))
    assert found["fourier"] == pytest.approx(expected, rel=5e-3)
    assert 1.1 < found["fourier"] < 1.2


def test_hand_gain_of_a_switch_that_never_conducts_fails():
    with pytest.raises(BenchError):
        conversion.hand_gain([0.0] * 720)


@pytest.mark.parametrize("found", [[], [0.01] * 4, [0.01, -0.01] * 360, [0.01, math.nan] * 360],
                         ids=["empty", "too few", "negative", "not a number"])
def test_hand_gain_of_garbled_conductances_fails(found):
    with pytest.raises(BenchError):
        conversion.hand_gain(found)


def test_conductances_are_zero_where_the_switch_carries_no_current():
    from murqo import mixer

    def resistance(gate_v):
        if gate_v < 0.4:
            raise mixer.MixerError("no current")
        return 100.0 / (gate_v - 0.3)

    found = conversion.conductances(resistance, 0.6, 0.2)
    assert found[0] == pytest.approx(0.003) and found[360] == 0.0
    # the gate lies at or above 0.4 V for the half of the period where its cosine is not negative
    assert sum(1 for value in found if value > 0) == pytest.approx(360, abs=2)


@pytest.mark.parametrize("content", [None, "{", '{"condition": "tt_1.2V_27C"}'], ids=["missing", "garbled", "no gates"])
def test_gain_check_without_readable_levels_fails(tmp_path, content):
    import argparse
    path = tmp_path / "levels.json"
    if content is not None:
        path.write_text(content)
    arguments = argparse.Namespace(spec="specs/qrxo.toml", table=None, swing_table=None, build=str(tmp_path),
                                   levels=str(path), source="a test", out=str(tmp_path / "out.csv"))
    with pytest.raises(BenchError):
        conversion.gain_check(arguments)
    assert not (tmp_path / "out.csv").exists()


# the study's netlist copy and bounds

NETLIST = """* extracted
.subckt qmixer a b
r1 a b 1k
.ends
.subckt lo_mixer vdd vss
c1 xqrxo_qsp xqrxo_qsn 1p
c2 xqrxo_isp xqrxo_isn 1p
r2 xqrxo_qsp vss 1k
.ends
"""


@pytest.mark.parametrize("farad, line", [(5e-15, "cskew_study xqrxo_qsp xqrxo_qsn 5e-15"),
                                         (-5e-15, "cskew_study xqrxo_isp xqrxo_isn 5e-15")], ids=["Q core", "I core"])
def test_skew_adds_one_capacitor_inside_lo_mixer(farad, line):
    text = conversion.skewed(NETLIST, farad)
    lines = text.splitlines()
    index = lines.index(line)
    assert lines[index + 1] == ".ends" and lines[index - 1].startswith("r2 ")
    assert text.count("cskew_study") == 1


@pytest.mark.parametrize("text", [NETLIST.replace("xqrxo_qsn", "xqrxo_other"), NETLIST.replace("lo_mixer", "other"),
                                  NETLIST.rsplit(".ends", 1)[0]], ids=["no timing net", "no lo_mixer", "no ends"])
def test_skew_of_a_netlist_without_its_place_fails(text):
    with pytest.raises(BenchError):
        conversion.skewed(text, 5e-15)


VALUES = """row,where,value,unit,netlist
frequency,tt temp=27 vdd=1.2,2.44,GHz,layout
quadrature,"tt, 3sigma of 40 samples",-1.26,deg,layout
quadrature,"tt, 3sigma of 40 samples",0.87,deg,layout
quadrature,"slow, 3sigma of 40 samples",-1.34,deg,layout
quadrature,"slow, 3sigma of 40 samples",0.86,deg,layout
"""


@pytest.mark.parametrize("order", [0, 1], ids=["lower first", "upper first"])
def test_quadrature_bounds_in_both_orders(tmp_path, order):
    lines = VALUES.splitlines()
    if order:
        lines[2], lines[3] = lines[3], lines[2]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    assert conversion.quadrature_bounds(path) == (-1.26, 0.87)
    assert conversion.quadrature_bounds(path, "slow") == (-1.34, 0.86)


@pytest.mark.parametrize("text", [VALUES.replace('0.87,deg', 'x,deg'), "\n".join(VALUES.splitlines()[:3]), None],
                         ids=["not a number", "one bound", "missing"])
def test_quadrature_bounds_of_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        conversion.quadrature_bounds(path)


# the bench's output

def bench_main(monkeypatch, capsys, sides):
    """The bench's printed figures with its runs replaced by the given (reading, reason) of each side."""
    from murqo import bench, lo
    from murqo.bench import Condition
    answers = iter(sides)
    monkeypatch.setattr(bench, "read_plan", lambda path: {"start": {}})
    monkeypatch.setattr(bench, "settings", lambda environment: ("h", "c", "f"))
    monkeypatch.setattr(bench, "condition", lambda plan, environment: Condition("tt_1.2V_27C", "tt", "typ", "typ",
                                                                                1.2, 27.0))
    monkeypatch.setattr(lo, "check_nodes", lambda cells, names: None)
    monkeypatch.setattr(lo, "code", lambda *arguments: (13, LO_HZ * 1e-9))
    monkeypatch.setattr(conversion, "run_side", lambda *arguments, **more: next(answers))
    monkeypatch.setattr(conversion, "write_levels", lambda *arguments: None)
    code = conversion.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("failed", ["upper", "lower"])
def test_a_dead_lo_or_unsettled_gates_print_the_failing_value(monkeypatch, capsys, failed):
    good = reading(1.2, 1.2, 89.0), "read", None
    dead = None, "the LO's I output is dead", None
    code, printed = bench_main(monkeypatch, capsys, [dead, good] if failed == "upper" else [good, dead])
    assert code == 0
    assert printed["gain_db"] == conversion.FAILED_DB and printed["irr_db"] == conversion.FAILED_DB
    assert printed["code_place"] == 13


def test_a_reading_prints_the_weakest_gain_and_the_rejection(monkeypatch, capsys):
    class Gates:
        offset_v = 0.001
    upper = reading(1.2, 1.1, 89.0), "read", Gates()
    lower = reading(1.15, 1.2, -89.0, LO_HZ - IF_HZ), "read", Gates()
    code, printed = bench_main(monkeypatch, capsys, [upper, lower])
    assert code == 0
    assert printed["gain_db"] == pytest.approx(20 * math.log10(1.1))
    assert printed["irr_db"] == pytest.approx(conversion.image_rejection_db(upper[0], lower[0]), rel=1e-5)
    assert printed["gate_offset_mv"] == pytest.approx(1.0)
