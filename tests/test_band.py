"""Band plan and cap_bank tests"""

import dataclasses
import json
import math

import pytest

from murqo import band, blocks, netlist, ngspice, spec as specification
from murqo.band import PlanError
from murqo.blocks import BlockError
from murqo.devices import CapCmim, Rppd
from conftest import ROOT, sized_core

SPEC = specification.load(ROOT / "specs" / "qrxo.toml")
CALIBRATION = band.read_calibration(ROOT / band.CALIBRATION)
BANK = band.size_bank(SPEC, 9.6, 23.2)
LAG = Rppd("lag", SPEC.lag.w_um, 3.14)


# code order

def test_capacitance_rises_along_the_order():
    values = [BANK.capacitance(BANK.code_at(place)) for place in range(32)]
    print(" ".join(f"{value * 1e15:.0f}" for value in values))
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


def test_order_holds_every_code_once():
    assert sorted(BANK.codes()) == [(band_code, fine) for band_code in range(4) for fine in range(8)]


@pytest.mark.parametrize("place, expected", [
    (0, {"B0": 0, "B1": 0, "B2": 0, "K0": 0, "K1": 0}),
    (1, {"B0": 1, "B1": 0, "B2": 0, "K0": 0, "K1": 0}),
    (31, {"B0": 1, "B1": 1, "B2": 1, "K0": 1, "K1": 1}),
])
def test_bits_from_place(place, expected):
    assert BANK.bits_at(place) == expected


def test_bits_follow_the_code():
    for place in range(32):
        band_code, fine = BANK.code_at(place)
        bits = BANK.bits_at(place)
        assert bits["B0"] + 2 * bits["B1"] + 4 * bits["B2"] == fine
        assert bits["K0"] + 2 * bits["K1"] == band_code


@pytest.mark.parametrize("place", [-1, 32, 1.0, True, "3"])
def test_place_out_of_range_fails(place):
    with pytest.raises(BlockError):
        BANK.bits_at(place)


@pytest.mark.parametrize("code", [(4, 0), (0, 8), (0,), "ab", (0.0, 1)])
def test_garbled_code_fails(code):
    with pytest.raises(BlockError):
        blocks.code_bits(code)


# bank step against a hand calculation and ngspice

def test_fine_step_against_the_cmim_area():
    """Two 9.6 um cap_cmim in series at 1.5 fF/um2 give 69 fF, less the unit's small off-state share."""
    step = BANK.capacitance((0, 1)) - BANK.capacitance((0, 0))
    hand = 1.5e-15 * 9.6 * 9.6 / 2
    print(f"fine step {step * 1e15:.1f} fF, hand {hand * 1e15:.1f} fF")
    assert 0.8 * hand < step < 1.05 * hand


def bank_capacitance(folder, bits, corner, cells):
    """Capacitance that a differential signal sees between SP and SN at 2.4 GHz in ngspice.

    SP and SN swing in opposite senses, so a capacitance from either node to ground counts half,
    as it does in the oscillator.
    """
    sources = [f"v{bit.lower()} {bit.lower()} 0 {{vdd*{value}}}" for bit, value in bits.items()]
    body = "\n".join([
        "vsp sp 0 dc 0 ac 0.5",
        "vsn sn 0 dc 0 ac 0.5 180",
        *sources,
        "xbank sp sn b0 b1 b2 k0 k1 0 cap_bank",
        ".control",
        "set num_threads=1",
        "ac lin 1 2.4g 2.4g",
        "let c_diff = abs(imag(i(vsp))) / (2 * pi * 2.4e9)",
        "print c_diff",
        ".endc",
    ])
    text = ngspice.simulate(corner, body, folder, [cells], name="bank")
    return ngspice.values(text)["c_diff"]


def test_fine_step_against_ngspice(tmp_path):
    cells = netlist.write(BANK, tmp_path)
    corner = SPEC.corner("tt")
    off = bank_capacitance(tmp_path / "off", BANK.bits_at(0), corner, cells)
    on = bank_capacitance(tmp_path / "on", blocks.code_bits((0, 1)), corner, cells)
    hand = BANK.capacitance((0, 1), "typ") - BANK.capacitance((0, 0), "typ")
    print(f"ngspice step {(on - off) * 1e15:.1f} fF, hand model {hand * 1e15:.1f} fF, "
          f"off {off * 1e15:.1f} fF against {BANK.capacitance((0, 0)) * 1e15:.1f} fF")
    assert on - off == pytest.approx(hand, rel=0.15)
    assert off == pytest.approx(BANK.capacitance((0, 0)), rel=0.3)


# the plan's check

def plan_with(values, guard=0.005):
    return band.Plan(BANK, CapCmim("timing", 19.0, 19.0), {"only": 1.0}, guard, (2.40, 2.48), ("only",), {"only": values})


def ladder(top, step):
    return [top / (1 + step) ** place for place in range(32)]


@pytest.mark.parametrize("offset, missed", [(-1e-4, False), (1e-4, True)])
def test_condition_just_above_reach(offset, missed):
    """Every code above the guarded band but the last, which lies at its top edge plus the offset."""
    top = 2.48 * (1 - 0.005) + offset
    values = ladder(top * 1.005 ** 31, 0.005)
    misses = plan_with(values).check()
    print(misses)
    assert any("no code lies within" in miss for miss in misses) == missed


@pytest.mark.parametrize("offset, missed", [(1e-4, False), (-1e-4, True)])
def test_condition_just_below_reach(offset, missed):
    """Every code below the guarded band but the first, which lies at its bottom edge plus the offset."""
    bottom = 2.40 * (1 + 0.005) + offset
    values = ladder(bottom, 0.005)
    misses = plan_with(values).check()
    print(misses)
    assert any("no code lies within" in miss for miss in misses) == missed


@pytest.mark.parametrize("scale, missed", [(0.999, False), (1.001, True)])
def test_step_just_past_the_guarded_band(scale, missed):
    allowed = (2.48 * 0.995) / (2.40 * 1.005) - 1
    values = ladder(2.9, allowed * scale)
    misses = plan_with(values).check()
    assert any("widest step" in miss for miss in misses) == missed


def test_rising_prediction_is_a_miss():
    values = ladder(2.9, 0.01)
    values[10], values[11] = values[11], values[10]
    assert any("does not fall" in miss for miss in plan_with(values).check())


# frequency table

@pytest.fixture(scope="module")
def table():
    return band.read_table(ROOT / band.TABLE)


def test_table_covers_every_condition(table):
    for point in SPEC.grid("frequency"):
        function, low, high = table.curve(point)
        assert high > 2 * low


def test_period_between_points_against_the_points(table):
    """The curve passes through the table's own points, and lies between its neighbours."""
    point = SPEC.corner("tt").at(1.2, 27)
    capacitances = table.capacitances(point)
    frequencies = table.frequencies[point.name]
    middle = (capacitances[5] + capacitances[6]) / 2
    assert 1e-9 / table.period(point, capacitances[5]) == pytest.approx(frequencies[5], rel=1e-6)
    assert 1e-9 / frequencies[5] < table.period(point, middle) < 1e-9 / frequencies[6]


@pytest.mark.parametrize("factor", [0.5, 3.0])
def test_capacitance_outside_the_table_fails(table, factor):
    point = SPEC.corner("tt").at(1.2, 27)
    capacitances = table.capacitances(point)
    with pytest.raises(PlanError, match="outside"):
        table.period(point, capacitances[-1] * factor if factor > 1 else capacitances[0] * factor)


@pytest.mark.parametrize("text", [
    "",
    "# stamp abc\ncondition,14,17\ntt_1.2V_27C,3.0,2.8\n",
    "# stamp abc\ncondition,14,17,20\ntt_1.2V_27C,3.0,2.8\n",
    "# stamp abc\ncondition,14,17,20\ntt_1.2V_27C,3.0,fast,2.6\n",
    "# stamp abc\ncondition,14,17,20\ntt_1.2V_27C,3.0,-2.8,2.6\n",
    "condition,14,17,20\ntt_1.2V_27C,3.0,2.8,2.6\n",
], ids=["empty", "two sides", "short row", "not a number", "negative", "no stamp"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "band.csv"
    path.write_text(text)
    with pytest.raises(PlanError):
        band.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(PlanError, match="no such file"):
        band.read_table(tmp_path / "band.csv")


def test_stale_table_fails(table):
    result = sized_core(SPEC)
    wider = dataclasses.replace(result.core, load=dataclasses.replace(result.core.load, l=result.core.load.l + 0.1))
    with pytest.raises(PlanError, match="another core"):
        band.size(SPEC, table, wider, result.diode, result.reference, SPEC.core.output_load_ff * 1e-15, LAG, CALIBRATION)


# the plan of the specification

@pytest.fixture(scope="module")
def planned(table):
    plan, _ = band.optimise(SPEC, table, SPEC.grid("frequency"), CALIBRATION)
    print(plan.figures())
    return plan


def test_plan_meets_its_check(planned):
    assert planned.check() == []
    fine_step = planned.bank.capacitance((0, 1)) - planned.bank.capacitance((0, 0))
    band_step = planned.bank.capacitance((1, 0)) - planned.bank.capacitance((0, 0))
    assert band.BAND_RATIO[0] <= band_step / fine_step <= band.BAND_RATIO[1]


def test_plan_reaches_past_both_ends(planned):
    figures = planned.figures()
    assert figures["top_margin_pct"] > 0 and figures["bottom_margin_pct"] > 0


def test_unit_sizes_on_grid():
    assert math.isclose(BANK.fine.w * 10, round(BANK.fine.w * 10))


# calibration

def test_calibration_covers_every_condition():
    assert set(CALIBRATION) == {point.name for point in SPEC.grid("frequency")}


@pytest.mark.parametrize("text", [
    "",
    "condition,ratio\ntt_1.2V_27C,1.2\n",
    "condition,period_ratio\ntt_1.2V_27C,slow\n",
    "condition,period_ratio\ntt_1.2V_27C,1.2,3\n",
    "condition,period_ratio\ntt_1.2V_27C,1.61\n",
    "condition,period_ratio\ntt_1.2V_27C,0.79\n",
    "condition,period_ratio\ntt_1.2V_27C,1.2\ntt_1.2V_27C,1.3\n",
], ids=["empty", "header", "not a number", "three fields", "just above range", "just below range", "repeated"])
def test_garbled_calibration_fails(tmp_path, text):
    path = tmp_path / "calibration.csv"
    path.write_text(text)
    with pytest.raises(PlanError):
        band.read_calibration(path)


@pytest.mark.parametrize("value", [1.59, 0.81])
def test_calibration_just_inside_range(tmp_path, value):
    path = tmp_path / "calibration.csv"
    path.write_text(f"condition,period_ratio\ntt_1.2V_27C,{value}\n")
    assert band.read_calibration(path) == {"tt_1.2V_27C": value}


def runs_folder(tmp_path, logs):
    for name, text in logs.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
    return tmp_path


def test_recalibrate_against_a_hand_calculation(tmp_path):
    """A run 10 % slow on a ratio of 1.1 asks for 1.1 / 0.9 = 1.2222; a run 5 % fast for 1.1 / 1.05."""
    runs = runs_folder(tmp_path, {"tt_temp_27_vdd_1.2": "f_ghz = 2.44\nplan_error_pct = -10\n",
                                  "slow_temp_-40_vdd_1.08": "plan_error_pct = 5\nruns = 1\n",
                                  "fast_temp_27_vdd_1.2": "lo: ngspice failed\n"})
    updated, seen = band.recalibrate({"tt_1.2V_27C": 1.1, "slow_1.08V_-40C": 1.1, "fast_1.2V_27C": 1.3}, runs)
    assert updated["tt_1.2V_27C"] == pytest.approx(1.22222, rel=1e-4)
    assert updated["slow_1.08V_-40C"] == pytest.approx(1.047619, rel=1e-4)
    assert updated["fast_1.2V_27C"] == 1.3
    assert seen == {"tt_1.2V_27C", "slow_1.08V_-40C"}


@pytest.mark.parametrize("logs, message", [
    ({"tt_temp_27_vdd_1.2": "plan_error_pct = -100\n"}, "dead"),
    ({"tt_temp_27_vdd_1.2": "plan_error_pct = fast\n"}, "not a number"),
    ({"ss_temp_27_vdd_1.2": "plan_error_pct = -3\n"}, "no calibration"),
    ({"tt_temp_27_vdd_1.2": "f_ghz = 2.44\n"}, "no run printed"),
])
def test_recalibrate_refuses(tmp_path, logs, message):
    with pytest.raises(PlanError, match=message):
        band.recalibrate({"tt_1.2V_27C": 1.1}, runs_folder(tmp_path, logs))


def test_recalibrate_without_runs_fails(tmp_path):
    with pytest.raises(PlanError, match="no such folder"):
        band.recalibrate({"tt_1.2V_27C": 1.1}, tmp_path / "lo")


# the mixer as the load of the tables

def mixer_load(levels=(("tt_1.2V_27C", 0.46, 0.85), ("slow_1.08V_125C", 0.50, 0.80)), ilo_a=36.3e-6):
    from test_lo import MIXER_RECORD
    return band.MixerLoad(mixer=blocks.from_record(MIXER_RECORD["mixer"]), ilo_a=ilo_a, if_level_v=0.0,
                          offset_v=0.3, levels=levels)


def test_gate_starts_against_a_hand_calculation():
    """Each gate at VLO plus the divider times its output's step from the outputs' mean drop: GIP's output starts
    0.1 V below VDD, 0.2 V above the 0.3 V mean drop, so GIP starts 0.85 x 0.2 V above 0.46 V."""
    starts = mixer_load().gate_starts("tt_1.2V_27C", band.START)
    assert starts["GIP"] == pytest.approx(0.46 + 0.17)
    assert starts["GIN"] == pytest.approx(0.46 - 0.17)
    assert starts["GQP"] == pytest.approx(0.46 - 0.85 * 0.18)
    assert starts["GQN"] == pytest.approx(0.46 + 0.85 * 0.23)


def test_gate_level_of_an_unheld_condition_fails():
    # a bench never starts its gates from the mean of other conditions' levels (Design review of the plan, finding 19)
    with pytest.raises(PlanError, match="no gate levels at slow_1.2V_27C"):
        mixer_load().level("slow_1.2V_27C")
    assert mixer_load().level("slow_1.08V_125C") == (0.50, 0.80)
    with pytest.raises(PlanError, match="no gate levels"):
        mixer_load(levels=()).level("tt_1.2V_27C")


@pytest.mark.parametrize("start", ["{vdd+0.1}", "vdd-0.1", "{vdd-abc}"])
def test_garbled_output_start_fails(start):
    with pytest.raises(PlanError, match="not a drop below vdd"):
        mixer_load().gate_starts("tt_1.2V_27C", dict(band.START, ip=start))


def test_mixer_deck_puts_the_mixer_in_place_of_the_capacitors():
    result = sized_core(SPEC)
    deck = band.coupled_deck(result.core, result.diode, result.reference, mixer_load(), LAG, name="tt_1.2V_27C")
    capacitors = band.coupled_deck(result.core, result.diode, result.reference, 60e-15, LAG)
    assert "cmixer_ip ip 0 6e-14" in capacitors and "qmixer" not in capacitors
    assert "cmixer" not in deck and ".subckt qmixer" in deck
    assert "xmix rf ifip ifin ifqp ifqn ip in qp qn ilo 0 qmixer" in deck and "iilo vdd ilo 3.63e-05" in deck
    assert "v(xmix.gip)=0.630000" in deck


def test_stamp_follows_the_load():
    """A table made with the capacitors, or with another replica current, is refused for the mixer's load."""
    result = sized_core(SPEC)
    stamps = {band.stamp(result.core, result.diode, result.reference, load, LAG)
              for load in (60e-15, mixer_load(), mixer_load(ilo_a=40e-6))}
    assert len(stamps) == 3


def test_plan_record_round_trips_the_mixer():
    from murqo import lo
    load = mixer_load()
    record = {"mixer": json.loads(json.dumps(load.record()))}
    assert lo.mixer_load(record) == load
