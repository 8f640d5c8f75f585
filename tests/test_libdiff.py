import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.libdiff import Difference, differences, main, report, worst  # noqa: E402
from yokedrail.views import ViewError  # noqa: E402

LIBRARY = """library (test) {
  cell (yo_one) {
    cell_leakage_power : %(leakage)s;
    leakage_power () {
      when : "!A";
      value : 10;
    }
    pin (A) {
      direction : input;
      capacitance : %(capacitance)s;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_5x5) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("%(rise)s, 0.2", "0.3, 0.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("%(power)s, 2", "3, 4");
        }
      }
    }
  }
}
"""
BASE = {"leakage": 100, "capacitance": 0.002, "rise": 0.05, "power": 1}


def written(tmp_path, name, **changes):
    path = tmp_path / name
    path.write_text(LIBRARY % (BASE | changes))
    return path


def kinds(tmp_path, **changes):
    found = differences(written(tmp_path, "old.lib"), written(tmp_path, "new.lib", **changes))
    return {kind: difference for (_, kind), difference in worst(found).items()}


# A time may move 1% or 1 ps, whichever is more; 1 ps is 2% of the 0.05 ns entry.
@pytest.mark.parametrize("rise, within", [(0.05099, True), (0.0511, False), (0.04901, True), (0.0489, False)])
def test_time_moves_up_to_one_picosecond_where_that_is_more_than_one_percent(tmp_path, rise, within):
    assert (kinds(tmp_path, rise=rise)["cell_rise"].share() <= 1) == within


@pytest.mark.parametrize("changes, kind", [({"power": 1.0099}, "rise_power"), ({"capacitance": 0.0020199}, "capacitance"),
                                           ({"leakage": 100.99}, "leakage")])
def test_other_figures_move_up_to_one_percent(tmp_path, changes, kind):
    assert kinds(tmp_path, **changes)[kind].share() <= 1
    key, value = next(iter(changes.items()))
    past = BASE[key] + 1.02 * (value - BASE[key])
    assert kinds(tmp_path, **{key: past})[kind].share() > 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_figure_furthest_past_its_tolerance(order):
    small = Difference("yo_one", "cell_rise", "a", 1.0, 1.005)
    large = Difference("yo_one", "cell_rise", "b", 1.0, 1.02)
    found = [small, large] if order == 0 else [large, small]
    assert worst(found) == {("yo_one", "cell_rise"): large}


def test_a_figure_of_zero_may_not_move():
    assert Difference("yo_one", "rise_power", "a", 0.0, 0.0).share() == 0
    assert Difference("yo_one", "rise_power", "a", 0.0, 1e-9).share() == float("inf")


def test_report_names_every_kind_and_says_whether_all_are_within(tmp_path):
    text, within = report(written(tmp_path, "old.lib"), written(tmp_path, "new.lib", power=1.5))
    assert not within and text.splitlines()[-1] == "some figure is out of tolerance"
    assert [line.split()[1] for line in text.splitlines()[2:-1]] == ["cell_rise", "rise_power", "capacitance", "leakage"]


def test_command_exits_nonzero_past_tolerance(tmp_path, capsys):
    old, new = written(tmp_path, "old.lib"), written(tmp_path, "new.lib", leakage=102)
    assert main([str(old), str(old)]) == 0
    assert main([str(old), str(new)]) == 1


def test_figure_in_only_one_library_is_refused(tmp_path):
    old = written(tmp_path, "old.lib")
    new = tmp_path / "new.lib"
    new.write_text(old.read_text().replace('      when : "!A";\n      value : 10;\n', '      when : "A";\n      value : 10;\n'))
    with pytest.raises(ViewError, match=r"yo_one: leakage when (!A|A) is only in"):
        differences(old, new)


def test_cell_missing_from_the_old_library_is_refused(tmp_path):
    with pytest.raises(ViewError, match="old.lib: no cell yo_two"):
        differences(written(tmp_path, "old.lib"), written(tmp_path, "new.lib"), ["yo_two"])


def test_garbled_and_missing_libraries_are_refused(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (test) {\n  cell (yo_one) {\n")
    with pytest.raises(ViewError, match="not Liberty"):
        differences(written(tmp_path, "old.lib"), garbled)
    assert main([str(tmp_path / "none.lib"), str(written(tmp_path, "old.lib"))]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_garbled_number_is_refused(tmp_path):
    with pytest.raises(ViewError, match="capacitance is not a number"):
        differences(written(tmp_path, "old.lib"), written(tmp_path, "new.lib", capacitance="x1"))
