import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import regions  # noqa: E402
from yokedrail import block, kit  # noqa: E402

CONFIG = ROOT / "signoff" / "yokedrail.toml"
NETLIST = ROOT / "blocks" / "rows" / "rows.v"
GDS = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases" / "block"
VIA1, METAL2, METAL2_TEXT = kit.layers("Via1.drawing", "Metal2.drawing", "Metal2.text")


# NETLIST

def test_row_cells_leave_out_blocks_taps_and_fills():
    cells = block.row_cells(CONFIG)
    assert {"yo_inv_x1", "yo_cscd"} <= cells
    assert not cells & {"yo_abut_array", "yo_tap", "yo_fill"}


def test_row_cells_hold_a_cell_whose_layout_is_not_given(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["yo_inv_x1", "yo_new"]\n\n[[cell]]\nname = "yo_new"\nlayout = ""\n')
    assert block.row_cells(config) == {"yo_inv_x1", "yo_new"}


def test_netlist_uses_every_row_cell():
    assert block.unused_cells(NETLIST, CONFIG) == []


@pytest.mark.parametrize("cell", ["yo_inv_x1", "yo_cscd"])
def test_netlist_without_a_cell_is_reported(tmp_path, cell):
    netlist = tmp_path / "rows.v"
    netlist.write_text(re.sub(rf"^\s*{cell}\s.*\n", "", NETLIST.read_text(), flags=re.MULTILINE))
    assert block.unused_cells(netlist, CONFIG) == [cell]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(block.BlockError, match=r"absent\.v: netlist not found"):
        block.unused_cells(tmp_path / "absent.v", CONFIG)


def test_garbled_netlist_fails():
    with pytest.raises(block.BlockError, match=r"placed\.def\.txt: no module \.\.\. endmodule"):
        block.unused_cells(CASES / "placed.def.txt", CONFIG)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(block.BlockError, match=r"absent\.toml: configuration not found"):
        block.row_cells(tmp_path / "absent.toml")


def test_garbled_configuration_fails():
    with pytest.raises(block.BlockError, match=r"garbled\.toml: .*at line 2"):
        block.row_cells(CASES / "garbled.toml")


def test_configuration_without_library_cells_fails():
    with pytest.raises(block.BlockError, match=r"no_library\.toml: no \[library\] cells list"):
        block.row_cells(CASES / "no_library.toml")


# MERGE

def gds_folder(tmp_path, leave_out=()):
    """A copy of the built cell layouts, less some."""
    folder = tmp_path / "gds"
    folder.mkdir()
    for name in ("yo_inv_x1", "yo_tap", "yo_fill"):
        if name not in leave_out:
            assert (GDS / f"{name}.gds").is_file(), f"{GDS}/{name}.gds is missing; run make"
            shutil.copy(GDS / f"{name}.gds", folder)
    return folder


def probe(tmp_path, case):
    """A case DEF under the .def name KLayout needs to read it."""
    path = tmp_path / "probe.def"
    shutil.copy(CASES / case, path)
    return path


def merged(tmp_path, def_path, gds):
    outputs = [tmp_path / "out" / "probe.gds", tmp_path / "out" / "probe.png"]
    code = block.main([str(def_path), str(gds), *map(str, outputs)])
    return code, outputs


def refused(tmp_path, capsys, def_path, gds):
    code, outputs = merged(tmp_path, def_path, gds)
    assert code == 1
    assert not any(path.exists() for path in outputs)
    return capsys.readouterr().err


def flow_home(tmp_path, technology=None):
    """A FLOW_HOME folder with the given technology LEF, or none."""
    folder = tmp_path / "flow"
    lef = folder / "platforms" / "ihp-sg13g2" / "lef"
    lef.mkdir(parents=True)
    if technology:
        shutil.copy(technology, lef / "sg13g2_tech.lef")
    return folder


def test_merge_places_built_cells(tmp_path):
    code, (gds, png) = merged(tmp_path, probe(tmp_path, "placed.def.txt"), gds_folder(tmp_path))
    assert code == 0 and png.stat().st_size > 0
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("probe")
    assert [text.string for text in db.Texts(top.shapes(layout.layer(*METAL2_TEXT)))] == ["in"]
    assert sorted(instance.cell.name for instance in top.each_inst() if not instance.cell.name.startswith("VIA")) == [
        "yo_fill", "yo_inv_x1", "yo_inv_x1", "yo_tap"
    ]
    built = db.Layout()
    built.read(str(GDS / "yo_inv_x1.gds"))
    for layer in built.layer_indexes():
        info = built.get_info(layer)
        mine = db.Region(layout.cell("yo_inv_x1").shapes(layout.layer(info)))
        assert (mine ^ db.Region(built.top_cell().shapes(layer))).is_empty(), f"layer {info} differs"


def test_merge_draws_each_via_and_wire_of_the_routes(tmp_path):
    code, (gds, _) = merged(tmp_path, probe(tmp_path, "placed.def.txt"), gds_folder(tmp_path))
    assert code == 0
    via1, metal2 = regions(gds, VIA1, METAL2)
    for cut in (db.Box(2545, 4105, 2735, 4295), db.Box(2340, 9565, 2530, 9755), db.Box(2750, 9565, 2940, 9755)):
        assert (db.Region(cut) - via1).is_empty(), f"no Via1 cut at {cut}"
    assert (db.Region(db.Box(2540, 4100, 2740, 14860)) - metal2).is_empty()


def test_flow_home_without_a_flow_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(flow_home(tmp_path)))
    error = refused(tmp_path, capsys, probe(tmp_path, "placed.def.txt"), gds_folder(tmp_path))
    assert "sg13g2_tech.lef: technology LEF not found" in error


def test_garbled_technology_lef_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(flow_home(tmp_path, CASES / "garbled_technology.lef")))
    error = refused(tmp_path, capsys, probe(tmp_path, "placed.def.txt"), gds_folder(tmp_path))
    assert "probe.def:8: no LEF defines the via rule via1Array" in error


@pytest.mark.parametrize("case, line, name", [
    ("unknown_via_rule.def.txt", 8, "via rule via9Array"),
    ("unknown_layer.def.txt", 19, "layer Metal9"),
    ("unknown_via.def.txt", 25, "via Via1_QQ"),
])
def test_name_no_lef_defines_fails(tmp_path, capsys, case, line, name):
    error = refused(tmp_path, capsys, probe(tmp_path, case), gds_folder(tmp_path))
    assert f"probe.def:{line}: no LEF defines the {name};" in error


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    error = refused(tmp_path, capsys, probe(tmp_path, "placed.def.txt"), gds_folder(tmp_path))
    assert error == (f"error: {tmp_path / 'nokit' / 'ihp-sg13g2'}: the kit ihp-sg13g2 is not installed here; "
                     "set PDK_ROOT to the folder that holds it\n")


def test_missing_def_fails(tmp_path, capsys):
    error = refused(tmp_path, capsys, tmp_path / "absent.def", gds_folder(tmp_path))
    assert "absent.def: DEF not found" in error


def test_port_without_a_metal_label_fails(tmp_path, capsys):
    def_path = probe(tmp_path, "placed.def.txt")
    text = def_path.read_text()
    shapeless = re.sub(r"(- in \+ NET in \+ DIRECTION INPUT \+ USE SIGNAL).*?;", r"\1 ;", text, flags=re.DOTALL)
    assert shapeless != text
    def_path.write_text(shapeless)
    assert "probe.def: no label on metal for the ports in" in refused(tmp_path, capsys, def_path, gds_folder(tmp_path))


def test_cut_off_def_fails(tmp_path, capsys):
    error = refused(tmp_path, capsys, probe(tmp_path, "cut_off.def.txt"), gds_folder(tmp_path))
    assert "probe.def: no END DESIGN; the DEF is cut off" in error


@pytest.mark.parametrize("case", ["lef_not_def.def.txt", "picture_header.def.txt"])
def test_file_that_is_not_def_fails(tmp_path, capsys, case):
    error = refused(tmp_path, capsys, probe(tmp_path, case), gds_folder(tmp_path))
    assert "probe.def: no DESIGN statement; this is not DEF" in error


def test_cell_without_gds_fails(tmp_path, capsys):
    error = refused(tmp_path, capsys, probe(tmp_path, "placed.def.txt"), gds_folder(tmp_path, leave_out=["yo_inv_x1"]))
    assert re.search(r"places yo_inv_x1, but \S+ has no GDS of it", error)
