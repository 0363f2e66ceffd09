"""Relaxation core block tests"""

import copy
import dataclasses
import json

import pytest

from murqo import blocks, netlist
from murqo.blocks import BlockError, RelaxationCore
from murqo.devices import CapCmim, Nmos, Rppd

NETLIST = """\
.subckt rxo_core VDD VSS OP ON CP CN SP SN NB
XM1 OP ON SP VSS sg13_lv_nmos w=160u l=0.13u ng=32
XM2 ON OP SN VSS sg13_lv_nmos w=160u l=0.13u ng=32
XMC1 OP CP SP VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMC2 ON CN SN VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMT1 SP NB VSS VSS sg13_lv_nmos w=200u l=0.5u ng=20
XMT2 SN NB VSS VSS sg13_lv_nmos w=200u l=0.5u ng=20
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XR1 VDD OP VSS rppd w=4u l=12.5u b=0 ps=0.18u
XR2 VDD ON VSS rppd w=4u l=12.5u b=0 ps=0.18u
XC1 SP SN cap_cmim w=20u l=30u
XC2 SN SP cap_cmim w=20u l=30u
.ends rxo_core
"""


@pytest.fixture
def core():
    return RelaxationCore(
        switch=Nmos("switch", 160.0, 0.13, 32),
        coupling=Nmos("coupling", 40.0, 0.13, 8),
        tail=Nmos("tail", 200.0, 0.5, 20),
        dummy=Nmos("dummy", 10.0, 0.13, 2),
        load=Rppd("load", 4.0, 12.5),
        timing=CapCmim("timing", 20.0, 30.0),
    )


# netlist

def test_netlist_lines(core):
    text = netlist.subcircuit(core)
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("* rxo_core")
    assert "\n".join(lines[1:]) + "\n" == NETLIST


def test_netlist_ports(core):
    header = netlist.subcircuit(core).splitlines()[1]
    assert header.split()[2:] == ["VDD", "VSS", "OP", "ON", "CP", "CN", "SP", "SN", "NB"]


def test_netlist_has_no_multiplier(core):
    assert "m=" not in netlist.subcircuit(core).lower()


def test_netlist_instances_unique(core):
    names = [line.split()[0] for line in netlist.subcircuit(core).splitlines() if line.startswith("X")]
    assert len(names) == len(core.instances()) == len(set(names))


def test_netlist_file(core, tmp_path):
    path = netlist.write(core, tmp_path / "spice")
    assert path.name == "rxo_core.spice"
    assert path.read_text() == netlist.subcircuit(core)


# records

def test_record_round_trip(core):
    assert blocks.from_record(blocks.to_record(core)) == core


def test_file_round_trip(core, tmp_path):
    path = tmp_path / "rxo_core.sizes.json"
    blocks.write(core, path)
    assert json.loads(path.read_text())["cell"] == "rxo_core"
    assert blocks.read(path) == core


def edited(record, change):
    record = copy.deepcopy(record)
    change(record)
    return record


@pytest.mark.parametrize("change", [
    pytest.param(lambda record: record.pop("timing"), id="missing block field"),
    pytest.param(lambda record: record["load"].pop("l"), id="missing device field"),
    pytest.param(lambda record: record.update(bias=record["tail"]), id="unknown block field"),
    pytest.param(lambda record: record["switch"].update(m=2), id="unknown device field"),
    pytest.param(lambda record: record.update(cell="rxo_mixer"), id="wrong cell"),
    pytest.param(lambda record: record.pop("cell"), id="missing cell"),
    pytest.param(lambda record: record.update(timing=4.0), id="device not a table"),
    pytest.param(lambda record: record.update(load=record["timing"]), id="device of the wrong kind"),
    pytest.param(lambda record: record.update(cell=["rxo_core"]), id="cell not a name"),
])
def test_record_refused(core, change):
    with pytest.raises(BlockError) as caught:
        blocks.from_record(edited(blocks.to_record(core), change))
    print(caught.value)


@pytest.mark.parametrize("content", [
    pytest.param(b'{"cell": "rxo_core", "switch": {', id="truncated"),
    pytest.param(b"", id="empty"),
    pytest.param(b"[]", id="list"),
    pytest.param(b"null", id="null"),
    pytest.param(b"\xff\xfe{\x00", id="not utf-8"),
])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "rxo_core.sizes.json"
    path.write_bytes(content)
    with pytest.raises(BlockError) as caught:
        blocks.read(path)
    print(caught.value)


# device pairing

@pytest.mark.parametrize("dummy", [
    pytest.param(Nmos("dummy", 10.0, 0.15, 2), id="other l"),
    pytest.param(Nmos("dummy", 8.0, 0.13, 2), id="other finger"),
])
def test_dummy_must_match_switch(core, dummy):
    with pytest.raises(BlockError, match="dummy"):
        dataclasses.replace(core, dummy=dummy)


def test_dummy_with_other_finger_count(core):
    assert dataclasses.replace(core, dummy=Nmos("dummy", 20.0, 0.13, 4)).dummy.ng == 4


def test_wrong_device_type(core):
    with pytest.raises(BlockError, match="timing"):
        dataclasses.replace(core, timing=Rppd("timing", 4.0, 12.5))


# the LO buffer

def test_lo_buffer_netlist_and_record(tmp_path):
    from murqo.devices import Pmos
    buffer = blocks.LoBuffer(input=CapCmim("input", 8.0, 8.0), feedback=Rppd("feedback", 0.5, 40.0),
                             nmos=Nmos("nmos", 6.0, 0.13, 6), pmos=Pmos("pmos", 12.0, 0.13, 6))
    lines = [instance.spice() for instance in buffer.instances()]
    assert "XMP OUT X VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6" in lines
    assert "XMN OUT X VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6" in lines
    path = tmp_path / "lo_buffer.sizes.json"
    blocks.write(buffer, path)
    assert blocks.read(path) == buffer


def test_lo_buffer_refuses_an_nmos_for_its_pmos():
    with pytest.raises(blocks.BlockError, match="pmos must be a Pmos"):
        blocks.LoBuffer(input=CapCmim("input", 8.0, 8.0), feedback=Rppd("feedback", 0.5, 40.0),
                        nmos=Nmos("nmos", 6.0, 0.13, 6), pmos=Nmos("pmos", 12.0, 0.13, 6))


# the qrxo and mixer together

@pytest.fixture
def lo_mixer(core):
    switch = Nmos("switch", 2.5, 0.13, 1)
    bank = blocks.CapBank(fine=CapCmim("fine", 6.8, 6.8), fine_switch=Nmos("fine_switch", 5.0, 0.13, 1),
                          band=CapCmim("band", 16.6, 16.6), band_switch=Nmos("band_switch", 5.0, 0.13, 1),
                          bias=Rppd("bias", 0.5, 20.0))
    qrxo = blocks.Qrxo(core=core, bank=bank, diode=Nmos("diode", 10.0, 0.5, 2), lag=Rppd("lag", 0.5, 10.0))
    mixer = blocks.QuadMixer(switch=switch, dummy=Nmos("dummy", 2.5, 0.13, 1), coupling=CapCmim("coupling", 8.0, 8.0),
                             bias=Rppd("bias", 0.5, 3.0), replica=Nmos("replica", 2.5, 0.13, 1))
    return blocks.LoMixer(qrxo=qrxo, mixer=mixer)


def test_lo_mixer_netlist_lines(lo_mixer):
    text = netlist.subcircuit(lo_mixer)
    print(text)
    assert text.splitlines()[1:] == [
        ".subckt lo_mixer VDD VSS IBIAS IP IN QP QN B0 B1 B2 K0 K1 RF IFIP IFIN IFQP IFQN ILO",
        "XQRXO VDD VSS IBIAS IP IN QP QN B0 B1 B2 K0 K1 qrxo",
        "XMIXER RF IFIP IFIN IFQP IFQN IP IN QP QN ILO VSS qmixer",
        ".ends lo_mixer",
    ]
    assert [block.cell for block in lo_mixer.subcells()] == ["rxo_core", "cap_bank", "qrxo", "qmixer"]


def test_lo_mixer_record_round_trip(lo_mixer, tmp_path):
    record = blocks.to_record(lo_mixer)
    assert record["qrxo"]["cell"] == "qrxo" and record["mixer"]["cell"] == "qmixer"
    assert blocks.from_record(record) == lo_mixer
    path = tmp_path / "lo_mixer.sizes.json"
    blocks.write(lo_mixer, path)
    assert blocks.read(path) == lo_mixer


def test_lo_mixer_refuses_a_wrong_field(lo_mixer):
    with pytest.raises(BlockError, match="mixer must be a QuadMixer"):
        dataclasses.replace(lo_mixer, mixer=lo_mixer.qrxo)
    record = blocks.to_record(lo_mixer)
    record["qrxo"] = record["mixer"]
    with pytest.raises(BlockError, match="qrxo must be a Qrxo"):
        blocks.from_record(record)
