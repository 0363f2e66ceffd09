"""ngspice output screening tests"""

import pytest

from murqo import ngspice

KLU = "Using KLU as Direct Linear Solver"
NOISE = "Warning: singular matrix:  check node n.xdut.x252.nsg13_lv_nmos#NOI"
WIRE = "Warning: singular matrix:  check node xdut.vss__label0xt49"
STEPPING = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]


@pytest.mark.parametrize("line", [NOISE, WIRE])
def test_klu_singular_solved_by_gmin_stepping_passes(line):
    assert ngspice.complaints("\n".join([KLU, "idd_ma = 9", line] + STEPPING)) == []


def test_klu_singular_without_completed_stepping_fails():
    assert ngspice.complaints("\n".join([KLU, NOISE, "Note: Starting dynamic gmin stepping"])) == [NOISE]


def test_singular_without_klu_fails():
    assert ngspice.complaints("\n".join([WIRE] + STEPPING)) == [WIRE]


@pytest.mark.parametrize("line", ["Error: unknown subckt: qrxo", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 3 or its substitute:"])
def test_errors_fail(line):
    assert ngspice.complaints(f"Circuit: lo\n{line}\n") == [line]
