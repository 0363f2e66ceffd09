"""I-to-Q crosstalk tests"""

import re
import tomllib
from pathlib import Path

import pytest

from murqo import crosstalk
from murqo.crosstalk import CrosstalkError, main, measure
from conftest import ROOT

CASES = Path(__file__).parent / "cases" / "crosstalk"
NEEDED = [*crosstalk.OUTPUTS, *crosstalk.TIMING, *crosstalk.GATES]
MIXER = [*NEEDED, *crosstalk.MIXER_GATES]
FIGURE = re.compile(r"^iq_ff = (\S+)$", re.MULTILINE)
ROW = next(row for row in tomllib.loads((ROOT / "signoff" / "qrxo.limits.toml").read_text())["spec"]
           if row["name"] == "iq_coupling")


def netlist(folder, *cards, nets=NEEDED, name="qrxo.spice"):
    """Every net grounded through 0.8 fF, which adds nothing between I and Q, then the given cards."""
    grounded = [f"Cg{index} {net}__label{index}xt1 VSS__label0 0.8f" for index, net in enumerate(nets)]
    path = folder / name
    path.write_text("\n".join(["* qrxo extracted", *grounded, *cards, ".end"]) + "\n")
    return path


def figure(path, nets=NEEDED, pairs=False):
    coupling, found = measure(path, nets)
    print(f"{path.name}: iq_ff {coupling:.4g} fF from {found}")
    return (coupling, found) if pairs else coupling


def printed(capsys):
    lines = FIGURE.findall(capsys.readouterr().out)
    print(f"main printed {lines}")
    assert len(lines) == 1
    return float(lines[0])


def refused(argv, capsys):
    capsys.readouterr()
    assert main(argv) != 0
    assert "iq_ff" not in capsys.readouterr().out


# either order

@pytest.mark.parametrize("i_net, q_net", [("IP", "QP"), ("IN", "QSP"), ("ISN", "IGP"), ("QGP", "QN"), ("QGN", "IGN")])
def test_pair_reads_the_same_in_either_order(tmp_path, i_net, q_net):
    forward = figure(netlist(tmp_path, f"C1 {i_net}__a {q_net}__b 1f", name="forward.spice"), pairs=True)
    backward = figure(netlist(tmp_path, f"C1 {q_net}__b {i_net}__a 1f", name="backward.spice"), pairs=True)
    assert backward == forward
    assert forward[0] != 0 and forward[1] == {(i_net, q_net): pytest.approx(1e-15)}


# sign of each pair

@pytest.mark.parametrize("first, second, sign", [
    ("IP", "QP", +1), ("IN", "QN", +1), ("IP", "QN", -1), ("IN", "QP", -1),
    ("ISP", "QSP", +1), ("ISN", "QSN", +1), ("ISP", "QSN", -1), ("isn", "qsp", -1),
    ("IP", "IGP", +1), ("IP", "IGN", -1), ("QGP", "QP", -1), ("QGN", "QP", +1),
    ("QGN", "IGP", +1), ("QGP", "IGP", -1), ("IGP", "QP", 0), ("QGN", "IN", 0)])
def test_pair_alone_counts_with_its_sign(tmp_path, first, second, sign):
    assert figure(netlist(tmp_path, f"C1 {first}__a {second}__b 0.25f")) == pytest.approx(sign * 0.25)


# Unequal values catch a swapped sign or a swapped pair that equal values would hide.
@pytest.mark.parametrize("same, opposite, expected", [(2, 0.5, 1.5), (0.5, 2, -1.5)])
@pytest.mark.parametrize("q_first", [False, True], ids=["I first", "Q first"])
def test_unequal_pairs_net_out(tmp_path, same, opposite, expected, q_first):
    pairs = [("IP__a", "QP__b", same), ("IN__c", "QP__d", opposite)]
    cards = [f"C{index} {q if q_first else i} {i if q_first else q} {farads}f"
             for index, (i, q, farads) in enumerate(pairs, start=1)]
    assert figure(netlist(tmp_path, *cards)) == pytest.approx(expected)


# scale suffixes

@pytest.mark.parametrize("text", ["1f", "1fF", "1F", "0.001p", ".001pF", "1e-15", "1.0E-15", "1000e-18", "1e-6n"])
def test_scale_suffix_reads_right(tmp_path, text):
    assert figure(netlist(tmp_path, f"C1 IP__a QP__b {text}")) == pytest.approx(1.0)


def test_continued_card_reads_right(tmp_path):
    cards = ["C7 ip igp__label3\n+ 0.5f", "C8 qn__label2\n+ qgp__label5 0.25f"]
    assert figure(netlist(tmp_path, *cards)) == pytest.approx(0.75)


@pytest.mark.parametrize("card, inside", [("C1 IP__a QP__b 0.501f", False), ("C1 IN__a QP__b 0.501f", False),
                                          ("C1 IP__a QP__b 0.499f", True)], ids=["above", "below", "within"])
def test_just_past_the_row_reads_past_it(tmp_path, capsys, card, inside):
    assert main([str(netlist(tmp_path, card))]) == 0
    assert (ROW["min"] <= printed(capsys) <= ROW["max"]) == inside


# nets that no capacitor names

@pytest.mark.parametrize("absent", NEEDED)
def test_unnamed_net_fails(tmp_path, capsys, absent):
    path = netlist(tmp_path, nets=[net for net in NEEDED if net != absent])
    with pytest.raises(CrosstalkError, match=rf"\b{absent}\b"):
        measure(path, NEEDED)
    refused([str(path)], capsys)


@pytest.mark.parametrize("absent", crosstalk.MIXER_GATES)
def test_mixer_needs_its_gate_nets(tmp_path, capsys, absent):
    path = netlist(tmp_path, nets=[net for net in MIXER if net != absent])
    assert main([str(path)]) == 0
    refused(["--mixer", str(path)], capsys)


def test_mixer_counts_its_gate_nets(tmp_path, capsys):
    path = netlist(tmp_path, "C1 GIP__a GQN__b 1f", "C2 GIN__a QN__b 0.25f", nets=MIXER)
    assert main([str(path)]) == 0 and printed(capsys) == 0
    assert main(["--mixer", str(path)]) == 0 and printed(capsys) == pytest.approx(-0.75)


QMIXER = [*crosstalk.MIXER_GATES, *crosstalk.MIXER_PORTS]


@pytest.mark.parametrize("absent", crosstalk.MIXER_PORTS)
def test_qmixer_needs_its_ports(tmp_path, capsys, absent):
    path = netlist(tmp_path, nets=[net for net in QMIXER if net != absent], name="qmixer.spice")
    refused(["--qmixer", str(path)], capsys)


def test_qmixer_counts_its_ports_in_both_senses(tmp_path, capsys):
    path = netlist(tmp_path, "C1 LOIP__a GQP__b 1f", "C2 IFIN__a LOQP__b 0.25f", nets=QMIXER, name="qmixer.spice")
    assert main(["--qmixer", str(path)]) == 0 and printed(capsys) == pytest.approx(0.75)
    path = netlist(tmp_path, "C1 LOIP__a GQP__b 0.25f", "C2 IFIN__a LOQP__b 1f", nets=QMIXER, name="qmixer.spice")
    assert main(["--qmixer", str(path)]) == 0 and printed(capsys) == pytest.approx(-0.75)


INNER = {**{net: f"xqrxo_{net.lower()}" for net in (*crosstalk.TIMING, *crosstalk.GATES)},
         **{net: f"xmixer_{net.lower()}" for net in crosstalk.MIXER_GATES}}


def lo_mixer_netlist(tmp_path, *cards):
    nets = [INNER.get(net, net) for net in MIXER]
    return netlist(tmp_path, *cards, nets=nets, name="lo_mixer.spice")


def test_lo_mixer_reads_the_inner_nets_by_their_subcell(tmp_path, capsys):
    path = lo_mixer_netlist(tmp_path, "C1 xmixer_gip__a xmixer_gqp__b 1f", "C2 IN__a xqrxo_qsp__b 0.25f")
    assert main(["--lo-mixer", str(path)]) == 0 and printed(capsys) == pytest.approx(0.75)
    refused(["--mixer", str(path)], capsys)


def test_lo_mixer_in_the_other_sense(tmp_path, capsys):
    path = lo_mixer_netlist(tmp_path, "C1 xmixer_gip__a xmixer_gqp__b 0.25f", "C2 IN__a xqrxo_qsp__b 1f")
    assert main(["--lo-mixer", str(path)]) == 0 and printed(capsys) == pytest.approx(-0.75)


@pytest.mark.parametrize("absent", ["ISP", "GQN"])
def test_lo_mixer_needs_every_inner_net(tmp_path, capsys, absent):
    nets = [INNER.get(net, net) for net in MIXER if net != absent]
    path = netlist(tmp_path, nets=nets, name="lo_mixer.spice")
    refused(["--lo-mixer", str(path)], capsys)


def test_a_prefix_outside_lo_mixer_is_kept():
    assert crosstalk.net("xqrxo_isp__label3xt0") == "XQRXO_ISP"
    assert crosstalk.net("xqrxo_isp__label3xt0", inner=True) == "ISP"
    assert crosstalk.net("xbank_isp", inner=True) == "XBANK_ISP"


# garbled and missing netlists

@pytest.mark.parametrize("case", ["no_value.spice", "unreadable_value.spice", "nan_value.spice",
                                  "overflow_value.spice"])
def test_garbled_card_fails(tmp_path, capsys, case):
    with pytest.raises(CrosstalkError, match="capacitor card"):
        measure(CASES / case, NEEDED)
    refused([str(CASES / case)], capsys)

    # Check that the same netlist without the garbled card passes, to avoid a case that fails for another reason.
    good = [line for line in (CASES / case).read_text().splitlines() if not line.startswith(("Cx", "+"))]
    (tmp_path / case).write_text("\n".join(good) + "\n")
    assert figure(tmp_path / case) == 0


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(CrosstalkError, match="no such netlist"):
        measure(tmp_path / "absent.spice", NEEDED)
    refused([str(tmp_path / "absent.spice")], capsys)


# command line

def test_main_prints_the_figure(tmp_path, capsys):
    assert main([str(netlist(tmp_path, "C1 IP__a QP__b 2f", "C2 QP__c IN__d 0.5f"))]) == 0
    assert printed(capsys) == pytest.approx(1.5)


def test_main_reads_the_signoff_setting(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path, "C1 IP__a QN__b 0.5f")))
    assert main([]) == 0 and printed(capsys) == pytest.approx(-0.5)

    monkeypatch.delenv("SIGNOFF_NETLIST")
    refused([], capsys)


# the study's netlist without I-to-Q capacitance

def test_grounded_keeps_each_load(tmp_path):
    path = netlist(tmp_path, "Cx1 IP__a QP__b 1.5f", "Cx2 qgn__c igp__d 0.5f", "Cx3 IP__e ISP__f 2f")
    text, moved = crosstalk.grounded(path.read_text())
    kept = tmp_path / "grounded.spice"
    kept.write_text(text)
    print(text)
    assert moved == pytest.approx(2e-15)
    assert figure(kept, pairs=True)[1] == {}

    # every net keeps its total capacitance
    def loads(cards):
        totals = {}
        for first, second, farads in cards:
            for name in (first, second):
                totals[name] = totals.get(name, 0.0) + farads
        return totals
    before, after = loads(crosstalk.capacitors(path)), loads(crosstalk.capacitors(kept))
    assert all(after[name] == pytest.approx(before[name]) for name in NEEDED)


def test_grounded_refuses_a_garbled_card():
    with pytest.raises(ValueError):
        crosstalk.grounded("Cx1 IP__a QP__b 1.5x\n")


# the study's table against its own figure

@pytest.mark.parametrize("name", ["crosstalk_pairs.csv", "crosstalk_bccb2a9_pairs.csv"])
def test_study_table_sums_to_its_figure(name):
    rows = [line.split(",") for line in (ROOT / "doc" / "results" / name).read_text().splitlines()
            if line and not line.startswith("#")][1:]
    pairs = [row for row in rows if row[0] in crosstalk.NETS]
    figure = next(float(row[3]) for row in rows if row[0] == "iq_ff")
    summed = sum((1 if sign == "+" else -1) * float(value) for _, _, sign, value in pairs)
    print(f"{name}: {len(pairs)} pairs sum to {summed:.4f} fF, the table gives {figure:.4f} fF")
    assert summed == pytest.approx(figure, abs=5e-4)
    assert all(crosstalk.NETS[i_net][0] == "I" and crosstalk.NETS[q_net][0] == "Q" for i_net, q_net, _, _ in pairs)
