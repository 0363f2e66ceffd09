"""Hand equations against ngspice runs"""

import json
import math

import pytest

from murqo import blocks, sizing, spec as specification, study
from conftest import ROOT, TABLE

# A hand figure must lie within this ratio of ngspice, so that a factor of 2 fails.
AGREE = (0.7, 1.4)


@pytest.fixture(scope="module")
def setting(built):
    spec = specification.load(ROOT / "specs" / "qrxo.toml")
    table = sizing.load_table(TABLE)
    core = blocks.read(built / "rxo_core.sizes.json")
    bench = study.Bench.from_build(built)
    reference = json.loads((built / "rxo_core.figures.json").read_text())["reference_ua"] * 1e-6
    return spec, table, core, bench, reference


# closed forms against a hand calculation

def test_frequency_closed_form():
    assert sizing.frequency(1e-3, 100.0, 1e-12, 0.05) == pytest.approx(1e-3 / (4 * 1e-12 * 0.15))
    assert sizing.frequency(1e-3, 100.0, 1e-12, 0.3) == 0.0


def test_swing_closed_form():
    assert sizing.swing(2e-3, 100.0, 0.2, 0.1) == pytest.approx(4 * 2e-3 * 100 * 0.8 * 0.9)


def test_startup_need_grows_with_drain_capacitance():
    assert sizing.startup_need(0.0, 1e-12) == 1.0
    assert sizing.startup_need(0.4e-12, 1e-12) == pytest.approx(1 / 0.8)
    assert math.isinf(sizing.startup_need(2e-12, 1e-12))


def test_headroom_and_current_closed_forms():
    assert sizing.headroom(1.08, 2e-3, 100.0, 0.5, 0.1) == pytest.approx(1.08 - 0.4 - 0.5 - 0.1)
    assert sizing.supply_current(2e-3, 3e-4) == pytest.approx(8.3e-3)


# solved figures against one ngspice run of the schematic core

@pytest.mark.parametrize("figure", ["f_ghz", "swing_mvpp", "idd_ma", "source_min_v"])
def test_hand_figure_against_ngspice(setting, built, figure, tmp_path_factory):
    spec, table, core, bench, reference = setting
    corner = spec.corner("tt")
    print(f"running: core at {corner.name} for {figure}", flush=True)
    simulated = bench.run(corner, reference, tmp_path_factory.mktemp(figure))
    by_hand = study.hand(table, core, bench.diode, corner, reference)
    assert simulated["alive"]
    ratio = simulated[figure] / by_hand[figure]
    assert AGREE[0] <= ratio <= AGREE[1], f"{figure}: ngspice {simulated[figure]:.4g}, hand {by_hand[figure]:.4g}"


@pytest.mark.parametrize("corner_name", ["tt", "fast_hot"])
def test_startup_current_against_ngspice(setting, corner_name, tmp_path):
    spec, table, core, bench, reference = setting
    corner = spec.corner(corner_name)
    critical = study.critical_reference(table, core, bench.diode, corner, reference)
    print(f"running: start-up at {corner.name}, {critical * 1e6:.0f} uA of reference, times {AGREE[1]:g} and {AGREE[0]:g}", flush=True)
    above = bench.run(corner, critical * AGREE[1], tmp_path / "above", imbalance=study.BALANCED)
    below = bench.run(corner, critical * AGREE[0], tmp_path / "below", imbalance=study.BALANCED)
    assert above["alive"], f"the core does not start at {AGREE[1]:g} times the hand critical reference"
    assert not below["alive"], f"the core starts at {AGREE[0]:g} times the hand critical reference"
