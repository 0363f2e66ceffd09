"""Design specification tests"""

import re
import shutil
from pathlib import Path

import pytest

from murqo import spec
from murqo.spec import SpecError, load

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "specs" / "qrxo.toml"
LIMITS = ROOT / "signoff" / "qrxo.limits.toml"
KEYS = [(section, key, bounds) for section, table in (("targets", spec.TARGETS), ("core", spec.CORE), ("bank", spec.BANK), ("plan", spec.PLAN),
                                                                    ("lag", spec.LAG), ("coupling", spec.COUPLING))
        for key, bounds in table.items()]

# The locked rows are tighter than these two bounds and are checked on their own below.
LOCKED = {("current_ma", spec.TARGETS["current_ma"][2]), ("swing_mvpp", spec.TARGETS["swing_mvpp"][1])}


def copy(tmp_path, text=None):
    """Copy the spec and its limits into tmp_path with the same layout, so the spec's limits path still holds."""
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff" / LIMITS.name)
    path = tmp_path / "specs" / SPEC.name
    path.write_text(SPEC.read_text() if text is None else text)
    return path


def setting(text, key, value):
    """Set key to the TOML text value, or drop its line when value is None."""
    line = "" if value is None else f"{key} = {value}\n"
    text, count = re.subn(rf"^{key} = .*\n", line, text, flags=re.M)
    assert count == 1, key
    return text


def without_section(text, section):
    kept, inside = [], False
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            inside = line.strip() == f"[{section}]"
        if not inside:
            kept.append(line)
    return "".join(kept)


def refused(path, *words):
    with pytest.raises(SpecError) as caught:
        load(path)
    message = str(caught.value)
    print(message)
    for word in words:
        assert word in message
    return message


def toml(value):
    return repr(float(value))


# the locked spec

def test_real_spec_loads():
    loaded = load(SPEC)
    assert loaded.kit == "ihp-sg13g2"
    assert loaded.band == (2.40, 2.48)
    assert loaded.targets.current_ma <= loaded.row("core_current").high
    assert loaded.targets.swing_mvpp >= loaded.row("mixer_swing").low


def test_copy_loads(tmp_path):
    assert load(copy(tmp_path)).band == load(SPEC).band


def test_whole_numbers_read_as_floats(tmp_path):
    path = copy(tmp_path, setting(SPEC.read_text(), "current_ma", "10"))
    assert load(path).targets.current_ma == 10.0
    assert isinstance(load(path).targets.current_ma, float)


# keys

@pytest.mark.parametrize("section, key", [(section, key) for section, key, _ in KEYS])
def test_missing_key(tmp_path, section, key):
    path = copy(tmp_path, setting(SPEC.read_text(), key, None))
    refused(path, str(path), f"[{section}]", key)


@pytest.mark.parametrize("section", ["targets", "core", "bank", "plan", "lag", "coupling"])
def test_unknown_key(tmp_path, section):
    text = SPEC.read_text().replace(f"[{section}]\n", f"[{section}]\nflicker_corner = 1.0\n")
    refused(copy(tmp_path, text), f"[{section}]", "flicker_corner")


def test_unknown_top_key(tmp_path):
    text = SPEC.read_text().replace('kit = "ihp-sg13g2"\n', 'kit = "ihp-sg13g2"\nfoundry_run = 1\n')
    refused(copy(tmp_path, text), "foundry_run")


@pytest.mark.parametrize("key", ["kit", "limits"])
def test_missing_top_key(tmp_path, key):
    path = copy(tmp_path, setting(SPEC.read_text(), key, None))
    refused(path, str(path), key)


# values

@pytest.mark.parametrize("section, key, value", [
    (section, key, bound + side * 1e-3 * max(abs(bound), 1.0))
    for section, key, (_, low, high) in KEYS for side, bound in ((-1, low), (1, high))
])
def test_value_past_bound(tmp_path, section, key, value):
    path = copy(tmp_path, setting(SPEC.read_text(), key, toml(value)))
    refused(path, str(path), f"{section}.{key}", "lies outside")


@pytest.mark.parametrize("key, value", [
    (key, bound) for _, key, (_, low, high) in KEYS for bound in (low, high) if (key, bound) not in LOCKED
])
def test_value_on_bound(tmp_path, key, value):
    path = copy(tmp_path, setting(SPEC.read_text(), key, toml(value)))
    loaded = load(path)
    section = {**{name: loaded.targets for name in spec.TARGETS}, **{name: loaded.core for name in spec.CORE},
               **{name: loaded.bank for name in spec.BANK}, **{name: loaded.plan for name in spec.PLAN},
               **{name: loaded.lag for name in spec.LAG}, **{name: loaded.coupling for name in spec.COUPLING}}[key]
    assert getattr(section, key) == value


@pytest.mark.parametrize("key, value", [
    ("current_ma", '"10.0"'),
    ("current_ma", "true"),
    ("current_ma", "nan"),
    ("current_ma", "inf"),
    ("current_ma", "[10.0]"),
    ("switch_l_um", '"0.13u"'),
    ("load_w_um", "{ w = 4.0 }"),
])
def test_value_not_a_number(tmp_path, key, value):
    path = copy(tmp_path, setting(SPEC.read_text(), key, value))
    refused(path, str(path), key, "not a number")


def test_current_over_locked_limit(tmp_path):
    limit = load(SPEC).row("core_current").high
    path = copy(tmp_path, setting(SPEC.read_text(), "current_ma", toml(limit + 0.5)))
    refused(path, str(path), "current_ma", f"{limit:g} mA")


def test_current_on_locked_limit(tmp_path):
    limit = load(SPEC).row("core_current").high
    path = copy(tmp_path, setting(SPEC.read_text(), "current_ma", toml(limit)))
    assert load(path).targets.current_ma == limit


def test_swing_under_locked_limit(tmp_path):
    limit = load(SPEC).row("mixer_swing").low
    path = copy(tmp_path, setting(SPEC.read_text(), "swing_mvpp", toml(limit - 1)))
    refused(path, str(path), "swing_mvpp", f"{limit:g} mV")


# files and sections

def test_garbled_file(tmp_path):
    path = copy(tmp_path, SPEC.read_text().replace("[core]", "[core"))
    refused(path, str(path), "not TOML")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    refused(path, str(path), "no such file")


def test_missing_limits_file(tmp_path):
    path = copy(tmp_path, setting(SPEC.read_text(), "limits", '"../signoff/absent.limits.toml"'))
    refused(path, "absent.limits.toml", "no such file")


@pytest.mark.parametrize("section", ["targets", "core", "bank", "plan", "lag", "coupling"])
def test_missing_section(tmp_path, section):
    path = copy(tmp_path, without_section(SPEC.read_text(), section))
    refused(path, str(path), section)


def test_section_not_a_table(tmp_path):
    text = without_section(SPEC.read_text(), "core").replace('kit = "ihp-sg13g2"\n', 'kit = "ihp-sg13g2"\ncore = 1.0\n')
    refused(copy(tmp_path, text), "core must be a table")


def test_unknown_kit(tmp_path):
    path = copy(tmp_path, setting(SPEC.read_text(), "kit", '"nokit"'))
    refused(path, str(path), "nokit")
