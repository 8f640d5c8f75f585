import re
import shutil
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail import block  # noqa: E402

CONFIG = ROOT / "signoff" / "yokedrail.toml"
NETLIST = ROOT / "blocks" / "rows" / "rows.v"
GDS = ROOT / "build" / "gds"
FLOW_CELLS = {"yo_tap", "yo_fill"}
SMALL_DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3840 15120 ) ;
COMPONENTS 4 ;
    - tap yo_tap + PLACED ( 0 0 ) N ;
    - inverter yo_inv_x1 + PLACED ( 1920 0 ) N ;
    - fill yo_fill + PLACED ( 3360 0 ) N ;
    - flipped yo_inv_x1 + PLACED ( 1920 7560 ) FS ;
END COMPONENTS
PINS 1 ;
    - in + NET in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 2640 14760 ) N ;
END PINS
END DESIGN
"""


# NETLIST

def row_cells_with_gates(config=CONFIG):
    with open(config, "rb") as stream:
        settings = tomllib.load(stream)
    blocks = {cell["name"] for cell in settings.get("cell", []) if cell.get("row", True) is False}
    return set(settings["library"]["cells"]) - blocks - FLOW_CELLS


def missing_cells(netlist, config=CONFIG):
    used = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(\s*\.", Path(netlist).read_text(), re.MULTILINE))
    return sorted(row_cells_with_gates(config) - used)


def test_row_cells_with_gates_are_found():
    assert "yo_inv_x1" in row_cells_with_gates()
    assert not row_cells_with_gates() & {"yo_abut_array", *FLOW_CELLS}


def test_netlist_uses_every_row_cell():
    assert missing_cells(NETLIST) == []


def test_netlist_without_a_cell_is_reported(tmp_path):
    netlist = tmp_path / "rows.v"
    netlist.write_text(re.sub(r"^\s*yo_inv_x1\s.*\n", "", NETLIST.read_text(), flags=re.MULTILINE))
    assert missing_cells(netlist) == ["yo_inv_x1"]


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


def merged(tmp_path, def_path, gds):
    outputs = [tmp_path / "out" / "probe.gds", tmp_path / "out" / "probe.png"]
    code = block.main([str(def_path), str(gds), *map(str, outputs)])
    return code, outputs


def refused(tmp_path, capsys, def_path, gds):
    code, outputs = merged(tmp_path, def_path, gds)
    assert code == 1
    assert not any(path.exists() for path in outputs)
    return capsys.readouterr().err


def test_merge_places_built_cells(tmp_path):
    small = tmp_path / "probe.def"
    small.write_text(SMALL_DEF)
    code, (gds, png) = merged(tmp_path, small, gds_folder(tmp_path))
    assert code == 0 and png.stat().st_size > 0
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("probe")
    assert [text.string for text in db.Texts(top.shapes(layout.layer(10, 25)))] == ["in"]
    assert sorted(instance.cell.name for instance in top.each_inst() if not instance.cell.name.startswith("VIA")) == [
        "yo_fill", "yo_inv_x1", "yo_inv_x1", "yo_tap"
    ]
    built = db.Layout()
    built.read(str(GDS / "yo_inv_x1.gds"))
    for layer in built.layer_indexes():
        info = built.get_info(layer)
        mine = db.Region(layout.cell("yo_inv_x1").shapes(layout.layer(info)))
        assert (mine ^ db.Region(built.top_cell().shapes(layer))).is_empty(), f"layer {info} differs"


def test_missing_def_fails(tmp_path, capsys):
    error = refused(tmp_path, capsys, tmp_path / "absent.def", gds_folder(tmp_path))
    assert "absent.def: DEF not found" in error


def test_garbled_def_fails(tmp_path, capsys):
    garbled = tmp_path / "probe.def"
    garbled.write_text(SMALL_DEF[: SMALL_DEF.index("END COMPONENTS")])
    error = refused(tmp_path, capsys, garbled, gds_folder(tmp_path))
    assert "the DEF is cut off" in error


def test_cell_without_gds_fails(tmp_path, capsys):
    small = tmp_path / "probe.def"
    small.write_text(SMALL_DEF)
    error = refused(tmp_path, capsys, small, gds_folder(tmp_path, leave_out=["yo_inv_x1"]))
    assert re.search(r"places yo_inv_x1, but \S+ has no GDS of it", error)
