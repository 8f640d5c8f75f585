import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from yokedrail import kit, template

ROOT = Path(__file__).resolve().parent.parent
KIT_TECH = Path("libs.tech") / "klayout" / "tech"
SITE_LEF = ROOT / "template" / template.SITE_LEF
PICTURE_SIZE = (1600, 1260)
LABELS = re.compile(r"(Top)?Metal\d\.text")
FLOW_CELLS = {"yo_tap", "yo_fill"}
SECTIONS = ("VIAS", "PINS", "NETS", "SPECIALNETS")
ROUTE_WORDS = {"ROUTED", "FIXED", "COVER", "NOSHIELD", "NEW"}
NOT_VIAS = {"NEW", "MASK", "RECT", "VIRTUAL"}


class BlockError(Exception):
    pass


def cell_lefs():
    return sorted((ROOT / "lef").glob("*.lef"))


def lef_macros(paths):
    names = set()
    for path in paths:
        names |= set(re.findall(r"^MACRO\s+(\S+)", path.read_text(), re.MULTILINE))
    return names


# DEF

def def_text(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: DEF not found")
    text = path.read_text(errors="replace")
    if not re.search(r"^\s*DESIGN\s+\S+\s*;", text, re.MULTILINE):
        raise BlockError(f"{path}: no DESIGN statement; this is not DEF")
    if not re.search(r"^\s*END\s+DESIGN\b", text, re.MULTILINE):
        raise BlockError(f"{path}: no END DESIGN; the DEF is cut off")
    return text


def masters(path, text):
    """The cells that the DEF's components place."""
    section = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise BlockError(f"{path}: no COMPONENTS section")
    names = set(re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(1), re.MULTILINE))
    if not names:
        raise BlockError(f"{path}: the COMPONENTS section places no cell")
    return names


def ports(text):
    section = re.search(r"^\s*PINS\s+\d+\s*;(.*?)^\s*END\s+PINS\b", text, re.MULTILINE | re.DOTALL)
    return set(re.findall(r"^\s*-\s+(\S+)\s", section.group(1), re.MULTILINE)) if section else set()


def used_names(text):
    """(line, kind, name) for each layer, via and via rule that the DEF's vias, pins and routes name."""
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["END"]:
            section = None
        elif words and words[0] in SECTIONS:
            section = words[0]
        for at, word in enumerate(words[:-1]):
            after = words[at + 1]
            if section == "VIAS" and word == "VIARULE":
                yield number, "via rule", after
            elif section == "VIAS" and word == "LAYERS":
                yield from ((number, "layer", name) for name in words[at + 1:at + 4])
            elif section == "PINS" and word == "LAYER":
                yield number, "layer", after
            elif section in ("NETS", "SPECIALNETS") and word in ROUTE_WORDS:
                yield number, "layer", after
            elif section in ("NETS", "SPECIALNETS") and word == ")" and after[0].isalpha() and after not in NOT_VIAS:
                yield number, "via", after


def lef_names(paths):
    """Layers, vias and via rules that LEF files define."""
    found = {"layer": set(), "via": set(), "via rule": set()}
    for path in paths:
        text = Path(path).read_text(errors="replace")
        found["layer"] |= set(re.findall(r"^\s*LAYER\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE))
        found["via"] |= set(re.findall(r"^\s*VIA\s+(\S+)(?:\s+DEFAULT)?\s*$", text, re.MULTILINE | re.IGNORECASE))
        found["via rule"] |= set(re.findall(r"^\s*VIARULE\s+(\S+)(?:\s+GENERATE)?\s*$", text, re.MULTILINE | re.IGNORECASE))
    return found


def check_names(path, text, lefs):
    """Refuse a DEF that names a layer, via or via rule no LEF defines: KLayout drops its shapes without a word."""
    defined = lef_names(lefs)
    section = re.search(r"^\s*VIAS\s+\d+\s*;(.*?)^\s*END\s+VIAS\b", text, re.MULTILINE | re.DOTALL)
    if section:
        defined["via"] |= set(re.findall(r"^\s*-\s+(\S+)", section.group(1), re.MULTILINE))
    for number, kind, name in used_names(text):
        if name not in defined[kind]:
            raise BlockError(f"{path}:{number}: no LEF defines the {kind} {name}; the technology LEF is {lefs[0]}")


def read_def(path, lefs):
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    config = options.lefdef_config
    config.map_file = str(kit.file(KIT_TECH / "sg13g2.map"))
    config.lef_files = [str(lef.resolve()) for lef in lefs]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    config.dbu = 0.001
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise BlockError(f"{path}: KLayout cannot read it: {str(error).splitlines()[0]}") from None
    return layout


# MERGE

def cell_layout(gds_folder, name):
    path = Path(gds_folder) / f"{name}.gds"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BlockError(f"{path}: KLayout cannot read it: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(name):
        raise BlockError(f"{path} has no cell {name}")
    return layout


def merge(layout, gds_folder, names):
    """Put each cell's built layout in place of its LEF abstract."""
    for name in sorted(names):
        target = layout.cell(name)
        target.clear()
        source = cell_layout(gds_folder, name)
        target.copy_tree(source.cell(name))
        target.ghost_cell = False
    ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if ghosts:
        raise BlockError(f"the merged block still has cells with no layout: {', '.join(sorted(ghosts))}")


def block(def_path, gds_folder):
    text = def_text(def_path)
    names = masters(def_path, text)
    if missing := sorted(name for name in names if not (Path(gds_folder) / f"{name}.gds").is_file()):
        raise BlockError(f"{def_path} places {', '.join(missing)}, but {gds_folder} has no GDS of it; run make")
    lefs = cell_lefs()
    if unknown := sorted(names - lef_macros(lefs)):
        raise BlockError(f"{def_path} places {', '.join(unknown)}, which no LEF in lef/ describes")
    technology = template.technology_lef()
    if not technology.is_file():
        raise BlockError(f"{technology}: technology LEF not found; set FLOW_HOME to the flow's folder")
    check_names(def_path, text, [technology, SITE_LEF, *lefs])
    layout = read_def(def_path, [technology, SITE_LEF, *lefs])
    merge(layout, gds_folder, names)
    top = layout.top_cell()
    metal_text = {pair for name, pair in kit.layer_map().items() if LABELS.fullmatch(name)}
    labels = {
        shape.text_string
        for index in layout.layer_indexes()
        if (layout.get_info(index).layer, layout.get_info(index).datatype) in metal_text
        for shape in top.shapes(index).each(db.Shapes.STexts)
    }
    if unlabelled := sorted(ports(text) - labels):
        raise BlockError(f"{def_path}: no label on metal for the ports {', '.join(unlabelled)}")
    return layout


# LIBRARY

def row_cells(config):
    """The library cells that the block's netlist must use: all but blocks and the taps and fills the flow places."""
    path = Path(config)
    try:
        settings = tomllib.loads(path.read_text())
    except OSError:
        raise BlockError(f"{path}: configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
    library = settings.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells:
        raise BlockError(f"{path}: no [library] cells list")
    entries = [cell for cell in settings.get("cell", []) if isinstance(cell, dict)]
    blocks = {cell.get("name") for cell in entries if cell.get("row", True) is False}
    return set(cells) - blocks - FLOW_CELLS


def unused_cells(netlist, config):
    """Row cells of the library that the block's Verilog netlist places nowhere."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockError(f"{path}: netlist not found")
    text = path.read_text(errors="replace")
    if not re.search(r"^\s*module\s+\w+", text, re.MULTILINE) or not re.search(r"^\s*endmodule\b", text, re.MULTILINE):
        raise BlockError(f"{path}: no module ... endmodule; this is not a Verilog netlist")
    used = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(\s*\.", text, re.MULTILINE))
    return sorted(row_cells(config) - used)


# PICTURE

def picture(layout):
    view = lay.LayoutView()
    view.show_layout(layout.dup(), False)
    view.load_layer_props(str(kit.file(kit.LAYER_PROPERTIES)))
    view.max_hier()
    view.zoom_fit()
    return view.get_pixels(*PICTURE_SIZE).to_png_data()


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python -m yokedrail.block DEF GDS_FOLDER OUT_GDS [PNG]", file=sys.stderr)
        return 2
    def_path, gds_folder, out_gds = map(Path, argv[:3])
    try:
        layout = block(def_path, gds_folder)
        image = picture(layout) if len(argv) == 4 else None
    except (BlockError, kit.KitError, template.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write only now, so that a failure above leaves no file behind.
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    print(f"wrote {out_gds}")
    if image is not None:
        Path(argv[3]).write_bytes(image)
        print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
