"""Quadrature budget and coupling width tests"""

import dataclasses
import math

import numpy as np
import pytest

from murqo import band, devices, quadrature, sizing, spec as specification
from murqo.blocks import RelaxationCore
from murqo.devices import CapCmim, Nmos, Rppd
from murqo.kits import ihp_sg13g2 as kit
from murqo.quadrature import CORNERS, WIDTHS, CouplingError, CouplingTable, Prediction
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
# The extracted widths of the sign-off runs, two of them between schematic widths.
KNOWN = (2.25, 11.25, 22.5)


def skew(width):
    return 20 / width ** 1.5


def extracted_skew(width):
    return 1.4 * skew(width) + 0.05


def sigma(width):
    return 2 / math.sqrt(width)


def lag(width):
    return 2.0 + 0.08 * width


def margin(width):
    return 4.0 - 0.06 * width


def table(offsets=OFFSETS, shares=SHARES, means=MEANS, scales=None, known=KNOWN, failed=()):
    """A coupling table whose layout error is exactly offset + share * skew on the extracted rows' own skew readings.

    A failed entry is (corner, width) for that corner's mean and sigma, or ("lag", "margin" or "skew", width).
    """
    scales = scales or {corner: 1.0 for corner in CORNERS}
    figures = {"lag": {width: lag(width) for width in WIDTHS}, "margin": {width: margin(width) for width in WIDTHS},
               "skew": {width: skew(width) for width in WIDTHS}}
    means_by_width = {corner: {width: means[corner] for width in WIDTHS} for corner in CORNERS}
    sigmas = {corner: {width: scales[corner] * sigma(width) for width in WIDTHS} for corner in CORNERS}
    for figure, width in failed:
        if figure in CORNERS:
            means_by_width[figure][width] = sigmas[figure][width] = math.inf
        else:
            figures[figure][width] = math.inf
    extracted = {width: {corner: offsets[corner] + shares[corner] * extracted_skew(width) for corner in CORNERS}
                 for width in known}
    return CouplingTable("0123456789abcdef", figures["lag"], figures["margin"], figures["skew"], means_by_width,
                         sigmas, extracted, {width: extracted_skew(width) for width in known})


def edited(changes):
    """The good case table with lines replaced, or dropped where the change is None."""
    lines = [changes.get(index, line) for index, line in enumerate(LINES)]
    return "\n".join(line for line in lines if line is not None) + "\n"


def stamped(spec=SPEC):
    return dataclasses.replace(table(), stamp=quadrature.stamp(CORE, DIODE, REFERENCE, spec))


# reading the table

def test_case_table_reads():
    read = quadrature.read_table(GOOD)
    print(f"stamp {read.stamp}, widths {read.widths}, extracted {sorted(read.extracted)}")
    assert read.stamp == "0123456789abcdef"
    assert read.widths == (2.0, 10.0, 20.0)
    assert (read.lag[10.0], read.margin[20.0], read.skew[10.0]) == (2.8, 2.8, 0.6325)
    assert (read.mean["slow"][2.0], read.sigma["fast"][20.0]) == (-0.2, 0.4)
    assert read.extracted == {2.25: {"tt": 0.5, "slow": 0.4, "fast": 0.3}, 20.0: {"tt": 0.2, "slow": 0.1, "fast": 0.0}}
    assert read.extracted_skew == {2.25: 8.346, 20.0: 0.3631}


def test_written_table_reads_back(tmp_path):
    written = table(failed=[("slow", 40.0), ("lag", 30.0), ("margin", 40.0), ("skew", 2.0)])
    path = tmp_path / "coupling.csv"
    written.write(path, "synthetic")
    read = quadrature.read_table(path)
    print(f"round trip of {len(read.widths)} widths, lag at 22.5 um {read.lag[22.5]:.4f} um, "
          f"extracted skew at 11.25 um {read.extracted_skew[11.25]:.4f} deg")
    assert read.stamp == written.stamp
    assert read.widths == written.widths == WIDTHS
    for figure in ("lag", "margin", "skew"):
        assert getattr(read, figure) == pytest.approx(getattr(written, figure), abs=5e-5)
    for corner in CORNERS:
        assert read.mean[corner] == pytest.approx(written.mean[corner], abs=5e-5)
        assert read.sigma[corner] == pytest.approx(written.sigma[corner], abs=5e-5)
    assert read.sigma["slow"][40.0] == read.lag[30.0] == read.margin[40.0] == read.skew[2.0] == math.inf
    assert sorted(read.extracted) == sorted(written.extracted) == list(KNOWN)
    assert read.extracted_skew == pytest.approx(written.extracted_skew, abs=5e-5)
    for width in written.extracted:
        assert read.extracted[width] == pytest.approx(written.extracted[width], abs=5e-5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CouplingError, match="no such file"):
        quadrature.read_table(tmp_path / "coupling.csv")


def test_failed_schematic_reading_is_infinite(tmp_path):
    path = tmp_path / "coupling.csv"
    path.write_text(edited({4: LINES[4].replace("2.8000,3.4000,0.6325,0.0500,0.6325",
                                                "failed,failed,failed,failed,failed")}))
    read = quadrature.read_table(path)
    print(f"10 um: lag {read.lag[10.0]}, margin {read.margin[10.0]}, skew {read.skew[10.0]}, "
          f"tt {read.mean['tt'][10.0]} +- {read.sigma['tt'][10.0]}")
    assert read.lag[10.0] == read.margin[10.0] == read.skew[10.0] == math.inf
    assert read.mean["tt"][10.0] == read.sigma["tt"][10.0] == math.inf
    assert read.sigma["slow"][10.0] == 0.7


OLD_HEADER = ("netlist,width_um,skew_deg,tt_mean_deg,tt_sigma_deg,slow_mean_deg,slow_sigma_deg,fast_mean_deg,"
              "fast_sigma_deg")


@pytest.mark.parametrize("changes, message", [
    ({1: None}, "not a table"),
    ({1: LINES[1] + "\n# stamp fedcba9876543210"}, "not a table"),
    ({2: LINES[2].replace("netlist", "kind")}, "not a table"),
    ({2: LINES[2].replace("tt_sigma_deg", "tt_sd_deg")}, "header"),
    ({2: OLD_HEADER}, "header"),
    ({4: LINES[4].rsplit(",", 1)[0]}, "fields"),
    ({4: LINES[4] + ",0.1"}, "fields"),
    ({6: LINES[6][:-1]}, "fields"),
    ({4: LINES[4].replace("0.0500", "0.05x")}, "not a number"),
    ({4: LINES[4].replace("0.0500", "")}, "not a number"),
    ({4: LINES[4].replace("0.0500", "nan")}, "not a finite"),
    ({4: LINES[4].replace("0.0500", "inf")}, "not a finite"),
    ({4: LINES[4].replace(",10,", ",failed,")}, "not a number"),
    ({4: LINES[4].replace(",10,", ",0,")}, "width 0 um is not positive"),
    ({4: LINES[4].replace("2.8000", "0")}, "lag of 0 um is not positive"),
    ({4: LINES[4].replace("2.8000", "-2.8000")}, "lag of -2.8 um is not positive"),
    ({4: LINES[4].replace("2.8000", "")}, "not a number"),
    ({4: LINES[4].replace("2.8000", "nan")}, "not a finite"),
    ({4: LINES[4].replace("3.4000", "")}, "not a number"),
    ({6: LINES[6].replace("0.5000", "failed")}, "not a number"),
    ({6: LINES[6].replace("8.3460", "")}, "not a number"),
    ({6: LINES[6].replace("8.3460", "failed")}, "not a number"),
    ({6: LINES[6].replace("8.3460", "nan")}, "not a finite"),
    ({6: LINES[6].replace("2.25,,,", "2.25,2.1600,,")}, "only the skew"),
    ({6: LINES[6].replace("2.25,,,", "2.25,failed,,")}, "only the skew"),
    ({6: LINES[6].replace("2.25,,,", "2.25,,3.8800,")}, "only the skew"),
    ({6: LINES[6].replace("0.5000,,", "0.5000,0.1000,")}, "only the skew"),
    ({5: LINES[5].replace(",20,", ",10,")}, "repeats the schematic"),
    ({7: LINES[7].replace(",20,", ",2.25,")}, "repeats the extracted"),
    ({4: LINES[4].replace("0.7000", "-0.7000")}, "negative"),
    ({5: None}, "three or more"),
    ({7: LINES[7].replace("extracted", "layout")}, "neither"),
], ids=["no stamp", "two stamps", "first column", "header", "old header", "short row", "long row",
        "short extracted row", "not a number", "empty field", "nan", "inf", "failed width", "zero width", "zero lag",
        "negative lag", "empty lag", "nan lag", "empty margin", "failed extracted mean", "empty extracted skew",
        "failed extracted skew", "nan extracted skew", "extracted lag", "extracted failed lag", "extracted margin",
        "extracted sigma", "repeated schematic width", "repeated extracted width", "negative sigma",
        "two schematic widths", "unknown kind"])
def test_garbled_table_fails(tmp_path, changes, message):
    path = tmp_path / "coupling.csv"
    path.write_text(edited(changes))
    with pytest.raises(CouplingError, match=message):
        quadrature.read_table(path)


# the budget

def test_layout_fit_takes_the_extracted_rows_own_skew():
    budget = quadrature.Budget(table(), GUARD)

    # keep the case telling: a fit on the schematic skew would miss the constructed share
    for width in KNOWN:
        print(f"{width:g} um: extracted skew {extracted_skew(width):.4f} deg, schematic {budget.skew_at(width):.4f} deg")
        assert abs(extracted_skew(width) - budget.skew_at(width)) > 0.05

    # compare each corner's fit with its construction
    for corner in CORNERS:
        offset, share = budget.fits[corner]
        print(f"{corner}: offset {offset:+.6f} deg, share {share:+.6f}")
        assert (offset, share) == (pytest.approx(OFFSETS[corner], abs=1e-9), pytest.approx(SHARES[corner], abs=1e-9))
        for width in WIDTHS:
            assert budget.layout(corner, width) == pytest.approx(OFFSETS[corner] + SHARES[corner] * skew(width),
                                                                 abs=1e-9)


@pytest.mark.parametrize("known", [(2.25, 11.25), (1.5, 11.25, 45.0)], ids=["between", "beyond"])
def test_extracted_widths_need_not_be_schematic_widths(known):
    budget = quadrature.Budget(table(known=known), GUARD)
    for corner in CORNERS:
        offset, share = budget.fits[corner]
        print(f"extracted at {known}: {corner} offset {offset:+.6f} deg, share {share:+.6f}")
        assert (offset, share) == (pytest.approx(OFFSETS[corner], abs=1e-9), pytest.approx(SHARES[corner], abs=1e-9))
    assert budget.span == (2.0, 40.0)


@pytest.mark.parametrize("width", [2.0, 12.5, 22.5, 40.0])
def test_prediction_adds_mean_layout_and_guarded_sigma(width):
    means = {"tt": -0.8, "slow": 0.6, "fast": -0.05}
    budget = quadrature.Budget(table(means=means), GUARD)
    for corner in CORNERS:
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
    shares = {corner: 0.1 for corner in CORNERS}
    budget = quadrature.Budget(table(offsets=offsets, shares=shares, scales=scales), GUARD)
    worst = budget.worst(12.5)
    bounds = {corner: budget.predict(corner, 12.5).bound_deg for corner in CORNERS}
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
        quadrature.Budget(table(known=(22.5,)), GUARD)


@pytest.mark.parametrize("figure, width", [("slow", 10.0), ("lag", 22.5), ("margin", 5.0), ("skew", 30.0)])
def test_failed_width_inside_the_span_fails(figure, width):
    with pytest.raises(CouplingError, match="inside the live span"):
        quadrature.Budget(table(failed=[(figure, width)]), GUARD)


@pytest.mark.parametrize("failed, span", [
    ([("fast", 2.0), ("tt", 40.0), ("slow", 30.0)], (5.0, 25.0)),
    ([("lag", 2.0), ("margin", 40.0)], (5.0, 30.0)),
    ([("margin", 2.0), ("margin", 5.0), ("lag", 40.0)], (7.5, 30.0)),
    ([("skew", 2.0)], (5.0, 40.0)),
    ([("skew", 40.0), ("lag", 30.0)], (2.0, 25.0)),
], ids=["corners", "lag and margin", "margins", "skew at the narrow end", "skew at the wide end"])
def test_failed_widths_at_the_ends_narrow_the_span(failed, span):
    budget = quadrature.Budget(table(failed=failed), GUARD)
    print(f"failed {failed}: live span {budget.span}, worst bound at its ends "
          f"{budget.worst(span[0]).bound_deg:.4f} and {budget.worst(span[1]).bound_deg:.4f} deg")
    assert budget.span == span
    for width in span:
        assert budget.skew_at(width) == pytest.approx(skew(width), abs=1e-12)

    # refuse every width that failed beyond the span
    for width in WIDTHS:
        if not span[0] <= width <= span[1]:
            with pytest.raises(CouplingError, match="live span"):
                budget.worst(width)
            with pytest.raises(CouplingError, match="live span"):
                budget.skew_at(width)


def test_one_live_width_fails():
    with pytest.raises(CouplingError, match="fewer than two"):
        quadrature.Budget(table(failed=[("lag", width) for width in WIDTHS[1:]]), GUARD)


@pytest.mark.parametrize("width", [1.5, 45.0])
def test_skew_outside_the_span_fails(width):
    budget = quadrature.Budget(table(), GUARD)
    print(f"skew at 12.5 um {budget.skew_at(12.5):.6f} deg")
    assert budget.skew_at(12.5) == pytest.approx(skew(12.5), abs=1e-12)
    with pytest.raises(CouplingError, match="live span"):
        budget.skew_at(width)


# the stamp

def test_stamp_check_takes_only_its_own_core():
    budget = quadrature.Budget(stamped(), GUARD)
    print(f"stamp {budget.table.stamp}")
    budget.check(CORE, DIODE, REFERENCE, SPEC)

    # pass a core that differs only in what the width sets
    for name, device in (("coupling", Nmos("coupling", 10.0, 0.13, 2)), ("load", Rppd("load", 3.0, 1.68)),
                         ("timing", CapCmim("timing", 10.0, 10.0))):
        budget.check(dataclasses.replace(CORE, **{name: device}), DIODE, REFERENCE, SPEC)

    # refuse another pair, diode or reference
    wider = dataclasses.replace(CORE, switch=Nmos("switch", 90.0, 0.13, 18))
    for core, diode, reference in ((wider, DIODE, REFERENCE), (CORE, Nmos("diode", 10.0, 1.0, 1), REFERENCE),
                                   (CORE, DIODE, 250e-6)):
        with pytest.raises(CouplingError, match="another core"):
            budget.check(core, diode, reference, SPEC)


@pytest.mark.parametrize("group, field, value", [
    ("lag", "margin", 1.5),
    ("lag", "w_um", 2.0),
    ("targets", "swing_mvpp", SPEC.targets.swing_mvpp * 1.1),
    ("core", "output_load_ff", SPEC.core.output_load_ff * 1.1),
    ("bank", "unit_l_um", SPEC.bank.unit_l_um * 1.1),
    ("plan", "guard", SPEC.plan.guard * 1.1),
])
def test_stamp_check_refuses_other_choices(group, field, value):
    choices = getattr(SPEC, group)
    other = dataclasses.replace(SPEC, **{group: dataclasses.replace(choices, **{field: value})})
    budget = quadrature.Budget(stamped(), GUARD)
    print(f"{group}.{field} {getattr(choices, field):g} -> {value:g}: stamp "
          f"{quadrature.stamp(CORE, DIODE, REFERENCE, other)} against {budget.table.stamp}")
    budget.check(CORE, DIODE, REFERENCE, SPEC)
    with pytest.raises(CouplingError, match="another core"):
        budget.check(CORE, DIODE, REFERENCE, other)


def test_stamp_check_ignores_the_guard_and_the_spec_path():
    other = dataclasses.replace(SPEC, path="elsewhere.toml",
                                coupling=dataclasses.replace(SPEC.coupling, sigma_guard=1.5))
    budget = quadrature.Budget(stamped(), GUARD)
    print(f"stamp {budget.table.stamp} with guard 1.5 and path {other.path}")
    budget.check(CORE, DIODE, REFERENCE, other)


def test_table_stamped_without_the_spec_is_refused():
    budget = quadrature.Budget(dataclasses.replace(table(), stamp=quadrature.stamp(CORE, DIODE, REFERENCE)), GUARD)
    print(f"stamp without the spec {budget.table.stamp}, with it {quadrature.stamp(CORE, DIODE, REFERENCE, SPEC)}")
    with pytest.raises(CouplingError, match="another core"):
        budget.check(CORE, DIODE, REFERENCE, SPEC)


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


@pytest.mark.parametrize("spread, refused", [(0.0099, True), (0.0101, False)])
def test_extracted_skews_just_within_a_hundredth_fail(spread, refused):
    readings = {2.25: 0.5, 11.25: 0.5 + spread / 2, 22.5: 0.5 + spread}
    flat = dataclasses.replace(table(), extracted={width: {corner: 0.3 for corner in CORNERS} for width in readings},
                               extracted_skew=readings)
    print(f"extracted skews spread over {spread:g} degrees")
    if refused:
        with pytest.raises(CouplingError, match="cannot be told apart"):
            quadrature.Budget(flat, GUARD)
    else:
        quadrature.Budget(flat, GUARD)


# one sample's reading on the quad bench's terms

@pytest.mark.parametrize("error, ratio, expected", [
    (-1.2, 0.299, -1.2),
    (-1.2, -0.299, -1.2),
    (-1.2, 0.301, math.inf),
    (-1.2, -0.301, math.inf),
    (math.nan, 0.0, math.inf),
], ids=["r under", "negative r under", "r over", "negative r over", "dead"])
def test_sample_reading_fails_past_the_ratio_limit(monkeypatch, error, ratio, expected):
    monkeypatch.setattr(quadrature.coupling, "run_pair", lambda *arguments: (error, ratio, 2.44))
    reading, read_ratio = quadrature._reading({}, 13, "header", "cells", [], "folder")
    print(f"error {error}, r {ratio}: reading {reading}")
    assert reading == expected
    assert read_ratio == ratio or math.isnan(ratio)


# the plan's condition of a corner

def test_condition_of_each_quadrature_corner():
    plan = {"conditions": {point.name: band.content(point) for point in SPEC.grid("frequency")}, "crossings": {}}
    names = {corner: quadrature._condition(plan, SPEC.corner(corner)) for corner in CORNERS}
    print(names)
    assert names == {"tt": "tt_1.2V_27C", "slow": "slow_1.08V_125C", "fast": "fast_1.32V_-40C"}


# a plan that does not reach past both ends of the band

@pytest.mark.parametrize("value, span", [(1e-4, (2.0, 40.0)), (0.0, (5.0, 40.0)), (-1e-4, (5.0, 40.0))],
                         ids=["just above zero", "zero", "just below zero"])
def test_plan_margin_at_the_narrow_end(value, span):
    shorter = table()
    shorter.margin[2.0] = value
    budget = quadrature.Budget(shorter, GUARD)
    print(f"margin {value:+g} % at 2 um: live span {budget.span}")
    assert budget.span == span


def test_plan_margin_under_zero_inside_the_span_fails():
    shorter = table()
    shorter.margin[20.0] = -0.37
    with pytest.raises(CouplingError, match="inside the live span"):
        quadrature.Budget(shorter, GUARD)
