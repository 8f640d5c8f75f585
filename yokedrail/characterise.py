import argparse
import dataclasses
import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

GENERATOR = "yokedrail.characterise"
SLEWS_NS = (0.02, 0.06, 0.18, 0.54, 1.6)
LOADS_PF = (0.001, 0.004, 0.012, 0.035, 0.1)
CAPACITANCE_LOAD_PF = 0.004
THRESHOLDS = {"delay": 0.5, "slew_lower": 0.3, "slew_upper": 0.7}
IDLE_NS = 4.0
SETTLE_NS = 15.0
STEP_PS = 5
MINUTES = 10


class CharacteriseError(Exception):
    pass


# CELL DESCRIPTIONS

@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    sense: str


@dataclasses.dataclass
class Cell:
    name: str
    area: float
    inputs: list
    outputs: dict
    arcs: list
    ports: list


def evaluate(function, levels):
    """The value of a Liberty function (! & | ^, parentheses) at the given input levels."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S", function)
    at = 0

    def take():
        nonlocal at
        if at >= len(tokens):
            raise CharacteriseError(f"'{function}' ends too early")
        at += 1
        return tokens[at - 1]

    def peek():
        return tokens[at] if at < len(tokens) else None

    def factor():
        token = take() if peek() else None
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharacteriseError(f"unbalanced parentheses in '{function}'")
            return value
        if token in levels:
            return levels[token]
        raise CharacteriseError(f"'{token}' in '{function}' is not an input")

    def both():
        value = factor()
        while peek() == "&":
            take()
            value &= factor()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    value = either()
    if at != len(tokens):
        raise CharacteriseError(f"'{function}' has more after position {at}")
    return value


def side_states(cell, arc):
    """Assignments of the other inputs under which the related input moves the output."""
    others = [pin for pin in cell.inputs if pin != arc.related]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low = evaluate(cell.outputs[arc.pin], levels | {arc.related: 0})
        high = evaluate(cell.outputs[arc.pin], levels | {arc.related: 1})
        if low != high:
            found.append(levels)
    if not found:
        raise CharacteriseError(f"{cell.name}: {arc.related} never moves {arc.pin}")
    return found


def load_cell(path, layout_lef):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: not TOML: {error}") from None
    try:
        name, ports, outputs = data["name"], data["ports"], data["function"]
        arcs = [Arc(entry["pin"], entry["related"], entry["sense"]) for entry in data["arc"]]
    except (KeyError, TypeError) as error:
        raise CharacteriseError(f"{path}: lacks {error}") from None
    inputs = [port for port in ports if port not in outputs and port not in ("VDD", "VSS")]
    return Cell(name, lef_area(layout_lef, name), inputs, outputs, arcs, ports)


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    found = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)
    if not found:
        raise CharacteriseError(f"{path}: no SIZE for {name}")
    return round(float(found[1]) * float(found[2]), 4)


# CORNERS

@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data["corner"]]
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: no usable [[corner]] list ({error})") from None


# DECKS

def ramp_ns(slew_ns):
    """The rail-to-rail time of a straight input ramp with this 30-70% slew."""
    return slew_ns / (THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"])


def arc_deck(cell, arc, corner, netlist, models):
    """One transient that drives every grid point and side state of one arc, each through its own copy of the cell."""
    vdd, lines = corner.vdd, [f"* {cell.name} {arc.related} to {arc.pin} at {corner.name}"]
    lines += [f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f".include {netlist}"]
    rise_at, fall_at = IDLE_NS, IDLE_NS + SETTLE_NS
    stop = fall_at + SETTLE_NS
    measures = []
    for s, slew in enumerate(SLEWS_NS):
        ramp = ramp_ns(slew)
        lines.append(f"Vin{s} in{s} 0 pwl(0 0 {rise_at - ramp / 2:.6g}n 0 {rise_at + ramp / 2:.6g}n {vdd} "
                     f"{fall_at - ramp / 2:.6g}n {vdd} {fall_at + ramp / 2:.6g}n 0)")
    lines += [f"Vhigh high 0 {vdd}", "Vlow low 0 0"]
    for k, side in enumerate(side_states(cell, arc)):
        for s, l in itertools.product(range(len(SLEWS_NS)), range(len(LOADS_PF))):
            tag = f"{k}_{s}_{l}"
            nets = {arc.related: f"in{s}", "VDD": f"vdd{tag}", "VSS": "0"}
            nets |= {pin: ("high" if level else "low") for pin, level in side.items()}
            nets |= {pin: f"{pin.lower()}{tag}" for pin in cell.outputs}
            lines.append(f"Vdd{tag} vdd{tag} 0 {vdd}")
            lines.append(f"X{tag} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
            for pin in cell.outputs:
                lines.append(f"C{pin}{tag} {pin.lower()}{tag} 0 {LOADS_PF[l]}p")
            out = f"v({arc.pin.lower()}{tag})"
            for edge, at in (("r", rise_at), ("f", fall_at)):
                output_edge = edge if arc.sense == "positive_unate" else {"r": "f", "f": "r"}[edge]
                cross = {"r": "rise", "f": "fall"}[output_edge]
                trig = f"trig v(in{s}) val={vdd * THRESHOLDS['delay']} {'rise' if edge == 'r' else 'fall'}=1"
                for name, share in (("delay", "delay"), ("lower", "slew_lower"), ("upper", "slew_upper")):
                    measures.append(f".meas tran {name}_{output_edge}_{tag} {trig} targ {out} val={vdd * THRESHOLDS[share]} {cross}=1")
                start, stop_energy = energy_window(at, ramp_ns(slew))
                measures.append(f".meas tran energy_{output_edge}_{tag} integ i(Vdd{tag}) from={start:.6g}n to={stop_energy:.6g}n")
            # Take leakage from the copy with the fastest edge, whose ramps leave the window before each edge quiet.
            if s == 0:
                for state, at in (("low", rise_at), ("high", fall_at)):
                    measures.append(f".meas tran leak_{state}_{k}_{l} avg i(Vdd{tag}) from={at - 1}n to={at - 0.5}n")
    lines += [f"Vcap cap 0 pwl(0 0 {rise_at:.6g}n 0 {rise_at + ramp_ns(SLEWS_NS[1]):.6g}n {vdd} "
              f"{fall_at:.6g}n {vdd} {fall_at + ramp_ns(SLEWS_NS[1]):.6g}n 0)"]
    side = side_states(cell, arc)[0]
    nets = {arc.related: "cap", "VDD": "vddcap", "VSS": "0"} | {pin: ("high" if level else "low") for pin, level in side.items()}
    nets |= {pin: f"{pin.lower()}cap" for pin in cell.outputs}
    lines += [f"Vddcap vddcap 0 {vdd}", f"Xcap {' '.join(nets[port] for port in cell.ports)} {cell.name}"]
    lines += [f"C{pin}cap {pin.lower()}cap 0 {CAPACITANCE_LOAD_PF}p" for pin in cell.outputs]
    measures.append(f".meas tran charge_r integ i(Vcap) from={rise_at - 0.5}n to={rise_at + SETTLE_NS - 1}n")
    measures.append(f".meas tran charge_f integ i(Vcap) from={fall_at - 0.5}n to={fall_at + SETTLE_NS - 1}n")
    lines += [f".tran {STEP_PS}p {stop:g}n 0 {STEP_PS}p"] + measures + [".end", ""]
    return "\n".join(lines)


def energy_window(at, ramp):
    """(start, stop) in ns of the supply integral for the edge centred at at: from before the ramp to before the next ramp."""
    return at - ramp / 2 - 0.1, at + SETTLE_NS - ramp_ns(SLEWS_NS[-1]) / 2 - 0.5


# RUNS

def run_deck(folder, deck, kit_root):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    (folder / "arc.sp").write_text(deck)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", "arc.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60, env=environment)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}: ngspice ran past {MINUTES} minutes") from None
    (folder / "arc.log").write_text(done.stdout + done.stderr)
    # ngspice drops some malformed element lines with a warning and still exits 0.
    if dropped := IGNORED.search(done.stdout + done.stderr):
        raise CharacteriseError(f"{folder}: ngspice ignored a line: {dropped[0].strip()}")
    after = os.times()
    if done.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice failed ({done.returncode}); see {folder / 'arc.log'}")
    return done.stdout, after.children_user + after.children_system - before.children_user - before.children_system


IGNORED = re.compile(r"^.*\b(ignored|unknown|not a valid)\b.*$", re.M | re.I)
MEASURE = re.compile(r"^(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\b", re.M | re.I)


def parse_measures(text, wanted):
    """{name: value} of every wanted measure; a missing or failed one is an error."""
    found = {name.lower(): float(value) for name, value in MEASURE.findall(text)}
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise CharacteriseError(f"ngspice printed no value for {len(missing)} measures, first {missing[0]}")
    return {name: found[name.lower()] for name in wanted}


def wanted_measures(deck):
    return re.findall(r"^\.meas tran (\S+)", deck, re.M)


# FIGURES

def slowest(candidates):
    """The (delay, slew) pair of the side state with the greatest delay."""
    if not candidates:
        raise CharacteriseError("no side state gave a delay")
    return max(candidates, key=lambda pair: pair[0])


def arc_tables(cell, arc, corner, values):
    """Delay, transition and internal energy tables (ns and pJ) of both output edges, and leakage (nW) by state."""
    vdd, sides = corner.vdd, range(len(side_states(cell, arc)))
    tables = {}
    for edge in ("r", "f"):
        delay, slew, energy = [], [], []
        for s in range(len(SLEWS_NS)):
            delay.append([]), slew.append([]), energy.append([])
            for l in range(len(LOADS_PF)):
                pairs = []
                for k in sides:
                    tag = f"{k}_{s}_{l}"
                    d = values[f"delay_{edge}_{tag}"]
                    t = abs(values[f"upper_{edge}_{tag}"] - values[f"lower_{edge}_{tag}"])
                    pairs.append((d, t, k))
                d, t, k = slowest(pairs)
                if t <= 0:
                    raise CharacteriseError(f"{cell.name} {arc.related} to {arc.pin} at {corner.name}: "
                                            f"a slew of {t:g} s is not positive")
                tag = f"{k}_{s}_{l}"
                input_edge = edge if arc.sense == "positive_unate" else {"r": "f", "f": "r"}[edge]
                leak = -values[f"leak_{'high' if input_edge == 'r' else 'low'}_{k}_{l}"] * vdd
                start, stop = energy_window(0, ramp_ns(SLEWS_NS[s]))
                joules = -values[f"energy_{edge}_{tag}"] * vdd - leak * (stop - start) * 1e-9
                if edge == "r":
                    joules -= LOADS_PF[l] * 1e-12 * vdd ** 2
                delay[-1].append(d * 1e9)
                slew[-1].append(t * 1e9)
                energy[-1].append(joules * 1e12)
        tables[edge] = {"delay": delay, "slew": slew, "energy": energy}
    leakage = {"low": -values["leak_low_0_0"] * vdd * 1e9, "high": -values["leak_high_0_0"] * vdd * 1e9}
    capacitance = {"rise": abs(values["charge_r"]) / vdd * 1e12, "fall": abs(values["charge_f"]) / vdd * 1e12}
    return tables, leakage, capacitance


@dataclasses.dataclass
class Job:
    cell: Cell
    arc: Arc
    corner: Corner
    netlist: Path
    folder: Path
    kit_root: Path


def run_job(job):
    models = job.kit_root / "libs.tech/ngspice/models/cornerMOShv.lib"
    deck = arc_deck(job.cell, job.arc, job.corner, job.netlist.resolve(), models)
    text, seconds = run_deck(job.folder, deck, job.kit_root)
    values = parse_measures(text, wanted_measures(deck))
    return arc_tables(job.cell, job.arc, job.corner, values), seconds


# LIBERTY

def row_text(values):
    return ", ".join(f"{value:.5g}" for value in values)


def table_text(kind, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{row_text(SLEWS_NS)}");', f'{pad}  index_2 ("{row_text(LOADS_PF)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row_text(row)}"' + (", \\" if at < len(rows) - 1 else " \\") for at, row in enumerate(rows)]
    return lines + [f"{pad}  );", f"{pad}}}"]


def when_text(cell, levels):
    return " & ".join(pin if levels[pin] else f"!{pin}" for pin in cell.inputs)


def library_text(corner, cells, results):
    """A whole Liberty library for one corner. results: {cell: {arc index: (tables, leakage, capacitance)}}."""
    lines = [f"/* Generated by {GENERATOR} from the netlists that signoff extract writes; do not edit. */",
             f"library (yokedrail_{corner.name}) {{", "  delay_model : table_lookup;", '  time_unit : "1ns";',
             '  voltage_unit : "1V";', '  current_unit : "1uA";', '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);", "  nom_process : 1;",
             f"  nom_voltage : {corner.vdd:g};", f"  nom_temperature : {corner.temp:g};",
             f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    voltage : {corner.vdd:g};",
             f"    temperature : {corner.temp:g};", "  }", f"  default_operating_conditions : {corner.name};",
             f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {THRESHOLDS['delay'] * 100:g};",
                  f"  output_threshold_pct_{edge} : {THRESHOLDS['delay'] * 100:g};",
                  f"  slew_lower_threshold_pct_{edge} : {THRESHOLDS['slew_lower'] * 100:g};",
                  f"  slew_upper_threshold_pct_{edge} : {THRESHOLDS['slew_upper'] * 100:g};"]
    lines += ["  slew_derate_from_library : 1;", "  default_max_transition : 5;"]
    for kind, template in (("lu_table_template", "delay_5x5"), ("power_lut_template", "energy_5x5")):
        lines += [f"  {kind} ({template}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{row_text(SLEWS_NS)}");',
                  f'    index_2 ("{row_text(LOADS_PF)}");', "  }"]
    for cell in cells:
        lines += cell_text(cell, results[cell.name])
    return "\n".join(lines + ["}", ""])


def cell_text(cell, results):
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:g};",
             "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    leakage = {}
    for at, arc in enumerate(cell.arcs):
        _, leak, _ = results[at]
        for level, side in itertools.product((0, 1), side_states(cell, arc)[:1]):
            state = side | {arc.related: level}
            if len(state) == len(cell.inputs):
                leakage[tuple(state[pin] for pin in cell.inputs)] = leak["high" if level else "low"]
    if leakage:
        lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.5g};")
    for state, value in sorted(leakage.items()):
        lines += ["    leakage_power () {", f'      when : "{when_text(cell, dict(zip(cell.inputs, state)))}";',
                  f"      value : {value:.5g};", '      related_pg_pin : "VDD";', "    }"]
    for pin in cell.inputs:
        caps = [results[at][2] for at, arc in enumerate(cell.arcs) if arc.related == pin]
        if not caps:
            raise CharacteriseError(f"{cell.name}: input {pin} has no arc, so no capacitance")
        rise, fall = max(cap["rise"] for cap in caps), max(cap["fall"] for cap in caps)
        lines += [f"    pin ({pin}) {{", "      direction : input;", '      related_power_pin : "VDD";',
                  '      related_ground_pin : "VSS";', f"      capacitance : {max(rise, fall):.5g};",
                  f"      rise_capacitance : {rise:.5g};", f"      fall_capacitance : {fall:.5g};", "    }"]
    for pin, function in cell.outputs.items():
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_capacitance : {LOADS_PF[-1]:g};"]
        for at, arc in enumerate(cell.arcs):
            if arc.pin != pin:
                continue
            tables = results[at][0]
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            lines += table_text("cell_rise", "delay_5x5", tables["r"]["delay"], 8)
            lines += table_text("rise_transition", "delay_5x5", tables["r"]["slew"], 8)
            lines += table_text("cell_fall", "delay_5x5", tables["f"]["delay"], 8)
            lines += table_text("fall_transition", "delay_5x5", tables["f"]["slew"], 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.related}";',
                      '        related_pg_pin : "VDD";']
            lines += table_text("rise_power", "energy_5x5", tables["r"]["energy"], 8)
            lines += table_text("fall_power", "energy_5x5", tables["f"]["energy"], 8)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


# COMMAND LINE

def characterise(cell_names, corners, extracted, lef_folder, description_folder, lib_folder, run_folder, kit_root, workers):
    """Simulate every arc at every corner in a pool, then write one Liberty file a corner; any failure writes none."""
    cells = [load_cell(Path(description_folder) / name / f"{name}.arcs.toml", Path(lef_folder) / f"{name}.lef") for name in cell_names]
    jobs = [Job(cell, arc, corner, Path(extracted) / f"{cell.name}.spice",
                Path(run_folder) / cell.name / corner.name / f"{arc.related}_{arc.pin}", Path(kit_root))
            for corner in corners for cell in cells for arc in cell.arcs]
    for job in jobs:
        if not job.netlist.is_file():
            raise CharacteriseError(f"{job.netlist} is missing; run signoff extract first")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(run_job, jobs))
    results, cost = {}, {}
    for job, (result, seconds) in zip(jobs, outcomes):
        results.setdefault(job.corner.name, {}).setdefault(job.cell.name, {})[job.cell.arcs.index(job.arc)] = result
        cost[job.cell.name, job.corner.name] = cost.get((job.cell.name, job.corner.name), 0) + seconds
    texts = {corner.name: library_text(corner, cells, results[corner.name]) for corner in corners}
    Path(lib_folder).mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (Path(lib_folder) / f"yokedrail_{name}.lib").write_text(text)
    return cost


def cost_report(cost, workers):
    """A short reStructuredText note of the core-seconds of one characterisation run."""
    total = sum(cost.values())
    lines = [f".. Generated by {GENERATOR} on the run that characterised these cells; do not edit.", "",
             "Characterisation cost", "=====================", "",
             f"This run simulated {len(SLEWS_NS)} slews by {len(LOADS_PF)} loads for every arc, at every corner, "
             f"with {workers} workers of one ngspice thread each. Its ngspice runs took {total / 60:.2f} core-minutes "
             "in all. The whole library must fit in 40 core-minutes.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Corner", "     - Core-seconds"]
    for (cell, corner), seconds in sorted(cost.items()):
        lines += [f"   * - {cell}", f"     - {corner}", f"     - {seconds:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yokedrail.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--limits", default="signoff/yokedrail.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--out", default="build/views/lib")
    parser.add_argument("--runs", default="build/characterise")
    parser.add_argument("--cost", help="write core-seconds by cell and corner to this file")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    try:
        corners = load_corners(args.limits)
        cost = characterise(args.cells, corners, args.extracted, args.lef, args.cells_folder, args.out, args.runs, kit_root, args.workers)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.cost:
        Path(args.cost).parent.mkdir(parents=True, exist_ok=True)
        Path(args.cost).write_text(cost_report(cost, args.workers))
    for (cell, corner), seconds in sorted(cost.items()):
        print(f"{cell} {corner}: {seconds:.1f} core-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
