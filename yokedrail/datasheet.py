import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

GENERATOR = "yokedrail.datasheet"
ROOT = Path(__file__).resolve().parent.parent
OUR_CORNERS = ("tt_3p30V_25C", "ss_3p00V_125C")
KIT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT_LIBRARY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
SLEW_S = 0.1e-9
LOAD_F = 10e-15
EDGES = ("rise", "fall")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class Figures:
    """One cell at one corner, in SI units but for the area in um^2."""
    library: str
    source: Path
    voltage: float
    area: float
    inputs: list
    functions: dict
    thresholds: dict
    capacitance: float
    delay: dict
    transition: dict
    leakage: float


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def required(group, key, where):
    value = group.get(key)
    if value is None:
        raise DatasheetError(f"{where}: no {key}")
    return value


def only_group(parent, kind, name, where):
    found = parent.get_groups(kind, name)
    if not found:
        raise DatasheetError(f"{where}: no {kind} {name}")
    if len(found) > 1:
        raise DatasheetError(f"{where}: {len(found)} {kind} groups named {name}")
    return found[0]


# UNITS

def scale(unit, base, where):
    """Seconds, farads or watts in one unit written as '1ns', '10ps' or 'pf'."""
    found = re.fullmatch(rf"\s*([\d.eE+-]*)\s*([fpnum]?)(?i:{base})\s*", unit)
    if not found:
        raise DatasheetError(f"{where}: cannot read the unit '{unit}'")
    return float(found[1] or 1) * PREFIXES[found[2]]


def library_units(library, where):
    number, unit = required(library, "capacitive_load_unit", where)
    return {"time": scale(plain(required(library, "time_unit", where)), "s", where),
            "capacitance": float(number) * scale(plain(unit), "F", where),
            "leakage": scale(plain(required(library, "leakage_power_unit", where)), "W", where)}


def library_thresholds(library, where):
    """{edge: (input, output, slew lower, slew upper)} in percent of the supply."""
    derate = float(library.get("slew_derate_from_library", 1))
    if derate != 1:
        raise DatasheetError(f"{where}: slew_derate_from_library is {derate:g}, but the datasheet reads transitions as tabled and needs 1")
    names = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    return {edge: tuple(float(required(library, f"{name}_{edge}", where)) for name in names) for edge in EDGES}


# TABLES

def bilinear(rows, columns, values, row, column):
    """values read at (row, column), straight between the four grid points around it."""
    rows, columns, values = np.asarray(rows, float), np.asarray(columns, float), np.asarray(values, float)
    if len(rows) < 2 or len(columns) < 2:
        raise DatasheetError("the table has fewer than two points on an axis")
    if not (rows[0] <= row <= rows[-1] and columns[0] <= column <= columns[-1]):
        raise DatasheetError(f"({row:g}, {column:g}) lies outside the table")
    i = min(int(np.searchsorted(rows, row, side="right")) - 1, len(rows) - 2)
    j = min(int(np.searchsorted(columns, column, side="right")) - 1, len(columns) - 2)
    u = (row - rows[i]) / (rows[i + 1] - rows[i])
    v = (column - columns[j]) / (columns[j + 1] - columns[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def table_value(library, table, slew, load, where):
    """A delay or transition table read at slew and load, both in the library's units."""
    template = only_group(library, "lu_table_template", plain(table.args[0]), where)
    axes = {}
    for number in ("1", "2"):
        source = table if f"index_{number}" in table else template
        axes[plain(required(template, f"variable_{number}", where))] = source.get_array(f"index_{number}").ravel()
    if set(axes) != {"input_net_transition", "total_output_net_capacitance"}:
        raise DatasheetError(f"{where}: template {plain(table.args[0])} is not indexed by input slew and output load")
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    first, second = axes
    try:
        return bilinear(axes[first], axes[second], table.get_array("values"), point[first], point[second])
    except DatasheetError as error:
        raise DatasheetError(f"{where}: {error}") from None


# LIBERTY

def read_liberty(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error.strerror}") from None
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        raise DatasheetError(f"{path}: not Liberty: {error}") from None


def lef_area(path, name):
    """The area in um^2 from the SIZE of the macro."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error.strerror}") from None
    found = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.S | re.M)
    if not found:
        raise DatasheetError(f"{path}: no SIZE for {name}")
    return float(found[1]) * float(found[2])


def cell_figures(path, name, area=None):
    """Figures of one cell from one Liberty file; area in um^2 when the LEF gives it, else from the Liberty."""
    library = read_liberty(path)
    units = library_units(library, path)
    cell = only_group(library, "cell", name, path)
    where = f"{path}: {name}"
    pins = cell.get_groups("pin")
    inputs = [pin for pin in pins if plain(pin.get("direction", "")) == "input"]
    outputs = [pin for pin in pins if plain(pin.get("direction", "")) == "output"]
    if not inputs or not outputs:
        raise DatasheetError(f"{where}: needs an input and an output pin")

    # Input capacitance
    capacitances = []
    for pin in inputs:
        edges = [pin.get(f"{edge}_capacitance") for edge in EDGES]
        edges = [value for value in edges if value is not None] or [required(pin, "capacitance", f"{where} pin {plain(pin.args[0])}")]
        capacitances.append(max(float(value) for value in edges))

    # Arcs
    slew, load = SLEW_S / units["time"], LOAD_F / units["capacitance"]
    delay, transition = {edge: [] for edge in EDGES}, {edge: [] for edge in EDGES}
    for pin in outputs:
        for timing in pin.get_groups("timing"):
            arc = f"{where} {plain(timing.get('related_pin', '?'))} to {plain(pin.args[0])}"
            for edge in EDGES:
                for kind, found in ((f"cell_{edge}", delay[edge]), (f"{edge}_transition", transition[edge])):
                    for table in timing.get_groups(kind):
                        found.append(table_value(library, table, slew, load, f"{arc} {kind}") * units["time"])
    for edge in EDGES:
        if not delay[edge] or not transition[edge]:
            raise DatasheetError(f"{where}: no cell_{edge} or {edge}_transition table")

    # Leakage
    states = [float(required(group, "value", f"{where} leakage_power")) for group in cell.get_groups("leakage_power")]
    if not states:
        states = [float(required(cell, "cell_leakage_power", where))]

    return Figures(
        library=plain(library.args[0]),
        source=Path(path),
        voltage=float(required(library, "nom_voltage", path)),
        area=float(required(cell, "area", where)) if area is None else area,
        inputs=[plain(pin.args[0]) for pin in inputs],
        functions={plain(pin.args[0]): plain(required(pin, "function", f"{where} pin {plain(pin.args[0])}")) for pin in outputs},
        thresholds=library_thresholds(library, path),
        capacitance=max(capacitances) * units["capacitance"],
        delay={edge: max(values) for edge, values in delay.items()},
        transition={edge: max(values) for edge, values in transition.items()},
        leakage=sum(states) / len(states) * units["leakage"],
    )


# TEXT

def significant(value):
    """Three significant figures, without exponent."""
    if value == 0:
        return "0"
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def percent(value):
    return f"{value:g}"


def delay_thresholds(figures):
    texts = {}
    for edge, (given, measured, _, _) in figures.thresholds.items():
        texts[edge] = percent(given) if given == measured else f"{percent(given)} in, {percent(measured)} out"
    return texts["rise"] if texts["rise"] == texts["fall"] else f"rise {texts['rise']}, fall {texts['fall']}"


def slew_thresholds(figures):
    texts = {edge: f"{percent(lower)} to {percent(upper)}" for edge, (_, _, lower, upper) in figures.thresholds.items()}
    return texts["rise"] if texts["rise"] == texts["fall"] else f"rise {texts['rise']}, fall {texts['fall']}"


def corner_names(columns):
    """Library names without the prefix that the libraries of one cell share."""
    names = [column.library for column in columns]
    shared = os.path.commonprefix(names)
    shared = shared[:shared.rfind("_") + 1]
    return [name[len(shared):] or name for name in names]


def grid_table(header, body, pairs):
    """A grid table whose cells in each pair of columns merge where their text is equal."""
    rows = []
    for texts in header + body:
        cells, column = [], 0
        while column < len(texts):
            last = column + 1 if (column, column + 1) in pairs and texts[column] == texts[column + 1] else column
            cells.append((texts[column], column, last))
            column = last + 1
        rows.append(cells)
    widths = [0] * len(header[0])
    for cells in rows:
        for text, first, last in cells:
            if first == last:
                widths[first] = max(widths[first], len(text))
    for cells in rows:
        for text, first, last in cells:
            short = len(text) - (sum(widths[first:last + 1]) + 3 * (last - first))
            widths[last] += max(0, short)

    def border(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    lines = [border("-")]
    for at, cells in enumerate(rows):
        spans = [text.ljust(sum(widths[first:last + 1]) + 3 * (last - first)) for text, first, last in cells]
        lines.append("| " + " | ".join(spans) + " |")
        lines.append(border("=" if at == len(header) - 1 else "-"))
    return lines


def shown(path, base, label):
    path, base = Path(path).resolve(), Path(base).resolve()
    return f"{label}{path.relative_to(base)}" if path.is_relative_to(base) else str(path)


def datasheet(cell, kit_cell, ours, kit, lef, kit_root):
    """The reStructuredText datasheet. ours and kit: Figures at each corner."""
    our_names = [shown(column.source, ROOT, "") for column in ours]
    kit_names = [column.source.name for column in kit]
    lef_name = shown(lef, ROOT, "")
    kit_folder = shown(kit[0].source.parent, kit_root, "$PDK_ROOT/")
    first = ours[0]
    inputs = " and ".join(first.inputs)
    drives = " and ".join(f"``{pin} = {function}``" for pin, function in first.functions.items())
    columns = ours + kit

    header = [["Cell", cell, cell, kit_cell, kit_cell], ["Corner"] + corner_names(ours) + corner_names(kit)]
    body = [
        ["Area (um²)"] + [significant(column.area) for column in columns],
        ["Input capacitance (fF)"] + [significant(column.capacitance * 1e15) for column in columns],
        ["Rise delay (ps)"] + [significant(column.delay["rise"] * 1e12) for column in columns],
        ["Fall delay (ps)"] + [significant(column.delay["fall"] * 1e12) for column in columns],
        ["Rise transition (ps)"] + [significant(column.transition["rise"] * 1e12) for column in columns],
        ["Fall transition (ps)"] + [significant(column.transition["fall"] * 1e12) for column in columns],
        ["Leakage, mean (pW)"] + [significant(column.leakage * 1e12) for column in columns],
        ["Delay threshold (%)"] + [delay_thresholds(column) for column in columns],
        ["Transition thresholds (%)"] + [slew_thresholds(column) for column in columns],
    ]

    our_slews = {slew_thresholds(column) for column in ours}
    kit_slews = {slew_thresholds(column) for column in kit}
    our_delays = {delay_thresholds(column) for column in ours}
    kit_delays = {delay_thresholds(column) for column in kit}
    notes = []
    if kit_slews != our_slews:
        notes.append("The kit's transition thresholds differ from ours, so its transitions and its input edge "
                     "do not span the same share of the swing as ours.")
    if kit_delays != our_delays:
        notes.append("The kit's delay thresholds differ from ours.")
    if not notes:
        notes.append("Both measure with the same thresholds.")

    title = f"{cell} datasheet"
    lines = [
        f".. Generated by {GENERATOR} from {', '.join(our_names)}, {lef_name}, {' and '.join(kit_names)}; do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        f"{cell} has input{'s' if len(first.inputs) > 1 else ''} {inputs} and drives {drives}. "
        f"We set it beside the kit's {kit_cell} as a comparison only. "
        f"The kit's cells are {kit[0].voltage:g} V thin-oxide cells and ours are {first.voltage:g} V thick-oxide cells, "
        "so the comparison is not like for like.",
        "",
    ]
    lines += grid_table(header, body, {(1, 2), (3, 4)})
    lines += [
        "",
        f"- The {cell} columns come from {' and '.join(f'``{name}``' for name in our_names)}, "
        f"written by yokedrail.characterise from the netlist that signoff extract writes. "
        f"The area is the SIZE in ``{lef_name}``.",
        f"- The {kit_cell} columns, area included, come from the kit's {' and '.join(f'``{name}``' for name in kit_names)} "
        f"in ``{kit_folder}``.",
        f"- We read delay and transition at an input slew of {SLEW_S * 1e9:g} ns and a load of {LOAD_F * 1e15:g} fF, "
        "by bilinear interpolation in each library's tables, and give the slowest arc.",
        "- Each library measures with its own thresholds, in percent of its supply, and takes the input slew in them too. "
        + " ".join(notes),
        "- Input capacitance is the larger of rise and fall capacitance on the largest input. "
        "Leakage is the mean over the input states that the Liberty lists.",
        "",
    ]
    return "\n".join(lines)


# COMMAND LINE

def generate(cell, kit_cell, lib_folder, lef_folder, kit_folder, kit_root):
    lef = Path(lef_folder) / f"{cell}.lef"
    area = lef_area(lef, cell)
    ours = [cell_figures(Path(lib_folder) / f"yokedrail_{corner}.lib", cell, area) for corner in OUR_CORNERS]
    kit = [cell_figures(Path(kit_folder) / f"sg13g2_stdcell_{corner}.lib", kit_cell) for corner in KIT_CORNERS]
    return datasheet(cell, kit_cell, ours, kit, lef, kit_root)


def main(argv=None):
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(prog="python -m yokedrail.datasheet")
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("out")
    parser.add_argument("--lib", default=ROOT / "lib", help="folder of our Liberty files")
    parser.add_argument("--lef", default=ROOT / "lef", help="folder of our LEF files")
    parser.add_argument("--kit", default=kit_root / KIT_LIBRARY, help="folder of the kit's Liberty files")
    args = parser.parse_args(argv)
    try:
        text = generate(args.cell, args.kit_cell, args.lib, args.lef, args.kit, kit_root)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
