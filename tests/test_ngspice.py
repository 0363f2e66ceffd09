"""ngspice output screening tests"""

import pytest

from murqo import ngspice

NOISE = "Warning: singular matrix:  check node n.xdut.x252.nsg13_lv_nmos#NOI"
STEPPING = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]


def test_noise_node_solved_by_gmin_stepping_passes():
    assert ngspice.complaints("\n".join(["idd_ma = 9", NOISE] + STEPPING)) == []


def test_noise_node_without_completed_stepping_fails():
    assert ngspice.complaints("\n".join([NOISE, "Note: Starting dynamic gmin stepping"])) == [NOISE]


def test_other_singular_node_fails():
    line = "Warning: singular matrix:  check node xdut.isp"
    assert ngspice.complaints("\n".join([line] + STEPPING)) == [line]


@pytest.mark.parametrize("line", ["Error: unknown subckt: qrxo", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 3 or its substitute:"])
def test_errors_fail(line):
    assert ngspice.complaints(f"Circuit: lo\n{line}\n") == [line]
