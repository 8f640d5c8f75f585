import itertools
import re
import shutil
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail import cells as descriptions  # noqa: E402
from yokedrail import datasheet, views  # noqa: E402

DOCS = ROOT / "doc" / "cells"
TYPICAL = ROOT / "lib" / "yokedrail_tt_3p30V_25C.lib"
CASES = ROOT / "tests" / "cases" / "datasheet"
PROBE = CASES / "yo_probe_cvsl.lib"
ARM = CASES / "yo_probe_arm.lib"
CONFIG = CASES / "probe.toml"
LEVEL = CASES / "probe.sim.probe_level" / "spec" / "values.csv"
SENSE = CASES / "probe.sim.probe_sense" / "spec" / "values.csv"
SLEWS_NS = (0.02, 0.06, 0.18, 0.54, 1.6)
LOADS_PF = (0.001, 0.004, 0.012, 0.035, 0.1)


def run(tmp_path, cell="yo_inv_x1", kit_cell="sg13g2_inv_1", benches=(), figures=(), **folders):
    """Exit status and output path of the command line, writing into a folder that does not exist yet.
    benches: (values.csv, [row, ...]) for each --bench; figures: (bench, [name, ...]) for each --figure."""
    out = tmp_path / "doc" / f"{cell}.rst"
    options = [text for name, folder in folders.items() for text in (f"--{name}", str(folder))]
    options += [text for path, rows in benches for text in ("--bench", str(path), *rows)]
    options += [text for bench, names in figures for text in ("--figure", bench, *names)]
    return datasheet.main([cell, kit_cell, str(out)] + options), out


# SMALL LIBRARIES

def numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def table(kind, delay_ns, time_scale):
    """A table that grows by one nanosecond per nanosecond of input slew, flat in load."""
    rows = [f'"{numbers([(delay_ns + slew) * time_scale] * len(LOADS_PF))}"' for slew in SLEWS_NS]
    return f"        {kind} (delay) {{\n          values ({', '.join(rows)});\n        }}\n"


def liberty(name="probe_tt", cell="yo_probe", arcs=(("A", 0.05),), pins=(("A", 0.002, 0.002),), leakages=(1.0,),
            time_unit="1ns", time_scale=1.0, slew=(30, 70)):
    """A Liberty library of one cell. arcs: (related pin, delay in ns); pins: (name, rise and fall capacitance in pF)."""
    lines = [f"library ({name}) {{", f'  time_unit : "{time_unit}";', "  capacitive_load_unit (1, pf);",
             '  leakage_power_unit : "1nW";', "  nom_voltage : 3.3;"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : {slew[0]};", f"  slew_upper_threshold_pct_{edge} : {slew[1]};"]
    lines += ["  lu_table_template (delay) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{numbers(value * time_scale for value in SLEWS_NS)}");',
              f'    index_2 ("{numbers(LOADS_PF)}");', "  }", f"  cell ({cell}) {{", "    area : 5;"]
    lines += [f"    leakage_power () {{\n      value : {value:g};\n    }}" for value in leakages]
    lines += [f"    pin ({pin}) {{\n      direction : input;\n      rise_capacitance : {rise:g};\n"
              f"      fall_capacitance : {fall:g};\n    }}" for pin, rise, fall in pins]
    lines += ["    pin (Y) {", "      direction : output;", f'      function : "!({" & ".join(pin for pin, _, _ in pins)})";']
    for related, delay_ns in arcs:
        kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
        lines.append(f'      timing () {{\n        related_pin : "{related}";\n'
                     + "".join(table(kind, delay_ns, time_scale) for kind in kinds) + "      }")
    return "\n".join(lines + ["    }", "  }", "}", ""])


def probe(folder, text, cell="yo_probe"):
    path = folder / "probe.lib"
    path.write_text(text)
    return datasheet.cell_figures(path, cell)


def swapped(text, pairs):
    for first, second in pairs:
        text = text.replace(first, "@").replace(second, first).replace("@", second)
    return text


def probe_folders(tmp_path, text=None):
    """Options for lib and lef folders with yo_probe_cvsl at both our corners, and for the probe configuration."""
    text = PROBE.read_text() if text is None else text
    lib, lef = tmp_path / "lib", tmp_path / "lef"
    for folder in (lib, lef):
        folder.mkdir()
    for corner in datasheet.OUR_CORNERS:
        (lib / f"yokedrail_{corner}.lib").write_text(text.replace("probe_tt", f"yokedrail_{corner}"))
    (lef / "yo_probe_cvsl.lef").write_text("MACRO yo_probe_cvsl\n  SIZE 4.32 BY 7.56 ;\nEND yo_probe_cvsl\n")
    return {"lib": lib, "lef": lef, "config": CONFIG}


def run_probe(tmp_path, benches=(), text=None, figures=(), config=CONFIG):
    folders = probe_folders(tmp_path, text) | {"config": config}
    return run(tmp_path, cell="yo_probe_cvsl", kit_cell="sg13g2_and2_1", benches=benches, figures=figures, **folders)


def run_arm(tmp_path, text=None):
    """The datasheet of yo_probe_arm, whose statetable has two nodes, beside the kit's delay cell."""
    lib, lef = tmp_path / "lib", tmp_path / "lef"
    for folder in (lib, lef):
        folder.mkdir()
    for corner in datasheet.OUR_CORNERS:
        (lib / f"yokedrail_{corner}.lib").write_text((ARM.read_text() if text is None else text).replace("probe_tt", f"yokedrail_{corner}"))
    (lef / "yo_probe_arm.lef").write_text("MACRO yo_probe_arm\n  SIZE 8.64 BY 15.12 ;\nEND yo_probe_arm\n")
    return run(tmp_path, cell="yo_probe_arm", kit_cell="sg13g2_dlygate4sd3_1", lib=lib, lef=lef)


# COMMITTED DATASHEETS

def datasheet_commands():
    """The argument lists of each datasheet that the cell descriptions ask for."""
    return [descriptions.datasheet_arguments(name, data) for name, data in descriptions.load().items() if "datasheet" in data]


def test_every_committed_datasheet_is_described():
    assert sorted(words[2] for words in datasheet_commands()) == sorted(f"doc/cells/{path.name}" for path in DOCS.glob("*.rst"))


@pytest.mark.parametrize("words", datasheet_commands(), ids=lambda words: words[0])
def test_committed_datasheet_equals_a_fresh_one(tmp_path, capsys, monkeypatch, words):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "fresh.rst"
    status = datasheet.main(words[:2] + [str(out)] + words[3:])
    assert status == 0, capsys.readouterr().err
    assert out.read_text() == (ROOT / words[2]).read_text()


# INTERPOLATION

@pytest.fixture(scope="module")
def cell_rise():
    timing = parse_liberty(TYPICAL.read_text()).get_group("cell", "yo_inv_x1").get_group("pin", "Y").get_group("timing")
    group = timing.get_group("cell_rise")
    return group.get_array("index_1")[0], group.get_array("index_2")[0], group.get_array("values")


def test_bilinear_at_a_grid_point_is_the_table_entry(cell_rise):
    slews, loads, values = cell_rise
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            assert views.bilinear(slews, loads, values, slew, load) == values[i, j]


@pytest.mark.parametrize("u, v", [(0.5, 0.5), (0.25, 0.75), (0.9, 0.1)])
def test_bilinear_between_grid_points_lies_between_the_neighbours(cell_rise, u, v):
    slews, loads, values = cell_rise
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = slews[i] + u * (slews[i + 1] - slews[i])
            load = loads[j] + v * (loads[j + 1] - loads[j])
            around = values[i:i + 2, j:j + 2]
            assert around.min() <= views.bilinear(slews, loads, values, slew, load) <= around.max()


@pytest.mark.parametrize("slew_scale, load_scale, edge", [
    (1.001, 1, -1), (1, 1.001, -1), (0.999, 1, 0), (1, 0.999, 0),
], ids=["above index_1", "above index_2", "below index_1", "below index_2"])
def test_point_just_outside_the_table_is_refused(cell_rise, slew_scale, load_scale, edge):
    slews, loads, values = cell_rise
    with pytest.raises(views.ViewError, match="outside the table"):
        views.bilinear(slews, loads, values, slews[edge] * slew_scale, loads[edge] * load_scale)


def test_time_unit_is_read_from_the_library(tmp_path):
    in_ns = probe(tmp_path, liberty())
    in_ps = probe(tmp_path, liberty(time_unit="1ps", time_scale=1000))
    assert in_ns.delay["Y"]["rise"] * 1e9 == pytest.approx(0.15)
    assert in_ps.delay["Y"]["rise"] * 1e9 == pytest.approx(0.15)


@pytest.mark.parametrize("unit, base, value", [
    ("1ns", "s", 1e-9), ("10ps", "s", 1e-11), ("pf", "F", 1e-12), ("1nW", "W", 1e-9), (" .5 ns ", "s", 5e-10), ("1.5e3ps", "s", 1.5e-9),
])
def test_unit_is_scaled(unit, base, value):
    assert datasheet.scale(unit, base, "probe.lib") == pytest.approx(value)


@pytest.mark.parametrize("unit, words", [
    ("1.2.3ns", "cannot read the unit '1.2.3ns'"), ("1 xs", "cannot read the unit '1 xs'"), ("", "cannot read the unit ''"),
    ("-1ns", "cannot read the unit '-1ns'"), ("0ns", "the unit '0ns' is not a positive finite amount"),
    ("1e999ns", "the unit '1e999ns' is not a positive finite amount"),
], ids=["two points", "prefix", "empty", "negative", "zero", "infinite"])
def test_garbled_unit_is_refused(unit, words):
    with pytest.raises(datasheet.DatasheetError, match=f"^{re.escape(f'probe.lib: {words}')}$"):
        datasheet.scale(unit, "s", "probe.lib")


# GRID TABLES

def test_merged_cell_wider_than_its_columns_widens_the_last():
    lines = datasheet.grid_table([["Cell", "a long merged name", "a long merged name", "kit"]], [["Area", "1", "2", "3"]], {(1, 2)})
    assert lines == ["+------+---+----------------+-----+",
                     "| Cell | a long merged name | kit |",
                     "+======+===+================+=====+",
                     "| Area | 1 | 2              | 3   |",
                     "+------+---+----------------+-----+"]


# WORST AND MEAN

@pytest.mark.parametrize("arcs", [(("A", 0.05), ("B", 0.08)), (("A", 0.08), ("B", 0.05))])
def test_slowest_arc_is_given(tmp_path, arcs):
    figures = probe(tmp_path, liberty(arcs=arcs, pins=(("A", 0.002, 0.002), ("B", 0.002, 0.002))))
    for edge in datasheet.EDGES:
        assert figures.delay["Y"][edge] * 1e9 == pytest.approx(0.18)
        assert figures.transition["Y"][edge] * 1e9 == pytest.approx(0.18)


SLOWER_SECOND = [("0.111", "0.133"), ("0.211", "0.233"), ("0.122", "0.144"), ("0.222", "0.244"),
                 ("0.155", "0.177"), ("0.255", "0.277"), ("0.166", "0.188"), ("0.266", "0.288")]
# Z's rise arcs trade numbers with ZB's rise arcs, and its fall arcs with ZB's fall arcs.
OUTPUTS_SWAPPED = [("0.111", "0.166"), ("0.211", "0.266"), ("0.133", "0.188"), ("0.233", "0.288"),
                   ("0.122", "0.155"), ("0.222", "0.255"), ("0.144", "0.177"), ("0.244", "0.277")]
Z_FASTER = {"Z": {"rise": (0.133, 0.233), "fall": (0.144, 0.244)}, "ZB": {"rise": (0.188, 0.288), "fall": (0.177, 0.277)}}
Z_SLOWER = {"Z": Z_FASTER["ZB"], "ZB": Z_FASTER["Z"]}


@pytest.mark.parametrize("pairs, expected", [([], Z_FASTER), (SLOWER_SECOND, Z_FASTER), (OUTPUTS_SWAPPED, Z_SLOWER),
                                             (SLOWER_SECOND + OUTPUTS_SWAPPED, Z_SLOWER)],
                         ids=["slower second", "slower first", "outputs swapped", "slower first, outputs swapped"])
def test_slower_arc_to_each_output_edge_is_given(tmp_path, pairs, expected):
    figures = probe(tmp_path, swapped(PROBE.read_text(), pairs), cell="yo_probe_cvsl")
    for output, edges in expected.items():
        for edge, (delay, transition) in edges.items():
            assert figures.delay[output][edge] * 1e9 == pytest.approx(delay)
            assert figures.transition[output][edge] * 1e9 == pytest.approx(transition)


@pytest.mark.parametrize("pins", [(("A", 0.002, 0.002), ("B", 0.003, 0.003)), (("A", 0.003, 0.003), ("B", 0.002, 0.002))])
def test_largest_input_capacitance_is_given(tmp_path, pins):
    assert probe(tmp_path, liberty(pins=pins)).capacitance * 1e15 == pytest.approx(3)


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002)])
def test_larger_of_rise_and_fall_capacitance_is_given(tmp_path, rise, fall):
    assert probe(tmp_path, liberty(pins=(("A", rise, fall),))).capacitance * 1e15 == pytest.approx(3)


@pytest.mark.parametrize("leakages", [(1.0, 3.0), (3.0, 1.0)])
def test_leakage_is_the_mean_of_the_states(tmp_path, leakages):
    assert probe(tmp_path, liberty(leakages=leakages)).leakage * 1e9 == pytest.approx(2)


def test_inout_pin_is_no_input(tmp_path):
    figures = probe(tmp_path, PROBE.read_text(), cell="yo_probe_cvsl")
    assert figures.inputs == ["A", "A_B", "B", "B_B"]
    assert figures.capacitance * 1e15 == pytest.approx(2.2)
    assert figures.inouts["IDD"] * 1e15 == pytest.approx(0.5)


# STATE

def test_state_function_stands_for_the_function(tmp_path):
    figures = probe(tmp_path, PROBE.read_text(), cell="yo_probe_cvsl")
    assert figures.functions == {"Z": "IZ", "ZB": "!IZ"}
    assert figures.statetable.node == "IZ"
    assert figures.statetable.rows[0] == (("L", "L", "L", "L"), "N")
    assert figures.statetable.rows[-1] == (("H", "L", "H", "L"), "H")
    assert figures.leakage is None


@pytest.mark.parametrize("arcs", [(("A", 0.05), ("B", 0.08)), (("A", 0.08), ("B", 0.05))])
def test_each_arc_and_input_gets_its_own_row(tmp_path, arcs):
    figures = probe(tmp_path, liberty(arcs=arcs, pins=(("A", 0.002, 0.003), ("B", 0.004, 0.001))))
    lines = datasheet.arc_section("yo_probe", [figures, figures])
    shown = {related: [line for line in lines if line.startswith(f"| {related} to Y | rise")] for related, _ in arcs}
    slower, faster = (related for related, _ in sorted(arcs, key=lambda arc: -arc[1]))
    assert len(shown[slower]) == len(shown[faster]) == 1
    delay = {related: float(shown[related][0].split("|")[3]) for related in shown}
    assert delay[slower] > delay[faster]
    assert delay[slower] == float(datasheet.significant(figures.arcs[slower, "Y", "rise"]["delay"] * 1e12))
    assert any(line.startswith("| A ") and "| 3.00 " in line for line in lines)
    assert any(line.startswith("| B ") and "| 4.00 " in line for line in lines)


def test_spacer_hold_is_said_in_words(tmp_path):
    status, out = run_probe(tmp_path)
    assert status == 0
    text = out.read_text()
    assert "has inputs A, A_B, B and B_B and the inout pin IDD, and drives ``Z = IZ`` and ``ZB = !IZ``." in text
    assert "Z and ZB hold while both rails of a pair are low, unless a high A_B or B_B clears IZ." in text
    assert "The statetable lists no state with both rails of a pair high." in text
    assert "| 1 | 0   | 1 | 0   | 1     |" in text


def test_hold_outside_a_spacer_is_not_called_one():
    # A C-element, which holds while its inputs differ
    table = datasheet.StateTable(["A", "B"], "IQ", [(("L", "L"), "L"), (("L", "H"), "N"), (("H", "L"), "N"), (("H", "H"), "H")])
    assert datasheet.state_words(table, ["Q"]) == ["Q holds in the states that the table marks."]


def test_wildcards_are_spelled_out_and_gaps_counted():
    table = datasheet.StateTable(["A", "A_B"], "IZ", [(("H", "L"), "H"), (("-", "H"), "L")])
    assert datasheet.state_words(table, ["Z"]) == ["The statetable lists 3 of the 4 input states."]


def test_leakage_at_one_corner_only_is_refused(tmp_path, capsys):
    folders = probe_folders(tmp_path)
    typical = folders["lib"] / "yokedrail_tt_3p30V_25C.lib"
    typical.write_text(typical.read_text().replace("    area : 30;\n", "    area : 30;\n    cell_leakage_power : 1;\n"))
    status, out = run(tmp_path, cell="yo_probe_cvsl", kit_cell="sg13g2_and2_1", **folders)
    assert status == 1
    assert not out.parent.exists()
    assert "yo_probe_cvsl has leakage in only one of" in capsys.readouterr().err


def test_output_without_function_or_state_function_is_refused(tmp_path):
    text = PROBE.read_text().replace('      state_function : "!IZ";\n', "")
    with pytest.raises(datasheet.DatasheetError, match="pin ZB: no function or state_function"):
        probe(tmp_path, text, cell="yo_probe_cvsl")


def test_output_missing_an_edge_is_refused(tmp_path):
    text = PROBE.read_text()
    for related in ("A_B", "B_B"):
        text = re.sub(rf'      timing \(\) {{\n        related_pin : "{related}";.*?\n      }}\n', "", text, count=1, flags=re.S)
    with pytest.raises(datasheet.DatasheetError, match="no cell_fall or fall_transition table to Z"):
        probe(tmp_path, text, cell="yo_probe_cvsl")


@pytest.mark.parametrize("row, garbled, words", [
    ("H L H L : - : H", "H L H L : - : Q", "the statetable row 'H L H L : - : Q' has a level other than"),
    ("H L H L : - : H", "H L H : - : H", "cannot read the statetable row 'H L H : - : H'"),
    ("L L L L : - : N", "L L L - : - : N", "the statetable gives L L L H two next states"),
], ids=["level", "short", "overlap"])
def test_garbled_statetable_is_refused(tmp_path, row, garbled, words):
    with pytest.raises(datasheet.DatasheetError, match=f"yo_probe_cvsl: {re.escape(words)}"):
        probe(tmp_path, PROBE.read_text().replace(row, garbled), cell="yo_probe_cvsl")


def arm_rows(text):
    """The body rows of the State section's grid table, as lists of cells."""
    lines = text[text.index("\nState\n"):].splitlines()
    body = itertools.takewhile(lambda line: line[:1] in ("|", "+"), lines[next(n for n, line in enumerate(lines) if line.startswith("+=")):])
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in body if line.startswith("|")]


def test_two_nodes_with_present_states_are_kept_row_by_row(tmp_path):
    figures = probe(tmp_path, ARM.read_text(), cell="yo_probe_arm")
    assert isinstance(figures.statetable, datasheet.NodeTable)
    assert figures.statetable.inputs == ["REQ", "CLR"] and figures.statetable.nodes == ["READY", "IDONE"]
    assert figures.statetable.rows[2] == (("H", "L", "L", "-"), ("N", "N"))
    assert figures.functions == {"DONE": "IDONE"}


def test_node_table_is_shown_as_the_liberty_rows(tmp_path):
    status, out = run_arm(tmp_path)
    assert status == 0
    text = out.read_text()
    assert "READY and IDONE are the nodes of the statetable of yo_probe_arm. DONE follows IDONE and READY drives no output." in text
    assert "The rows cover every state of the inputs and nodes." in text
    assert "| REQ | CLR | READY | IDONE | next READY | next IDONE |" in text
    assert arm_rows(text) == [["0", "0", "any", "any", "1", "0"], ["0", "1", "any", "any", "1", "0"],
                              ["1", "0", "0", "any", "holds", "holds"], ["1", "0", "1", "any", "holds", "1"],
                              ["1", "1", "any", "any", "0", "0"]]


def test_node_table_counts_the_states_it_leaves_out(tmp_path):
    status, out = run_arm(tmp_path, ARM.read_text().replace("        L H : - - : H L, \\\n", ""))
    assert status == 0
    assert "The rows cover 12 of the 16 states of the inputs and nodes." in out.read_text()


@pytest.mark.parametrize("present, kind", [("-", datasheet.StateTable), ("L", datasheet.NodeTable)])
def test_one_node_reading_its_present_state_is_kept_row_by_row(tmp_path, present, kind):
    text = PROBE.read_text().replace("H L H L : - : H", f"H L H L : {present} : H")
    figures = probe(tmp_path, text, cell="yo_probe_cvsl")
    assert isinstance(figures.statetable, kind)
    assert figures.statetable.nodes == ["IZ"]


def test_one_node_table_row_by_row_names_each_output(tmp_path):
    status, out = run_probe(tmp_path, text=PROBE.read_text().replace("H L H L : - : H", "H L H L : L : H"))
    assert status == 0
    text = out.read_text()
    assert "IZ is the node of the statetable of yo_probe_cvsl. Z follows IZ and ZB is ``!IZ``." in text
    assert "The rows cover 17 of the 32 states of the inputs and nodes." in text


@pytest.mark.parametrize("row, garbled, words", [
    ("H L : L - : N N", "H L : L : N N", "cannot read the statetable row 'H L : L : N N'"),
    ("H L : L - : N N", "H L : L - : N", "cannot read the statetable row 'H L : L - : N'"),
    ("H L : L - : N N", "H L : N - : N N", "the statetable row 'H L : N - : N N' has a level other than"),
    ("H L : L - : N N", "H L : L - : N -", "the statetable row 'H L : L - : N -' has a level other than"),
    ("H L : L - : N N", "H L : - - : N N", "the statetable gives H L H L two next states"),
], ids=["short present", "short next", "present level", "next level", "overlap"])
def test_garbled_node_table_is_refused(tmp_path, row, garbled, words):
    with pytest.raises(datasheet.DatasheetError, match=f"yo_probe_arm: {re.escape(words)}"):
        probe(tmp_path, ARM.read_text().replace(row, garbled), cell="yo_probe_arm")


def test_output_of_a_node_outside_the_table_is_refused(tmp_path):
    text = ARM.read_text().replace('internal_node : "IDONE";', 'internal_node : "IQ";')
    with pytest.raises(datasheet.DatasheetError, match="pin DONE: internal_node IQ is not the node of a statetable"):
        probe(tmp_path, text, cell="yo_probe_arm")


# THRESHOLDS

@pytest.mark.parametrize("kit_slew, note", [((20, 80), "The kit's transition thresholds differ from ours"),
                                            ((30, 70), "Both measure with the same thresholds")])
def test_datasheet_says_whether_kit_thresholds_differ(tmp_path, kit_slew, note):
    lib, lef, kit = tmp_path / "lib", tmp_path / "lef", tmp_path / "kit"
    for folder in (lib, lef, kit):
        folder.mkdir()
    for corner in datasheet.OUR_CORNERS:
        (lib / f"yokedrail_{corner}.lib").write_text(liberty(name=f"yokedrail_{corner}"))
    for corner in datasheet.KIT_CORNERS:
        (kit / f"sg13g2_stdcell_{corner}.lib").write_text(liberty(name=f"kit_{corner}", cell="kit_probe", slew=kit_slew))
    (lef / "yo_probe.lef").write_text("MACRO yo_probe\n  SIZE 1.44 BY 7.56 ;\nEND yo_probe\n")
    status, out = run(tmp_path, cell="yo_probe", kit_cell="kit_probe", lib=lib, lef=lef, kit=kit)
    assert status == 0
    assert note in out.read_text()


# BENCH FIGURES

def table_row(text, label):
    """The cells after the label in the grid table's row of that label, merged cells as one."""
    found = [line for line in text.splitlines() if line.startswith(f"| {label} ")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")[1:]]


def bench_copy(tmp_path, text):
    path = tmp_path / "run" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_bytes(text)
    return path


def refused(tmp_path, capsys, benches, *words, figures=()):
    status, out = run_probe(tmp_path, benches, figures=figures)
    assert status == 1
    assert not out.parent.exists()
    error = capsys.readouterr().err
    for word in words:
        assert word in error


def test_bench_rows_are_added_at_each_corner(tmp_path):
    status, out = run_probe(tmp_path, [(LEVEL, ["probe_swing"]), (SENSE, ["probe_charge", "probe_count"])])
    assert status == 0
    text = out.read_text()
    assert table_row(text, "``probe_swing`` (V)") == ["3.29", "2.96", ""]
    assert table_row(text, "``probe_charge`` (pC)") == ["0.0187", "0.0221", ""]
    assert table_row(text, "``probe_count``") == ["4.00", ""]
    assert ("- ``probe_swing`` is the least output swing of yo_probe_cvsl. We take it from bench probe_level "
            "in the run ``tests/cases/datasheet/probe.sim.probe_level``, on the extracted layout.") in text
    assert ("- We take ``probe_count`` from bench probe_sense in the run "
            "``tests/cases/datasheet/probe.sim.probe_sense``, on the extracted layout.") in text
    assert ("tests/cases/datasheet/probe.sim.probe_level/spec/values.csv, "
            "tests/cases/datasheet/probe.sim.probe_sense/spec/values.csv") in text.splitlines()[0]


def test_missing_values_table_is_refused(tmp_path, capsys):
    absent = tmp_path / "run" / "spec" / "values.csv"
    refused(tmp_path, capsys, [(absent, ["probe_swing"])], f"{absent}: cannot read")


@pytest.mark.parametrize("change, words", [
    (lambda data: data.replace(b"row,where", b"name,where"), "not signoff's spec values table"),
    (lambda data: data.replace(b"2.9613", b"2,9613"), "line 3 has 6 fields, not 5"),
    (lambda data: data.replace(b"2.9613", b"about 3"), "line 3 has the value 'about 3', which is not a number"),
    (lambda data: data.replace(b"2.9613", b"nan"), "line 3 has the value nan, which is not finite"),
    (lambda data: data.replace(b",layout\r\nprobe_swing,ss", b",extracted\r\nprobe_swing,ss"), "line 2 has the netlist 'extracted'"),
    (lambda data: b"", "empty"),
], ids=["header", "fields", "word", "nan", "netlist", "empty"])
def test_garbled_values_table_is_refused(tmp_path, capsys, change, words):
    path = bench_copy(tmp_path, change(LEVEL.read_bytes()))
    refused(tmp_path, capsys, [(path, ["probe_swing"])], str(path), words)


@pytest.mark.parametrize("cut", [-1, -10, -40])
def test_cut_values_table_is_refused(tmp_path, capsys, cut):
    path = bench_copy(tmp_path, LEVEL.read_bytes()[:cut])
    refused(tmp_path, capsys, [(path, ["probe_swing"])], f"{path}: cut short")


def test_row_not_in_the_values_table_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, [(LEVEL, ["probe_swing", "probe_charge"])], f"{LEVEL}: no row probe_charge")


@pytest.mark.parametrize("corner", datasheet.OUR_CORNERS)
def test_corner_missing_from_the_values_table_is_refused(tmp_path, capsys, corner):
    lines = [line for line in LEVEL.read_bytes().splitlines(keepends=True) if corner.encode() not in line]
    path = bench_copy(tmp_path, b"".join(lines))
    refused(tmp_path, capsys, [(path, ["probe_swing"])], f"{path}: row probe_swing has 0 values at {corner}")


def test_swept_values_are_no_corner_value(tmp_path, capsys):
    path = bench_copy(tmp_path, LEVEL.read_bytes().replace(b"tt_3p30V_25C,", b"tt_3p30V_25C vdd=3.0,"))
    refused(tmp_path, capsys, [(path, ["probe_swing"])], "0 values at tt_3p30V_25C", "tt_3p30V_25C vdd=3.0")


def test_two_values_at_a_corner_are_refused(tmp_path, capsys):
    data = LEVEL.read_bytes()
    path = bench_copy(tmp_path, data + data.splitlines(keepends=True)[1].replace(b"3.2851", b"3.1"))
    refused(tmp_path, capsys, [(path, ["probe_swing"])], "row probe_swing has 2 values at tt_3p30V_25C")


def test_values_table_outside_a_run_is_refused(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_bytes(LEVEL.read_bytes())
    refused(tmp_path, capsys, [(path, ["probe_swing"])], f"{path}: not in the spec folder of a signoff run")


@pytest.mark.parametrize("row, words", [("probe_area", "has the figure 'yo_probe_cvsl.area_um2', which no [[bench]] measures"),
                                        ("probe_other", "no [[spec]] row probe_other")])
def test_row_without_a_bench_is_refused(tmp_path, capsys, row, words):
    path = bench_copy(tmp_path, LEVEL.read_bytes().replace(b"probe_swing", row.encode()))
    refused(tmp_path, capsys, [(path, [row])], f"{CONFIG}: ", words)


def test_row_named_twice_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, [(LEVEL, ["probe_swing"]), (LEVEL, ["probe_swing"])], "names the row probe_swing more than once")


def test_bench_without_rows_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run_probe(tmp_path, [(LEVEL, [])])
    assert "--bench takes a values.csv and at least one of its rows" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# PRINTED FIGURES

def logged(folder, values):
    """A copy of a case run with each run.txt and post.txt named .log, as sign-off names its logs; its values.csv."""
    spec = folder / values.parent.parent.name / "spec"
    shutil.copytree(values.parent, spec)
    for log in [*spec.rglob("run.txt"), *spec.rglob("post.txt")]:
        log.rename(log.with_suffix(".log"))
    return spec / "values.csv"


def run_copy(tmp_path):
    """A copy of the probe_sense run, whose logs a test may change."""
    return logged(tmp_path / "runs", SENSE).parent


def test_printed_figures_are_added_at_each_corner(tmp_path):
    sense = logged(tmp_path / "runs", SENSE)
    status, out = run_probe(tmp_path, [(sense, ["probe_charge"])], figures=[("probe_sense", ["peak_ua", "width_ns", "peak"])])
    assert status == 0
    text = out.read_text()
    assert table_row(text, "``probe_sense.peak_ua``") == ["32.1", "20.5", ""]
    assert table_row(text, "``probe_sense.width_ns``") == ["0.812", "1.37", ""]
    assert table_row(text, "``probe_sense.peak``") == ["0.0000321", "0.0000205", ""]
    assert ("- We take ``probe_sense.width_ns`` from bench probe_sense in the run "
            f"``{sense.parent.parent}``, on the extracted layout.") in text
    assert f"{sense.parent / 'probe_sense'}, " in text.splitlines()[0]


def test_bench_without_post_is_read_from_its_run_log_alone(tmp_path):
    status, out = run_probe(tmp_path, [(logged(tmp_path / "runs", LEVEL), ["probe_swing"])], figures=[("probe_level", ["low_v"])])
    assert status == 0
    assert table_row(out.read_text(), "``probe_level.low_v``") == ["0.0123", "0.0214", ""]


def test_command_bench_is_read_from_its_command_log(tmp_path):
    config = tmp_path / "command.toml"
    config.write_text(CONFIG.read_text().replace('deck = "benches/probe_sense.sp"\npost = ', "command = "))
    spec = run_copy(tmp_path)
    for corner in datasheet.OUR_CORNERS:
        (spec / "probe_sense" / corner / "post.log").rename(spec / "probe_sense" / corner / "command.log")
        (spec / "probe_sense" / corner / "run.log").unlink()
    status, out = run_probe(tmp_path, [(spec / "values.csv", ["probe_charge"])], figures=[("probe_sense", ["width_ns"])], config=config)
    assert status == 0
    assert table_row(out.read_text(), "``probe_sense.width_ns``") == ["0.812", "1.37", ""]


@pytest.mark.parametrize("corner", datasheet.OUR_CORNERS)
@pytest.mark.parametrize("log", ["run.log", "post.log"])
def test_missing_log_is_refused(tmp_path, capsys, corner, log):
    spec = run_copy(tmp_path)
    (spec / "probe_sense" / corner / log).unlink()
    refused(tmp_path, capsys, [(spec / "values.csv", ["probe_charge"])],
            f"{spec / 'probe_sense' / corner / log}: cannot read", figures=[("probe_sense", ["width_ns"])])


@pytest.mark.parametrize("corner", datasheet.OUR_CORNERS)
def test_figure_missing_at_a_corner_is_refused(tmp_path, capsys, corner):
    spec = run_copy(tmp_path)
    post = spec / "probe_sense" / corner / "post.log"
    post.write_text("".join(line for line in post.read_text().splitlines(keepends=True) if not line.startswith("width_ns")))
    refused(tmp_path, capsys, [(spec / "values.csv", ["probe_charge"])],
            f"{post.parent}: bench probe_sense printed width_ns 0 times in run.log and post.log, where the datasheet needs it once",
            figures=[("probe_sense", ["width_ns"])])


@pytest.mark.parametrize("log, line, where", [
    ("post.log", "width_ns = 0.9\n", "(post.log)"),
    ("run.log", "width_ns = 9.0000000000e-01\n", "(run.log, post.log)"),
    ("post.log", "WIDTH_NS = 0.9\n", "(post.log)"),
], ids=["post twice", "run and post", "other case"])
def test_figure_printed_twice_is_refused(tmp_path, capsys, log, line, where):
    spec = run_copy(tmp_path)
    path = spec / "probe_sense" / "tt_3p30V_25C" / log
    path.write_text(path.read_text() + line)
    refused(tmp_path, capsys, [(spec / "values.csv", ["probe_charge"])],
            f"printed width_ns 2 times {where}", figures=[("probe_sense", ["width_ns"])])


@pytest.mark.parametrize("garbled", ["width_ns = about 1", "width_ns = 0.812 ns", "width_ns = nan", "width_ns = 1e999",
                                     "width_ns =", "width_ns = failed", "width_ns = 0,812", "width_ns = 1_000"],
                         ids=["word", "unit", "nan", "infinite", "empty", "failed", "comma", "underscore"])
def test_garbled_figure_line_is_refused(tmp_path, capsys, garbled):
    spec = run_copy(tmp_path)
    post = spec / "probe_sense" / "ss_3p00V_125C" / "post.log"
    post.write_text(post.read_text().replace("width_ns = 1.37", garbled))
    refused(tmp_path, capsys, [(spec / "values.csv", ["probe_charge"])],
            f"{post}: line 2 '{garbled}' gives width_ns, but not as one finite number", figures=[("probe_sense", ["width_ns"])])


@pytest.mark.parametrize("data, words", [(b"width_ns = 1.37", "cut short"), (b"\xff\xfe\x00garbage\n", "not text")])
def test_cut_or_binary_log_is_refused(tmp_path, capsys, data, words):
    spec = run_copy(tmp_path)
    post = spec / "probe_sense" / "ss_3p00V_125C" / "post.log"
    post.write_bytes(data)
    refused(tmp_path, capsys, [(spec / "values.csv", ["probe_charge"])], f"{post}: {words}", figures=[("probe_sense", ["width_ns"])])


@pytest.mark.parametrize("figures", [[("probe_sense", ["width_ns", "width_ns"])],
                                     [("probe_sense", ["width_ns"]), ("probe_sense", ["peak_ua", "WIDTH_NS"])]],
                         ids=["one option", "two options"])
def test_figure_named_twice_is_refused(tmp_path, capsys, figures):
    refused(tmp_path, capsys, [(SENSE, ["probe_charge"])], "--figure names probe_sense.width_ns more than once", figures=figures)


def test_figures_of_one_run_named_twice_by_bench_are_read(tmp_path):
    sense = logged(tmp_path / "runs", SENSE)
    status, out = run_probe(tmp_path, [(sense, ["probe_charge"]), (sense, ["probe_count"])], figures=[("probe_sense", ["width_ns"])])
    assert status == 0


@pytest.mark.parametrize("benches, count", [([], 0), ([(LEVEL, ["probe_swing"]), (SENSE, ["probe_charge"])], 2)],
                         ids=["no run", "two runs"])
def test_figures_without_one_run_are_refused(tmp_path, capsys, benches, count):
    refused(tmp_path, capsys, benches,
            f"--figure reads the run of the values.csv of --bench, but --bench names {count} of them", figures=[("probe_sense", ["width_ns"])])


def test_figure_of_an_unknown_bench_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, [(SENSE, ["probe_charge"])], f"{CONFIG}: no [[bench]] probe_other", figures=[("probe_other", ["width_ns"])])


def test_figure_of_a_bench_without_a_row_in_the_run_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, [(SENSE, ["probe_charge"])],
            f"{SENSE}: no row of bench probe_level, so the netlist of its figures cannot be named", figures=[("probe_level", ["low_v"])])


def test_figure_without_names_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run_probe(tmp_path, [(SENSE, ["probe_charge"])], figures=[("probe_sense", [])])
    assert "--figure takes a bench and at least one of its figures" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# GARBLED LIBERTY

@pytest.mark.parametrize("case, words", [
    ("short_values_row.lib", "yo_probe_cvsl A to Z cell_rise: values row 2 does not match index_2: 1 against 2 numbers"),
    ("not_liberty.lib", "line 4: not Liberty"),
    ("no_rise_transition.lib", "yo_probe_cvsl: no cell_rise or rise_transition table to Z"),
], ids=["short values row", "not liberty", "no rise transition"])
def test_garbled_liberty_case_is_refused_and_nothing_written(tmp_path, capsys, case, words):
    status, out = run_probe(tmp_path, text=(CASES / case).read_text())
    assert status == 1
    assert not out.parent.exists()
    assert f"yokedrail_tt_3p30V_25C.lib: {words}" in capsys.readouterr().err


def test_binary_liberty_is_refused_and_nothing_written(tmp_path, capsys):
    folders = probe_folders(tmp_path)
    typical = folders["lib"] / "yokedrail_tt_3p30V_25C.lib"
    typical.write_bytes((CASES / "garbage.lib").read_bytes())
    status, out = run(tmp_path, cell="yo_probe_cvsl", kit_cell="sg13g2_and2_1", **folders)
    assert status == 1
    assert not out.parent.exists()
    assert f"{typical}: not Liberty, as it is not text" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, words", [
    ("area : 30;", "area : thirty;", "area is 'thirty', not a number"),
    ("rise_capacitance : 0.0021;", "rise_capacitance : big;", "pin A: rise_capacitance is 'big', not a number"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pz);", "cannot read the unit '1pz'"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (0, pf);", "the unit '0pf' is not a positive finite amount"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (pf);", "cannot read capacitive_load_unit"),
    ('time_unit : "1ns";', 'time_unit : "1 nanosecond";', "cannot read the unit '1 nanosecond'"),
    ("nom_voltage : 3.3;", "nom_voltage : high;", "nom_voltage is 'high', not a number"),
], ids=["area", "capacitance", "load unit", "zero load unit", "load unit alone", "time unit", "voltage"])
def test_garbled_liberty_is_refused(tmp_path, old, new, words):
    assert old in PROBE.read_text()
    with pytest.raises(datasheet.DatasheetError, match=re.escape(words)) as raised:
        probe(tmp_path, PROBE.read_text().replace(old, new), cell="yo_probe_cvsl")
    assert str(tmp_path / "probe.lib") in str(raised.value)


# REFUSALS

@pytest.mark.parametrize("missing", [f"yokedrail_{corner}.lib" for corner in datasheet.OUR_CORNERS])
def test_missing_liberty_is_refused_and_nothing_written(tmp_path, capsys, missing):
    lib = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", lib)
    (lib / missing).unlink()
    status, out = run(tmp_path, lib=lib)
    assert status == 1
    assert not out.parent.exists()
    error = capsys.readouterr().err
    assert missing in error and "cannot read" in error


def test_garbled_lef_is_refused_and_nothing_written(tmp_path, capsys):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "yo_inv_x1.lef").write_text("MACRO yo_inv_x1\n  SIZE 1.44 ;\nEND yo_inv_x1\n")
    status, out = run(tmp_path, lef=lef)
    assert status == 1
    assert not out.parent.exists()
    assert f"error: {lef / 'yo_inv_x1.lef'}: line 2: the SIZE of yo_inv_x1 is not two positive numbers" in capsys.readouterr().err


def test_missing_kit_liberty_is_refused_and_nothing_written(tmp_path, capsys):
    status, out = run(tmp_path, kit=tmp_path / "nokit")
    assert status == 1
    assert not out.parent.exists()
    assert "sg13g2_stdcell_typ_1p20V_25C.lib: cannot read" in capsys.readouterr().err


def test_missing_kit_is_refused_and_nothing_written(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, out = run(tmp_path)
    assert status == 1
    assert not out.parent.exists()
    assert capsys.readouterr().err == (f"error: {tmp_path / 'nokit' / 'ihp-sg13g2'}: the kit ihp-sg13g2 is not installed "
                                       "here; set PDK_ROOT to the folder that holds it\n")


def test_cell_missing_from_our_liberty_is_refused_and_nothing_written(tmp_path, capsys):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "yo_absent.lef").write_text((ROOT / "lef" / "yo_inv_x1.lef").read_text().replace("yo_inv_x1", "yo_absent"))
    status, out = run(tmp_path, cell="yo_absent", lef=lef)
    assert status == 1
    assert not out.parent.exists()
    assert "yokedrail_tt_3p30V_25C.lib: no cell yo_absent" in capsys.readouterr().err


def test_cell_missing_from_kit_liberty_is_refused_and_nothing_written(tmp_path, capsys):
    status, out = run(tmp_path, kit_cell="sg13g2_absent_1")
    assert status == 1
    assert not out.parent.exists()
    assert "sg13g2_stdcell_typ_1p20V_25C.lib: no cell sg13g2_absent_1" in capsys.readouterr().err


# NOTES

@pytest.mark.parametrize("name, content, says", [
    ("absent.rst", None, "cannot read"),
    ("empty.rst", b"\n  \n", "empty"),
    ("binary.rst", b"\xff\xfe\x00garbage", "not reStructuredText, as it is not text"),
])
def test_bad_notes_are_refused(tmp_path, name, content, says):
    path = tmp_path / name
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(datasheet.DatasheetError, match=f"{re.escape(str(path))}: {says}"):
        datasheet.read_notes(path)


def test_notes_end_the_datasheet_with_one_line_break(tmp_path):
    path = tmp_path / "notes.rst"
    path.write_text("Design\n------\n\nA note.\n\n\n")
    assert datasheet.read_notes(path) == "Design\n------\n\nA note.\n"
