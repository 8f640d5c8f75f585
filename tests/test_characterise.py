import itertools
import os
import re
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
    CAPACITANCE_LOAD_PF, IDLE_NS, LOADS_PF, MAX_STEP_PS, OPTIONS, SETTLE_NS, SLEWS_NS, STEP_PS, THRESHOLDS, Cell,
    STAGE_SHARE, CharacteriseError, arcs, bias_capacitance, bias_deck, cell_text, characterise, deck_parts, edge_time, evaluate,
    event_deck, event_figures, events, flipped, instance_lines, joined, leakage_states, library_text, load_cell, load_corners,
    main, next_state, one_round, output_stage, parse_measures, path_to, ramp_ns, reached, read_netlist, run_deck,
    settle_deck, settle_time, settled_nodes, shown, slowest, source_lines, sources, statetable_text, vectors,
    wanted_measures)
from yokedrail.views import unquoted  # noqa: E402

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "yokedrail.limits.toml"
CASES = ROOT / "tests" / "cases" / "characterise"
INVERTER = Cell("yo_inv_x1", 1.0, ["A", "Y", "VDD", "VSS"], ["A"], {"Y": "!A"})
CVSL = Cell("yo_cvsl", 1.0, ["A", "A_B", "B", "B_B", "Z", "ZB", "IDD", "VDD", "VSS"], ["A", "A_B", "B", "B_B"],
            {"Z": "IZ", "ZB": "!IZ"}, {"IZ": ("A & B", "A_B | B_B")}, "!(A & A_B) & !(B & B_B)", {"IDD": 0.8})
NMOS_UM, PMOS_UM = (0.8, 0.45), (1.8, 0.45)


def typical_corners():
    return [corner for corner in load_corners(LIMITS) if corner.process == "tt"]


def two_input(function):
    return Cell("yo_two", 1.0, ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], {"Y": function})


def arc(cell, pin, related):
    return next(found for found in arcs(cell) if (found.pin, found.related) == (pin, related))


def grid(value):
    return [[value] * len(LOADS_PF) for _ in SLEWS_NS]


def group(parent, kind, name=None):
    found = [child for child in parent.get_groups(kind) if name is None or child.args[0] == name]
    assert len(found) == 1, f"{len(found)} {kind} groups named {name}"
    return found[0]


# WORST SIDE STATE

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_picks_the_greater_delay(order):
    candidates = [(1.0e-10, 3.0e-11, 0), (1.2e-10, 2.0e-11, 1)][::order]
    assert slowest(candidates) == (1.2e-10, 2.0e-11, 1)


def test_slowest_of_nothing_is_an_error():
    with pytest.raises(CharacteriseError):
        slowest([])


@pytest.mark.parametrize("rise, fall", [(0.005, 0.006), (0.006, 0.005)])
def test_pin_capacitance_lies_midway_between_rise_and_fall(rise, fall):
    figures = [{"delay": {"Y": grid(0.1)}, "slew": {"Y": grid(0.1)}, "energy": grid(0.01), "leakage": {(level,): 1.0}} for level in (0, 1)]
    lines = cell_text(INVERTER, {"A": (figures, {"rise": rise, "fall": fall})})
    assert [line.strip() for line in lines if line.strip().startswith(("capacitance", "rise_cap", "fall_cap"))] == [
        "capacitance : 0.0055;", f"rise_capacitance : {rise:g};", f"fall_capacitance : {fall:g};"]


@pytest.mark.parametrize("order", [1, -1])
def test_table_takes_the_slower_side_state_at_each_point(order):
    delays = [0.3, 0.5][::order]
    figures = [{"delay": {"Z": grid(delay), "ZB": grid(delay)}, "slew": {"Z": grid(delay / 2), "ZB": grid(delay / 2)},
                "energy": grid(delay / 10), "leakage": {}} for delay in delays]
    results = {pin: (figures if pin in ("A_B", "B_B") else figures[:1], {"rise": 0.002, "fall": 0.002}) for pin in CVSL.inputs}
    results[None] = {"IDD": 0.001}
    text = "\n".join(cell_text(CVSL, results))
    z_pin = text[text.index("pin (Z)"):text.index("pin (ZB)")]
    falling = z_pin[z_pin.index('related_pin : "A_B"'):]
    assert '"0.5, 0.5, 0.5, 0.5, 0.5"' in falling[falling.index("cell_fall"):falling.index("fall_transition")]
    assert '"0.25, 0.25, 0.25, 0.25, 0.25"' in falling[falling.index("fall_transition"):]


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


@pytest.mark.parametrize("function", ["A &", "(A", "A & C", "", "A + B", "!"])
def test_garbled_function_is_an_error(function):
    with pytest.raises(CharacteriseError):
        evaluate(function, {"A": 1, "B": 0})


def test_and_moves_only_with_the_other_input_high():
    found = arc(two_input("A & B"), "Y", "A")
    assert found.sense == "positive_unate"
    assert {edge: [event.before for event in made] for edge, made in found.events.items()} == {"r": [(0, 1)], "f": [(1, 1)]}


def test_xor_moves_with_either_state_of_the_other_input():
    found = arc(two_input("A ^ B"), "Y", "A")
    assert found.sense == "non_unate"
    assert sorted(event.before for event in found.events["r"]) == [(0, 0), (1, 1)]


def test_inverter_arc_is_derived_negative_unate():
    assert [(found.pin, found.related, found.sense) for found in arcs(INVERTER)] == [("Y", "A", "negative_unate")]


# STATE-HOLDING CELLS

def test_cvsl_true_rail_only_raises_z():
    found = arc(CVSL, "Z", "A")
    assert (found.sense, list(found.events)) == ("positive_unate", ["r"])
    assert [(event.before, event.state) for event in found.events["r"]] == [((0, 0, 1, 0), (0,))]


def test_cvsl_false_rail_lowers_z_from_the_spacer_and_from_b_valid():
    found = arc(CVSL, "Z", "A_B")
    assert (found.sense, list(found.events)) == ("negative_unate", ["f"])
    assert sorted(event.before for event in found.events["f"]) == [(0, 0, 0, 0), (0, 0, 1, 0)]


def test_cvsl_holds_in_the_spacer():
    assert next_state(CVSL, (0, 0, 0, 0), (1,)) == (1,) and next_state(CVSL, (0, 0, 0, 0), (0,)) == (0,)
    assert next_state(CVSL, (0, 0, 0, 0), (None,)) == (None,)


def test_cvsl_every_arc_moves_both_outputs_together():
    for event in events(CVSL):
        assert [pin for pin, _ in event.switched] == ["Z", "ZB"]


def test_path_reaches_a_held_one_through_the_spacer():
    path = path_to(CVSL, (0, 0, 0, 0), (1,))
    assert path[0] == (1, 0, 1, 0) and path[-1] == (0, 0, 0, 0)
    state = next_state(CVSL, path[0], (None,))
    for vector in path[1:]:
        state = next_state(CVSL, vector, state)
    assert state == (1,) and shown(CVSL, path[-1], state) == {"Z": 1, "ZB": 0}


def test_statetable_has_a_row_for_each_legal_vector_and_none_for_illegal_ones():
    rows = [line.strip().rstrip(', \\";') for line in statetable_text(CVSL)[2:-1]]
    assert len(rows) == 9
    assert "H L H L : - : H" in rows and "L L L L : - : N" in rows and "L H L H : - : L" in rows
    assert not any(row.startswith(("H H", "L L H H", "H L H H")) for row in rows)


def test_leakage_comes_only_from_vectors_that_set_the_state():
    spacer, valid = (0, 0, 1, 0), (1, 0, 1, 0)
    figures = [{"leakage": {spacer: 5.0, valid: 2.0}}, {"leakage": {valid: 4.0}}]
    assert leakage_states(CVSL, {"A": (figures, {})}) == {valid: 3.0}


def test_c_element_with_clear_has_every_arc_it_needs():
    cell = load_cell(ROOT / "cells/yo_c2r/yo_c2r.toml", ROOT / "lef/yo_c2r.lef")
    found = {(found.related, found.sense): sorted(found.events) for found in arcs(cell)}
    assert found == {("A", "positive_unate"): ["f", "r"], ("B", "positive_unate"): ["f", "r"],
                     ("CLR", "negative_unate"): ["f", "r"]}
    clearing = arc(cell, "Q", "CLR").events["f"]
    assert sorted(event.before[:2] for event in clearing) == [(0, 1), (1, 0), (1, 1)]


def test_node_both_set_and_reset_is_an_error():
    clash = Cell("yo_clash", 1.0, ["A", "B", "Q", "VDD", "VSS"], ["A", "B"], {"Q": "IQ"}, {"IQ": ("A", "B")})
    with pytest.raises(CharacteriseError, match="both set and reset"):
        arcs(clash)


def test_legal_that_allows_nothing_is_an_error():
    with pytest.raises(CharacteriseError, match="legal"):
        arcs(Cell("yo_none", 1.0, ["A", "Y", "VDD", "VSS"], ["A"], {"Y": "!A"}, legal="A & !A"))


def test_input_that_moves_nothing_is_an_error():
    with pytest.raises(CharacteriseError, match="never moves"):
        arcs(two_input("A"))


def test_state_that_no_run_of_inputs_reaches_is_an_error():
    stuck = Cell("yo_stuck", 1.0, ["A", "Q", "VDD", "VSS"], ["A"], {"Q": "IQ"}, {"IQ": ("A", "0")})
    with pytest.raises(CharacteriseError, match="no run of inputs"):
        path_to(stuck, (0,), (0,))


# STATE THAT READS OTHER NODES

# N remembers A while B is high, and Q follows B once N is set, so a rising A with B high needs two rounds.
CHAIN = Cell("yo_chain", 1.0, ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], {"Y": "Q"},
             {"N": ("A", "!A & !B"), "Q": ("N & B", "!B")})
# Each node copies the one before it, so a move of A settles after three rounds.
RIPPLE = Cell("yo_ripple", 1.0, ["A", "Y", "VDD", "VSS"], ["A"], {"Y": "N3"},
              {"N1": ("A", "!A"), "N2": ("N1", "!N1"), "N3": ("N2", "!N2")})


@pytest.fixture(scope="module")
def sensor(tmp_path_factory):
    """The committed description of yo_cscd, with an area that the tests do not read."""
    lef = tmp_path_factory.mktemp("lef") / "yo_cscd.lef"
    lef.write_text("MACRO yo_cscd\n  SIZE 60 BY 15.12 ;\nEND yo_cscd\n")
    return load_cell(ROOT / "cells/yo_cscd/yo_cscd.toml", lef)


def statetable_rows(cell):
    rows = []
    for line in statetable_text(cell)[2:-1]:
        rows.append([part.split() for part in line.strip().rstrip(', \\";').split(":")])
    return rows


def looked_up(cell, vector, state):
    """The state after one look-up in the statetable, as a Liberty reader that takes the first row that fits and does
    not look again. A node whose level is None fits only a - column, and a row with N keeps the node's level."""
    for levels, held, after in statetable_rows(cell):
        fits = [word == "-" or level == "LH".index(word) for word, level in zip(levels + held, vector + state)]
        if all(fits):
            return tuple(level if word == "N" else "LH".index(word) for word, level in zip(after, state))
    return (None,) * len(cell.nodes)


def test_chain_settles_in_two_rounds():
    assert one_round(CHAIN, (1, 1), (0, 0)) == (1, 0)
    assert next_state(CHAIN, (1, 1), (0, 0)) == (1, 1)


def test_ripple_settles_in_three_rounds():
    assert one_round(RIPPLE, (1,), (0, 0, 0)) == (1, 0, 0)
    assert next_state(RIPPLE, (1,), (0, 0, 0)) == (1, 1, 1)
    assert [(found.related, found.sense, sorted(found.events)) for found in arcs(RIPPLE)] == [("A", "positive_unate", ["f", "r"])]


def test_chain_raises_y_from_a_through_its_second_node():
    found = arc(CHAIN, "Y", "A")
    assert (found.sense, list(found.events)) == ("positive_unate", ["r"])
    assert [(event.before, event.state) for event in found.events["r"]] == [((0, 1), (0, 0))]


@pytest.mark.parametrize("cell", [CHAIN, RIPPLE, CVSL], ids=["chain", "ripple", "cvsl"])
def test_one_look_up_in_the_statetable_gives_the_settled_state(cell):
    for vector in vectors(cell):
        for state in itertools.product((0, 1), repeat=len(cell.nodes)):
            assert looked_up(cell, vector, state) == next_state(cell, vector, state), (vector, state)


def test_chain_statetable_gives_the_second_round_at_once():
    rows = [" : ".join(" ".join(words) for words in row) for row in statetable_rows(CHAIN)]
    assert rows == ["L L : - - : L L", "L H : L - : N N", "L H : H - : N H", "H L : - - : H L", "H H : - - : H H"]


def test_unknown_node_leaves_unknown_only_what_it_decides():
    assert next_state(CHAIN, (0, 1), (None, 0)) == (None, None)
    assert next_state(CHAIN, (0, 1), (1, None)) == (1, 1)
    assert next_state(CHAIN, (0, 0), (None, None)) == (0, 0)


@pytest.mark.parametrize("cell", [CHAIN, CVSL], ids=["chain", "cvsl"])
def test_statetable_never_claims_a_level_that_the_description_leaves_unknown(cell):
    for vector in vectors(cell):
        for state in itertools.product((0, 1, None), repeat=len(cell.nodes)):
            wanted = next_state(cell, vector, state)
            found = looked_up(cell, vector, state)
            assert all(level is None or level == settled for level, settled in zip(found, wanted)), (vector, state)


def test_sensor_description_leaves_sense_open_and_stores_two_nodes(sensor):
    assert (sensor.inputs, sensor.bias, list(sensor.nodes), sensor.outputs) == (
        ["REQ", "CLR"], {"SENSE": "open"}, ["READY", "IDONE"], {"DONE": "IDONE"})


def test_sensor_arcs_are_req_both_edges_and_clr_falling_only(sensor):
    found = {(item.related, item.sense): {edge: [(event.before, event.state) for event in made]
                                          for edge, made in item.events.items()} for item in arcs(sensor)}
    assert found == {("REQ", "positive_unate"): {"r": [((0, 0), (1, 0))], "f": [((1, 0), (1, 1))]},
                     ("CLR", "negative_unate"): {"f": [((1, 0), (1, 1))]}}


def walked(cell, run):
    """DONE after each vector of a run, from the state that its first vector sets."""
    state, shown_levels = next_state(cell, run[0], (None,) * len(cell.nodes)), []
    for vector in run:
        state = next_state(cell, vector, state)
        shown_levels.append(shown(cell, vector, state)["DONE"])
    return shown_levels


# REQ CLR: a rising REQ sets DONE; a CLR that falls while REQ stays high does not (design review V2).
@pytest.mark.parametrize("run, wanted", [
    ([(0, 0), (1, 0), (1, 1), (1, 0)], [0, 1, 0, 0]),
    ([(0, 1), (1, 1), (1, 0), (0, 0), (1, 0)], [0, 0, 0, 0, 1]),
    ([(1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0)], [0, 0, 0, 0, 0, 1]),
])
def test_sensor_done_is_set_by_a_rising_req_only(sensor, run, wanted):
    assert walked(sensor, run) == wanted


def test_sensor_statetable_reads_ready_only_where_req_is_high_and_clr_low(sensor):
    rows = [" : ".join(" ".join(words) for words in row) for row in statetable_rows(sensor)]
    assert rows == ["L L : - - : H L", "L H : - - : H L", "H L : L - : N N", "H L : H - : N H", "H H : - - : L L"]
    for vector in vectors(sensor):
        for state in itertools.product((0, 1), repeat=2):
            assert looked_up(sensor, vector, state) == next_state(sensor, vector, state)


def test_stable_state_that_no_run_reaches_gives_no_event(sensor):
    assert next_state(sensor, (1, 0), (0, 1)) == (0, 1)
    assert ((1, 0), (0, 1)) not in reached(sensor)
    assert not [event for event in events(sensor) if event.state == (0, 1)]
    with pytest.raises(CharacteriseError, match="no run of inputs reaches"):
        path_to(sensor, (1, 0), (0, 1))


def test_sensor_at_power_up_knows_done_only_once_req_is_low_or_clr_high(sensor):
    unknown = (None, None)
    assert {vector: next_state(sensor, vector, unknown) for vector in vectors(sensor)} == {
        (0, 0): (1, 0), (0, 1): (1, 0), (1, 0): (None, None), (1, 1): (0, 0)}


# OPEN BIAS PINS

@pytest.fixture(scope="module")
def sensor_library(sensor):
    """The Liberty group of yo_cscd written from made-up figures: 3.5 ns to a rising DONE and 0.2 ns to a falling one."""
    results = {}
    for pin in sensor.inputs:
        figures = []
        for event in (event for event in events(sensor) if event.related == pin):
            delay = 3.5 if event.switched[0][1] else 0.2
            figures.append({"delay": {"DONE": grid(delay)}, "slew": {"DONE": grid(0.1)}, "energy": grid(delay / 10),
                            "leakage": {event.before: 480000.0}})
        results[pin] = (figures, {"rise": 0.005, "fall": 0.005})
    text = library_text(typical_corners()[0], [sensor], {"yo_cscd": results | {None: {"SENSE": 0.014}}})
    return group(parse_liberty(text), "cell", "yo_cscd")


def test_sensor_liberty_gives_sense_an_input_capacitance_and_no_arc(sensor_library):
    sense = group(sensor_library, "pin", "SENSE")
    assert (sense["direction"], sense["capacitance"]) == ("input", 0.014)
    done = group(sensor_library, "pin", "DONE")
    timings = {unquoted(timing["related_pin"]): timing for timing in done.get_groups("timing")}
    assert sorted(timings) == ["CLR", "REQ"]
    assert [len(timings["REQ"].get_groups(kind)) for kind in ("cell_rise", "cell_fall")] == [1, 1]
    assert [len(timings["CLR"].get_groups(kind)) for kind in ("cell_rise", "cell_fall")] == [0, 1]
    assert (timings["REQ"]["timing_sense"], timings["CLR"]["timing_sense"]) == ("positive_unate", "negative_unate")
    assert (done["state_function"], done["internal_node"]) == ("IDONE", "IDONE")


# The events start from REQ CLR = 00 and 10, and at 10 the stored READY decides the state.
def test_sensor_liberty_states_its_leakage_only_where_the_inputs_decide_the_state(sensor_library):
    assert [unquoted(power["when"]) for power in sensor_library.get_groups("leakage_power")] == ["!REQ & !CLR"]


def test_open_pin_has_no_source_in_any_copy(sensor):
    corner = typical_corners()[0]
    assert sources(sensor, corner) == {"dd": corner.vdd}
    for pin in sensor.inputs:
        for part in deck_parts(sensor, pin):
            deck = event_deck(sensor, pin, corner, Path("yo_cscd.spice"), Path("cornerMOShv.lib"), part)
            nets = re.findall(r"^X\S+ (\S+) ", deck, re.M)
            assert nets and len(set(nets)) == len(nets)
            assert not [line for line in deck.splitlines() if not line.startswith("X") and set(line.split()) & set(nets)]


def test_open_pin_capacitance_comes_from_an_ac_current_at_the_idle_vector(sensor):
    deck = bias_deck(sensor, typical_corners()[0], Path("yo_cscd.spice"), Path("cornerMOShv.lib"))
    assert ".tran" not in deck and wanted_measures(deck) == ["capacitance_SENSE"]
    assert re.search(r"^ISENSEopen0 0 senseopen0 dc 0 ac 1$", deck, re.M)
    assert {line.split(" 0 ", 1)[1] for line in deck.splitlines() if line.startswith(("VREQ", "VCLR"))} == {"pwl(0n 0)"}


def test_held_and_open_pins_share_the_bias_deck():
    both = Cell("yo_both", 1.0, ["A", "Y", "IDD", "SENSE", "VDD", "VSS"], ["A"], {"Y": "!A"}, bias={"IDD": 0.8, "SENSE": "open"})
    deck = bias_deck(both, typical_corners()[0], Path("cell.spice"), Path("cornerMOShv.lib"))
    assert wanted_measures(deck) == ["charge_IDD_r", "charge_IDD_f", "capacitance_SENSE"]
    assert re.search(r"^VIDDopen0 iddopen0 0 0.8$", deck, re.M) and not re.search(r"^VSENSE", deck, re.M)


@pytest.mark.parametrize("farads", [1e-21, 1.4e-14])
def test_open_capacitance_just_above_zero_is_taken(sensor, farads):
    found = bias_capacitance(sensor, typical_corners()[0], {"capacitance_SENSE": farads})
    assert found == {"SENSE": pytest.approx(farads * 1e12)}


@pytest.mark.parametrize("farads", [0.0, -1e-21])
def test_open_capacitance_of_zero_or_less_is_refused(sensor, farads):
    corner = typical_corners()[0]
    says = f"^yo_cscd SENSE at {corner.name}: an open pin's capacitance of .* fF is not positive$"
    with pytest.raises(CharacteriseError, match=says):
        bias_capacitance(sensor, corner, {"capacitance_SENSE": farads})


@pytest.mark.parametrize("rise, fall", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_held_pin_capacitance_takes_the_larger_edge(rise, fall):
    corner = typical_corners()[0]
    found = bias_capacitance(CVSL, corner, {"charge_IDD_r": -rise, "charge_IDD_f": fall})
    assert found == {"IDD": pytest.approx(3e-15 / corner.vdd * 1e12)}


# DESCRIPTIONS

def test_committed_cvsl_description_loads_with_its_bias_and_state():
    cell = load_cell(ROOT / "cells/yo_cvsl_and2/yo_cvsl_and2.toml", ROOT / "lef/yo_cvsl_and2.lef")
    assert cell.inputs == ["A", "A_B", "B", "B_B"] and cell.bias == {"IDD": 0.8} and list(cell.nodes) == ["IZ"]


@pytest.mark.parametrize("case, says", [
    ("unknown_key", "unknown key arc"),
    ("no_function", "lacks function"),
    ("stray_output", "Y is not in ports"),
    ("garbled_function", "'!A &' ends too early"),
    ("function_names_no_input", "'B' in '!B' is not an input"),
    ("function_names_a_rail", "'VDD' in '!A & VDD' is not an input"),
    ("function_not_a_string", "the function of Y is not a string"),
    ("name_not_a_string", "name is not a string"),
    ("ports_not_an_array", "ports is not an array"),
    ("port_not_a_string", "ports holds something other than strings"),
    ("state_not_a_table", "state IQ is not a table of a set and a reset string"),
    ("state_set_not_a_string", "state IQ is not a table of a set and a reset string"),
    ("garbled_state", "'A &' ends too early"),
    ("state_named_like_a_port", "state A has the name of a port"),
    ("garbled_legal", "'A & (' ends too early"),
    ("bias_not_a_number", 'a bias is not a number of volts or "open"'),
    ("bias_open_capitalised", 'a bias is not a number of volts or "open"'),
    ("bias_on_a_rail", "bias pin VDD is a rail or an output"),
    ("port_twice", "port A is in ports more than once"),
    ("ports_differ_in_case", "port A is in ports more than once, counting names that differ in case"),
    ("no_vss", "ports lack VSS"),
    ("no_input", "no port is an input"),
    ("binary", "not TOML"),
    ("drawn_word", "drawn is not true or false"),
    ("state_reads_an_undefined_node", "state IQ reads NEXT, which is neither an input nor a state node"),
    ("state_reads_a_node_in_another_case", "state IQ reads ready, which is neither an input nor a state node"),
    ("state_reads_an_output", "state IQ reads Y, which is neither an input nor a state node"),
    ("state_reads_a_bias_pin", "state IQ reads IDD, which is neither an input nor a state node"),
    ("state_never_settles", "yo_inv_x1: the state never settles at A=1, from P=0 Q=0"),
    ("state_set_and_reset_through_a_node", "yo_inv_x1: Q is both set and reset at A=1 with P=1 Q=0"),
])
def test_bad_description_names_its_file(case, says):
    path = CASES / "descriptions" / f"{case}.arcs.toml"
    with pytest.raises(CharacteriseError, match=re.escape(says)) as raised:
        load_cell(path, ROOT / "lef/yo_inv_x1.lef")
    assert str(raised.value).startswith(f"{path}: ")


def test_missing_description_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match=re.escape(f"{tmp_path / 'absent.arcs.toml'}: cannot read")):
        load_cell(tmp_path / "absent.arcs.toml", ROOT / "lef/yo_inv_x1.lef")


# CORNERS

def test_limits_give_both_corners():
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in load_corners(LIMITS)] == [
        ("tt_3p30V_25C", "tt", 3.3, 25), ("ss_3p00V_125C", "ss", 3.0, 125)]


def test_small_positive_vdd_is_taken():
    assert load_corners(CASES / "corners" / "small_vdd.toml")[0].vdd == 0.001


@pytest.mark.parametrize("case, says", [
    ("not_toml", "not TOML: Expected '=' after a key in a key/value pair (at line 5, column 6)"),
    ("no_corner_list", "no [[corner]] list"),
    ("corner_not_a_list", "no [[corner]] list"),
    ("empty_corner_list", "the [[corner]] list is empty"),
    ("no_vdd", "a corner lacks 'vdd'"),
    ("vdd_word", "a corner's vdd or temp is not a number"),
    ("zero_vdd", "corner tt_3p30V_25C needs a positive vdd and a finite temp"),
    ("temp_not_finite", "corner tt_3p30V_25C needs a positive vdd and a finite temp"),
    ("unknown_process", "corner xx_3p30V_25C has the process xx, not one of tt, ss, ff, sf, fs"),
    ("name_not_a_string", "the corner name 3 is not a string"),
])
def test_bad_corners_are_refused(case, says):
    path = CASES / "corners" / f"{case}.toml"
    with pytest.raises(CharacteriseError, match=f"^{re.escape(f'{path}: {says}')}$"):
        load_corners(path)


def test_missing_and_binary_corners_are_refused(tmp_path):
    with pytest.raises(CharacteriseError, match=re.escape(f"{tmp_path / 'absent.toml'}: cannot read")):
        load_corners(tmp_path / "absent.toml")
    with pytest.raises(CharacteriseError, match=re.escape(f"{CASES / 'corners' / 'binary.toml'}: not TOML")):
        load_corners(CASES / "corners" / "binary.toml")


# LEF

def test_area_is_rounded_to_four_places(tmp_path):
    lef = tmp_path / "yo_inv_x1.lef"
    lef.write_text("MACRO yo_inv_x1\n  SIZE 1.44 BY 7.56 ;\nEND yo_inv_x1\n")
    assert 1.44 * 7.56 != round(1.44 * 7.56, 4)
    assert load_cell(ROOT / "cells/yo_inv_x1/yo_inv_x1.toml", lef).area == round(1.44 * 7.56, 4)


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


# FIGURES

def inverter_values(corner, lower_ns, upper_ns, charges=(-1e-14, 1e-14)):
    """Measures of every event of yo_inv_x1 from A, each output crossing its lower and upper slew levels at the given times,
    and the charges that the input source gives on its rise and fall."""
    values = {}
    decks = [event_deck(INVERTER, "A", corner, Path("yo_inv_x1.spice"), Path("cornerMOShv.lib"), part)
             for part in deck_parts(INVERTER, "A")]
    names = [name for deck in decks for name in wanted_measures(deck)]
    for name in names:
        kind = name.split("_")[0]
        values[name] = {"delay": 1e-10, "lower": lower_ns * 1e-9, "upper": upper_ns * 1e-9}.get(kind, -1e-13)
    values["charge_r"], values["charge_f"] = charges
    return values


def test_slew_just_above_zero_is_taken():
    corner = typical_corners()[0]
    figures, _ = event_figures(INVERTER, "A", corner, inverter_values(corner, 20.0, 20.000001))
    assert figures[0]["slew"]["Y"][0][0] == pytest.approx(1e-6, rel=1e-3)


def test_zero_slew_is_refused():
    corner = typical_corners()[0]
    with pytest.raises(CharacteriseError, match=f"yo_inv_x1 A to Y at {corner.name}: a slew of 0 ns is not positive"):
        event_figures(INVERTER, "A", corner, inverter_values(corner, 20.0, 20.0))


@pytest.mark.parametrize("cell, pin", [(INVERTER, "A"), (CVSL, "A_B")])
def test_capacitance_charge_is_taken_over_the_input_ramp_alone(cell, pin):
    deck = event_deck(cell, pin, typical_corners()[0], Path("cell.spice"), Path("cornerMOShv.lib"), "cap")
    words = re.search(rf"^V{pin}cap \S+ 0 pwl\((.*)\)$", deck, re.M)[1].split()
    points = [(float(time.rstrip("n")), float(volts)) for time, volts in zip(words[::2], words[1::2])]

    # Last rise and last fall of the source
    ramps = {("r" if after > before else "f"): (start, end)
             for (start, before), (end, after) in zip(points, points[1:]) if after != before}

    windows = {edge: (float(start), float(end)) for edge, start, end in
               re.findall(rf"^\.meas tran charge_(\w) integ i\(V{pin}cap\) from=(\S+)n to=(\S+)n$", deck, re.M)}
    assert windows == ramps
    assert all(end - start == pytest.approx(ramp_ns(SLEWS_NS[0])) for start, end in windows.values())


@pytest.mark.parametrize("rise_fc, fall_fc", [(10.0, 13.0), (13.0, 10.0)])
def test_each_edge_capacitance_comes_from_its_own_charge(rise_fc, fall_fc):
    corner = typical_corners()[0]
    _, capacitance = event_figures(INVERTER, "A", corner, inverter_values(corner, 20.0, 20.1, (-rise_fc * 1e-15, fall_fc * 1e-15)))
    assert capacitance == pytest.approx({"rise": rise_fc / corner.vdd * 1e-3, "fall": fall_fc / corner.vdd * 1e-3})


def test_capacitance_just_above_zero_is_taken():
    corner = typical_corners()[0]
    _, capacitance = event_figures(INVERTER, "A", corner, inverter_values(corner, 20.0, 20.1, (-1e-21, 1e-21)))
    assert all(picofarads > 0 for picofarads in capacitance.values())


@pytest.mark.parametrize("charges, edge", [((1e-21, 1e-14), "rise"), ((0.0, 1e-14), "rise"), ((-1e-14, -1e-21), "fall"),
                                           ((-1e-14, 0.0), "fall")])
def test_charge_against_the_edge_is_refused(charges, edge):
    corner = typical_corners()[0]
    with pytest.raises(CharacteriseError, match=f"^yo_inv_x1 A at {corner.name}: a {edge} capacitance of .* fF is not positive$"):
        event_figures(INVERTER, "A", corner, inverter_values(corner, 20.0, 20.1, charges))


# WHOLE RUNS

def test_missing_netlist_writes_no_liberty(tmp_path):
    (tmp_path / "extracted").mkdir()
    with pytest.raises(CharacteriseError, match="missing"):
        characterise(["yo_inv_x1"], typical_corners(), tmp_path / "extracted", ROOT / "lef", ROOT / "cells",
                     tmp_path / "lib", tmp_path / "runs", KIT_ROOT, 1)
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


def test_no_workers_is_an_error(tmp_path):
    with pytest.raises(CharacteriseError, match="workers"):
        characterise(["yo_inv_x1"], typical_corners(), tmp_path, ROOT / "lef", ROOT / "cells", tmp_path / "lib",
                     tmp_path / "runs", KIT_ROOT, 0)


def command(tmp_path, workers):
    return ["yo_inv_x1", "--limits", str(LIMITS), "--extracted", str(CASES), "--lef", str(ROOT / "lef"),
            "--cells-folder", str(ROOT / "cells"), "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"),
            "--cost", str(tmp_path / "cost.rst"), "--workers", str(workers)]


def test_no_workers_on_the_command_line_is_refused(tmp_path, capsys):
    assert main(command(tmp_path, 0)) == 1
    assert "--workers is 0; give at least 1" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_kit_root_without_the_kit_is_refused(tmp_path, capsys, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(command(tmp_path, 1)) == 1
    assert (f"{tmp_path / 'nokit' / 'ihp-sg13g2'}: the kit ihp-sg13g2 is not installed here; set PDK_ROOT to the folder "
            "that holds it") in capsys.readouterr().err
    assert [path.name for path in tmp_path.iterdir()] == ["nokit"]


def test_garbled_lef_on_the_command_line_is_refused(tmp_path, capsys):
    lef = tmp_path / "lef" / "yo_inv_x1.lef"
    lef.parent.mkdir()
    lef.write_text("MACRO yo_inv_x1\n  SIZE 1.44 ;\nEND yo_inv_x1\n")
    words = command(tmp_path, 1)
    words[words.index("--lef") + 1] = str(lef.parent)
    assert main(words) == 1
    assert f"error: {lef}: line 2: the SIZE of yo_inv_x1 is not two positive numbers" in capsys.readouterr().err
    assert [path.name for path in tmp_path.iterdir()] == ["lef"]


# Each xdist worker runs a module fixture of its own, so the tests that read this one share a worker.
TYPICAL_RUN = pytest.mark.xdist_group("characterise_typical")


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


@TYPICAL_RUN
def test_inverter_arc_is_negative_unate(typical):
    _, cell = typical
    timing = group(group(cell, "pin", "Y"), "timing")
    assert (timing["related_pin"], timing["timing_sense"]) == ("A", "negative_unate")


@TYPICAL_RUN
def test_inverter_rise_delay_grows_with_load(typical):
    _, cell = typical
    rise = group(group(group(cell, "pin", "Y"), "timing"), "cell_rise").get_array("values")
    assert (numpy.diff(rise, axis=1) > 0).all(), rise


@TYPICAL_RUN
def test_internal_energy_is_a_small_positive_share_of_the_load_energy(typical):
    corner, cell = typical
    power = group(group(cell, "pin", "Y"), "internal_power")
    cycle = sum(group(power, kind).get_array("values")[0][-1] for kind in ("rise_power", "fall_power"))
    load_pj = LOADS_PF[-1] * corner.vdd ** 2
    assert 0 < cycle < 0.1 * load_pj, (cycle, load_pj)


# Coupling through the gate moves energy between the input and the supply from one edge to the other, but
# short-circuit current can only cost energy, so a whole cycle must be positive at every grid point.
@TYPICAL_RUN
def test_internal_energy_of_a_cycle_is_positive_at_every_grid_point(typical):
    _, cell = typical
    power = group(group(cell, "pin", "Y"), "internal_power")
    cycle = sum(group(power, kind).get_array("values") for kind in ("rise_power", "fall_power"))
    assert (cycle > 0).all(), cycle


@TYPICAL_RUN
def test_input_capacitance_is_near_the_gate_oxide_estimate(typical):
    _, cell = typical

    # Estimate only: 4.5 fF/um^2 is a rough oxide capacitance for the 3.3 V devices, with no overlap or Miller share.
    gate_pf = 4.5e-3 * (NMOS_UM[0] * NMOS_UM[1] + PMOS_UM[0] * PMOS_UM[1])

    measured = group(cell, "pin", "A")["capacitance"]
    assert 0.5 < measured / gate_pf < 2, (measured, gate_pf)


def small_signal_pf(folder, corner, levels=33):
    """yo_inv_x1's small-signal input capacitance in an AC run of the test netlist, averaged over the input's swing,
    with the output held at its level before each edge: high before a rise, low before a fall."""
    inputs = numpy.linspace(0, corner.vdd, levels)
    models = KIT_ROOT / "libs.tech/ngspice/models/cornerMOShv.lib"
    lines = ["* yo_inv_x1 small-signal input capacitance", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
             f".include {CASES / 'yo_inv_x1.spice'}", f"Vdd vdd 0 {corner.vdd:g}"]
    names = {"rise": [], "fall": []}
    for edge, output in (("rise", corner.vdd), ("fall", 0)):
        for k, volts in enumerate(inputs):
            name = f"{edge}{k}"
            lines += [f"Va{name} a{name} 0 dc {volts:.6g} ac 1", f"X{name} a{name} y{name} vdd 0 yo_inv_x1",
                      f"Vy{name} y{name} 0 {output:g}"]
            names[edge].append(name)
    every = names["rise"] + names["fall"]
    lines += [".control", "ac lin 1 1meg 1meg"] + [f"let c{name} = -imag(i(va{name})) / (2 * pi * 1e6)" for name in every]
    lines += ["print " + " ".join(f"c{name}" for name in every), ".endc", ".end", ""]
    text, _ = run_deck(folder, "\n".join(lines), KIT_ROOT)
    values = parse_measures(text, [f"c{name}" for name in every])
    return {edge: numpy.trapezoid([values[f"c{name}"] for name in found], inputs) / corner.vdd * 1e12
            for edge, found in names.items()}


# A ramp too fast for the output to answer draws the charge that the small-signal capacitance, with the output held
# still, integrates to over the swing. The two edges differ by more than twice the tolerance, so swapped figures fail.
@TYPICAL_RUN
def test_pin_capacitance_matches_a_small_signal_run(typical, tmp_path):
    corner, cell = typical
    reference = small_signal_pf(tmp_path, corner)
    assert reference["rise"] / reference["fall"] > 1.06, reference
    pin = group(cell, "pin", "A")
    for edge in ("rise", "fall"):
        assert pin[f"{edge}_capacitance"] == pytest.approx(reference[edge], rel=0.03), (edge, reference)
    assert min(reference.values()) <= pin["capacitance"] <= max(reference.values())


# SENSOR SCHEMATIC
# yo_cscd has no layout yet, so these runs read its committed schematic.

SENSOR_NETLIST = ROOT / "spice" / "yo_cscd.spice"


# From REQ CLR = 00 through every move from every state that a run reaches. In the seventh and eighth vectors CLR
# pulses after DONE has risen, with REQ held high (design review V2).
SENSOR_TOUR = [(0, 0), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0)]


def test_sensor_tour_makes_every_move_from_every_state_that_a_run_reaches(sensor):
    state, made = next_state(sensor, SENSOR_TOUR[0], (None, None)), set()
    for vector, moved in zip(SENSOR_TOUR, SENSOR_TOUR[1:]):
        made.add(((vector, state), next(pin for pin in sensor.inputs if flipped(sensor, vector, pin) == moved)))
        state = next_state(sensor, moved, state)
    assert made == {(key, pin) for key in reached(sensor) for pin in sensor.inputs}


def tour_deck(cell, corner, run):
    """The run of vectors through one copy of the cell, each output read 0.5 ns before the next move."""
    end = edge_time([run])
    models = KIT_ROOT / "libs.tech/ngspice/models/cornerMOShv.lib"
    lines = [f"* {cell.name} tour at {corner.name}", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
             f".include {SENSOR_NETLIST}"]
    lines += source_lines(cell, corner, "tour", run, end)
    lines += instance_lines(cell, corner, "tour", "tour", LOADS_PF[0])
    measures = [f".meas tran {pin}_{k} find v({pin.lower()}tour) at={IDLE_NS + k * SETTLE_NS - 0.5:g}n"
                for k in range(len(run)) for pin in cell.outputs]
    return "\n".join(lines + [OPTIONS, f".tran {STEP_PS}p {end:g}n 0 {MAX_STEP_PS}p", *measures, ".end", ""])


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_sensor_schematic_follows_its_description_over_the_tour(sensor, tmp_path, process):
    corner = next(corner for corner in load_corners(LIMITS) if corner.process == process)
    text, _ = run_deck(tmp_path, tour_deck(sensor, corner, SENSOR_TOUR), KIT_ROOT)
    values = parse_measures(text, [f"DONE_{k}" for k in range(len(SENSOR_TOUR))])
    levels = [1 if volts >= 0.9 * corner.vdd else 0 if volts <= 0.1 * corner.vdd else None for volts in values.values()]
    assert levels == walked(sensor, SENSOR_TOUR), list(zip(SENSOR_TOUR, values.values()))


def stepped_sense_pf(folder, corner, microamperes=1.0):
    """SENSE's capacitance from a small current step into the open pin: the charge that the pin stores while it moves
    to its new level, over that move, where the stored charge is the step's current less what the pin's conductance
    passes. A second copy without the step gives the moved voltage as a difference."""
    models = KIT_ROOT / "libs.tech/ngspice/models/cornerMOShv.lib"
    deck = "\n".join([
        f"* yo_cscd SENSE current step at {corner.name}", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
        f".include {SENSOR_NETLIST}", f"Vdd vdd 0 {corner.vdd:g}", "Vreq req 0 0", "Vclr clr 0 0",
        "Xstepped sense req clr done vdd 0 yo_cscd", "Xstill still req clr still_done vdd 0 yo_cscd",
        f"Cdone done 0 {CAPACITANCE_LOAD_PF}p", f"Cstill still_done 0 {CAPACITANCE_LOAD_PF}p",
        f"Istep 0 sense pwl(0 0 1n 0 1.001n {microamperes}u)", "Emoved moved 0 sense still 1",
        ".option klu method=gear reltol=1e-4 chgtol=1e-17", ".tran 1p 5n 0 2p",
        ".meas tran final find v(moved) at=4.9n", ".meas tran area integ v(moved) from=1n to=4.9n", ".end", ""])
    text, _ = run_deck(folder, deck, KIT_ROOT)
    values = parse_measures(text, ["final", "area"])
    stored = microamperes * 1e-6 * (values["final"] * 3.9e-9 - values["area"]) / values["final"]
    return stored / values["final"] * 1e12


# A current step charges SENSE against its own conductance, as a sensed current does, and so checks the AC figure.
def test_open_sense_capacitance_matches_a_current_step(sensor, tmp_path):
    corner = typical_corners()[0]
    deck = bias_deck(sensor, corner, SENSOR_NETLIST, KIT_ROOT / "libs.tech/ngspice/models/cornerMOShv.lib")
    text, _ = run_deck(tmp_path / "ac", deck, KIT_ROOT)
    found = bias_capacitance(sensor, corner, parse_measures(text, wanted_measures(deck)))["SENSE"]
    assert found == pytest.approx(stepped_sense_pf(tmp_path / "step", corner), rel=0.03)


# SETTLED STARTS

def test_event_after_a_run_of_moves_starts_each_copy_from_its_own_settled_state(sensor):
    corner = typical_corners()[0]
    start = {("DONE", l): 3.0 + l / 100 for l in range(len(LOADS_PF))} | {("busy", l): 0.25 for l in range(len(LOADS_PF))}
    deck = event_deck(sensor, "REQ", corner, Path("yo_cscd.spice"), Path("cornerMOShv.lib"), (1, 2), start)
    found = dict(re.findall(r"^\.ic (\S+)=(\S+)$", deck, re.M))
    assert found == {f"v(done1_2_{l})": f"{3.0 + l / 100:.9g}" for l in range(len(LOADS_PF))} | {
        f"v(x1_2_{l}.busy)": "0.25" for l in range(len(LOADS_PF))}

    # REQ holds its level from the start until its own edge.
    assert re.search(rf"^VREQ1_2 req1_2 0 pwl\(0n 3.3 {IDLE_NS - ramp_ns(SLEWS_NS[2]) / 2:.6g}n 3.3 ", deck, re.M)


@pytest.mark.parametrize("start, edge_at", [(None, IDLE_NS + SETTLE_NS), ({}, IDLE_NS)])
def test_event_from_its_own_vector_starts_at_its_operating_point(sensor, start, edge_at):
    deck = event_deck(sensor, "REQ", typical_corners()[0], Path("yo_cscd.spice"), Path("cornerMOShv.lib"), (0, 0), start)
    assert ".ic " not in deck
    assert f"VREQ0_0 req0_0 0 pwl(0n 0 {edge_at - ramp_ns(SLEWS_NS[0]) / 2:.6g}n 0 " in deck


def test_walked_event_measures_the_leakage_before_its_first_move(sensor):
    deck = event_deck(sensor, "CLR", typical_corners()[0], Path("yo_cscd.spice"), Path("cornerMOShv.lib"), (0, 0))
    assert ".ic " not in deck and "start_dd_0" in wanted_measures(deck)


def test_event_after_a_run_of_moves_with_an_empty_start_is_refused(sensor):
    with pytest.raises(CharacteriseError, match="^yo_cscd from CLR: the event after REQ=0 CLR=0 needs a settled start$"):
        event_deck(sensor, "CLR", typical_corners()[0], Path("yo_cscd.spice"), Path("cornerMOShv.lib"), (0, 0), {})


def test_settle_deck_stops_where_the_event_decks_start(sensor):
    path = [(0, 0), (1, 0)]
    deck = settle_deck(sensor, typical_corners()[0], Path("yo_cscd.spice"), Path("cornerMOShv.lib"), path, ["busy", "DONE"])
    assert settle_time(path) == SETTLE_NS
    assert re.search(rf"^\.tran {STEP_PS}p {SETTLE_NS:g}n ", deck, re.M)
    names = wanted_measures(deck)
    assert names == [f"net_{k}" for k in range(2 * len(LOADS_PF))] + ["start_dd_settle0"]
    assert f"find v(donesettle4) at={SETTLE_NS:g}n" in deck


# SPLIT OUTPUT STAGES

# A chain of inverters, a latch on Y and the NAND that drives it: the latch and the NAND make the stage.
LATCH_NETLIST = """* latch
.subckt yo_latched A Y VDD VSS
X1 VDD A n1 VDD pmos
X2 n1 A VSS VSS nmos
{chain}
X7 VDD n{last} s VDD pmos
X8 s n{last} VSS VSS nmos
X9 Y s VSS VSS nmos
X10 Y yb VDD VDD pmos
X11 yb Y VSS VSS nmos
X12 yb Y VDD VDD pmos
C1 Y n{last} 1f
C2 n1 VSS 1f
.ends yo_latched
"""
LATCHED = Cell("yo_latched", 1.0, ["A", "Y", "VDD", "VSS"], ["A"], {"Y": "!A"})


def latched_netlist(tmp_path, inverters):
    chain = [f"Xp{k} VDD n{k} n{k + 1} VDD pmos\nXn{k} n{k + 1} n{k} VSS VSS nmos" for k in range(1, inverters + 1)]
    path = tmp_path / "yo_latched.spice"
    path.write_text(LATCH_NETLIST.format(chain="\n".join(chain), last=inverters + 1))
    return read_netlist(path, LATCHED)


def test_stage_is_the_output_loop_and_the_drivers_of_its_gates(tmp_path):
    split = output_stage(LATCHED, latched_netlist(tmp_path, 12))
    assert split.stage == {"Y", "yb", "s"}
    assert split.crossing == ["n13"] and split.driven == ["n13"]
    assert split.stage_ports == ["Y", "VDD", "VSS", "n13"]
    assert "C1 Y n13 1f" in split.text.split(".ends yo_latched_core")[1] and "C2 n1 VSS 1f" in split.text


# The stage has 6 of the 8 + 2 * inverters devices, so 8 inverters give a quarter and 7 a share just past it.
@pytest.mark.parametrize("inverters, splits", [(12, True), (8, True), (7, False)])
def test_stage_splits_only_at_most_a_quarter_of_the_cell(tmp_path, inverters, splits):
    assert STAGE_SHARE == 0.25
    assert (output_stage(LATCHED, latched_netlist(tmp_path, inverters)) is not None) == splits


def test_split_deck_gives_each_load_its_stage_and_buffers_the_core(tmp_path):
    split = output_stage(LATCHED, latched_netlist(tmp_path, 12))
    deck = event_deck(LATCHED, "A", typical_corners()[0], Path("yo_latched.spice"), Path("cornerMOShv.lib"), (0, 1), split=split)
    assert ".include" not in deck and ".subckt yo_latched_stage Y VDD VSS n13" in deck
    assert re.findall(r"^X0_1_\d+ .*$", deck, re.M) == [f"X0_1_{l} y0_1_{l} vdd0_1_{l} 0 core_n130_1{'' if l == 0 else f'_{l}'} "
                                                       "yo_latched_stage" for l in range(len(LOADS_PF))]
    assert re.findall(r"^E\S+ .*$", deck, re.M) == [f"En130_1_{l} core_n130_1_{l} 0 core_n130_1 0 1" for l in range(1, len(LOADS_PF))]
    assert "energy_dd_core_0_1" in wanted_measures(deck)


def test_split_start_gives_the_core_once_and_the_stage_for_each_load(tmp_path):
    split = output_stage(LATCHED, latched_netlist(tmp_path, 12))
    nodes = settled_nodes(LATCHED, split, ["n5", "n13", "yb", "Y"], "e", ["e0", "e1"])
    assert nodes == [("n5", None, "v(xcoree.n5)"), ("n13", None, "v(core_n13e)"), ("yb", 0, "v(xe0.yb)"),
                     ("yb", 1, "v(xe1.yb)"), ("Y", 0, "v(ye0)"), ("Y", 1, "v(ye1)")]


def test_split_energy_is_the_core_and_the_stage_together():
    corner = typical_corners()[0]
    values = {f"energy_dd_0_0_{l}": -1e-15 * l for l in range(len(LOADS_PF))} | {"energy_dd_core_0_0": -2e-12,
                                                                                 "leak_dd_0": -1e-9, "leak_dd_core_0": -1e-4}
    found = joined(INVERTER, corner, (0, 0), values)
    assert [found[f"energy_dd_0_0_{l}"] for l in range(len(LOADS_PF))] == pytest.approx([-2e-12 - 1e-15 * l for l in range(len(LOADS_PF))])
    assert found["leak_dd_0"] == pytest.approx(-1e-4 - 1e-9)


@pytest.mark.parametrize("text, says", [
    ("* no cell\n", "no .subckt yo_latched"),
    (".subckt yo_latched A VDD VSS Y\n.ends\n", "line 1: the ports of yo_latched are not A Y VDD VSS"),
    (".subckt yo_latched A Y VDD VSS\nR1 A Y 1k\n.ends\n", "line 2: R1 is neither a device"),
    (".subckt yo_latched A Y VDD VSS\nX1 A Y VDD\n.ends\n", "line 2: X1 is neither a device"),
    (".subckt yo_latched A Y VDD VSS\nC1 A Y 1f\n", "has no .ends")])
def test_garbled_netlist_is_refused(tmp_path, text, says):
    (tmp_path / "cell.spice").write_text(text)
    with pytest.raises(CharacteriseError, match=re.escape(says)):
        read_netlist(tmp_path / "cell.spice", LATCHED)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        read_netlist(tmp_path / "none.spice", LATCHED)


def test_continued_device_line_is_joined(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt yo_latched A Y VDD VSS\nX1 Y A VSS VSS nmos\n+ w=1u l=0.45u\n.ends\n")
    assert read_netlist(tmp_path / "cell.spice", LATCHED).elements[0].rest == "nmos w=1u l=0.45u"
