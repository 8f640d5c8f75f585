import argparse
import csv
import dataclasses
import itertools
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from liberty.types import EscapedString

from yokedrail.kit import KitError, pdk_root, root
from yokedrail.views import ViewError, axis, bilinear, grid_values, macro_area, read_library, read_text

GENERATOR = "yokedrail.datasheet"
ROOT = Path(__file__).resolve().parent.parent
OUR_CORNERS = ("tt_3p30V_25C", "ss_3p00V_125C")
KIT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT_LIBRARY = Path("libs.ref") / "sg13g2_stdcell" / "lib"
CONFIG = ROOT / "signoff" / "yokedrail.toml"
SLEW_S = 0.1e-9
LOAD_F = 10e-15
EDGES = ("rise", "fall")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout": "the extracted layout", "schematic": "the schematic", "configured": "the configured netlists"}
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WINDOW = re.compile(r"(\s+\w+\s*=\s*\S+)*\s*")


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class StateTable:
    """A statetable of one node. rows: (input levels of L, H or -, next state of L, H or N)."""
    inputs: list
    node: str
    rows: list

    @property
    def nodes(self):
        return [self.node]


@dataclasses.dataclass
class NodeTable:
    """A statetable of several nodes, or one whose rows read the present state, kept row by row as the Liberty gives it.
    rows: (input levels and present states of L, H or -, next states of L, H or N)."""
    inputs: list
    nodes: list
    rows: list


@dataclasses.dataclass
class Figures:
    """One cell at one corner, in SI units but for the area in um^2. delay and transition: {output: {edge: seconds}}."""
    library: str
    source: Path
    voltage: float
    area: float
    inputs: list
    inouts: dict
    functions: dict
    statetable: StateTable
    one_edge_arcs: bool
    arcs: dict
    thresholds: dict
    capacitance: float
    pin_capacitance: dict
    delay: dict
    transition: dict
    leakage: float


@dataclasses.dataclass
class BenchFigure:
    """One row of signoff's spec values table, with one value at each of our corners."""
    row: str
    unit: str
    about: str
    bench: str
    source: Path
    netlists: list
    values: dict


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def required(group, key, where):
    value = group.get(key)
    if value is None:
        raise DatasheetError(f"{where}: no {key}")
    return value


def read_number(group, key, where, default=None):
    value = group.get(key, default)
    if value is None:
        raise DatasheetError(f"{where}: no {key}")
    try:
        found = float(plain(value))
    except ValueError:
        raise DatasheetError(f"{where}: {key} is '{plain(value)}', not a number") from None
    if not math.isfinite(found):
        raise DatasheetError(f"{where}: {key} is {found:g}, not finite")
    return found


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
    found = re.fullmatch(rf"\s*((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)?\s*([fpnum]?)(?i:{base})\s*", unit)
    if not found:
        raise DatasheetError(f"{where}: cannot read the unit '{unit}'")
    amount = float(found[1] or 1)
    if not 0 < amount < math.inf:
        raise DatasheetError(f"{where}: the unit '{unit}' is not a positive finite amount")
    return amount * PREFIXES[found[2]]


def library_units(library, where):
    load = required(library, "capacitive_load_unit", where)
    if not (isinstance(load, list) and len(load) == 2):
        raise DatasheetError(f"{where}: cannot read capacitive_load_unit {load}")
    return {"time": scale(plain(required(library, "time_unit", where)), "s", where),
            "capacitance": scale(f"{plain(load[0])}{plain(load[1])}", "F", where),
            "leakage": scale(plain(required(library, "leakage_power_unit", where)), "W", where)}


def library_thresholds(library, where):
    """{edge: (input, output, slew lower, slew upper)} in percent of the supply."""
    derate = read_number(library, "slew_derate_from_library", where, 1)
    if derate != 1:
        raise DatasheetError(f"{where}: slew_derate_from_library is {derate:g}, but the datasheet reads transitions as tabled and needs 1")
    names = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    return {edge: tuple(read_number(library, f"{name}_{edge}", where) for name in names) for edge in EDGES}


# TABLES

def table_value(library, table, slew, load, where):
    """A delay or transition table read at slew and load, both in the library's units."""
    template = only_group(library, "lu_table_template", plain(table.args[0]), where)
    try:
        axes = {}
        for number in ("1", "2"):
            source = table if f"index_{number}" in table else template
            axes[plain(required(template, f"variable_{number}", where))] = axis(source, f"index_{number}", where)
        if set(axes) != {"input_net_transition", "total_output_net_capacitance"}:
            raise DatasheetError(f"{where}: template {plain(table.args[0])} is not indexed by input slew and output load")
        first, second = axes
        values = grid_values(table, axes[first], axes[second], where)
    except ViewError as error:
        raise DatasheetError(str(error)) from None
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    try:
        return bilinear(axes[first], axes[second], values, point[first], point[second])
    except ViewError as error:
        raise DatasheetError(f"{where}: {error}") from None


# LIBERTY

def read_liberty(path):
    try:
        return read_library(path)
    except ViewError as error:
        raise DatasheetError(str(error)) from None


def read_statetable(cell, where):
    """The cell's statetable, or None. A one-node table whose next state does not depend on the present one is a StateTable."""
    groups = cell.get_groups("statetable")
    if not groups:
        return None
    if len(groups) > 1:
        raise DatasheetError(f"{where}: {len(groups)} statetables; the datasheet reads one")
    inputs, nodes = (plain(argument).split() for argument in groups[0].args)
    text = re.sub(r"\\\s*\n", " ", plain(required(groups[0], "table", f"{where} statetable")))
    rows = []
    for line in text.split(","):
        fields = [field.split() for field in line.split(":")]
        if len(fields) != 3 or [len(field) for field in fields] != [len(inputs), len(nodes), len(nodes)]:
            raise DatasheetError(f"{where}: cannot read the statetable row '{line.strip()}'")
        if not set(fields[0] + fields[1]) <= {"L", "H", "-"} or not set(fields[2]) <= {"L", "H", "N"}:
            raise DatasheetError(f"{where}: the statetable row '{line.strip()}' has a level other than L, H, - or N")
        rows.append((tuple(fields[0] + fields[1]), tuple(fields[2])))
    if len(nodes) == 1 and all(levels[-1] == "-" for levels, _ in rows):
        table = StateTable(inputs, nodes[0], [(levels[:-1], after[0]) for levels, after in rows])
    else:
        table = NodeTable(inputs, nodes, rows)
    try:
        table_states(table)
    except DatasheetError as error:
        raise DatasheetError(f"{where}: {error}") from None
    return table


def output_function(pin, statetable, where):
    """The function of an output pin, or its state_function, which must name the statetable's node."""
    if pin.get("function") is not None:
        return plain(pin["function"])
    function = pin.get("state_function")
    if function is None:
        raise DatasheetError(f"{where}: no function or state_function")
    node = plain(required(pin, "internal_node", where))
    if statetable is None or node not in statetable.nodes:
        raise DatasheetError(f"{where}: internal_node {node} is not the node of a statetable")
    return plain(function)


def cell_figures(path, name, area=None):
    """Figures of one cell from one Liberty file; area in um^2 when the LEF gives it, else from the Liberty."""
    library = read_liberty(path)
    units = library_units(library, path)
    cell = only_group(library, "cell", name, path)
    where = f"{path}: {name}"
    pins = cell.get_groups("pin")
    directions = {plain(pin.args[0]): plain(pin.get("direction", "")) for pin in pins}
    inputs = [pin for pin in pins if directions[plain(pin.args[0])] == "input"]
    outputs = [pin for pin in pins if directions[plain(pin.args[0])] == "output"]
    if not inputs or not outputs:
        raise DatasheetError(f"{where}: needs an input and an output pin")
    statetable = read_statetable(cell, where)

    # Capacitance
    capacitances = []
    for pin in inputs:
        keys = [key for key in (f"{edge}_capacitance" for edge in EDGES) if pin.get(key) is not None] or ["capacitance"]
        capacitances.append(max(read_number(pin, key, f"{where} pin {plain(pin.args[0])}") for key in keys) * units["capacitance"])
    inouts = {plain(pin.args[0]): read_number(pin, "capacitance", f"{where} pin {plain(pin.args[0])}") * units["capacitance"]
              for pin in pins if directions[plain(pin.args[0])] == "inout"}

    # Arcs
    slew, load = SLEW_S / units["time"], LOAD_F / units["capacitance"]
    delay, transition, one_edge_arcs, arcs = {}, {}, False, {}
    for pin in outputs:
        output = plain(pin.args[0])
        found = {(kind, edge): [] for kind in ("delay", "transition") for edge in EDGES}
        for timing in pin.get_groups("timing"):
            related = plain(timing.get("related_pin", "?"))
            arc = f"{where} {related} to {output}"
            for edge in EDGES:
                for kind, group in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
                    for table in timing.get_groups(group):
                        value = table_value(library, table, slew, load, f"{arc} {group}") * units["time"]
                        found[kind, edge].append(value)
                        arcs.setdefault((related, output, edge), {})[kind] = value
            one_edge_arcs |= not all(timing.get_groups(f"cell_{edge}") for edge in EDGES)
        for edge in EDGES:
            if not found["delay", edge] or not found["transition", edge]:
                raise DatasheetError(f"{where}: no cell_{edge} or {edge}_transition table to {output}")
        delay[output] = {edge: max(found["delay", edge]) for edge in EDGES}
        transition[output] = {edge: max(found["transition", edge]) for edge in EDGES}

    # Leakage
    states = [read_number(group, "value", f"{where} leakage_power") for group in cell.get_groups("leakage_power")]
    if not states and cell.get("cell_leakage_power") is not None:
        states = [read_number(cell, "cell_leakage_power", where)]

    return Figures(
        library=plain(library.args[0]),
        source=Path(path),
        voltage=read_number(library, "nom_voltage", path),
        area=read_number(cell, "area", where) if area is None else area,
        inputs=[plain(pin.args[0]) for pin in inputs],
        inouts=inouts,
        functions={plain(pin.args[0]): output_function(pin, statetable, f"{where} pin {plain(pin.args[0])}") for pin in outputs},
        statetable=statetable,
        one_edge_arcs=one_edge_arcs,
        arcs=arcs,
        thresholds=library_thresholds(library, path),
        capacitance=max(capacitances),
        pin_capacitance=dict(zip((plain(pin.args[0]) for pin in inputs), capacitances)),
        delay=delay,
        transition=transition,
        leakage=sum(states) / len(states) * units["leakage"] if states else None,
    )


# BENCHES

def spec_entries(config):
    """{row name: [[spec]] entry} and {bench name: [[bench]] entry} of a signoff configuration and the files it includes."""
    rows, benches, pending, seen = {}, {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            settings = tomllib.loads(path.read_text())
        except OSError as error:
            raise DatasheetError(f"{path}: cannot read: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: not TOML: {error}") from None
        included = settings.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        rows |= {entry["name"]: entry for entry in settings.get("spec", []) if "name" in entry}
        benches |= {entry["name"]: entry for entry in settings.get("bench", []) if "name" in entry}
    return rows, benches


def read_values(path):
    """Lines of the spec values table that signoff sim and signoff run write, as dictionaries."""
    text = read_log(path)
    if not text:
        raise DatasheetError(f"{path}: empty")
    lines = list(csv.reader(text.splitlines()))
    if lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: not signoff's spec values table, whose header is {','.join(VALUES_HEADER)}")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        line = dict(zip(VALUES_HEADER, fields))
        try:
            line["value"] = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} has the value '{line['value']}', which is not a number") from None
        if not math.isfinite(line["value"]):
            raise DatasheetError(f"{path}: line {number} has the value {line['value']:g}, which is not finite")
        if line["netlist"] not in NETLISTS:
            raise DatasheetError(f"{path}: line {number} has the netlist '{line['netlist']}', not one of {', '.join(NETLISTS)}")
        found.append(line)
    return found


def bench_figures(path, names, config):
    """The named rows of one spec values table, each with exactly one value at each of our corners."""
    path = Path(path)
    if path.parent.name != "spec":
        raise DatasheetError(f"{path}: not in the spec folder of a signoff run, so the run cannot be named")
    lines = read_values(path)
    entries, benches = spec_entries(config)
    figures = []
    for name in names:
        mine = [line for line in lines if line["row"] == name]
        if not mine:
            raise DatasheetError(f"{path}: no row {name}")
        entry = entries.get(name)
        if entry is None:
            raise DatasheetError(f"{config}: no [[spec]] row {name}, so its bench cannot be named")
        bench = str(entry.get("figure", "")).split(".")[0]
        if bench not in benches:
            raise DatasheetError(f"{config}: row {name} has the figure '{entry.get('figure', '')}', which no [[bench]] measures")
        values = {}
        for corner in OUR_CORNERS:
            at = [line["value"] for line in mine if line["where"] == corner]
            if len(at) != 1:
                places = ", ".join(dict.fromkeys(line["where"] for line in mine))
                raise DatasheetError(f"{path}: row {name} has {len(at)} values at {corner}, "
                                     f"where the datasheet needs one (it has values at {places})")
            values[corner] = at[0]
        figures.append(BenchFigure(row=name, unit=mine[0]["unit"], about=str(entry.get("about", "")), bench=bench,
                                   source=path, netlists=list(dict.fromkeys(line["netlist"] for line in mine)), values=values))
    return figures


def read_log(path):
    """A text file of signoff's, whose last line must end. Read the line breaks as written, so that a file cut
    between CR and LF counts as cut."""
    try:
        with open(path, newline="") as stream:
            text = stream.read()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not text") from None
    if text and not text.endswith("\n"):
        raise DatasheetError(f"{path}: cut short, as its last line has no line break")
    return text


def printed_values(path, name):
    """The values of the lines 'name = number' in one log, with the window that ngspice prints after a measure."""
    found = []
    for number, line in enumerate(read_log(path).splitlines(), start=1):
        match = PRINTED.fullmatch(line)
        if not match or match[1].lower() != name.lower():
            continue
        value = float(match[2]) if NUMBER.fullmatch(match[2]) else math.nan
        if not math.isfinite(value) or not WINDOW.fullmatch(match[3]):
            raise DatasheetError(f"{path}: line {number} '{line.strip()}' gives {name}, but not as one finite number")
        found.append(value)
    return found


def printed_figures(path, bench, names, config):
    """Figures that one bench printed at each of our corners in the run of the spec values table at path,
    each printed once a corner, as BenchFigure rows named BENCH.NAME."""
    path = Path(path)
    entries, benches = spec_entries(config)
    if bench not in benches:
        raise DatasheetError(f"{config}: no [[bench]] {bench}")
    mine = {row for row, entry in entries.items() if str(entry.get("figure", "")).split(".")[0] == bench}
    netlists = list(dict.fromkeys(line["netlist"] for line in read_values(path) if line["row"] in mine))
    if not netlists:
        raise DatasheetError(f"{path}: no row of bench {bench}, so the netlist of its figures cannot be named")
    # signoff reads the figures of a deck from run.log, of a command from command.log, and of a post script from post.log.
    logs = ["command.log" if "command" in benches[bench] else "run.log"] + ["post.log"] * ("post" in benches[bench])
    figures = []
    for name in names:
        values = {}
        for corner in OUR_CORNERS:
            folder = path.parent / bench / corner
            printed = [(log, value) for log in logs for value in printed_values(folder / log, name)]
            if len(printed) != 1:
                where = f" ({', '.join(dict.fromkeys(log for log, _ in printed))})" if printed else ""
                raise DatasheetError(f"{folder}: bench {bench} printed {name} {len(printed)} times{where} "
                                     f"in {' and '.join(logs)}, where the datasheet needs it once")
            values[corner] = printed[0][1]
        figures.append(BenchFigure(row=f"{bench}.{name}", unit="", about="", bench=bench, source=path.parent / bench,
                                   netlists=netlists, values=values))
    return figures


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


def listed(names, last="and"):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} {last} {names[-1]}"


# STATE

def rail_pairs(inputs):
    """(X, X_B) for each input whose complement is also an input."""
    return [(pin, f"{pin}_B") for pin in inputs if f"{pin}_B" in inputs]


def table_states(table):
    """{input levels: next state} with each - of the statetable spelled out as L and H. The input levels of a NodeTable
    end with the present states, and its next state is one level for each node."""
    states = {}
    for levels, after in table.rows:
        for spelled in itertools.product(*[("L", "H") if level == "-" else (level,) for level in levels]):
            if states.setdefault(spelled, after) != after:
                raise DatasheetError(f"the statetable gives {' '.join(spelled)} two next states")
    return states


def state_words(table, outputs):
    """Sentences on the states in which the outputs hold, and on the input states that the statetable leaves out."""
    states = table_states(table)
    pairs = [(table.inputs.index(pin), table.inputs.index(complement)) for pin, complement in rail_pairs(table.inputs)]

    def spacer(levels):
        return any(levels[pin] == levels[complement] == "L" for pin, complement in pairs)

    # Holding
    words = []
    held = [levels for levels, after in states.items() if after == "N"]
    decided = {}
    for levels, after in states.items():
        if after != "N" and spacer(levels):
            decided.setdefault(after, set()).update(pin for pin, level in zip(table.inputs, levels) if level == "H")
    hold = "hold" if len(outputs) > 1 else "holds"
    if held and pairs and all(map(spacer, held)) and all(decided.values()):
        text = f"{listed(outputs)} {hold} while both rails of a pair are low"
        verbs = {"L": "clears", "H": "sets"}
        clauses = [f"a high {listed(sorted(rails, key=table.inputs.index), 'or')} {verbs[after]} {table.node}"
                   for after, rails in sorted(decided.items())]
        words.append(text + (f", unless {' or '.join(clauses)}." if clauses else "."))
    elif held:
        words.append(f"{listed(outputs)} {hold} in the states that the table marks.")

    # Left out
    every = list(itertools.product("LH", repeat=len(table.inputs)))
    missing = {levels for levels in every if levels not in states}
    both_high = {levels for levels in every if any(levels[pin] == levels[complement] == "H" for pin, complement in pairs)}
    if missing and pairs and missing == both_high:
        words.append("The statetable lists no state with both rails of a pair high.")
    elif missing:
        words.append(f"The statetable lists {len(states)} of the {len(every)} input states.")
    return words


def state_section(cell, figures):
    table = figures.statetable
    outputs = [pin for pin, function in figures.functions.items() if re.search(rf"\b{re.escape(table.node)}\b", function)]
    shown_levels = {"L": "0", "H": "1", "-": "any", "N": "holds"}
    body = [[shown_levels[level] for level in levels] + [shown_levels[after]] for levels, after in table.rows]
    lines = ["State", "-----", "",
             f"{table.node} is the state in the statetable of {cell}. "
             "The table below gives its next value in each input state that the statetable lists. "
             + " ".join(state_words(table, outputs)), ""]
    return lines + grid_table([table.inputs + [table.node]], body, set()) + [""]


def node_section(cell, figures):
    """The rows of a NodeTable as the Liberty gives them, and the node that each output follows."""
    table = figures.statetable
    shown_levels = {"L": "0", "H": "1", "-": "any", "N": "holds"}
    read = {}
    for pin, function in figures.functions.items():
        for node in table.nodes:
            if re.search(rf"\b{re.escape(node)}\b", function):
                read.setdefault(node, []).append(f"{pin} follows {node}" if function.strip() == node else f"{pin} is ``{function}``")
    said = [text for node in table.nodes for text in read.get(node, [])]
    idle = [node for node in table.nodes if node not in read]
    if idle:
        said.append(f"{listed(idle)} {'drive' if len(idle) > 1 else 'drives'} no output")
    states = table_states(table)
    every = 2 ** (len(table.inputs) + len(table.nodes))
    cover = ("The rows cover every state of the inputs and nodes." if len(states) == every
             else f"The rows cover {len(states)} of the {every} states of the inputs and nodes.")
    nodes = f"{listed(table.nodes)} are the nodes" if len(table.nodes) > 1 else f"{table.nodes[0]} is the node"
    lines = ["State", "-----", "",
             f"{nodes} of the statetable of {cell}. {listed(said)}. "
             "Each row below is one row of the statetable, with the inputs, the present state of each node and its next state. "
             f"A level of any is one that the row does not read, and holds marks a node that keeps its present state. {cover}", ""]
    header = [table.inputs + table.nodes + [f"next {node}" for node in table.nodes]]
    body = [[shown_levels[level] for level in levels + after] for levels, after in table.rows]
    return lines + grid_table(header, body, set()) + [""]


# ARCS

def arc_section(cell, ours):
    """Each arc's delay and transition at each of our corners."""
    keys = sorted(ours[0].arcs, key=lambda key: (key[1], ours[0].inputs.index(key[0]) if key[0] in ours[0].inputs else 0, EDGES.index(key[2])))
    header = [["Arc", "Output edge"] + [f"{kind} (ps), {name}" for kind in ("Delay", "Transition") for name in corner_names(ours)]]
    body = [[f"{related} to {output}", edge] + [significant(column.arcs[related, output, edge][kind] * 1e12)
                                                 for kind in ("delay", "transition") for column in ours]
            for related, output, edge in keys]
    pins = [["Input", *(f"Capacitance (fF), {name}" for name in corner_names(ours))]]
    pins += [[pin] + [significant(column.pin_capacitance[pin] * 1e15) for column in ours] for pin in ours[0].inputs]
    return (["Arcs", "----", "", f"Each arc of {cell} at the same input slew and load as above, and the larger of each input's "
             "rise and fall capacitance.", ""] + grid_table(header, body, set()) + [""] + grid_table(pins[:1], pins[1:], set()) + [""])


# DATASHEET

def same_pins(columns, cell):
    for column in columns[1:]:
        if (column.inputs, list(column.inouts), column.functions) != (columns[0].inputs, list(columns[0].inouts), columns[0].functions):
            raise DatasheetError(f"{column.source}: {cell} has other pins or functions than in {columns[0].source}")
        if (column.leakage is None) != (columns[0].leakage is None):
            raise DatasheetError(f"{cell} has leakage in only one of {column.source} and {columns[0].source}")


def datasheet(cell, kit_cell, ours, kit, lef, kit_root, benches=(), notes_file=None):
    """The reStructuredText datasheet. ours and kit: Figures at each corner; benches: BenchFigure rows; notes_file: text that ends it."""
    same_pins(ours, cell)
    same_pins(kit, kit_cell)
    our_names = [shown(column.source, ROOT, "") for column in ours]
    kit_names = [column.source.name for column in kit]
    lef_name = shown(lef, ROOT, "")
    kit_folder = shown(kit[0].source.parent, kit_root, "$PDK_ROOT/")
    sources = our_names + [lef_name] + list(dict.fromkeys(shown(figure.source, ROOT, "") for figure in benches))
    sources += [shown(Path(notes_file), ROOT, "")] if notes_file else []
    first = ours[0]
    columns = ours + kit

    # Pins
    has = f"input{'s' if len(first.inputs) > 1 else ''} {listed(first.inputs)}"
    if first.inouts:
        has += f" and the inout pin{'s' if len(first.inouts) > 1 else ''} {listed(first.inouts)},"
    drives = listed(f"``{pin} = {function}``" for pin, function in first.functions.items())
    outputs, kit_outputs = list(first.delay), list(kit[0].delay)
    if len(kit_outputs) > len(outputs):
        raise DatasheetError(f"{kit_cell} has {len(kit_outputs)} outputs and {cell} {len(outputs)}, "
                             "but the datasheet sets the kit's outputs beside ours in order")
    partners = dict(itertools.zip_longest(outputs, kit_outputs))

    # Rows
    def timing(column, kind, pin, edge):
        return "" if pin is None else significant(getattr(column, kind)[pin][edge] * 1e12)

    header = [["Cell", cell, cell, kit_cell, kit_cell], ["Corner"] + corner_names(ours) + corner_names(kit)]
    body = [
        ["Area (um²)"] + [significant(column.area) for column in columns],
        ["Input capacitance (fF)"] + [significant(column.capacitance * 1e15) for column in columns],
    ]
    for pin in first.inouts:
        body.append([f"{pin} capacitance (fF)"] + [significant(column.inouts[pin] * 1e15) for column in ours]
                    + [significant(column.inouts[pin] * 1e15) if pin in column.inouts else "" for column in kit])
    for output, partner in partners.items():
        for kind in ("delay", "transition"):
            for edge in EDGES:
                label = f"{output} {edge} {kind}" if len(outputs) > 1 else f"{edge.capitalize()} {kind}"
                body.append([f"{label} (ps)"] + [timing(column, kind, output, edge) for column in ours]
                            + [timing(column, kind, partner, edge) for column in kit])
    leaking = all(column.leakage is not None for column in columns)
    if leaking:
        body.append(["Leakage, mean (pW)"] + [significant(column.leakage * 1e12) for column in columns])
    for figure in benches:
        label = f"``{figure.row}``" + f" ({figure.unit})" * bool(figure.unit)
        body.append([label] + [significant(figure.values[corner]) for corner in OUR_CORNERS] + ["" for _ in kit])
    body += [
        ["Delay threshold (%)"] + [delay_thresholds(column) for column in columns],
        ["Transition thresholds (%)"] + [slew_thresholds(column) for column in columns],
    ]

    # Thresholds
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

    # Text
    title = f"{cell} datasheet"
    lines = [
        f".. Generated by {GENERATOR} from {', '.join(sources)}, {' and '.join(kit_names)}; do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        f"{cell} has {has} and drives {drives}. "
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
    ]
    if len(outputs) > 1:
        lines.append(f"- The {kit_cell} columns give "
                     + listed(f"its output {partner} in the {output} rows" for output, partner in partners.items() if partner) + ".")
    lines += [
        f"- We read delay and transition at an input slew of {SLEW_S * 1e9:g} ns and a load of {LOAD_F * 1e15:g} fF, "
        "by bilinear interpolation in each library's tables, and give the slowest arc.",
    ]
    if first.one_edge_arcs:
        lines.append(f"- Arcs of {cell} that make only one output edge count only in that edge's rows.")
    lines += [
        "- Each library measures with its own thresholds, in percent of its supply, and takes the input slew in them too. "
        + " ".join(notes),
    ]
    if leaking:
        lines.append("- Input capacitance is the larger of rise and fall capacitance on the largest input. "
                     "Leakage is the mean over the input states that the Liberty lists.")
    else:
        silent = [name for name, group in ((cell, ours), (kit_cell, kit)) if any(column.leakage is None for column in group)]
        lines.append("- Input capacitance is the larger of rise and fall capacitance on the largest input. "
                     f"The Liberty of {listed(silent)} gives no leakage, so the table has none.")
    for figure in benches:
        about = f"``{figure.row}`` is the {figure.about}. We take it" if figure.about else f"We take ``{figure.row}``"
        lines.append(f"- {about} from bench {figure.bench} in the run ``{shown(figure.source.parent.parent, ROOT, '')}``, "
                     f"on {listed(NETLISTS[netlist] for netlist in figure.netlists)}.")
    lines.append("")
    lines += arc_section(cell, ours)
    if isinstance(first.statetable, NodeTable):
        lines += node_section(cell, first)
    elif first.statetable:
        lines += state_section(cell, first)
    if notes_file:
        lines.append(read_notes(notes_file))
    return "\n".join(lines)


def read_notes(path):
    try:
        text = read_text(path, "reStructuredText")
    except ViewError as error:
        raise DatasheetError(str(error)) from None
    if not text.strip():
        raise DatasheetError(f"{path}: empty")
    return text.rstrip("\n") + "\n"


# COMMAND LINE

def generate(cell, kit_cell, lib_folder, lef_folder, kit_folder, kit_root, benches=(), config=CONFIG, notes_file=None, printed=()):
    """benches: (values.csv, [row, ...]) pairs; config: the signoff configuration whose [[spec]] rows name their benches;
    printed: (bench, [figure, ...]) pairs, read in the run of the values.csv of benches."""
    figures = [figure for path, names in benches for figure in bench_figures(path, names, config)]
    rows = [figure.row for figure in figures]
    if twice := sorted({row for row in rows if rows.count(row) > 1}):
        raise DatasheetError(f"--bench names the row {listed(twice)} more than once")
    if printed:
        runs = list(dict.fromkeys(Path(path).resolve().parent for path, _ in benches))
        if len(runs) != 1:
            raise DatasheetError(f"--figure reads the run of the values.csv of --bench, but --bench names {len(runs)} of them")
        wanted = [f"{bench}.{name}".lower() for bench, names in printed for name in names]
        if twice := sorted({name for name in wanted if wanted.count(name) > 1}):
            raise DatasheetError(f"--figure names {listed(twice)} more than once")
        figures += [figure for bench, names in printed for figure in printed_figures(benches[0][0], bench, names, config)]
    lef = Path(lef_folder) / f"{cell}.lef"
    try:
        area = macro_area(lef, cell)
    except ViewError as error:
        raise DatasheetError(str(error)) from None
    ours = [cell_figures(Path(lib_folder) / f"yokedrail_{corner}.lib", cell, area) for corner in OUR_CORNERS]
    kit = [cell_figures(Path(kit_folder) / f"sg13g2_stdcell_{corner}.lib", kit_cell) for corner in KIT_CORNERS]
    return datasheet(cell, kit_cell, ours, kit, lef, kit_root, figures, notes_file)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yokedrail.datasheet")
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("out")
    parser.add_argument("--lib", default=ROOT / "lib", help="folder of our Liberty files")
    parser.add_argument("--lef", default=ROOT / "lef", help="folder of our LEF files")
    parser.add_argument("--kit", help="folder of the kit's Liberty files (default: those of the kit under $PDK_ROOT)")
    parser.add_argument("--bench", action="append", nargs="+", default=[], metavar=("CSV", "ROW"),
                        help="a spec/values.csv that signoff sim or signoff run wrote, then one or more of its rows; "
                             "repeatable, after the positional arguments")
    parser.add_argument("--figure", action="append", nargs="+", default=[], metavar=("BENCH", "NAME"),
                        help="a bench of the run of --bench, then one or more figures that it prints once at each corner "
                             "in its log or its post script's; repeatable")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration whose [[spec]] rows name their benches")
    parser.add_argument("--notes", help="a file of reStructuredText that ends the datasheet")
    args = parser.parse_args(argv)
    if any(len(words) < 2 for words in args.bench):
        parser.error("--bench takes a values.csv and at least one of its rows")
    if any(len(words) < 2 for words in args.figure):
        parser.error("--figure takes a bench and at least one of its figures")
    try:
        kit_library = args.kit or root() / KIT_LIBRARY
        text = generate(args.cell, args.kit_cell, args.lib, args.lef, kit_library, pdk_root(),
                        [(words[0], words[1:]) for words in args.bench], args.config, args.notes,
                        [(words[0], words[1:]) for words in args.figure])
    except (DatasheetError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
