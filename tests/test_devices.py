"""Kit device tests"""

import math

import pytest

from murqo.devices import CapCmim, DeviceError, Nmos, Rppd, from_dict, to_dict
from murqo.kits import ihp_sg13g2 as kit

STEP = kit.GRID
L_LOW, L_HIGH = kit.NMOS_L
FINGER_LOW, FINGER_HIGH = kit.NMOS_FINGER_W
NG_LOW, NG_HIGH = kit.NMOS_FINGERS
SIDE_LOW, SIDE_HIGH = kit.CMIM_SIDE


def grid(value):
    return round(value, 4)


def label(value):
    if isinstance(value, type):
        return value.__name__
    if isinstance(value, dict):
        return " ".join(f"{key}={size!r}" for key, size in value.items())
    return str(value)


def refused(device, *fields):
    """Build the device and check that the refusal names its model, its instance and every field."""
    cls, name, sizes = device
    model = {Nmos: kit.NMOS_MODEL, Rppd: kit.RPPD_MODEL, CapCmim: kit.CMIM_MODEL}[cls]
    with pytest.raises(DeviceError) as caught:
        cls(name, **sizes)
    message = str(caught.value)
    print(message)
    assert f"{model} {name}:" in message
    for field in fields:
        assert field in message


def largest_square_cmim():
    """Side of the largest square on the grid whose wcs capacitance stays within the PCell's limit."""
    area, perimeter = kit.CMIM_AREA["wcs"], kit.CMIM_PERIMETER
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * kit.CMIM_MAX_F)) / (2 * area)
    return grid(math.floor(side / STEP) * STEP)


# sizes just inside the limits

@pytest.mark.parametrize("cls, sizes", [
    (Nmos, dict(w=FINGER_LOW, l=L_LOW, ng=1)),
    (Nmos, dict(w=2 * FINGER_LOW, l=L_LOW, ng=2)),
    (Nmos, dict(w=FINGER_HIGH, l=L_HIGH, ng=1)),
    (Nmos, dict(w=FINGER_HIGH * NG_HIGH, l=L_LOW, ng=NG_HIGH)),
    (Nmos, dict(w=0.29, l=0.13, ng=1)),
    (Nmos, dict(w=grid(kit.NMOS_CONTACTED_FINGER_W + STEP), l=0.13, ng=1)),
    (Nmos, dict(w=1.0, l=0.135, ng=1)),
    (Rppd, dict(w=kit.RPPD_W[0], l=kit.RPPD_L[0])),
    (Rppd, dict(w=kit.RPPD_W[1], l=kit.RPPD_L[1])),
    (Rppd, dict(w=1.0, l=2.0, b=kit.RPPD_BENDS[1], ps=grid(kit.RPPD_EVEN_BEND_PS - STEP))),
    (Rppd, dict(w=1.0, l=2.0, b=3, ps=kit.RPPD_EVEN_BEND_PS)),
    (Rppd, dict(w=1.0, l=2.0, b=2, ps=grid(kit.RPPD_EVEN_BEND_PS - STEP))),
    (Rppd, dict(w=1.0, l=2.0, b=1, ps=kit.RPPD_PS[1])),
    (Rppd, dict(w=1.0, l=2.0, b=1, ps=kit.RPPD_PS[0])),
    (CapCmim, dict(w=SIDE_LOW, l=SIDE_LOW)),
    (CapCmim, dict(w=SIDE_HIGH, l=SIDE_LOW)),
    (CapCmim, dict(w=largest_square_cmim(), l=largest_square_cmim())),
], ids=label)
def test_inside_limits_builds(cls, sizes):
    device = cls("X1", **sizes)
    print(device)
    assert device.w == sizes["w"]


# sizes just past the limits

@pytest.mark.parametrize("sizes, field", [
    (dict(w=grid(2 * (FINGER_LOW - STEP)), l=0.13, ng=2), "w / ng ="),
    (dict(w=grid(FINGER_HIGH + STEP), l=0.13, ng=1), "w / ng ="),
    (dict(w=grid(2 * (FINGER_HIGH + STEP)), l=0.13, ng=2), "w / ng ="),
    (dict(w=grid(FINGER_LOW - STEP), l=0.13, ng=1), "w ="),
    (dict(w=FINGER_HIGH * NG_HIGH + STEP, l=0.13, ng=NG_HIGH), "w ="),
    (dict(w=1.0, l=0.13, ng=NG_LOW - 1), "ng ="),
    (dict(w=FINGER_HIGH * NG_HIGH, l=0.13, ng=NG_HIGH + 1), "ng ="),
    (dict(w=1.0, l=0.13, ng=2.0), "ng ="),
    (dict(w=1.0, l=0.13, ng=True), "ng ="),
    (dict(w=1.0, l=0.13, ng="2"), "ng ="),
    (dict(w=1.0, l=grid(L_LOW - STEP), ng=1), "l ="),
    (dict(w=1.0, l=grid(L_HIGH + STEP), ng=1), "l ="),
    (dict(w=1.0, l=0.1325, ng=1), "l ="),
    (dict(w=1.0025, l=0.13, ng=1), "w / ng ="),
    (dict(w=1.0, l=0.13, ng=3), "w / ng ="),
    (dict(w=0.295, l=0.13, ng=1), "w / ng ="),
    (dict(w=0.59, l=0.13, ng=2), "w / ng ="),
    (dict(w=math.nan, l=0.13, ng=1), "w ="),
    (dict(w=1.0, l=math.nan, ng=1), "l ="),
    (dict(w="1u", l=0.13, ng=1), "w ="),
    (dict(w=1.0, l="0.13", ng=1), "l ="),
], ids=label)
def test_nmos_refused(sizes, field):
    refused((Nmos, "M7", sizes), field)


@pytest.mark.parametrize("sizes, field", [
    (dict(w=grid(kit.RPPD_W[0] - STEP), l=2.0), "w ="),
    (dict(w=grid(kit.RPPD_W[1] + STEP), l=2.0), "w ="),
    (dict(w=1.0, l=grid(kit.RPPD_L[0] - STEP)), "l ="),
    (dict(w=1.0, l=grid(kit.RPPD_L[1] + STEP)), "l ="),
    (dict(w=1.0, l=2.0, b=kit.RPPD_BENDS[0] - 1), "b ="),
    (dict(w=1.0, l=2.0, b=kit.RPPD_BENDS[1] + 1), "b ="),
    (dict(w=1.0, l=2.0, b=2.0), "b ="),
    (dict(w=1.0, l=2.0, b=True), "b ="),
    (dict(w=1.0, l=2.0, b=2, ps=kit.RPPD_EVEN_BEND_PS), "ps ="),
    (dict(w=1.0, l=2.0, b=4, ps=1.0), "ps ="),
    (dict(w=1.0, l=2.0, b=1, ps=grid(kit.RPPD_PS[0] - STEP)), "ps ="),
    (dict(w=1.0, l=2.0, b=1, ps=grid(kit.RPPD_PS[1] + STEP)), "ps ="),
    (dict(w=1.0, l=2.0, b=1, ps=0.2525), "ps ="),
    (dict(w=1.0025, l=2.0), "w ="),
    (dict(w=1.0, l=2.0025), "l ="),
    (dict(w=math.nan, l=2.0), "w ="),
    (dict(w=1.0, l=2.0, ps=math.nan), "ps ="),
    (dict(w=1.0, l="2"), "l ="),
], ids=label)
def test_rppd_refused(sizes, field):
    refused((Rppd, "R3", sizes), field)


@pytest.mark.parametrize("sizes, field", [
    (dict(w=grid(SIDE_LOW - STEP), l=10.0), "w ="),
    (dict(w=10.0, l=grid(SIDE_LOW - STEP)), "l ="),
    (dict(w=grid(SIDE_HIGH + STEP), l=SIDE_LOW), "w ="),
    (dict(w=SIDE_LOW, l=grid(SIDE_HIGH + STEP)), "l ="),
    (dict(w=10.0025, l=10.0), "w ="),
    (dict(w=math.nan, l=10.0), "w ="),
    (dict(w=10.0, l="10"), "l ="),
], ids=label)
def test_cmim_refused(sizes, field):
    refused((CapCmim, "C2", sizes), field)


def test_cmim_over_the_capacitance_limit_refused():
    side = grid(largest_square_cmim() + STEP)
    assert CapCmim("C2", side - STEP, side - STEP).capacitance("wcs") <= kit.CMIM_MAX_F
    refused((CapCmim, "C2", dict(w=side, l=side)), f"{side:g} x {side:g} um", "8 pF")


# netlist card against PCell parameters

@pytest.mark.parametrize("device, nets, card, cell, params", [
    (Nmos("M1", 160.0, 0.13, 32), ("D", "G", "S", "B"), "XM1 D G S B sg13_lv_nmos w=160u l=0.13u ng=32",
     "nmos", {"w": "160u", "l": "0.13u", "ng": "32"}),
    (Rppd("R1", 4.0, 12.5, 3, 0.4), ("P", "N", "B"), "XR1 P N B rppd w=4u l=12.5u b=3 ps=0.4u",
     "rppd", {"w": "4u", "l": "12.5u", "b": "3", "ps": "0.4u"}),
    (CapCmim("C1", 20.0, 30.5), ("P", "N"), "XC1 P N cap_cmim w=20u l=30.5u",
     "cmim", {"w": "20u", "l": "30.5u"}),
], ids=["nmos", "rppd", "cmim"])
def test_spice_and_pcell_agree(device, nets, card, cell, params):
    print(device.spice(device.name, *nets))
    assert device.spice(device.name, *nets) == card
    assert device.pcell() == (cell, params)
    for key, value in params.items():
        assert f" {key}={value}" in card


# records

@pytest.mark.parametrize("device", [
    Nmos("M1", 160.0, 0.13, 32),
    Rppd("R1", 4.0, 12.5, 3, 0.4),
    CapCmim("C1", 20.0, 30.5),
], ids=["nmos", "rppd", "cmim"])
def test_record_round_trip(device):
    record = to_dict(device)
    assert record["kind"] == device.kind
    assert from_dict(record) == device


def test_record_kind_unknown():
    record = {**to_dict(Nmos("M1", 1.0, 0.13)), "kind": "nokind"}
    with pytest.raises(DeviceError, match="M1.*nokind"):
        from_dict(record)


def test_record_kind_missing():
    record = to_dict(Nmos("M1", 1.0, 0.13))
    del record["kind"]
    with pytest.raises(DeviceError, match="M1"):
        from_dict(record)


def test_record_sizes_checked():
    record = {**to_dict(Nmos("M1", 1.0, 0.13)), "l": 0.125}
    with pytest.raises(DeviceError, match="l ="):
        from_dict(record)
