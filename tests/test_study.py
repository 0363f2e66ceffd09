"""Study and command line tests"""

import dataclasses
from pathlib import Path

import pytest

from murqo import cli, ngspice, sizing, study
from murqo.spec import Corner

CORNER = Corner("tt", "tt", 1.2, 27.0)


@dataclasses.dataclass
class ThresholdBench:
    """A stand-in bench that starts at or above a set reference current."""

    threshold: float
    runs: int = 0

    def run(self, corner, ibias, folder, imbalance=0.3):
        self.runs += 1
        return {"alive": ibias >= self.threshold}


def test_critical_ibias_converges(tmp_path):
    bench = ThresholdBench(150e-6)
    found = study.critical_ibias(bench, CORNER, tmp_path, 50e-6, 450e-6, steps=12)
    assert found == pytest.approx(150e-6, rel=0.01)
    assert bench.runs == 14


@pytest.mark.parametrize("threshold", [451e-6, 49e-6])
def test_critical_ibias_outside_its_bounds_fails(tmp_path, threshold):
    with pytest.raises(sizing.SizingError):
        study.critical_ibias(ThresholdBench(threshold), CORNER, tmp_path, 50e-6, 450e-6)


def test_bias_netlist_has_the_reference_and_diode():
    text = cli.bias_netlist("rxo_core", {"reference_ua": 300.0, "diode": {"w": 10.0, "l": 0.5, "ng": 1}})
    assert ".param ibias=0.0003" in text
    assert "XMB NB NB VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1" in text
    assert " m=" not in text


def test_views_without_sizes_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "views"]) == 1
    assert "murqo size" in capsys.readouterr().err


def test_size_with_a_missing_spec_fails(tmp_path, capsys):
    assert cli.main(["--spec", str(tmp_path / "none.toml"), "--build", str(tmp_path), "size"]) == 1
    assert "none.toml" in capsys.readouterr().err


def test_values_takes_the_last_of_each_name():
    text = "idd_ma = 4.5\nnoise\nf_ghz = 2.44e0 GHz\nidd_ma = 4.7\nx = nan\n"
    assert ngspice.values(text) == {"idd_ma": 4.7, "f_ghz": 2.44}


def test_ngspice_error_voids_the_run(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 {undefined_parameter}\n.op\n.end\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, tmp_path)
    assert Path(tmp_path, "deck.out").is_file()
