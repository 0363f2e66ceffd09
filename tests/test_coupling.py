"""Coupling-width and mismatch study tests"""

import dataclasses

import pytest

from murqo import blocks, coupling, spec as specification
from murqo.devices import CapCmim, Nmos, Rppd
from murqo.kits import ihp_sg13g2 as kit
from conftest import ROOT

SPEC = specification.load(ROOT / "specs" / "qrxo.toml")
CORE = blocks.RelaxationCore(switch=Nmos("switch", 80.0, 0.13, 16), coupling=Nmos("coupling", 20.0, 0.13, 4),
                             tail=Nmos("tail", 80.0, 0.5, 8), dummy=Nmos("dummy", 10.0, 0.13, 2),
                             load=Rppd("load", 4.0, 1.68), timing=CapCmim("timing", 12.5, 12.5))
LOAD = "XR{index} VDD__label1xt{index} {net}__label18xt3 VSS__label0xt1 rppd l=1.68u w=4u b=0 postsim=1"


# coupling at a multiple of its width

@pytest.mark.parametrize("factor, width, fingers", [(0.1, 2.0, 4), (1.0, 20.0, 4), (2.0, 40.0, 4), (2.05, 41.0, 8),
                                                    (4.0, 80.0, 8)])
def test_coupling_keeps_its_fingers_within_the_kit(factor, width, fingers):
    device = coupling.coupling_at(CORE, factor)
    assert (device.w, device.ng) == (pytest.approx(width), fingers)
    assert device.finger <= kit.NMOS_FINGER_W[1]


@pytest.mark.parametrize("factor", coupling.FACTORS)
def test_coupling_of_six_fingers_stays_on_the_grid(factor):
    core = dataclasses.replace(CORE, coupling=Nmos("coupling", 22.5, 0.13, 6))
    device = coupling.coupling_at(core, factor)
    steps = device.finger / kit.GRID
    print(f"{factor:g} times 22.5 um: {device.ng} x {device.finger:g} um")
    assert steps == pytest.approx(round(steps), abs=1e-6)
    assert device.w == pytest.approx(22.5 * factor, abs=device.ng * kit.GRID / 2 + 1e-9)


# skewed load

def test_skewed_load_is_nearest_one_percent():
    skewed = coupling.skewed_load(CORE.load)
    applied = skewed.resistance() / CORE.load.resistance() - 1
    narrower = Rppd("load", round(skewed.w - kit.GRID, 4), skewed.l).resistance() / CORE.load.resistance() - 1
    wider = Rppd("load", round(skewed.w + kit.GRID, 4), skewed.l).resistance() / CORE.load.resistance() - 1
    print(f"skew applied {applied * 100:.3f} %, neighbours {wider * 100:.3f} % and {narrower * 100:.3f} %")
    assert abs(applied - 0.01) <= min(abs(narrower - 0.01), abs(wider - 0.01))
    assert abs(applied - 0.01) < 0.001


def test_extracted_skew_narrows_only_the_q_loads():
    lines = [LOAD.format(index=1, net="QP"), LOAD.format(index=2, net="QN"), LOAD.format(index=3, net="IP"),
             LOAD.format(index=4, net="IN")]
    text, applied = coupling.skew_extracted("\n".join(lines))
    changed = [line for line in text.splitlines() if "w=4u" not in line]
    assert [line.split()[0] for line in changed] == ["XR1", "XR2"]
    assert applied == pytest.approx(0.01, abs=0.001)


@pytest.mark.parametrize("nets", [("QP",), ("QP", "QN", "QP")], ids=["one load", "three loads"])
def test_extracted_skew_needs_exactly_two_q_loads(nets):
    text = "\n".join(LOAD.format(index=index, net=net) for index, net in enumerate(nets))
    with pytest.raises(ValueError, match="not two"):
        coupling.skew_extracted(text)


# schematic cells

def test_schematic_cells_give_the_q_core_its_own_loads(tmp_path):
    qrxo = blocks.read(ROOT / "tests" / "cases" / "coupling" / "qrxo.sizes.json")
    path, applied = coupling.schematic_cells(qrxo, 0.5, 0.01, tmp_path)
    text = path.read_text()
    assert ".subckt rxo_core_q " in text and ".ends rxo_core_q" in text
    assert any(line.startswith("XQ ") and line.endswith(" rxo_core_q") for line in text.splitlines())
    assert any(line.startswith("XI ") and line.endswith(" rxo_core") for line in text.splitlines())
    assert text.count("w=10u l=0.13u ng=4") == 4
    assert applied == pytest.approx(0.01, abs=0.001)


def test_schematic_cells_without_skew_are_alike(tmp_path):
    qrxo = blocks.read(ROOT / "tests" / "cases" / "coupling" / "qrxo.sizes.json")
    path, applied = coupling.schematic_cells(qrxo, 1.0, 0.0, tmp_path)
    text = path.read_text()
    first = text[text.index(".subckt rxo_core "):text.index(".ends rxo_core\n")].splitlines()[1:]
    second = text[text.index(".subckt rxo_core_q "):text.index(".ends rxo_core_q")].splitlines()[1:]
    assert first == second and applied == 0


# mismatch of a device class

@pytest.mark.parametrize("name", list(coupling.CLASSES))
def test_class_header_switches_only_its_classes(name):
    header = coupling.class_header(SPEC.corner("tt"), coupling.CLASSES[name], 7)
    for part in ("mos", "res", "cap"):
        line = [line for line in header.splitlines() if f"corner{part.upper()}" in line or
                (part == "mos" and "cornerMOSlv" in line)][0]
        assert line.endswith("_mismatch") == (part in coupling.CLASSES[name]), line
    assert ".option seed=7" in header


# the half-coupling build's sizes

def test_coupling_half_script_halves_both_sizes(tmp_path):
    import subprocess
    import sys

    qrxo = blocks.read(ROOT / "tests" / "cases" / "coupling" / "qrxo.sizes.json")
    qrxo = dataclasses.replace(qrxo, core=dataclasses.replace(qrxo.core, coupling=Nmos("coupling", 22.5, 0.13, 6)))
    blocks.write(qrxo, tmp_path / "qrxo.sizes.json")
    blocks.write(qrxo.core, tmp_path / "rxo_core.sizes.json")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling_half.py"), str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    for name in ("qrxo", "rxo_core"):
        block = blocks.read(tmp_path / f"{name}.sizes.json")
        core = block if isinstance(block, blocks.RelaxationCore) else block.core
        assert (core.coupling.w, core.coupling.ng) == (11.25, 6)
        assert dataclasses.replace(core, coupling=qrxo.core.coupling) == qrxo.core


def test_coupling_half_script_without_sizes_fails(tmp_path):
    import subprocess
    import sys

    done = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling_half.py"), str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stderr.splitlines()[-1:])
    assert done.returncode != 0
