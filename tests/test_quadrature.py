"""Quadrature budget and coupling width tests"""

import dataclasses
import math

import numpy as np
import pytest

from murqo import devices, quadrature, sizing, spec as specification
from murqo.blocks import RelaxationCore
from murqo.devices import CapCmim, Nmos, Rppd
from murqo.kits import ihp_sg13g2 as kit
from murqo.quadrature import CouplingError, CouplingTable
from murqo.sizing import SizingError
from conftest import ROOT

SPEC = specification.load(ROOT / "specs" / "qrxo.toml")
GOOD = ROOT / "tests" / "cases" / "quadrature" / "table.csv"
LINES = GOOD.read_text().splitlines()
CORE = RelaxationCore(switch=Nmos("switch", 80.0, 0.13, 16), coupling=Nmos("coupling", 20.0, 0.13, 4),
                      tail=Nmos("tail", 80.0, 0.5, 8), dummy=Nmos("dummy", 10.0, 0.13, 2),
                      load=Rppd("load", 4.0, 1.68), timing=CapCmim("timing", 12.5, 12.5))
DIODE = Nmos("diode", 10.0, 0.5, 1)
REFERENCE = 300e-6
GUARD = 1.26
OFFSETS = {"tt": 0.30, "slow": -0.45, "fast": 0.12}
SHARES = {"tt": 0.5, "slow": -1.5, "fast": 2.0}
MEANS = {"tt": 0.0, "slow": 0.0, "fast": 0.0}
KNOWN = (2.0, 10.0, 20.0)


def skew(width):
    return 20 / width ** 1.5


def sigma(width):
    return 2 / math.sqrt(width)


def table(offsets=OFFSETS, shares=SHARES, means=MEANS, scales=None, known=KNOWN, failed=()):
    """A coupling table whose layout error is exactly offset + share * skew at the extracted widths."""
    scales = scales or {corner: 1.0 for corner in quadrature.CORNERS}
    means_by_width = {corner: {width: means[corner] for width in quadrature.WIDTHS} for corner in quadrature.CORNERS}
    sigmas = {corner: {width: scales[corner] * sigma(width) for width in quadrature.WIDTHS}
              for corner in quadrature.CORNERS}
    for corner, width in failed:
        means_by_width[corner][width] = sigmas[corner][width] = math.inf
    extracted = {width: {corner: offsets[corner] + shares[corner] * skew(width) for corner in quadrature.CORNERS}
                 for width in known}
    return CouplingTable("0123456789abcdef", {width: skew(width) for width in quadrature.WIDTHS}, means_by_width,
                         sigmas, extracted)


def edited(changes):
    """The good case table with lines replaced, or dropped where the change is None."""
    lines = [changes.get(index, line) for index, line in enumerate(LINES)]
    return "\n".join(line for line in lines if line is not None) + "\n"


# reading the table

def test_case_table_reads():
    read = quadrature.read_table(GOOD)
    print(f"stamp {read.stamp}, widths {read.widths}, extracted {sorted(read.extracted)}")
    assert read.stamp == "0123456789abcdef"
    assert read.widths == (2.0, 10.0, 20.0)
    assert read.skew[10.0] == 0.6325
    assert (read.mean["slow"][2.0], read.sigma["fast"][20.0]) == (-0.2, 0.4)
    assert read.extracted == {2.0: {"tt": 0.5, "slow": 0.4, "fast": 0.3}, 20.0: {"tt": 0.2, "slow": 0.1, "fast": 0.0}}


def test_written_table_reads_back(tmp_path):
    written = table(failed=[("slow", 40.0)])
    path = tmp_path / "coupling.csv"
    written.write(path, "synthetic")
    read = quadrature.read_table(path)
    print(f"round trip of {len(read.widths)} widths, skew at 2 um {read.skew[2.0]:.4f} deg")
    assert read.stamp == written.stamp
    assert read.widths == written.widths
    assert read.skew == pytest.approx(written.skew, abs=5e-5)
    for corner in quadrature.CORNERS:
        assert read.mean[corner] == pytest.approx(written.mean[corner], abs=5e-5)
        assert read.sigma[corner] == pytest.approx(written.sigma[corner], abs=5e-5)
    assert read.sigma["slow"][40.0] == math.inf
    assert sorted(read.extracted) == sorted(written.extracted)
    for width in written.extracted:
        assert read.extracted[width] == pytest.approx(written.extracted[width], abs=5e-5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CouplingError, match="no such file"):
        quadrature.read_table(tmp_path / "coupling.csv")


def test_failed_schematic_reading_is_infinite(tmp_path):
    path = tmp_path / "coupling.csv"
    path.write_text(edited({4: LINES[4].replace("0.6325,0.0500,0.6325", "failed,failed,failed")}))
    read = quadrature.read_table(path)
    print(f"10 um: skew {read.skew[10.0]}, tt {read.mean['tt'][10.0]} +- {read.sigma['tt'][10.0]}")
    assert read.skew[10.0] == read.mean["tt"][10.0] == read.sigma["tt"][10.0] == math.inf
    assert read.sigma["slow"][10.0] == 0.7


@pytest.mark.parametrize("changes, message", [
    ({1: None}, "not a table"),
    ({1: LINES[1] + "\n# stamp fedcba9876543210"}, "not a table"),
    ({2: LINES[2].replace("netlist", "kind")}, "not a table"),
    ({2: LINES[2].replace("tt_sigma_deg", "tt_sd_deg")}, "header"),
    ({4: LINES[4].rsplit(",", 1)[0]}, "fields"),
    ({4: LINES[4] + ",0.1"}, "fields"),
    ({6: LINES[6][:-1]}, "fields"),
    ({4: LINES[4].replace("0.0500", "0.05x")}, "not a number"),
    ({4: LINES[4].replace("0.0500", "")}, "not a number"),
    ({4: LINES[4].replace("0.0500", "nan")}, "not a finite"),
    ({4: LINES[4].replace("0.0500", "inf")}, "not a finite"),
    ({4: LINES[4].replace(",10,", ",failed,")}, "not a number"),
    ({4: LINES[4].replace(",10,", ",0,")}, "not positive"),
    ({6: "extracted,2,,failed,,0.4000,,0.3000,"}, "not a number"),
    ({5: LINES[5].replace(",20,", ",10,")}, "repeats the schematic"),
    ({7: LINES[7].replace(",20,", ",2,")}, "repeats the extracted"),
    ({4: LINES[4].replace("0.7000", "-0.7000")}, "negative"),
    ({6: "extracted,2,,0.5000,0.1000,0.4000,,0.3000,"}, "only the mean"),
    ({6: "extracted,2,1.0000,0.5000,,0.4000,,0.3000,"}, "only the mean"),
    ({5: None}, "three or more"),
    ({7: LINES[7].replace("extracted", "layout")}, "neither"),
], ids=["no stamp", "two stamps", "first column", "header", "short row", "long row", "short extracted row",
        "not a number", "empty field", "nan", "inf", "failed width", "zero width", "failed extracted",
        "repeated schematic width", "repeated extracted width", "negative sigma", "extracted sigma",
        "extracted skew", "two schematic widths", "unknown kind"])
def test_garbled_table_fails(tmp_path, changes, message):
    path = tmp_path / "coupling.csv"
    path.write_text(edited(changes))
    with pytest.raises(CouplingError, match=message):
        quadrature.read_table(path)


# the budget

def test_layout_fit_gives_the_constructed_error():
    budget = quadrature.Budget(table(), GUARD)
    for corner in quadrature.CORNERS:
        offset, share = budget.fits[corner]
        print(f"{corner}: offset {offset:+.6f} deg, share {share:+.6f}")
        assert (offset, share) == (pytest.approx(OFFSETS[corner], abs=1e-9), pytest.approx(SHARES[corner], abs=1e-9))
        for width in KNOWN:
            assert budget.layout(corner, width) == pytest.approx(OFFSETS[corner] + SHARES[corner] * skew(width),
                                                                 abs=1e-9)


@pytest.mark.parametrize("width", [2.0, 12.5, 40.0])
def test_prediction_adds_mean_layout_and_guarded_sigma(width):
    means = {"tt": -0.8, "slow": 0.6, "fast": -0.05}
    budget = quadrature.Budget(table(means=means), GUARD)
    for corner in quadrature.CORNERS:
        layout = OFFSETS[corner] + SHARES[corner] * skew(width)
        prediction = budget.predict(corner, width)
        print(f"{corner} at {width:g} um: bound {prediction.bound_deg:.6f} deg, layout {prediction.layout_deg:+.6f}")
        assert prediction.corner == corner
        assert prediction.layout_deg == pytest.approx(layout, abs=1e-9)
        assert prediction.mean_deg == pytest.approx(means[corner] + layout, abs=1e-9)
        assert prediction.sigma_deg == pytest.approx(sigma(width), abs=1e-9)
        assert prediction.bound_deg == pytest.approx(abs(means[corner] + layout) + 3 * GUARD * sigma(width), abs=1e-9)


@pytest.mark.parametrize("largest", ["tt", "fast"])
def test_worst_takes_the_corner_of_the_largest_bound(largest):
    # Give the largest bound to neither the largest mean nor the largest sigma.
    offsets = {"tt": -1.0, "slow": 1.2, "fast": 0.3}
    scales = {"tt": 0.9, "slow": 0.3, "fast": 1.0}
    if largest == "fast":
        offsets.update(tt=offsets["fast"], fast=offsets["tt"])
        scales.update(tt=scales["fast"], fast=scales["tt"])
    shares = {corner: 0.1 for corner in quadrature.CORNERS}
    budget = quadrature.Budget(table(offsets=offsets, shares=shares, scales=scales), GUARD)
    worst = budget.worst(12.5)
    bounds = {corner: budget.predict(corner, 12.5).bound_deg for corner in quadrature.CORNERS}
    print("bounds at 12.5 um: " + ", ".join(f"{corner} {bound:.3f}" for corner, bound in bounds.items())
          + f" deg, worst {worst.corner}")
    assert worst.corner == largest
    assert worst.bound_deg == max(bounds.values())


@pytest.mark.parametrize("width, inside", [(1.999, False), (2.001, True), (39.999, True), (40.001, False)])
def test_budget_holds_only_inside_the_span(width, inside):
    budget = quadrature.Budget(table(), GUARD)
    if inside:
        print(f"{width:g} um: bound {budget.worst(width).bound_deg:.4f} deg")
    else:
        with pytest.raises(CouplingError, match="live span"):
            budget.worst(width)


def test_guard_under_one_fails():
    with pytest.raises(CouplingError, match="guard"):
        quadrature.Budget(table(), 0.999)
    assert quadrature.Budget(table(), 1.0).guard == 1.0


def test_one_extracted_width_fails():
    with pytest.raises(CouplingError, match="extracted widths"):
        quadrature.Budget(table(known=(20.0,)), GUARD)


def test_failed_width_inside_the_span_fails():
    with pytest.raises(CouplingError, match="inside the live span"):
        quadrature.Budget(table(failed=[("slow", 10.0)]), GUARD)


def test_failed_widths_at_the_ends_narrow_the_span():
    budget = quadrature.Budget(table(failed=[("fast", 2.0), ("tt", 40.0), ("slow", 30.0)]), GUARD)
    print(f"live span {budget.span}")
    assert budget.span == (5.0, 25.0)
    assert budget.skew_at(5.0) == pytest.approx(skew(5.0), abs=1e-12)
    with pytest.raises(CouplingError, match="live span"):
        budget.worst(30.0)


@pytest.mark.parametrize("width", [1.5, 45.0])
def test_skew_outside_the_span_fails(width):
    budget = quadrature.Budget(table(), GUARD)
    print(f"skew at 12.5 um {budget.skew_at(12.5):.6f} deg")
    assert budget.skew_at(12.5) == pytest.approx(skew(12.5), abs=1e-12)
    with pytest.raises(CouplingError, match="live span"):
        budget.skew_at(width)


def test_stamp_check_takes_only_its_own_core():
    budget = quadrature.Budget(dataclasses.replace(table(), stamp=quadrature.stamp(CORE, DIODE, REFERENCE)), GUARD)
    print(f"stamp {budget.table.stamp}")
    budget.check(CORE, DIODE, REFERENCE)
    budget.check(dataclasses.replace(CORE, coupling=Nmos("coupling", 10.0, 0.13, 2)), DIODE, REFERENCE)
    wider = dataclasses.replace(CORE, switch=Nmos("switch", 90.0, 0.13, 18))
    for core, diode, reference in ((wider, DIODE, REFERENCE), (CORE, Nmos("diode", 10.0, 1.0, 1), REFERENCE),
                                   (CORE, DIODE, 250e-6)):
        with pytest.raises(CouplingError, match="another core"):
            budget.check(core, diode, reference)


# the coupling device

@pytest.mark.parametrize("width, fingers, finger", [(20.0, 4, 5.0), (17.5, 4, 4.375), (10.0, 2, 5.0),
                                                    (10.005, 4, 2.505)])
def test_coupling_device_takes_the_fewest_even_fingers(width, fingers, finger):
    device = sizing.coupling_device(SPEC.core, width)
    print(f"{width:g} um: {device.ng} x {device.finger:g} um, l {device.l:g}")
    assert (device.ng, device.finger, device.l) == (fingers, pytest.approx(finger, abs=1e-9), SPEC.core.switch_l_um)
    assert device.w >= width
    assert devices.on_grid(device.finger)


def test_coupling_device_is_never_under_the_width():
    widths = np.round(np.arange(1.0, 60.0, 0.0013), 4)
    short = [float(width) for width in widths if sizing.coupling_device(SPEC.core, float(width)).w < width]
    wide = [float(width) for width in widths
            if sizing.coupling_device(SPEC.core, float(width)).finger > SPEC.core.switch_finger_um]
    print(f"{len(widths)} widths, {len(short)} under the width, {len(wide)} with fingers wider than the switch's")
    assert not short and not wide


def test_coupling_device_finger_stays_within_the_switch_finger():
    device = sizing.coupling_device(SPEC.core, 10.00000001)
    print(f"10.00000001 um: {device.ng} x {device.finger:g} um")
    assert device.finger <= SPEC.core.switch_finger_um


@pytest.mark.parametrize("width", [0.0, -5.0, math.nan, math.inf])
def test_coupling_device_refuses_a_width_that_is_not_positive(width):
    with pytest.raises(SizingError):
        sizing.coupling_device(SPEC.core, width)


def test_share_is_the_coupling_part_of_the_pair():
    print(f"share {sizing.share(CORE):.4f}")
    assert sizing.share(CORE) == pytest.approx(0.2)


# choosing the coupling width

@dataclasses.dataclass(frozen=True)
class Prediction:
    corner: str
    mean_deg: float
    sigma_deg: float
    layout_deg: float
    bound_deg: float


class Budget:
    """A budget whose bound at a width is given directly."""

    def __init__(self, bound, sigma=1.0, skew=0.01, span=(2.0, 40.0)):
        self.bound, self.sigma, self.skew = bound, sigma, skew
        self.span, self.guard = span, GUARD

    def _inside(self, width):
        if not self.span[0] <= width <= self.span[1]:
            raise CouplingError(f"{width:g} um lies outside the live span")

    def worst(self, width):
        self._inside(width)
        return Prediction("tt", 0.0, self.sigma, 0.0, self.bound(width))

    def skew_at(self, width):
        self._inside(width)
        return self.skew


class Point:
    def __init__(self, fingers, ratio, coupling, startup, headroom=0.1):
        self.fingers, self.ratio, self.startup, self.headroom = fingers, ratio, startup, headroom
        self.core = dataclasses.replace(CORE, coupling=coupling)

    def entry(self):
        return {"switch_fingers": self.fingers, "mirror_ratio": self.ratio, "startup_margin": self.startup,
                "headroom_mv": self.headroom * 1e3}


class Search:
    """A search whose start-up margin at a coupling width is given directly, and None at the unsolved widths."""

    def __init__(self, margin, unsolved=()):
        self.choices, self.targets = SPEC.core, SPEC.targets
        self.margin, self.unsolved, self.points = margin, set(unsolved), {}

    def point(self, fingers, ratio, coupling=None):
        key = (fingers, ratio, coupling)
        if key not in self.points:
            self.points[key] = None if coupling.w in self.unsolved \
                else Point(fingers, ratio, coupling, self.margin(coupling.w))
        return self.points[key]


FIRST = Point(16, 4, CORE.coupling, 2.0)


def falling_margin(width):
    return 4.0 - 0.05 * width


def rising_margin(width):
    return 1.6 + 0.05 * width


def falling_bound(width):
    return 10 / width


def hollow_bound(width):
    return 1.0 + (width - 12.0) ** 2 / 100


@pytest.mark.parametrize("limit, width", [(0.7, 14.5), (falling_bound(10.0) - 0.001, 10.5)],
                         ids=["mid-range", "just past a step"])
def test_falling_margin_takes_the_narrowest_width_within_the_limit(limit, width):
    search = Search(falling_margin)
    chosen, figures, misses = sizing.couple(search, FIRST, Budget(falling_bound), limit)
    print(f"limit {limit:.3f} deg: {figures['w_um']:g} um, bound {figures['bound_deg']:.3f} deg, "
          f"margin {figures['startup_margin']:.3f}, {figures['widths_solved']} widths solved")
    assert figures["w_um"] == chosen.core.coupling.w == width
    assert figures["bound_deg"] <= limit
    assert not misses


def test_rising_margin_takes_the_widest_width():
    chosen, figures, misses = sizing.couple(Search(rising_margin), FIRST, Budget(falling_bound), 0.7)
    print(f"{figures['w_um']:g} um, margin {figures['startup_margin']:.3f}, bound {figures['bound_deg']:.3f} deg")
    assert figures["w_um"] == chosen.core.coupling.w == 40.0
    assert not misses


def test_no_width_within_the_limit_takes_the_least_bound():
    chosen, figures, misses = sizing.couple(Search(falling_margin), FIRST, Budget(hollow_bound), 0.5)
    print(f"{figures['w_um']:g} um, bound {figures['bound_deg']:.3f} deg; misses {misses}")
    assert figures["w_um"] == chosen.core.coupling.w == 12.0
    assert figures["bound_deg"] == pytest.approx(1.0)
    assert len(misses) == 1 and "quadrature bound" in misses[0]


@pytest.mark.parametrize("unsolved, width", [((14.5,), 15.0), ((14.5, 15.0, 20.0), 15.5)],
                         ids=["narrowest", "three"])
def test_unsolved_width_is_never_taken(unsolved, width):
    search = Search(falling_margin, unsolved)
    chosen, figures, misses = sizing.couple(search, FIRST, Budget(falling_bound), 0.7)
    print(f"unsolved {unsolved}: {figures['w_um']:g} um, bound {figures['bound_deg']:.3f} deg")
    assert chosen is not None and figures["w_um"] == width
    assert not misses


def test_no_width_within_the_limit_skips_an_unsolved_width():
    search = Search(falling_margin, unsolved=(12.0,))
    chosen, figures, misses = sizing.couple(search, FIRST, Budget(hollow_bound), 0.5)
    print(f"{figures['w_um']:g} um, bound {figures['bound_deg']:.4f} deg")
    assert figures["w_um"] == 11.5
    assert any("quadrature bound" in miss for miss in misses)


@pytest.mark.parametrize("scale, binding", [(1.001, True), (0.999, False)], ids=["above", "under"])
def test_load_term_binds_from_its_share_of_sigma(scale, binding):
    per_percent = sizing.BINDING_SHARE * scale / (kit.RPPD_MISMATCH / math.sqrt(CORE.load.w * CORE.load.l))
    budget = Budget(falling_bound, sigma=1.0, skew=per_percent)
    chosen, figures, misses = sizing.couple(Search(falling_margin), FIRST, budget, 0.7)
    print(f"load term {figures['load_term_deg']:.5f} deg, timing term {figures['timing_term_deg']:.5f} deg "
          f"against {sizing.BINDING_SHARE * budget.sigma:.5f}")
    assert figures["load_term_deg"] == pytest.approx(sizing.BINDING_SHARE * scale)
    assert any("load's mismatch" in miss for miss in misses) == binding
    assert not any("timing capacitor" in miss for miss in misses)
