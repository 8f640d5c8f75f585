import shutil
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail import datasheet  # noqa: E402

COMMITTED = ROOT / "doc" / "cells" / "yo_inv_x1.rst"
TYPICAL = ROOT / "lib" / "yokedrail_tt_3p30V_25C.lib"
SLEWS_NS = (0.02, 0.06, 0.18, 0.54, 1.6)
LOADS_PF = (0.001, 0.004, 0.012, 0.035, 0.1)


def run(tmp_path, cell="yo_inv_x1", kit_cell="sg13g2_inv_1", **folders):
    """Exit status and output path of the command line, writing into a folder that does not exist yet."""
    out = tmp_path / "doc" / f"{cell}.rst"
    options = [text for name, folder in folders.items() for text in (f"--{name}", str(folder))]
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


def probe(folder, text):
    path = folder / "probe.lib"
    path.write_text(text)
    return datasheet.cell_figures(path, "yo_probe")


# COMMITTED DATASHEET

def test_committed_datasheet_equals_a_fresh_one(tmp_path):
    status, out = run(tmp_path)
    assert status == 0
    assert out.read_text() == COMMITTED.read_text()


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
            assert datasheet.bilinear(slews, loads, values, slew, load) == values[i, j]


@pytest.mark.parametrize("u, v", [(0.5, 0.5), (0.25, 0.75), (0.9, 0.1)])
def test_bilinear_between_grid_points_lies_between_the_neighbours(cell_rise, u, v):
    slews, loads, values = cell_rise
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = slews[i] + u * (slews[i + 1] - slews[i])
            load = loads[j] + v * (loads[j + 1] - loads[j])
            around = values[i:i + 2, j:j + 2]
            assert around.min() <= datasheet.bilinear(slews, loads, values, slew, load) <= around.max()


def test_point_outside_the_table_is_refused(cell_rise):
    slews, loads, values = cell_rise
    with pytest.raises(datasheet.DatasheetError, match="outside the table"):
        datasheet.bilinear(slews, loads, values, slews[-1] * 2, loads[0])


def test_time_unit_is_read_from_the_library(tmp_path):
    in_ns = probe(tmp_path, liberty())
    in_ps = probe(tmp_path, liberty(time_unit="1ps", time_scale=1000))
    assert in_ns.delay["rise"] * 1e9 == pytest.approx(0.15)
    assert in_ps.delay["rise"] * 1e9 == pytest.approx(0.15)


# WORST AND MEAN

@pytest.mark.parametrize("arcs", [(("A", 0.05), ("B", 0.08)), (("A", 0.08), ("B", 0.05))])
def test_slowest_arc_is_given(tmp_path, arcs):
    figures = probe(tmp_path, liberty(arcs=arcs, pins=(("A", 0.002, 0.002), ("B", 0.002, 0.002))))
    for edge in datasheet.EDGES:
        assert figures.delay[edge] * 1e9 == pytest.approx(0.18)
        assert figures.transition[edge] * 1e9 == pytest.approx(0.18)


@pytest.mark.parametrize("pins", [(("A", 0.002, 0.002), ("B", 0.003, 0.003)), (("A", 0.003, 0.003), ("B", 0.002, 0.002))])
def test_largest_input_capacitance_is_given(tmp_path, pins):
    assert probe(tmp_path, liberty(pins=pins)).capacitance * 1e15 == pytest.approx(3)


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002)])
def test_larger_of_rise_and_fall_capacitance_is_given(tmp_path, rise, fall):
    assert probe(tmp_path, liberty(pins=(("A", rise, fall),))).capacitance * 1e15 == pytest.approx(3)


@pytest.mark.parametrize("leakages", [(1.0, 3.0), (3.0, 1.0)])
def test_leakage_is_the_mean_of_the_states(tmp_path, leakages):
    assert probe(tmp_path, liberty(leakages=leakages)).leakage * 1e9 == pytest.approx(2)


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


def test_missing_kit_liberty_is_refused_and_nothing_written(tmp_path, capsys):
    status, out = run(tmp_path, kit=tmp_path / "nokit")
    assert status == 1
    assert not out.parent.exists()
    assert "sg13g2_stdcell_typ_1p20V_25C.lib: cannot read" in capsys.readouterr().err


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
