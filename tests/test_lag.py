"""Lag table tests"""

import math

import pytest

from murqo import lag, sizing, spec as specification
from murqo.devices import Rppd
from murqo.kits import ihp_sg13g2 as kit
from murqo.lag import LagError, LagTable
from murqo.sizing import SizingError
from conftest import ROOT, sized_core

SPEC = specification.load(ROOT / "specs" / "qrxo.toml")
NEVER, DEAD = math.inf, math.nan
SHORT = (1.0, 1.5, 2.0, 2.5)


def locking_from(length, lengths=lag.LENGTHS):
    return [NEVER if each < length else 1.0 for each in lengths]


# reading and writing

def test_committed_table_reads():
    table = lag.read_table(ROOT / lag.TABLE)
    print(f"{len(table.times)} rows, stamp {table.stamp}")
    assert table.lengths == lag.LENGTHS
    assert len(table.times) == len(SPEC.corners) * len(lag.SIDES)


def test_missing_table_fails(tmp_path):
    with pytest.raises(LagError, match="no such file"):
        lag.read_table(tmp_path / "lag.csv")


@pytest.mark.parametrize("text", [
    "corner_side,1,1.5\ntt_12,1.0,0.9\n",
    "# stamp abc\ncorner,1,1.5\ntt_12,1.0,0.9\n",
    "# stamp abc\ncorner_side,1,1.5\ntt_12,1.0\n",
    "# stamp abc\ncorner_side,1,1.5\ntt_12,slow,0.9\n",
    "# stamp abc\ncorner_side,1,1.5\ntt_12,nan,0.9\n",
    "# stamp abc\ncorner_side,1,1.5\ntt_12,-0.001,0.9\n",
    "# stamp abc\ncorner_side,1,1.5\ntt_12,1.0,0.9\ntt_12,1.1,0.9\n",
    "# stamp abc\ncorner_side,1.5,1\ntt_12,1.0,0.9\n",
    "# stamp abc\ncorner_side,1,1\ntt_12,1.0,0.9\n",
    "# stamp abc\ncorner_side,1,1.5\n",
], ids=["no stamp", "header", "short row", "not a number", "nan", "negative", "repeated", "falling lengths",
        "equal lengths", "no rows"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "lag.csv"
    path.write_text(text)
    with pytest.raises(LagError):
        lag.read_table(path)


def test_zero_lock_time_reads(tmp_path):
    path = tmp_path / "lag.csv"
    path.write_text("# stamp abc\ncorner_side,1,1.5\ntt_12,0.000,0.9\n")
    assert lag.read_table(path).times["tt_12"] == [0.0, 0.9]


def test_round_trip_keeps_never_and_dead(tmp_path):
    table = LagTable("abc", (1.0, 1.5, 2.0), {"tt_12": [NEVER, 1.234, 0.9], "fast_hot_12": [DEAD, DEAD, 1.1]})
    table.write(tmp_path / "lag.csv")
    print((tmp_path / "lag.csv").read_text())
    read = lag.read_table(tmp_path / "lag.csv")
    assert (read.stamp, read.lengths) == ("abc", (1.0, 1.5, 2.0))
    assert read.times["tt_12"] == [NEVER, 1.234, 0.9]
    assert math.isnan(read.times["fast_hot_12"][0]) and math.isnan(read.times["fast_hot_12"][1])
    assert read.times["fast_hot_12"][2] == 1.1


# threshold of one row

@pytest.mark.parametrize("times, expected", [
    ([NEVER, NEVER, 1.2, 1.1], 2.0),
    ([1.0, NEVER, 1.2, 1.1], 2.0),
    ([1.0, 1.1, 1.2, 1.1], 1.0),
    ([1.0, 1.1, 1.2, NEVER], None),
    ([1.0, 1.1, 1.2, DEAD], None),
    ([DEAD, NEVER, 1.5, DEAD, 1.1], 2.0),
], ids=["locks from the third", "never after a lock", "locks everywhere", "longest never", "longest dead",
        "dead entries"])
def test_threshold(times, expected):
    lengths = SHORT + (3.0,) if len(times) == 5 else SHORT
    assert LagTable("abc", lengths, {"row": times}).threshold("row") == expected


def test_dead_entry_after_never_is_not_a_failure():
    # the cores are dead at 1.5 um, so a lag of 1.5 um or more never leaves them in the wrong sense here
    assert LagTable("abc", SHORT, {"row": [NEVER, DEAD, 1.2, 1.1]}).threshold("row") == 1.5


# sizing from the table

@pytest.fixture(scope="module")
def sized():
    print("lag: sizing the core for the stamp", flush=True)
    result = sized_core(SPEC)
    arguments = (result.core, result.diode, result.reference, SPEC.core.output_load_ff * 1e-15)
    return lag.stamp(SPEC, *arguments), arguments


def choose(sized, rows, lengths=lag.LENGTHS, stamp=None):
    real, arguments = sized
    return lag.size(SPEC, LagTable(stamp or real, lengths, rows), *arguments)


@pytest.mark.parametrize("names", [("fast_18", "tt_12"), ("tt_12", "fast_18")])
def test_weakest_row_in_either_order(sized, names):
    """fast_18 needs 2 um and tt_12 1.5 um, and fast_18 sorts first by name."""
    rows = {"fast_18": locking_from(2.0), "tt_12": locking_from(1.5)}
    choice = choose(sized, {name: rows[name] for name in names})
    print(choice)
    assert choice.weakest == ("fast_18", 2.0)


def test_chosen_length_against_the_margin(sized):
    choice = choose(sized, {"tt_18": locking_from(2.0)})
    needed = SPEC.lag.margin * Rppd("lag", SPEC.lag.w_um, 2.0).resistance()
    shorter = Rppd("lag", SPEC.lag.w_um, round(choice.lag.l - kit.GRID, 4)).resistance()
    print(f"lag {choice.lag.l:g} um, {choice.resistance_ohm:.2f} ohm, needed {needed:.2f} ohm, "
          f"one step shorter {shorter:.2f} ohm")
    assert choice.threshold_ohm == pytest.approx(260.0 * 2.0 / 1.006 + 70.0)
    assert choice.resistance_ohm >= needed > shorter


def test_stale_stamp_fails(sized):
    with pytest.raises(LagError, match="another core"):
        choose(sized, {"tt_18": locking_from(2.0)}, stamp="0123456789abcdef")


def test_row_that_never_locks_fails(sized):
    with pytest.raises(LagError, match="slow_18"):
        choose(sized, {"tt_18": locking_from(2.0), "slow_18": [NEVER] * len(lag.LENGTHS)})


def test_row_dead_everywhere_is_skipped(sized):
    alone = choose(sized, {"tt_18": locking_from(2.0)})
    both = choose(sized, {"tt_18": locking_from(2.0), "fast_hot_12": [DEAD] * len(lag.LENGTHS)})
    assert both == alone


@pytest.mark.parametrize("short, fails", [(0.0, False), (0.005, True)])
def test_choice_past_the_longest_length(sized, short, fails):
    """A 2 um threshold gives the lag of the margin; a table one grid step shorter than that lag is refused."""
    chosen = lag.length_for(SPEC, SPEC.lag.margin * Rppd("lag", SPEC.lag.w_um, 2.0).resistance())
    longest = round(chosen - short, 3)
    rows = {"tt_18": [NEVER, 1.2, 1.1]}
    if fails:
        with pytest.raises(LagError, match="beyond"):
            choose(sized, rows, (1.0, 2.0, longest))
    else:
        assert choose(sized, rows, (1.0, 2.0, longest)).lag.l == longest


# length for a resistance

def resistance(length):
    return Rppd("lag", SPEC.lag.w_um, length).resistance()


@pytest.mark.parametrize("ohms, expected", [
    (resistance(2.0), 2.0),
    (resistance(2.0) + 1e-6, 2.005),
    (resistance(kit.RPPD_L[0]) - 1.0, kit.RPPD_L[0]),
    (resistance(200.0), 200.0),
])
def test_length_for(ohms, expected):
    assert lag.length_for(SPEC, ohms) == expected


def test_length_past_200_um_fails():
    with pytest.raises(SizingError, match="200"):
        lag.length_for(SPEC, resistance(200.0) + 1e-6)
