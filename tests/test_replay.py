import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.characterise import CharacteriseError, parse_measures, run_deck  # noqa: E402
from yokedrail.replay import ReplayError, replay_deck, seconds, stopped_at  # noqa: E402
from yokedrail.waveform import WaveformError  # noqa: E402

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TABLES = ROOT / "tests" / "cases" / "waveform"
TABLE = TABLES / "table.txt"
BENCH = """* a bench
V1 a 0 pwl(0 0 1n 1)
.control
tran 0.1n 750n 0 0.5n
wrdata a.txt v(a)
.endc
.end
"""


# PLAYBACK

def test_measures_of_the_played_table_are_those_of_its_samples(tmp_path):
    deck = replay_deck(TABLE, ["v(in)", "i(Vin)"], [
        "meas tran top max i(vin)", "meas tran low min i(Vin)", "meas tran middle find v(in) at=1n",
        "meas tran half when v(in)=0.825 rise=1", "meas tran area integ i(vin)"])
    text, _ = run_deck(tmp_path, deck, KIT_ROOT)
    found = parse_measures(text, ["top", "low", "middle", "half", "area"])
    assert found["top"] == pytest.approx(3.7e-5, rel=1e-6)
    assert found["low"] == pytest.approx(-1.25e-6, rel=1e-6)
    assert found["middle"] == pytest.approx(1.65, rel=1e-6)
    assert found["half"] == pytest.approx(0.5e-9, rel=1e-6)
    area = 1e-9 * (-1.25e-6 + 3.7e-5) / 2 + 1.5e-9 * (3.7e-5 - 4e-7) / 2
    assert found["area"] == pytest.approx(area, rel=1e-6)


def test_a_column_name_is_replaced_only_where_it_stands_whole(tmp_path):
    table = tmp_path / "outputs.txt"
    table.write_text(" time v(z1) v(z10) v(xz1)\n 0 0 1 2\n 1e-9 3 4 5\n")
    deck = replay_deck(table, ["v(z1)", "v(z10)"], ["meas tran a max v(z10) from=0 to=1n", "let b = v(z1) + v(xz1)"])
    assert "meas tran a max v(v_z10) from=0 to=1n" in deck.splitlines()
    assert "let b = v(v_z1) + v(xz1)" in deck.splitlines()


def test_a_measure_of_a_column_not_played_back_prints_no_value(tmp_path):
    deck = replay_deck(TABLE, ["v(in)"], ["meas tran top max i(vin)"])
    text, _ = run_deck(tmp_path, deck, KIT_ROOT)
    with pytest.raises(CharacteriseError, match="ngspice printed no value for 1 measures, first top"):
        parse_measures(text, ["top"])


def test_columns_that_would_share_a_node_fail(tmp_path):
    table = tmp_path / "two.txt"
    table.write_text(" time v(a.b) v(a_b)\n 0 0 1\n 1e-9 3 4\n")
    with pytest.raises(ReplayError, match=r"columns v\(a.b\) and v\(a_b\) would play back on one node v_a_b"):
        replay_deck(table, ["v(a.b)", "v(a_b)"], [])


@pytest.mark.parametrize("case, columns, says", [
    ("absent.txt", ["v(in)"], "cannot read"),
    ("not_a_number.txt", ["v(in)"], "line 3 holds something that is not a number"),
    ("table.txt", ["v(in)", "v(out)"], "line 1 has no column v(out)"),
])
def test_a_missing_or_garbled_table_fails(case, columns, says):
    with pytest.raises(WaveformError, match=re.escape(says)):
        replay_deck(TABLES / case, columns, [])


# SHORTER RUNS

@pytest.mark.parametrize("text, value", [("750n", 750e-9), ("0.5N", 0.5e-9), ("3.1e-6", 3.1e-6), ("2us", 2e-6),
                                         ("1", 1.0), (".2p", 0.2e-12)])
def test_spice_times_are_read_in_seconds(text, value):
    assert seconds(text) == pytest.approx(value, rel=1e-12)


def test_a_garbled_time_fails():
    with pytest.raises(ReplayError, match="'75q' is not a time"):
        seconds("75q")


def test_the_run_stops_where_asked_and_keeps_its_steps():
    assert "tran 0.1n 102n 0 0.5n" in stopped_at(BENCH, 102).splitlines()
    assert stopped_at(BENCH, 749.999).count("tran ") == 1


@pytest.mark.parametrize("stop", [750, 750.001, 0])
def test_a_stop_outside_the_run_fails(stop):
    with pytest.raises(ReplayError, match=f"cannot stop at {stop:g} ns: it runs from 0 to 750 ns"):
        stopped_at(BENCH, stop)


def test_a_stop_before_the_written_data_starts_fails():
    late = BENCH.replace("tran 0.1n 750n 0 0.5n", "tran 5p 1240n 200n")
    assert "tran 5p 200.001n 200n" in stopped_at(late, 200.001).splitlines()
    with pytest.raises(ReplayError, match="cannot stop at 200 ns: it runs from 200 to 1240 ns"):
        stopped_at(late, 200)


@pytest.mark.parametrize("deck, count", [(BENCH.replace("tran 0.1n 750n 0 0.5n\n", ""), 0),
                                         (BENCH.replace("wrdata", "reset\ntran 0.1n 80n\nwrdata"), 2)])
def test_a_deck_without_one_run_fails(deck, count):
    with pytest.raises(ReplayError, match=f"the deck has {count} tran commands, not one"):
        stopped_at(deck, 50)
