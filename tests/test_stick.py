import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402
from layout import regions  # noqa: E402
from yokedrail import kitdrc  # noqa: E402
from yokedrail.kit import LAYER_PROPERTIES, layers, pdk_root, root  # noqa: E402
from yokedrail.stick.__main__ import build, main  # noqa: E402
from yokedrail.stick.parse import StickError  # noqa: E402
from yokedrail.stick.rules import RULE_TABLE  # noqa: E402

KIT = "ihp-sg13g2"
TEMPLATE = ROOT / "template" / "template.toml"
CASES = ROOT / "tests" / "cases" / "stick"
INVERTER = ROOT / "cells" / "yo_inv_x1" / "yo_inv_x1.stick"
TAP = ROOT / "cells" / "yo_tap" / "yo_tap.stick"
STICKS = sorted(ROOT.glob("cells/*/*.stick"))
ACTIV, GATPOLY, PSD, THICKGATEOX = layers("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "ThickGateOx.drawing")


def compile_into(folder, paths, template=TEMPLATE, kit=KIT, rules=None):
    return build(paths, template, kit, rules, folder / "gds", folder / "lef")


def refused(folder, paths, **options):
    """The StickError of a build that must fail, once it is clear the build wrote nothing."""
    with pytest.raises(StickError) as caught:
        compile_into(folder, paths, **options)
    for output in (folder / "gds", folder / "lef"):
        assert not output.exists() or not any(output.iterdir())
    return caught.value


def line_of(path, start):
    return next(n for n, text in enumerate(path.read_text().splitlines(), 1) if text.startswith(start))


def edited(folder, old, new, source=INVERTER):
    """A stick file with its line starting with old replaced by new (added at the end for None), and new's line."""
    lines = source.read_text().splitlines()
    at = len(lines) if old is None else line_of(source, old) - 1
    lines[at:at + 1] = [new]
    path = folder / source.name
    path.write_text("\n".join(lines) + "\n")
    return path, at + 1


def rule_table(folder, **values):
    """A copy of the kit's rule table with some values changed, in um."""
    table = json.loads((root(KIT) / RULE_TABLE).read_text())
    table["drc_rules"].update(values)
    path = folder / "rules.json"
    path.write_text(json.dumps(table))
    return path


# BAD STICK FILES

@pytest.mark.parametrize("case, line, word", [
    ("missing_width_value", 3, "value"),
    ("width_not_a_number", 3, "number"),
    ("unknown_statement", 2, "transistor"),
    ("unknown_row_keyword", 3, "length"),
])
def test_garbled_line_is_refused_at_its_line(tmp_path, case, line, word):
    path = CASES / f"{case}.stick"
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert word in error.message


@pytest.mark.parametrize("case, line, word", [
    ("binary_garbage", 1, "UTF-8"),
    ("nul_bytes", 2, "NUL"),
])
def test_binary_file_is_refused_by_the_command_line(tmp_path, capsys, case, line, word):
    path = CASES / f"{case}.stick"
    assert main([str(path), "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"error: {path}:{line}: not a text file") and word in error
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


@pytest.mark.parametrize("case, line, word", [
    ("one_point_wire", 9, "two points"),
    ("wire_repeats_a_point", 9, "repeats the point 0.72,2.52"),
])
def test_wire_without_a_segment_is_refused(tmp_path, case, line, word):
    path = CASES / f"{case}.stick"
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert word in error.message


@pytest.mark.parametrize("old, new, word", [
    ("pin Y", "pin Z output s2,t6", "Metal1"),
    ("pin Y", "pin Y output 1.135,t6", "crossing"),
    ("wire Y", "wire Y 0.7225,1.0 0.7225,4.2", "grid"),
    ("row n", "row n nmos bottom 3.32 width 0.8 nets VSS a Y", "band"),
    ("row n", "row n nmos bottom 0.6 width 0.295 nets VSS a Y", "Cnt.a"),
], ids=["pin_on_net_without_metal1", "pin_off_track_crossing", "shape_off_grid", "nmos_row_in_pmos_band",
        "contacted_row_below_minimum_width"])
def test_inverter_with_one_bad_line_is_refused_at_it(tmp_path, old, new, word):
    path, line = edited(tmp_path, old, new)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert word in error.message


def test_contacted_row_at_minimum_width_compiles(tmp_path):
    path, _ = edited(tmp_path, "row n", "row n nmos bottom 0.6 width 0.30 nets VSS a Y")
    compile_into(tmp_path, [path])
    assert (tmp_path / "gds" / "yo_inv_x1.gds").is_file()


def test_columns_below_contacted_pitch_are_refused(tmp_path):
    path = CASES / "columns_below_contacted_pitch.stick"
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), 4)
    assert "0.83" in error.message


def test_columns_at_contacted_pitch_compile(tmp_path):
    compile_into(tmp_path, [CASES / "columns_at_contacted_pitch.stick"])
    assert (tmp_path / "gds" / "columns_at_contacted_pitch.gds").is_file()


def test_via_without_metal2_over_it_is_refused(tmp_path):
    path, line = edited(tmp_path, None, "via1 Y s2,t8")
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert "wire2" in error.message


def test_via_on_a_metal2_strap_compiles(tmp_path):
    path, _ = edited(tmp_path, None, "wire2 Y s2,t8 s2,t12 width 0.3")
    lines = path.read_text() + "via1 Y s2,t8\n"
    path.write_text(lines)
    compile_into(tmp_path, [path])
    vias, metal2 = regions(tmp_path / "gds" / "yo_inv_x1.gds", (19, 0), (10, 0))
    assert vias.count() == 1
    assert (vias - metal2).is_empty()

    compile_into(tmp_path, [ROOT / "cells" / "yo_tap" / "yo_tap.stick"])
    row = tmp_path / "row.gds"
    top = kitdrc.lay_row(tmp_path / "gds", [("yo_tap", False), ("yo_inv_x1", False), ("yo_tap", True)], row)
    assert kitdrc.check(row, top, tmp_path / "drc") == {}


def test_short_is_named_at_the_later_wire_that_makes_it(tmp_path):
    path, line = edited(tmp_path, None, "wire A s1,t5 s2,t5")
    error = refused(tmp_path, [path])

    # The added A wire runs into the earlier Y wire; the first A wire, on its own, touches nothing.
    assert line > line_of(path, "wire Y")
    assert (error.path, error.line) == (str(path), line)
    assert "metal1 of nets Y and A touch" in error.message


# SILENT WRONG OUTPUT

@pytest.mark.parametrize("case, line, words", [
    ("wire_point_off_cell", 9, "metal1 of A runs outside the cell, which is 1.44 by 7.56 um"),
    ("wire_edge_off_cell", 10, "metal1 of A runs outside the cell"),
    ("pin_on_net_of_no_device", 11, "net Z is on no device"),
    ("gate_columns_overlap_in_poly", 6, "poly of column 'b' (B) meets poly of column 'a' (A): a short"),
    ("contact_column_overlaps_gate", 9, "poly of column 'jumper' (Y) meets poly of column 'a' (A): a short"),
    ("column_crosses_row_it_is_not_in", 9, "column 'contact_on_gate' crosses row 'n', which does not name it"),
    ("row_under_a_column_it_does_not_name", 8, "column 'contact_on_gate' crosses row 'n', which does not name it"),
    ("diffusion_rows_overlap", 7, "row 'q' meets row 'n' in diffusion"),
    ("wire2_without_via1", 11, "wire2 of A carries no via1 of its net"),
])
def test_cell_that_would_draw_wrong_is_refused(tmp_path, case, line, words):
    path = CASES / f"{case}.stick"
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert words in error.message


def test_net_of_no_device_is_named_at_its_first_statement(tmp_path):
    path, _ = edited(tmp_path, "wire Z", "", CASES / "pin_on_net_of_no_device.stick")
    path, _ = edited(tmp_path, None, "wire Z s0,t5 s0,t7", path)
    error = refused(tmp_path, [path])
    assert line_of(path, "pin Z") < line_of(path, "wire Z")
    assert (error.path, error.line) == (str(path), line_of(path, "pin Z"))
    assert "net Z is on no device" in error.message


def test_two_files_of_one_cell_name_are_refused(tmp_path):
    second = CASES / "second_inverter_of_the_same_name.stick"
    error = refused(tmp_path, [INVERTER, second])
    assert (error.path, error.line) == (str(second), 1)
    assert error.message == f"cell yo_inv_x1 is also drawn by {INVERTER}"


def test_good_file_before_a_bad_one_is_not_written(tmp_path):
    bad = CASES / "columns_below_contacted_pitch.stick"
    error = refused(tmp_path, [INVERTER, bad])
    assert (error.path, error.line) == (str(bad), 4)
    assert not (tmp_path / "gds" / "yo_inv_x1.gds").exists()
    assert not (tmp_path / "lef" / "yo_inv_x1.lef").exists()


# LIMITS

@pytest.mark.parametrize("old, new, line, word", [
    ("cell", "cell yo_inv_x1 sites 0", 1, "sites"),
    ("cell", "cell yo_inv_x1 sites 3 height 0", 1, "height"),
    ("cell", "cell yo_inv_x1 sites 3 height 3", 1, "height"),
    ("row n", "row n nmos bottom 0.6 width 0.145 nets n1 a n2", 5, "Act.a (0.15 um)"),
    ("row n", "row n nmos bottom 0.595 width 0.8 nets VSS a Y", 5, "NMOS band"),
    ("row n", "row n nmos bottom 1.285 width 0.8 nets VSS a Y", 5, "NMOS band"),
    ("row p", "row p pmos bottom 3.315 width 1.8 nets VDD a Y", 6, "PMOS band"),
    ("row p", "row p pmos bottom 5.005 width 1.8 nets VDD a Y", 6, "PMOS band"),
    ("column a", "column a gate A at 0.665 contact t6", 5, "Act.b/2"),
    ("column a", "column a gate A at 0.775 contact t6", 5, "Act.b/2"),
    ("wire Y", "wire Y 1.135,1.0 1.135,4.2 width 0.155", 10, "metal1 minimum 0.16 um"),
    ("wire A", "wire A s1,t7 0.095,t7", 9, "outside the cell"),
], ids=["no_sites", "height_0", "height_3", "uncontacted_row_below_act_a", "nmos_row_below_band", "nmos_row_above_band",
        "pmos_row_below_band", "pmos_row_above_band", "diffusion_past_left_edge", "diffusion_past_right_edge",
        "wire_below_m1_a", "wire_past_left_edge"])
def test_one_grid_step_past_a_limit_is_refused(tmp_path, old, new, line, word):
    path, _ = edited(tmp_path, old, new)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert word in error.message


@pytest.mark.parametrize("old, new", [
    ("row n", "row n nmos bottom 0.6 width 0.15 nets n1 a n2"),
    ("row n", "row n nmos bottom 1.28 width 0.8 nets VSS a Y"),
    ("row p", "row p pmos bottom 5.0 width 1.8 nets VDD a Y"),
    ("column a", "column a gate A at 0.67 contact t6"),
    ("column a", "column a gate A at 0.77 contact t6"),
    ("wire Y", "wire Y 1.135,1.0 1.135,4.2 width 0.16"),
    ("wire A", "wire A s1,t7 0.1,t7"),
    ("cell", "cell yo_inv_x1 sites 3 height 1"),
], ids=["uncontacted_row_at_act_a", "nmos_row_at_band_top", "pmos_row_at_band_top", "diffusion_at_left_edge",
        "diffusion_at_right_edge", "wire_at_m1_a", "wire_at_left_edge", "height_1"])
def test_cell_at_a_limit_compiles(tmp_path, old, new):
    path, _ = edited(tmp_path, old, new)
    compile_into(tmp_path, [path])
    assert (tmp_path / "gds" / "yo_inv_x1.gds").is_file()


def test_one_site_cell_compiles(tmp_path):
    drawn, = compile_into(tmp_path, [ROOT / "cells" / "yo_fill" / "yo_fill.stick"])
    assert (drawn.stick.sites, drawn.width) == (1, 480)


@pytest.mark.parametrize("old, new, line", [
    ("column left", "column left gate A at 0.31 contact t7", 8),
    ("column right", "column right gate A at 1.13 contact t7", 9),
])
def test_poly_past_gat_b_half_from_the_edge_is_refused(tmp_path, old, new, line):
    path, _ = edited(tmp_path, old, new, CASES / "gate_columns_at_cell_edges.stick")
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert "Gat.b/2" in error.message


def test_poly_at_gat_b_half_from_each_edge_compiles(tmp_path):
    drawn, = compile_into(tmp_path, [CASES / "gate_columns_at_cell_edges.stick"])
    assert drawn.shapes["poly"].bbox().left == 90
    assert drawn.shapes["poly"].bbox().right == drawn.width - 90


@pytest.mark.parametrize("track, line", [(1, 13), (17, 13)])
def test_pin_off_the_pin_tracks_is_refused(tmp_path, track, line):
    path, _ = edited(tmp_path, "wire A", "wire A s1,t1 s1,t17")
    path, _ = edited(tmp_path, "pin A", f"pin A input s1,t{track}", path)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert "Metal1 tracks 2 to 16" in error.message


@pytest.mark.parametrize("track", [2, 16])
def test_pin_on_the_first_and_last_pin_track_compiles(tmp_path, track):
    path, _ = edited(tmp_path, "wire A", "wire A s1,t1 s1,t17")
    path, _ = edited(tmp_path, "pin A", f"pin A input s1,t{track}", path)
    drawn, = compile_into(tmp_path, [path])
    assert drawn.pins["A"].y == track * 420


DOUBLE_PINS = CASES / "double_height_pins.stick"


@pytest.mark.parametrize("track", [19, 35])
def test_pin_off_the_upper_row_pin_tracks_is_refused(tmp_path, track):
    path, line = edited(tmp_path, "pin B", f"pin B input s1,t{track}", DOUBLE_PINS)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert "Metal1 tracks 2 to 16 or 20 to 34" in error.message


@pytest.mark.parametrize("track", [20, 34])
def test_pin_on_the_upper_row_first_and_last_pin_track_compiles(tmp_path, track):
    path, _ = edited(tmp_path, "pin B", f"pin B input s1,t{track}", DOUBLE_PINS)
    drawn, = compile_into(tmp_path, [path])
    assert drawn.pins["B"].y == track * 420


def test_pin_of_a_single_height_cell_in_the_upper_row_span_is_refused(tmp_path):
    path, line = edited(tmp_path, "pin A", "pin A input s1,t20", INVERTER)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert error.message.endswith("on Metal1 tracks 2 to 16")


def unlabelled_inverter(folder, label):
    """The inverter with Y drawn as an inner net, and a label statement."""
    path, _ = edited(folder, "pin Y", label)
    return path


def test_label_names_an_inner_net_in_gds_and_not_in_lef(tmp_path):
    path = unlabelled_inverter(tmp_path, "label Y s2,t6")
    drawn, = compile_into(tmp_path, [path])
    assert ("metal1_text", "Y", drawn.template.metal2_x(2), 6 * 420) in drawn.labels
    assert "Y" not in drawn.pins
    lef = (tmp_path / "lef" / "yo_inv_x1.lef").read_text()
    assert "PIN Y" not in lef and "OBS" in lef


@pytest.mark.parametrize("label, word", [
    ("label Y 0.72,t6", "not on the net's Metal1"),
    ("label A s1,t6", "is a rail or a pin"),
    ("label VDD s1,t18", "is a rail or a pin"),
    ("label Y", "expected 'label NET X,Y'"),
    ("label Z s2,t6", "not on the net's Metal1"),
], ids=["off_metal", "on_a_pin", "on_a_rail", "garbled", "unknown_net"])
def test_bad_label_is_refused_at_its_line(tmp_path, label, word):
    path = unlabelled_inverter(tmp_path, label)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line_of(path, "label"))
    assert word in error.message


def test_label_given_twice_is_refused(tmp_path):
    path = unlabelled_inverter(tmp_path, "label Y s2,t6")
    path.write_text(path.read_text() + "label Y s2,t8\n")
    error = refused(tmp_path, [path])
    assert error.line == len(path.read_text().splitlines())
    assert "labelled twice" in error.message


def test_supply_piece_in_the_other_band_gets_a_bar_and_no_rail_path(tmp_path):
    drawn, = compile_into(tmp_path, [CASES / "supply_in_other_band.stick"])
    height = drawn.height
    pieces = {net: sorted((piece.bbox() for piece in drawn.nets["metal1"][net].merged().each()), key=lambda box: box.bottom)
              for net in ("VDD", "VSS")}

    # Each supply's Metal1 is its rail, a via pad on it and the bar on the other kind's diffusion, joined only by the strap.
    assert [box.top for box in pieces["VDD"]][-1] == height + 220
    assert any(box.top < 2080 for box in pieces["VDD"])
    assert any(box.bottom > 3320 and box.top < height - 220 for box in pieces["VSS"])


def strap(folder, wire2):
    path, _ = edited(folder, None, wire2)
    path.write_text(path.read_text() + "via1 Y s2,t8\n")
    return path, line_of(path, "wire2"), line_of(path, "via1")


@pytest.mark.parametrize("wire2, statement, word", [
    ("wire2 Y s2,t8 s2,t12 width 0.195", "wire2", "metal2 minimum 0.2 um"),
    ("wire2 Y s2,3.365 s2,t12 width 0.2", "via1", "Mn.c"),
], ids=["strap_below_mn_a", "strap_end_short_of_mn_c"])
def test_metal2_strap_one_grid_step_past_a_limit_is_refused(tmp_path, wire2, statement, word):
    path, wire2_line, via_line = strap(tmp_path, wire2)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), {"wire2": wire2_line, "via1": via_line}[statement])
    assert word in error.message


def test_metal2_strap_at_mn_a_and_mn_c_compiles(tmp_path):
    path, _, _ = strap(tmp_path, "wire2 Y s2,t8 s2,t12 width 0.2")
    drawn, = compile_into(tmp_path, [path])
    via = drawn.shapes["via1"].bbox()
    metal2 = drawn.nets["metal2"]["Y"].bbox()
    assert (via.left - metal2.left, metal2.right - via.right, via.bottom - metal2.bottom) == (5, 5, 5)


def test_every_via1_is_under_obs_in_lef(tmp_path):
    path, _, _ = strap(tmp_path, "wire2 Y s2,t8 s2,t12 width 0.3")
    drawn, = compile_into(tmp_path, [path])
    lef = (tmp_path / "lef" / "yo_inv_x1.lef").read_text()
    obs = lef[lef.index("  OBS"):]
    via = drawn.shapes["via1"].bbox()
    assert "    LAYER Via1 ;" in obs
    assert f"RECT {via.left / 1000:g} {via.bottom / 1000:g} {via.right / 1000:g} {via.top / 1000:g} ;" in obs


def test_each_rail_of_a_double_height_cell_is_labelled(tmp_path):
    drawn, = compile_into(tmp_path, [CASES / "double_height_vss_rows.stick"])
    rails = sorted((label[1], label[3]) for label in drawn.labels if label[1] in ("VDD", "VSS"))
    assert rails == [("VDD", 7560), ("VSS", 0), ("VSS", 15120)]


def test_tap_too_narrow_for_a_tie_contact_is_refused(tmp_path):
    path, _ = edited(tmp_path, "cell", "cell yo_tap sites 3", TAP)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), 3)
    assert "too narrow for a VSS tie" in error.message


@pytest.mark.parametrize("inset", [0.485, 0.58])
def test_ties_of_neighbouring_rows_closer_than_act_b_are_refused(tmp_path, inset):
    rules = rule_table(tmp_path, NW_e1=inset)
    error = refused(tmp_path, [TAP], rules=rules)
    assert (error.path, error.line) == (str(TAP), 3)
    assert "closer than Act.b" in error.message


@pytest.mark.parametrize("inset", [0.48, 0.585])
def test_ties_of_neighbouring_rows_that_merge_or_keep_act_b_compile(tmp_path, inset):
    drawn, = compile_into(tmp_path, [TAP], rules=rule_table(tmp_path, NW_e1=inset))
    assert drawn.shapes["activ"].bbox().left == round(inset * 1000)


def test_double_height_row_just_past_its_upper_band_is_refused(tmp_path):
    source = CASES / "double_height_vss_rows.stick"
    path, line = edited(tmp_path, "row high", "row high nmos bottom 13.725 width 0.8 nets VSS high Y", source)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert "NMOS band" in error.message


# PICKS

def test_supply_bar_runs_to_the_nearest_rail_of_its_net(tmp_path):
    drawn, = compile_into(tmp_path, [CASES / "double_height_vss_rows.stick"])
    low, high = sorted((piece.bbox() for piece in drawn.nets["metal1"]["VSS"].merged().each()), key=lambda box: box.bottom)

    # Each VSS piece is a rail with the contact bar of the row beside it, the upper one mirrored about the middle.
    assert (low.bottom, low.top) == (-220, 1300)
    assert (high.bottom, high.top) == (15120 - 1300, 15120 + 220)


@pytest.mark.parametrize("values, inset", [
    ({}, 620),
    ({"NW_e1": 0.2, "TGO_a": 0.24}, 240),
    ({"NW_e1": 0.2, "TGO_a": 0.2, "Act_b": 0.48}, 240),
], ids=["nw_e1_largest", "tgo_a_largest", "act_b_half_largest"])
def test_tie_keeps_the_largest_of_nw_e1_tgo_a_and_half_act_b_from_the_sides(tmp_path, values, inset):
    drawn, = compile_into(tmp_path, [TAP], rules=rule_table(tmp_path, **values))
    activ = drawn.shapes["activ"].bbox()
    assert (activ.left, drawn.width - activ.right) == (inset, inset)


@pytest.mark.parametrize("values", [{}, {"Gat_b": 0.25, "Gat_b1": 0.18}], ids=["gat_b1_larger", "gat_b_larger"])
def test_uncontacted_pitch_takes_the_larger_of_gat_b_and_gat_b1(tmp_path, values):
    rules = rule_table(tmp_path, **values)
    below = CASES / "columns_below_plain_pitch.stick"
    error = refused(tmp_path, [below], rules=rules)
    assert (error.path, error.line) == (str(below), 4)
    assert "0.695 um apart, below 0.7 um for two gates" in error.message
    compile_into(tmp_path, [CASES / "columns_at_plain_pitch.stick"], rules=rules)
    assert (tmp_path / "gds" / "columns_at_plain_pitch.gds").is_file()


# BAD RULES, KIT AND TEMPLATE

def test_rule_table_without_a_used_rule_is_named(tmp_path):
    table = json.loads((root(KIT) / RULE_TABLE).read_text())
    del table["drc_rules"]["Cnt_f"]
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(table))
    error = refused(tmp_path, [INVERTER], rules=rules)
    assert (error.path, error.line) == (str(rules), 0)
    assert "Cnt_f" in error.message


def test_missing_rule_file_is_refused(tmp_path):
    rules = tmp_path / "missing.json"
    error = refused(tmp_path, [INVERTER], rules=rules)
    assert (error.path, error.line) == (str(rules), 0)
    assert "cannot read" in error.message


def test_kit_not_on_this_machine_is_refused(tmp_path):
    error = refused(tmp_path, [INVERTER], kit="nokit")
    assert (error.path, error.line) == (str(pdk_root() / "nokit"), 0)
    assert error.message == "the kit nokit is not installed here; set PDK_ROOT to the folder that holds it"


def test_kit_without_a_layer_we_draw_is_refused(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "thin-kit"
    properties = kit / LAYER_PROPERTIES
    properties.parent.mkdir(parents=True)
    properties.write_text((root(KIT) / LAYER_PROPERTIES).read_text().replace("<name>Metal2.pin</name>", "<name>Metal2.gone</name>"))
    (kit / RULE_TABLE).parent.mkdir(parents=True)
    (kit / RULE_TABLE).write_text((root(KIT) / RULE_TABLE).read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    error = refused(tmp_path, [INVERTER], kit="thin-kit")
    assert (error.path, error.line, error.message) == (str(properties), 0, "the kit has no layer Metal2.pin")


def test_command_line_reports_the_error_and_returns_1(tmp_path, capsys):
    status = main([str(INVERTER), "--kit", "nokit", "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")])
    assert status == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


def test_template_missing_a_key_is_refused(tmp_path):
    template = tmp_path / "template.toml"
    template.write_text(re.sub(r"(?m)^psd_height = .*\n", "", TEMPLATE.read_text()))
    error = refused(tmp_path, [INVERTER], template=template)
    assert (error.path, error.line) == (str(template), 0)
    assert "ties.psd_height" in error.message


@pytest.mark.parametrize("case", ["zero_metal1_pitch", "binary"])
def test_bad_template_is_named_once_at_its_line(tmp_path, capsys, case):
    if case == "binary":
        template, line, message = CASES / "binary_garbage.stick", 1, "not UTF-8 text"
    else:
        template = tmp_path / "template.toml"
        template.write_text(re.sub(r"(?m)^pitch = 0.42$", "pitch = 0.0", TEMPLATE.read_text()))
        line, message = line_of(template, "pitch = 0.0"), "key metal1.pitch is 0.0, not above zero"
    arguments = [str(INVERTER), "--template", str(template), "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]
    assert main(arguments) == 1
    assert capsys.readouterr().err == f"error: {template}:{line}: {message}\n"
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


# GOOD CELLS

def sizes(region):
    return [(polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each()]


def test_inverter_has_one_nmos_and_one_pmos_gate_under_thickgateox(tmp_path):
    compile_into(tmp_path, [INVERTER])
    activ, poly, psd, thick = regions(tmp_path / "gds" / "yo_inv_x1.gds", ACTIV, GATPOLY, PSD, THICKGATEOX)
    gate = poly & activ
    assert sizes(gate - psd) == [(450, 800)]
    assert sizes(gate & psd) == [(450, 1800)]
    assert (gate - thick).is_empty()


def test_committed_sticks_compile_to_committed_lef(tmp_path):
    compile_into(tmp_path, STICKS)
    for stick in STICKS:
        assert (tmp_path / "gds" / f"{stick.stem}.gds").is_file()
        committed = ROOT / "lef" / f"{stick.stem}.lef"
        assert committed.is_file(), f"{committed.name} is not committed"
        assert (tmp_path / "lef" / committed.name).read_text() == committed.read_text(), committed.name


def test_inverter_lef_has_size_site_and_pins(tmp_path):
    compile_into(tmp_path, [INVERTER])
    text = (tmp_path / "lef" / "yo_inv_x1.lef").read_text()
    assert "  SIZE 1.44 BY 7.56 ;" in text.splitlines()
    assert "  SITE yo_site ;" in text.splitlines()
    assert re.findall(r"(?m)^  PIN (\S+)$", text) == ["A", "Y", "VDD", "VSS"]
