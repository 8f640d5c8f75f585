import itertools
import os
import shutil
import sys
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.characterise import (  # noqa: E402
    LOADS_PF, SLEWS_NS, THRESHOLDS, Arc, Cell, CharacteriseError, cell_text, characterise, evaluate, load_corners,
    parse_measures, run_deck, side_states, slowest)

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "yokedrail.limits.toml"
CASES = ROOT / "tests" / "cases" / "characterise"
INVERTER = Cell("yo_inv_x1", 1.0, ["A"], {"Y": "!A"}, [Arc("Y", "A", "negative_unate")], ["A", "Y", "VDD", "VSS"])
NMOS_UM, PMOS_UM = (0.8, 0.45), (1.8, 0.45)


def typical_corners():
    return [corner for corner in load_corners(LIMITS) if corner.process == "tt"]


def two_input(function):
    return Cell("yo_two", 1.0, ["A", "B"], {"Y": function}, [Arc("Y", "A", "non_unate")], ["A", "B", "Y", "VDD", "VSS"])


def group(parent, kind, name=None):
    found = [child for child in parent.get_groups(kind) if name is None or child.args[0] == name]
    assert len(found) == 1, f"{len(found)} {kind} groups named {name}"
    return found[0]


# WORST SIDE STATE

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_picks_the_greater_delay(order):
    pairs = [(1.0e-10, 3.0e-11), (1.2e-10, 2.0e-11)][::order]
    assert slowest(pairs) == (1.2e-10, 2.0e-11)


def test_slowest_of_nothing_is_an_error():
    with pytest.raises(CharacteriseError):
        slowest([])


@pytest.mark.parametrize("rise, fall", [(0.005, 0.006), (0.006, 0.005)])
def test_pin_capacitance_is_the_larger_edge(rise, fall):
    grid = [[0.1] * len(LOADS_PF) for _ in SLEWS_NS]
    tables = {edge: {"delay": grid, "slew": grid, "energy": grid} for edge in ("r", "f")}
    lines = cell_text(INVERTER, {0: (tables, {"low": 1.0, "high": 1.0}, {"rise": rise, "fall": fall})})
    assert "      capacitance : 0.006;" in lines


# FUNCTIONS

@pytest.mark.parametrize("function, truth", [
    ("!A", lambda a, b: 1 - a),
    ("A & B", lambda a, b: a & b),
    ("A | B", lambda a, b: a | b),
    ("A ^ B", lambda a, b: a ^ b),
    ("!(A & B)", lambda a, b: 1 - (a & b)),
])
def test_evaluate_matches_the_truth_table(function, truth):
    for a, b in itertools.product((0, 1), repeat=2):
        assert evaluate(function, {"A": a, "B": b}) == truth(a, b)


@pytest.mark.parametrize("function", ["A &", "(A", "A & C"])
def test_garbled_function_is_an_error(function):
    with pytest.raises(CharacteriseError):
        evaluate(function, {"A": 1, "B": 0})


def test_and_moves_only_with_the_other_input_high():
    assert side_states(two_input("A & B"), Arc("Y", "A", "positive_unate")) == [{"B": 1}]


def test_xor_moves_with_either_state_of_the_other_input():
    assert side_states(two_input("A ^ B"), Arc("Y", "A", "non_unate")) == [{"B": 0}, {"B": 1}]


# NGSPICE RUNS AND MEASURES

@pytest.mark.parametrize("past, crosses", [(0.001, True), (-0.001, False)])
def test_crossing_just_past_and_just_short_of_70_percent(tmp_path, past, crosses):
    level = THRESHOLDS["slew_upper"] * 3.3
    deck = "\n".join(["* 70% crossing", f"Vx x 0 pwl(0 0 1n {level + past:.4f})", ".tran 10p 2n",
                      f".meas tran crossing when v(x)={level:.4f} rise=1", ".end", ""])
    text, _ = run_deck(tmp_path, deck, KIT_ROOT)
    if crosses:
        assert 0 < parse_measures(text, ["crossing"])["crossing"] < 1e-9
    else:
        with pytest.raises(CharacteriseError, match="crossing"):
            parse_measures(text, ["crossing"])


def test_garbled_measure_value_is_an_error():
    with pytest.raises(CharacteriseError):
        parse_measures("delay_r_0_0_0 = garbage\n", ["delay_r_0_0_0"])


def test_missing_measure_is_an_error():
    with pytest.raises(CharacteriseError, match="delay_f_0_0_0"):
        parse_measures("delay_r_0_0_0      =   1.23456e-10\n", ["delay_r_0_0_0", "delay_f_0_0_0"])


# ngspice stops on the first line but only warns about the second, drops it and runs on.
@pytest.mark.parametrize("garbled", ["Zq x 0 1k", "C1 x"])
def test_deck_with_a_garbled_element_line_is_an_error(tmp_path, garbled):
    deck = "\n".join(["* garbled", "Vx x 0 pwl(0 0 1n 3.3)", "R1 x 0 1k", garbled, ".tran 10p 2n",
                      ".meas tran crossing when v(x)=1.65 rise=1", ".end", ""])
    with pytest.raises(CharacteriseError):
        run_deck(tmp_path, deck, KIT_ROOT)


# WHOLE RUNS

def test_missing_netlist_writes_no_liberty(tmp_path):
    (tmp_path / "extracted").mkdir()
    with pytest.raises(CharacteriseError, match="missing"):
        characterise(["yo_inv_x1"], typical_corners(), tmp_path / "extracted", ROOT / "lef", ROOT / "cells",
                     tmp_path / "lib", tmp_path / "runs", KIT_ROOT, 1)
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The corner and the yo_inv_x1 group of a typical-corner run on the test netlist."""
    folder = tmp_path_factory.mktemp("typical")
    (folder / "extracted").mkdir()
    shutil.copy(CASES / "yo_inv_x1.spice", folder / "extracted")
    corners = typical_corners()
    characterise(["yo_inv_x1"], corners, folder / "extracted", ROOT / "lef", ROOT / "cells", folder / "lib",
                 folder / "runs", KIT_ROOT, 1)
    library = parse_liberty((folder / "lib" / f"yokedrail_{corners[0].name}.lib").read_text())
    return corners[0], group(library, "cell", "yo_inv_x1")


def test_inverter_arc_is_negative_unate(typical):
    _, cell = typical
    timing = group(group(cell, "pin", "Y"), "timing")
    assert (timing["related_pin"], timing["timing_sense"]) == ("A", "negative_unate")


def test_inverter_rise_delay_grows_with_load(typical):
    _, cell = typical
    rise = group(group(group(cell, "pin", "Y"), "timing"), "cell_rise").get_array("values")
    assert (numpy.diff(rise, axis=1) > 0).all(), rise


def test_internal_energy_is_a_small_positive_share_of_the_load_energy(typical):
    corner, cell = typical
    power = group(group(cell, "pin", "Y"), "internal_power")
    cycle = sum(group(power, kind).get_array("values")[0][-1] for kind in ("rise_power", "fall_power"))
    load_pj = LOADS_PF[-1] * corner.vdd ** 2
    assert 0 < cycle < 0.1 * load_pj, (cycle, load_pj)


# Coupling through the gate moves energy between the input and the supply from one edge to the other, but
# short-circuit current can only cost energy, so a whole cycle must be positive at every grid point.
def test_internal_energy_of_a_cycle_is_positive_at_every_grid_point(typical):
    _, cell = typical
    power = group(group(cell, "pin", "Y"), "internal_power")
    cycle = sum(group(power, kind).get_array("values") for kind in ("rise_power", "fall_power"))
    assert (cycle > 0).all(), cycle


def test_input_capacitance_is_near_the_gate_oxide_estimate(typical):
    _, cell = typical

    # Estimate only: 4.5 fF/um^2 is a rough oxide capacitance for the 3.3 V devices, with no overlap or Miller share.
    gate_pf = 4.5e-3 * (NMOS_UM[0] * NMOS_UM[1] + PMOS_UM[0] * PMOS_UM[1])

    measured = group(cell, "pin", "A")["capacitance"]
    assert 0.5 < measured / gate_pf < 2, (measured, gate_pf)
