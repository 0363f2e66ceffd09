"""Phase noise bench tests: the devices and classes of an extracted netlist, the sources, the jitter and the sums"""

import math

import numpy as np
import pytest

from murqo import pnoise
from murqo.pnoise import BenchError, Bias, Density

# A lo_mixer subcircuit as the extraction writes one: a finger per device line, nets with piece suffixes.
NETLIST = """* extracted
.subckt qmixer a b
X90 a b VSS sg13_lv_nmos w=5u l=0.13u
.ends
.subckt lo_mixer VDD VSS IBIAS IP IN QP QN B0 B1 B2 K0 K1 RF IFIP IFIN IFQP IFQN ILO
X0 IP__a1 IN__b2 xqrxo_isp__c3 VSS__l1 sg13_lv_nmos ad=1p w=5u l=0.13u pre_layout=0
X1 xqrxo_isp__c4 IN__b2 IP__a5 VSS__l1 sg13_lv_nmos w=5u l=0.13u
X2 IN IP xqrxo_isn VSS sg13_lv_nmos w=5u l=0.13u
X3 IP xqrxo_igp xqrxo_isp VSS sg13_lv_nmos w=3.75u l=0.13u
X4 xqrxo_isp IBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u
X5 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u
X6 VDD__p1 IP__a9 VSS rppd l=1.73u w=4u b=0 postsim=1
X7 QP xqrxo_igp__g1 VSS rppd l=2.615u w=1u b=0
X8 net_1 K0__l3 net_2 VSS sg13_lv_nmos w=5u l=0.13u
X9 net_3 K1 net_4 VSS sg13_lv_nmos w=5u l=0.13u
X10 RF xmixer_gip IFIP VSS sg13_lv_nmos w=2.5u l=0.13u
X11 ILO ILO VSS VSS sg13_lv_nmos w=2.5u l=0.13u
X12 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u
X13 net_5 VSS VSS rppd l=20u w=0.5u b=0
X14 IP QP cap_cmim l=7.1u w=7.1u
.ends
"""
BITS = {"B0": 0, "B1": 0, "B2": 0, "K0": 1, "K1": 0}


# devices and classes

def test_devices_of_the_lo_mixer_subcircuit_only():
    found = pnoise.devices(NETLIST)
    assert [device.name for device in found][:2] == ["X0", "X1"] and "X90" not in [device.name for device in found]
    first = found[0]
    assert first.model == "sg13_lv_nmos" and first.w == 5.0 and first.l == 0.13
    assert first.bases == ("ip", "in", "xqrxo_isp", "vss")


def test_classes_of_the_devices():
    classes, left = pnoise.classify(pnoise.devices(NETLIST), BITS)
    names = {name: [device.name for device in members] for name, members in classes.items()}
    print(names, [(device.name, reason) for device, reason in left])
    assert names == {"core": ["X0", "X1", "X2"], "coupling": ["X3"], "tail": ["X4"], "diode": ["X5"], "load": ["X6"],
                     "lag": ["X7"], "bank": ["X8"], "mixer": ["X10"], "replica": ["X11"]}
    assert {device.name for device, _ in left} == {"X9", "X12", "X13"}


@pytest.mark.parametrize("bits, on", [({"K0": 1, "K1": 0}, "X8"), ({"K0": 0, "K1": 1}, "X9")], ids=["K0", "K1"])
def test_a_bank_switch_carries_a_source_only_when_its_bit_is_on(bits, on):
    classes, _ = pnoise.classify(pnoise.devices(NETLIST), bits)
    assert [device.name for device in classes["bank"]] == [on]


def test_a_device_of_no_class_fails():
    with pytest.raises(BenchError, match="fits no device class"):
        pnoise.classify(pnoise.devices(NETLIST.replace("X3 IP xqrxo_igp", "X3 IP strange")), BITS)


def test_a_missing_class_fails():
    with pytest.raises(BenchError, match="tail"):
        pnoise.classify(pnoise.devices(NETLIST.replace("X4 xqrxo_isp IBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u\n", "")),
                        BITS)


@pytest.mark.parametrize("text", ["* nothing\n", NETLIST.replace("w=3.75u ", ""),
                                  NETLIST.replace("X5 IBIAS IBIAS VSS VSS sg13_lv_nmos", "X5 IBIAS IBIAS VSS VSS")],
                         ids=["no lo_mixer", "no width", "no model"])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(BenchError):
        pnoise.devices(text)


# the sources

class Sized:
    """Schematic devices of the classes, as the sized blocks hold them."""

    def __init__(self):
        from murqo.devices import Nmos, Rppd
        self.core = type("core", (), {"switch": Nmos("switch", 80.0, 0.13, 16), "coupling": Nmos("coupling", 22.5, 0.13, 6),
                                      "tail": Nmos("tail", 80.0, 0.5, 8), "load": Rppd("load", 4.0, 1.73)})
        self.diode = Nmos("diode", 10.0, 0.5, 1)
        self.bank = type("bank", (), {"fine_switch": Nmos("fine_switch", 10.0, 0.13, 2)})
        self.lag = Rppd("lag", 1.0, 2.615)
        self.switch = Nmos("switch", 40.0, 0.13, 16)
        self.replica = Nmos("replica", 10.0, 0.13, 4)


def bias_and_noise(fraction=0.5):
    found = {name: Bias(name, (1.0, 0.7, 0.3) if name not in ("load", "lag") else (1.2, 0.9), fraction
                        if name in ("core", "coupling", "mixer") else 1.0) for name in pnoise.CLASSES}
    noise = {name: Density(name, 4e-22, 1e-21, 1e-3) for name in pnoise.CLASSES}
    return found, noise


def test_sources_carry_each_fingers_share():
    sized = Sized()
    classes, _ = pnoise.classify(pnoise.devices(NETLIST), BITS)
    found, noise = bias_and_noise(0.5)
    lines = pnoise.sources(classes, found, noise, sized, sized, k=10.0, nt_ps=10.0)
    print("\n".join(lines))
    amplitudes = {line.split()[0]: float(line.split("trnoise(")[1].split()[0]) for line in lines}
    # a 5 um finger of the 80 um switch, conducting half the period: 4e-22 * 5/80 * 0.5 * 100, over 2 NT
    assert amplitudes["inoise_core0"] == pytest.approx(math.sqrt(4e-22 * 5 / 80 * 0.5 * 100 / 20e-12), rel=1e-5)
    # a resistor is kept whole and always conducts
    assert amplitudes["inoise_load0"] == pytest.approx(math.sqrt(4e-22 * 100 / 20e-12), rel=1e-5)
    assert lines[0].startswith("inoise_core0 IP__a1 xqrxo_isp__c3 dc 0 trnoise(")


def test_the_fingers_of_one_device_add_up_to_its_density():
    # sixteen 5 um fingers of one 80 um switch carry, in power, the switch's own density
    from murqo.pnoise import Device
    sized = Sized()
    fingers = [Device(f"X{index}", "sg13_lv_nmos", ("IP", "IN", "xqrxo_isp", "VSS"), 5.0, 0.13) for index in range(16)]
    found, noise = bias_and_noise(1.0)
    lines = pnoise.sources({"core": fingers}, found, noise, sized, sized, k=1.0, nt_ps=10.0)
    power = sum(2 * 10e-12 * float(line.split("trnoise(")[1].split()[0]) ** 2 for line in lines)
    assert power == pytest.approx(4e-22, rel=1e-5)


def test_inserted_lines_close_the_lo_mixer():
    text = pnoise.inserted(NETLIST, ["inoise_a IP 0 dc 0 trnoise(1e-6 10p 0 0)"])
    rows = text.splitlines()
    index = rows.index("inoise_a IP 0 dc 0 trnoise(1e-6 10p 0 0)")
    assert rows[index + 1] == ".ends" and rows[index - 1].startswith("X14")
    with pytest.raises(BenchError):
        pnoise.inserted("* no cell\n", ["x"])


def test_seeded_deck():
    assert pnoise.seeded(".control\nrun\n.endc\n", 7) == ".control\nsetseed 7\nrun\n.endc\n"
    with pytest.raises(BenchError):
        pnoise.seeded(".control\n.endc\n", 7)


# the instance of the sensitivity runs

def test_instance_takes_one_switch_with_its_orientation():
    classes, _ = pnoise.classify(pnoise.devices(NETLIST), BITS)
    members = pnoise.instance(classes, "core")
    assert [(device.name, first, second, part) for device, first, second, part in members] == [
        ("X0", "IP__a1", "xqrxo_isp__c3", 0.5), ("X1", "IP__a5", "xqrxo_isp__c4", 0.5)]
    lines = pnoise.injected(members, 1e-4)
    assert lines == ["isense0 IP__a1 xqrxo_isp__c3 dc 5e-05", "isense1 IP__a5 xqrxo_isp__c4 dc 5e-05"]


def test_instance_of_a_resistor_runs_from_its_first_net():
    classes, _ = pnoise.classify(pnoise.devices(NETLIST), BITS)
    assert [(first, second) for _, first, second, _ in pnoise.instance(classes, "load")] == [("VDD__p1", "IP__a9")]
    assert [(first, second) for _, first, second, _ in pnoise.instance(classes, "lag")] == [("QP", "xqrxo_igp__g1")]


# the jitter and the sums

def clock(f_hz=2.44e9, jitter_s=1e-12, stop_s=50e-9, seed=5, step_s=2e-12):
    """A square-ish differential output whose periods vary by jitter_s, sampled every step_s."""
    generator = np.random.default_rng(seed)
    periods = 1 / f_hz + jitter_s * generator.standard_normal(int(stop_s * f_hz) + 5)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    times = np.arange(0, stop_s, step_s)
    index = np.searchsorted(edges, times, side="right") - 1
    phase = (times - edges[index]) / periods[np.minimum(index, len(periods) - 1)]
    return times, np.sin(2 * np.pi * phase)


def test_cycle_jitter_of_a_known_clock():
    f_hz, sigma, count = pnoise.cycle_jitter(*clock(jitter_s=1e-12), 5e-9)
    print(f_hz, sigma, count)
    assert f_hz == pytest.approx(2.44e9, rel=1e-3)
    # about 110 periods: the estimate is good to about 7 %, far from a factor of 2 or of sqrt 2
    assert sigma == pytest.approx(1e-12, rel=0.2) and count >= 100


def test_twice_the_jitter_reads_twice():
    _, single, _ = pnoise.cycle_jitter(*clock(jitter_s=1e-12), 5e-9)
    _, double, _ = pnoise.cycle_jitter(*clock(jitter_s=2e-12), 5e-9)
    assert double / single == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("stop_ns, passes", [(5 + 41 / 2.44, True), (5 + 39 / 2.44, False)],
                         ids=["41 periods", "39 periods"])
def test_cycle_jitter_needs_forty_periods(stop_ns, passes):
    times, values = clock(stop_s=stop_ns * 1e-9, jitter_s=1e-13)
    if passes:
        assert pnoise.cycle_jitter(times, values, 5e-9)[2] >= 40
    else:
        with pytest.raises(BenchError, match="fewer than 40"):
            pnoise.cycle_jitter(times, values, 5e-9)


def test_white_phase_noise_from_the_jitter():
    # f^3 sigma^2 / df^2: 2.44 GHz and 0.15 ps a cycle give -94.9 dBc/Hz at 1 MHz; K = 10 lowers 1.5 ps by 20 dB
    assert pnoise.white_dbc(2.44e9, 0.15e-12, k=1.0) == pytest.approx(
        10 * math.log10(2.44e9 ** 3 * (0.15e-12) ** 2 / 1e12), abs=1e-9)
    assert pnoise.white_dbc(2.44e9, 1.5e-12, k=10.0) == pytest.approx(pnoise.white_dbc(2.44e9, 0.15e-12, k=1.0))
    assert pnoise.white_dbc(2.44e9, 0.15e-12, k=1.0) == pytest.approx(-94.86, abs=0.01)
    with pytest.raises(BenchError):
        pnoise.white_dbc(2.44e9, 0.0)


def test_flicker_phase_noise_from_the_sensitivity():
    # N K^2 S / (2 df^2): 4 instances, 1e10 Hz/A and 1e-21 A2/Hz give 4e20 * 1e-21 / 2e12 = 2e-13, -127 dBc/Hz
    assert pnoise.flicker_dbc(1e10, 1e-21, 4) == pytest.approx(10 * math.log10(2e-13))
    assert pnoise.flicker_dbc(-1e10, 1e-21, 4) == pnoise.flicker_dbc(1e10, 1e-21, 4)
    assert pnoise.flicker_dbc(1e10, 0.0, 4) == -math.inf


@pytest.mark.parametrize("levels", [(-100.0, -110.0), (-110.0, -100.0)], ids=["white larger", "1/f larger"])
def test_parts_add_in_power_in_both_orders(levels):
    assert pnoise.added(*levels) == pytest.approx(-100 + 10 * math.log10(1.1))
    assert pnoise.added(-100.0, -100.0) == pytest.approx(-100 + 10 * math.log10(2))
    assert pnoise.added(-100.0, -math.inf) == -100.0


def test_figure_of_merit():
    # the paper's QRXO: -99.4 dBc/Hz at 2.37 GHz from 12 mA at 1.8 V (21.6 mW) gives 153.5 dB
    assert pnoise.fom_db(-99.4, 2.37e9, 21.6e-3) == pytest.approx(99.4 + 20 * math.log10(2370) - 10 * math.log10(21.6))
    assert pnoise.fom_db(-95.0, 2.44e9, 10.8e-3) == pytest.approx(152.4, abs=0.1)


# the operating point

@pytest.mark.parametrize("current, share", [([0.0, 1.0, 0.6, 0.4, 1.0], 0.6), ([1.0, 0.99, 0.98, 0.97], 1.0)],
                         ids=["switching", "always on"])
def test_conducting_fraction(current, share):
    assert pnoise.conduction(current) == pytest.approx(share)


@pytest.mark.parametrize("current", [[], [0.0, 0.0], [1.0, math.nan]], ids=["empty", "never on", "not a number"])
def test_conducting_fraction_of_a_garbled_current_fails(current):
    with pytest.raises(BenchError):
        pnoise.conduction(current)


def test_density_of_a_noise_run(tmp_path):
    path = tmp_path / "noise.txt"
    frequencies = np.logspace(3, 10, 71)
    values = np.sqrt(4e-22 + 1e-15 / frequencies)
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f:.6e} {v:.6e}\n" for f, v in zip(frequencies, values)))
    found = pnoise.read_density("core", path, {"isense": -3e-3})
    assert found.white == pytest.approx(4e-22 + 1e-24, rel=1e-3)
    assert found.flicker == pytest.approx(1e-21, rel=2e-2) and found.current_a == 3e-3
    with pytest.raises(BenchError, match="current"):
        pnoise.read_density("core", path, {})
    path.write_text("frequency onoise_spectrum\n1e3 1e-11\n1e5 1e-11\n")
    with pytest.raises(BenchError, match="span"):
        pnoise.read_density("core", path, {"isense": 1e-3})
    with pytest.raises(BenchError):
        pnoise.read_density("core", tmp_path / "none.txt", {"isense": 1e-3})


def test_hand_estimate_of_the_white_part():
    # f^2 S / (2 I0^2 df^2): 2.44 GHz, 2e-22 A2/Hz and 2.4 mA give 5.95e18 * 2e-22 / (2 * 5.76e-6 * 1e12) = 1.03e-10
    class Prepared:
        noise = {"tail": Density("tail", 2e-22, 1e-21, 2.4e-3)}
    assert pnoise.hand_dbc(Prepared(), 2.44e9) == pytest.approx(
        10 * math.log10(2.44e9 ** 2 * 2e-22 / (2 * 2.4e-3 ** 2 * 1e12)))
    assert pnoise.hand_dbc(Prepared(), 2.44e9) == pytest.approx(-99.9, abs=0.1)


# the bench's printed figures

def bench_figures(monkeypatch, prepared, noisy_result):
    import argparse
    from murqo import bench
    from murqo.bench import Condition
    monkeypatch.setattr(bench, "read_plan", lambda path: {"start": {}})
    monkeypatch.setattr(bench, "settings", lambda environment: ("h", "c", "f"))
    monkeypatch.setattr(bench, "condition", lambda plan, environment: Condition("tt_1.2V_27C", "tt", "typ", "typ",
                                                                                1.2, 27.0))
    monkeypatch.setattr(pnoise, "prepare", lambda *arguments: prepared)
    monkeypatch.setattr(pnoise, "noisy", lambda *arguments: noisy_result)
    monkeypatch.setattr(pnoise, "sensitivities", lambda *arguments: {"diode": (1e11, 1e-6, -110.0)})
    arguments = argparse.Namespace(plan="p", build="b", k=10.0, seed=1, stop=48.0, nt=20.0)
    return pnoise.run_bench(arguments, {}, lambda text: None)


class Ready:
    place = 13


def test_a_dead_oscillator_prints_the_failing_value(monkeypatch):
    found = bench_figures(monkeypatch, None, None)
    assert found["l1m_dbc"] == pnoise.FAILED_DBC and found["f_ghz"] == 0.0
    assert found["l1m_dbc"] > -95


@pytest.mark.parametrize("reason", ["the noisy run is dead (decaying)", "39 periods after 6 ns, fewer than 40"])
def test_a_noisy_run_without_a_reading_prints_the_failing_value(monkeypatch, reason):
    found = bench_figures(monkeypatch, Ready(), (None, reason))
    assert found["l1m_dbc"] == pnoise.FAILED_DBC and found["code_place"] == 13


def test_a_reading_adds_the_parts_and_gives_the_figure_of_merit(monkeypatch):
    # 1.3 ps at K = 10 and 2.44 GHz: the white part; the diode's 1/f part of -110 dBc/Hz added in power
    found = bench_figures(monkeypatch, Ready(), ((2.44e9, 1.3e-12, 102, 9.0), "read"))
    white = pnoise.white_dbc(2.44e9, 1.3e-12, 10.0)
    assert found["l1m_white_dbc"] == pytest.approx(white) and found["l1m_flicker_dbc"] == -110.0
    assert found["l1m_dbc"] == pytest.approx(pnoise.added(white, -110.0))
    assert found["fom_db"] == pytest.approx(pnoise.fom_db(found["l1m_dbc"], 2.44e9, 1.2 * 9.0e-3))
    assert found["jitter_fs"] == pytest.approx(130.0)
