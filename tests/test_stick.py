import json
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import regions  # noqa: E402
from yokedrail import kitdrc  # noqa: E402
from yokedrail.stick.__main__ import build, main  # noqa: E402
from yokedrail.stick.parse import StickError  # noqa: E402
from yokedrail.stick.rules import RULE_TABLE, kit_folder  # noqa: E402

KIT = "ihp-sg13g2"
TEMPLATE = ROOT / "template" / "template.toml"
CASES = ROOT / "tests" / "cases" / "stick"
INVERTER = ROOT / "cells" / "yo_inv_x1" / "yo_inv_x1.stick"
STICKS = sorted(ROOT.glob("cells/*/*.stick"))
ACTIV, GATPOLY, PSD, THICKGATEOX = (1, 0), (5, 0), (14, 0), (44, 0)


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


def inverter(folder, old, new):
    """The inverter with its line starting with old replaced by new (added at the end for None), and new's line."""
    lines = INVERTER.read_text().splitlines()
    at = len(lines) if old is None else line_of(INVERTER, old) - 1
    lines[at:at + 1] = [new]
    path = folder / INVERTER.name
    path.write_text("\n".join(lines) + "\n")
    return path, at + 1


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


@pytest.mark.parametrize("old, new, word", [
    ("pin Y", "pin Z output s2,t6", "Metal1"),
    ("pin Y", "pin Y output 1.135,t6", "crossing"),
    ("wire Y", "wire Y 0.7225,1.0 0.7225,4.2", "grid"),
    ("row n", "row n nmos bottom 3.32 width 0.8 nets VSS a Y", "band"),
    ("row n", "row n nmos bottom 0.6 width 0.295 nets VSS a Y", "Cnt.a"),
], ids=["pin_on_net_without_metal1", "pin_off_track_crossing", "shape_off_grid", "nmos_row_in_pmos_band",
        "contacted_row_below_minimum_width"])
def test_inverter_with_one_bad_line_is_refused_at_it(tmp_path, old, new, word):
    path, line = inverter(tmp_path, old, new)
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert word in error.message


def test_contacted_row_at_minimum_width_compiles(tmp_path):
    path, _ = inverter(tmp_path, "row n", "row n nmos bottom 0.6 width 0.30 nets VSS a Y")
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
    path, line = inverter(tmp_path, None, "via1 Y s2,t8")
    error = refused(tmp_path, [path])
    assert (error.path, error.line) == (str(path), line)
    assert "wire2" in error.message


def test_via_on_a_metal2_strap_compiles(tmp_path):
    path, _ = inverter(tmp_path, None, "wire2 Y s2,t8 s2,t12 width 0.3")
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


def test_short_is_named_at_a_wire_that_makes_it(tmp_path):
    path, line = inverter(tmp_path, None, "wire A s1,t5 s2,t5")
    error = refused(tmp_path, [path])

    # The added A wire runs into the Y wire; the first A wire, on its own, touches nothing.
    assert error.path == str(path)
    assert error.line in (line, line_of(path, "wire Y"))
    assert "short" in error.message


def test_good_file_before_a_bad_one_is_not_written(tmp_path):
    bad = CASES / "columns_below_contacted_pitch.stick"
    error = refused(tmp_path, [INVERTER, bad])
    assert (error.path, error.line) == (str(bad), 4)
    assert not (tmp_path / "gds" / "yo_inv_x1.gds").exists()
    assert not (tmp_path / "lef" / "yo_inv_x1.lef").exists()


# BAD RULES, KIT AND TEMPLATE

def test_rule_table_without_a_used_rule_is_named(tmp_path):
    table = json.loads((kit_folder(KIT) / RULE_TABLE).read_text())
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
    assert (error.path, error.line) == (str(Path(os.environ["PDK_ROOT"]) / "nokit"), 0)
    assert "nokit" in error.message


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
        if committed.exists():
            assert (tmp_path / "lef" / committed.name).read_text() == committed.read_text(), committed.name


def test_inverter_lef_has_size_site_and_pins(tmp_path):
    compile_into(tmp_path, [INVERTER])
    text = (tmp_path / "lef" / "yo_inv_x1.lef").read_text()
    assert "  SIZE 1.44 BY 7.56 ;" in text.splitlines()
    assert "  SITE yo_site ;" in text.splitlines()
    assert re.findall(r"(?m)^  PIN (\S+)$", text) == ["A", "Y", "VDD", "VSS"]
