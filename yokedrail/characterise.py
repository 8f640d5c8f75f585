import argparse
import collections
import dataclasses
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from yokedrail import cells as descriptions
from yokedrail import kit
from yokedrail.views import ViewError, macro_area, read_text

GENERATOR = "yokedrail.characterise"
SLEWS_NS = (0.02, 0.06, 0.18, 0.54, 1.6)
LOADS_PF = (0.001, 0.004, 0.012, 0.035, 0.1)
CAPACITANCE_LOAD_PF = 0.004
# Drive the capacitance edge at the fastest slew, so that the output has hardly moved when the input's ramp ends.
CAPACITANCE_SLEW_NS = SLEWS_NS[0]
THRESHOLDS = {"delay": 0.5, "slew_lower": 0.3, "slew_upper": 0.7}
IDLE_NS = 4.0
QUICK_NS = 0.05
SETTLE_NS = 15.0
STEP_PS = 5
MAX_STEP_PS = 100
# Gear with a tight charge tolerance matches a 5 ps fixed step within 0.1% at a tenth of the cost.
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
MINUTES = 10
# A bias pin that is left open, as a current input whose cell sets its own operating point.
OPEN = "open"
# Far below the pole of such a pin, where its admittance is its conductance plus its capacitance.
OPEN_HZ = 1e6


class CharacteriseError(Exception):
    pass


# CELL DESCRIPTIONS

@dataclasses.dataclass
class Cell:
    name: str
    area: float
    ports: list
    inputs: list
    outputs: dict
    nodes: dict = dataclasses.field(default_factory=dict)
    legal: str = "1"
    bias: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass(frozen=True)
class Event:
    """One input edge from a stable state, and the outputs it switches."""
    related: str
    before: tuple
    state: tuple
    switched: tuple


@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    sense: str
    events: dict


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
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharacteriseError(f"unbalanced parentheses in '{function}'")
            return value
        if token in ("0", "1"):
            return int(token)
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


# BEHAVIOUR

def vectors(cell):
    """Every input vector that the cell's legal expression allows."""
    found = [vector for vector in itertools.product((0, 1), repeat=len(cell.inputs))
             if evaluate(cell.legal, dict(zip(cell.inputs, vector)))]
    if not found:
        raise CharacteriseError(f"{cell.name}: no input vector meets legal = '{cell.legal}'")
    return found


def names_in(function):
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function))


def one_round(cell, vector, state):
    """Each node set, reset or held by the inputs and by the levels that the nodes hold before the round.
    An unknown level (None) counts where both of its values would give different results."""
    levels = dict(zip(cell.inputs, vector)) | dict(zip(cell.nodes, state))
    after = []
    for node, (set_text, reset_text) in cell.nodes.items():
        read = names_in(f"{set_text} {reset_text}") | {node}
        unknown = [name for name in cell.nodes if name in read and levels[name] is None]
        outcomes = set()
        for guess in itertools.product((0, 1), repeat=len(unknown)):
            known = levels | dict(zip(unknown, guess))
            sets, resets = evaluate(set_text, known), evaluate(reset_text, known)
            if not (sets and resets):
                outcomes.add(1 if sets else 0 if resets else known[node])
        if not outcomes:
            held = f" with {state_text(cell, state)}" if (read - {node}) & set(cell.nodes) else ""
            raise CharacteriseError(f"{cell.name}: {node} is both set and reset at {vector_text(cell, vector)}{held}")
        after.append(outcomes.pop() if len(outcomes) == 1 else None)
    return tuple(after)


def next_state(cell, vector, state):
    """The stored levels once the nodes settle at vector. A node that neither sets nor resets holds, or stays None."""
    rounds = [tuple(state)]
    while (after := one_round(cell, vector, rounds[-1])) != rounds[-1]:
        if after in rounds:
            raise CharacteriseError(f"{cell.name}: the state never settles at {vector_text(cell, vector)}, "
                                    f"from {state_text(cell, state)}")
        rounds.append(after)
    return after


def shown(cell, vector, state):
    levels = dict(zip(cell.inputs, vector)) | dict(zip(cell.nodes, state))
    return {pin: evaluate(function, levels) for pin, function in cell.outputs.items()}


def vector_text(cell, vector):
    return " ".join(f"{pin}={level}" for pin, level in zip(cell.inputs, vector))


def state_text(cell, state):
    return " ".join(f"{node}={'x' if level is None else level}" for node, level in zip(cell.nodes, state))


def flipped(cell, vector, pin):
    at = cell.inputs.index(pin)
    return vector[:at] + (1 - vector[at],) + vector[at + 1:]


def flipped_state(state, at):
    return state[:at] + (1 - state[at],) + state[at + 1:]


def reached(cell):
    """{(vector, state): the shortest run of vectors to it}, over single-pin moves from each vector that sets every node."""
    allowed = set(vectors(cell))
    unknown = (None,) * len(cell.nodes)
    paths = {}
    for start in sorted(allowed):
        if None not in (stored := next_state(cell, start, unknown)):
            paths.setdefault((start, stored), [start])
    queue = collections.deque(paths)
    while queue:
        vector, state = queue.popleft()
        for pin in cell.inputs:
            moved = flipped(cell, vector, pin)
            if moved in allowed and (step := (moved, next_state(cell, moved, state))) not in paths:
                paths[step] = paths[vector, state] + [moved]
                queue.append(step)
    return paths


def events(cell):
    """Every single input edge from a stable state that some run of inputs reaches, and that switches an output."""
    allowed, found, paths = set(vectors(cell)), [], reached(cell)
    for vector in sorted(allowed):
        for state in itertools.product((0, 1), repeat=len(cell.nodes)):
            if (vector, state) not in paths:
                continue
            before = shown(cell, vector, state)
            for pin in cell.inputs:
                moved = flipped(cell, vector, pin)
                if moved not in allowed:
                    continue
                after = shown(cell, moved, next_state(cell, moved, state))
                switched = tuple((output, after[output]) for output in cell.outputs if after[output] != before[output])
                if switched:
                    found.append(Event(pin, vector, state, switched))
    return found


def arcs(cell):
    """One arc for each output and input that moves it, with its sense and the events that make each output edge."""
    found = {}
    for event in events(cell):
        rising = event.before[cell.inputs.index(event.related)] == 0
        for pin, level in event.switched:
            arc = found.setdefault((pin, event.related), Arc(pin, event.related, "", {}))
            arc.events.setdefault("r" if level else "f", []).append(event)
            sense = "positive_unate" if bool(level) == rising else "negative_unate"
            arc.sense = sense if arc.sense in ("", sense) else "non_unate"
    for pin in cell.inputs:
        if not any(related == pin for _, related in found):
            raise CharacteriseError(f"{cell.name}: input {pin} never moves an output")
    return [found[key] for key in sorted(found, key=lambda key: (list(cell.outputs).index(key[0]), cell.inputs.index(key[1])))]


def path_to(cell, vector, state):
    """The shortest run of single-pin moves from a vector that sets every node to the given stable state."""
    path = reached(cell).get((vector, state))
    if path is None:
        raise CharacteriseError(f"{cell.name}: no run of inputs reaches {vector_text(cell, vector)} with state {state}")
    return path


KEYS = {"name": str, "ports": list, "characterised": bool, "drawn": bool, "pairs": list, "function": dict, "state": dict,
        "legal": str, "bias": dict, "datasheet": dict}
TOML_TYPES = {str: "a string", list: "an array", dict: "a table", bool: "true or false"}


def load_cell(path, layout_lef):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: not TOML: {error}") from None
    if unknown := sorted(set(data) - set(KEYS)):
        raise CharacteriseError(f"{path}: unknown key {unknown[0]}")
    if missing := [key for key in ("name", "ports", "function") if key not in data]:
        raise CharacteriseError(f"{path}: lacks {missing[0]}")
    if wrong := [key for key, kind in KEYS.items() if key in data and not isinstance(data[key], kind)]:
        raise CharacteriseError(f"{path}: {wrong[0]} is not {TOML_TYPES[KEYS[wrong[0]]]}")

    # Entries
    name, ports, outputs = data["name"], data["ports"], data["function"]
    try:
        legal = descriptions.legal(data)
    except (TypeError, ValueError):
        raise CharacteriseError(f"{path}: pairs is not a list of two-port pairs") from None
    if not all(isinstance(port, str) for port in ports):
        raise CharacteriseError(f"{path}: ports holds something other than strings")
    if wrong := [pin for pin, function in outputs.items() if not isinstance(function, str)]:
        raise CharacteriseError(f"{path}: the function of {wrong[0]} is not a string")
    nodes = {}
    for node, entry in data.get("state", {}).items():
        if not (isinstance(entry, dict) and set(entry) == {"set", "reset"} and all(isinstance(text, str) for text in entry.values())):
            raise CharacteriseError(f"{path}: state {node} is not a table of a set and a reset string")
        nodes[node] = (entry["set"], entry["reset"])
    bias = data.get("bias", {})
    if not all(volts == OPEN or isinstance(volts, (int, float)) and not isinstance(volts, bool) for volts in bias.values()):
        raise CharacteriseError(f'{path}: a bias is not a number of volts or "{OPEN}"')

    # Names
    # SPICE reads names in any case as one, and the decks name nets after pins in lower case.
    spoken = [port.lower() for port in ports]
    if twice := [port for port in ports if spoken.count(port.lower()) > 1]:
        raise CharacteriseError(f"{path}: port {twice[0]} is in ports more than once, counting names that differ in case")
    if absent := [rail for rail in ("VDD", "VSS") if rail not in ports]:
        raise CharacteriseError(f"{path}: ports lack {absent[0]}")
    if stray := [pin for pin in [*outputs, *bias] if pin not in ports]:
        raise CharacteriseError(f"{path}: {stray[0]} is not in ports")
    if clash := [pin for pin in bias if pin in outputs or pin in ("VDD", "VSS")]:
        raise CharacteriseError(f"{path}: bias pin {clash[0]} is a rail or an output")
    if clash := [node for node in nodes if node.lower() in spoken]:
        raise CharacteriseError(f"{path}: state {clash[0]} has the name of a port")
    inputs = [port for port in ports if port not in outputs and port not in bias and port not in ("VDD", "VSS")]
    if not inputs:
        raise CharacteriseError(f"{path}: no port is an input")
    for node, texts in nodes.items():
        if stray := sorted(set().union(*map(names_in, texts)) - {*inputs, *nodes}):
            raise CharacteriseError(f"{path}: state {node} reads {stray[0]}, which is neither an input nor a state node")
    bias = {port: volts if volts == OPEN else float(volts) for port, volts in bias.items()}
    try:
        area = round(macro_area(layout_lef, name), 4)
    except ViewError as error:
        raise CharacteriseError(str(error)) from None
    cell = Cell(name, area, ports, inputs, outputs, nodes, legal, bias)
    try:
        arcs(cell)
    except CharacteriseError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    return cell


# CORNERS

@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def load_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: not TOML: {error}") from None
    entries = data.get("corner")
    if not (isinstance(entries, list) and all(isinstance(entry, dict) for entry in entries)):
        raise CharacteriseError(f"{path}: no [[corner]] list")
    if not entries:
        raise CharacteriseError(f"{path}: the [[corner]] list is empty")
    try:
        corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in entries]
    except KeyError as error:
        raise CharacteriseError(f"{path}: a corner lacks {error}") from None
    except (TypeError, ValueError):
        raise CharacteriseError(f"{path}: a corner's vdd or temp is not a number") from None
    for corner in corners:
        if not isinstance(corner.name, str):
            raise CharacteriseError(f"{path}: the corner name {corner.name} is not a string")
        if corner.process not in PROCESSES:
            raise CharacteriseError(f"{path}: corner {corner.name} has the process {corner.process}, not one of {', '.join(PROCESSES)}")
        if not 0 < corner.vdd < math.inf or not math.isfinite(corner.temp):
            raise CharacteriseError(f"{path}: corner {corner.name} needs a positive vdd and a finite temp")
    return corners


# NETLISTS

RAILS = ("VDD", "VSS")
# Split a cell only where its output stage holds at most this share of its devices, so that a copy of the stage for
# each load costs far less than a copy of the cell.
STAGE_SHARE = 0.25


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    rest: str


@dataclasses.dataclass
class Netlist:
    ports: list
    elements: list

    def nets(self):
        """Every net inside the cell that is no port, in the order the netlist first names it."""
        found = dict.fromkeys(node for element in self.elements for node in element.nodes)
        return [net for net in found if net not in self.ports]


def read_netlist(path, cell):
    """The devices (X, four nodes) and capacitors (C, two nodes) of the cell's subcircuit in an extracted netlist."""
    try:
        text = read_text(path, "a netlist")
    except ViewError as error:
        raise CharacteriseError(str(error)) from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))
    header = [at for at, (_, line) in enumerate(lines) if line.split()[:2] == [".subckt", cell.name]]
    if not header:
        raise CharacteriseError(f"{path}: no .subckt {cell.name}")
    number, line = lines[header[0]]
    if line.split()[2:] != cell.ports:
        raise CharacteriseError(f"{path}: line {number}: the ports of {cell.name} are not {' '.join(cell.ports)}")
    elements = []
    for number, line in lines[header[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            return Netlist(cell.ports, elements)
        count = {"x": 4, "c": 2}.get(words[0][0].lower())
        if count is None or len(words) < count + 2:
            raise CharacteriseError(f"{path}: line {number}: {words[0]} is neither a device of four nodes and a model "
                                    "nor a capacitor of two nodes and a value")
        elements.append(Element(words[0], tuple(words[1:count + 1]), " ".join(words[count + 1:])))
    raise CharacteriseError(f"{path}: .subckt {cell.name} has no .ends")


@dataclasses.dataclass
class Split:
    """A cell as a core and an output stage: the loop of groups that holds the outputs and the groups that drive its
    gates. Readers are the core's devices whose gates the stage drives. Crossing nets join the parts, and the driven
    ones are the core's, which a stage on its own reads through buffers."""
    stage: set
    crossing: list
    driven: list
    core_ports: list
    stage_ports: list
    reader_ports: list
    text: str


def channel_groups(netlist):
    """{net: group number} of the nets that device channels join, rails apart."""
    group = {net: net for net in [*netlist.ports, *netlist.nets()]}

    def root(net):
        while group[net] != net:
            net = group[net]
        return net

    for element in netlist.elements:
        if element.name[0].lower() == "x":
            joined = [node for at, node in enumerate(element.nodes) if at != 1 and node not in RAILS]
            for node in joined[1:]:
                group[root(node)] = root(joined[0])
    return {net: root(net) for net in group}


def output_stage(cell, netlist):
    """The cell split into a core and an output stage, or None where the stage holds an input or bias pin, or is too
    large a share of the cell to pay for the split. The stage takes in the drivers of the loop's gates, so that
    what a stage on its own reads through buffers is a gate away from the load and hardly feels it."""
    group = channel_groups(netlist)
    devices = [element for element in netlist.elements if element.name[0].lower() == "x"]
    feeds = collections.defaultdict(set)
    for device in devices:
        channel = [node for at, node in enumerate(device.nodes) if at != 1 and node not in RAILS]
        if channel and device.nodes[1] not in RAILS:
            feeds[group[device.nodes[1]]].add(group[channel[0]])

    def spread(starts, edges):
        found, queue = set(starts), list(starts)
        while queue:
            for after in edges.get(queue.pop(), ()):
                if after not in found:
                    found.add(after)
                    queue.append(after)
        return found

    fed = collections.defaultdict(set)
    for before, afters in feeds.items():
        for after in afters:
            fed[after].add(before)
    outputs = {group[pin] for pin in cell.outputs}
    loop = spread(outputs, feeds) & spread(outputs, fed)
    ports = {group[port] for port in cell.ports if port not in RAILS}
    groups = loop | {before for before, afters in feeds.items() if afters & loop and before not in ports}
    stage_nets = {net for net, root in group.items() if root in groups and net not in RAILS}
    stage = [element for element in devices if set(element.nodes[:1] + element.nodes[2:]) & stage_nets]
    if stage_nets & {*cell.inputs, *cell.bias} or len(stage) > STAGE_SHARE * len(devices):
        return None
    stage += [element for element in netlist.elements if element.name[0].lower() == "c" and set(element.nodes) & stage_nets]
    core = [element for element in netlist.elements if element not in stage]
    readers = [device for device in devices if device in core and device.nodes[1] in stage_nets]

    def touched(elements):
        return {node for element in elements for node in element.nodes}

    crossing = [net for net in netlist.nets() if net in touched(stage) & touched(core) or net in touched(readers)]
    driven = [net for net in crossing if net not in stage_nets]
    core_ports = [port for port in cell.ports if port in touched(core)] + crossing
    stage_ports = [port for port in cell.ports if port in touched(stage)] + [net for net in crossing if net in touched(stage)]
    reader_ports = [port for port in cell.ports if port in touched(readers)] + [net for net in crossing if net in touched(readers)]
    text = []
    for name, subckt_ports, elements in (("core", core_ports, core), ("stage", stage_ports, stage),
                                         ("readers", reader_ports, readers)):
        text += [f".subckt {cell.name}_{name} {' '.join(subckt_ports)}"]
        text += [" ".join([element.name, *element.nodes, element.rest]) for element in elements] + [f".ends {cell.name}_{name}"]
    return Split(stage_nets, crossing, driven, core_ports, stage_ports, reader_ports, "\n".join(text))


# DECKS

def ramp_ns(slew_ns):
    """The rail-to-rail time of a straight input ramp with this 30-70% slew."""
    return slew_ns / (THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def steps(levels, times, vdd, ramp):
    """PWL points of a pin that takes levels[k] from times[k], each change a straight ramp centred there."""
    points = [(0, levels[0] * vdd)]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1] / vdd:
            points += [(time - ramp / 2, points[-1][1]), (time + ramp / 2, level * vdd)]
    return points


def related_events(cell, related):
    """The events of one related pin, in a fixed order, each once."""
    return list(dict.fromkeys(event for event in events(cell) if event.related == related))


def edge_time(paths):
    return IDLE_NS + max(len(path) - 1 for path in paths) * SETTLE_NS


def source_lines(cell, corner, name, path, edge_at, moved=None, slew=None, back=False):
    """One voltage source for each input: the path's vectors, then the edge of the moved pin (and back, for capacitance)."""
    lines, vdd = [], corner.vdd
    times = [0] + [edge_at - (len(path) - k) * SETTLE_NS for k in range(1, len(path))]
    for at, pin in enumerate(cell.inputs):
        levels = [vector[at] for vector in path]
        if pin != moved:
            lines.append(f"V{pin}{name} {pin.lower()}{name} 0 {pwl(steps(levels, times, vdd, QUICK_NS))}")
            continue
        points = steps(levels, times, vdd, QUICK_NS)
        ramp, first = ramp_ns(slew), levels[-1]
        points += [(edge_at - ramp / 2, first * vdd), (edge_at + ramp / 2, (1 - first) * vdd)]
        if back:
            points += [(edge_at + SETTLE_NS - ramp / 2, (1 - first) * vdd), (edge_at + SETTLE_NS + ramp / 2, first * vdd)]
        lines.append(f"V{pin}{name} {pin.lower()}{name} 0 {pwl(points)}")
    return lines


def instance_lines(cell, corner, name, tag, load):
    """The cell with its own supply and bias sources, inputs from the sources of name, and a load on each output."""
    nets = {pin: f"{pin.lower()}{name}" for pin in cell.inputs}
    nets |= {pin: f"{pin.lower()}{tag}" for pin in [*cell.outputs, *cell.bias]}
    nets |= {"VDD": f"vdd{tag}", "VSS": "0"}
    lines = [f"Vdd{tag} vdd{tag} 0 {corner.vdd}", f"X{tag} {' '.join(nets[port] for port in cell.ports)} {cell.name}"]
    lines += [f"V{pin}{tag} {pin.lower()}{tag} 0 {volts}" for pin, volts in held_bias(cell).items()]
    lines += [f"C{pin}{tag} {pin.lower()}{tag} 0 {load}p" for pin in cell.outputs]
    return lines


def held_bias(cell):
    """{pin: volts} of the bias pins that a source holds; an open pin has none."""
    return {pin: volts for pin, volts in cell.bias.items() if volts != OPEN}


def sources(cell, corner):
    """{name suffix: volts} of the sources a copy draws power from."""
    return {"dd": corner.vdd} | held_bias(cell)


def leakage_windows(path, edge_at):
    """{measure name: time} of the quiet moments before the edge and, after a run of moves, before the first move."""
    windows = {"leak": edge_at}
    if len(path) > 1:
        windows["start"] = edge_at - (len(path) - 1) * SETTLE_NS
    return windows


def deck_parts(cell, related):
    """The runs of one input pin: (event, slew) for each event and input slew, and "cap" for its capacitance."""
    return [*itertools.product(range(len(related_events(cell, related))), range(len(SLEWS_NS))), "cap"]


def part_name(part):
    return part if isinstance(part, str) else "_".join(map(str, part))


def settle_time(path):
    """The moment of a run of moves that an event deck's start stands for: the edge's idle time before it would come."""
    return edge_time([path]) - IDLE_NS


def settled_nets(cell, netlist):
    """The nets whose voltages a settled state gives: every inner net, each output and each open bias pin."""
    return netlist.nets() + [*cell.outputs] + [pin for pin in cell.bias if pin not in held_bias(cell)]


def settle_deck(cell, corner, netlist, models, path, nets, split=None):
    """The copies of an event deck, one for each load, walking the run of moves from the operating point of its first
    vector: every net's voltage at the moment an event deck starts from, and the leakage before the first move."""
    tags = [f"settle{l}" for l in range(len(LOADS_PF))]
    lines = [f"* {cell.name} settling {', '.join(vector_text(cell, vector) for vector in path)} at {corner.name}",
             f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", split.text if split else f".include {netlist}"]
    lines += source_lines(cell, corner, "settle", path, edge_time([path]))
    if split:
        lines += split_lines(cell, corner, split, "settle", list(zip(tags, LOADS_PF)))
    else:
        for tag, load in zip(tags, LOADS_PF):
            lines += instance_lines(cell, corner, "settle", tag, load)
    at = settle_time(path)
    measures = [f".meas tran net_{k} find {node} at={at:.6g}n"
                for k, (_, _, node) in enumerate(settled_nodes(cell, split, nets, "settle", tags))]
    first = ["settle0"] + (["coresettle"] * bool(split))
    for source in sources(cell, corner):
        for tag in first if source == "dd" or not split else first[1:]:
            measures.append(f".meas tran start_{source}_{tag} avg i(V{source}{tag}) from={IDLE_NS - 1:.6g}n to={IDLE_NS - 0.5:.6g}n")
    lines += [OPTIONS, f".tran {STEP_PS}p {at:g}n 0 {MAX_STEP_PS}p"] + measures + [".end", ""]
    return "\n".join(lines)


def settled_nodes(cell, split, nets, name, tags):
    """[(net, load index or None where the loads share the net, deck node)] of every settled net of a deck."""
    if not split:
        return [(net, l, copy_node(cell, net, name, tag)) for l, tag in enumerate(tags) for net in nets]
    nodes = []
    for net in nets:
        if net in split.crossing:
            nodes.append((net, None, f"v(core_{net.lower()}{name})"))
            if net in split.stage:
                nodes += [(net, l, f"v(core_{net.lower()}{tag})") for l, tag in enumerate(tags) if l]
        elif net in split.stage:
            nodes += [(net, l, copy_node(cell, net, name, tag)) for l, tag in enumerate(tags)]
        elif net in cell.bias:
            nodes.append((net, None, f"v({net.lower()}{name})"))
        else:
            nodes.append((net, None, f"v(xcore{name}.{net.lower()})"))
    return nodes


def copy_node(cell, net, name, tag):
    """The deck's node of one net of a copy: its inner net, or the net of its output or bias pin."""
    if net in cell.outputs or net in cell.bias:
        return f"v({net.lower()}{tag})"
    if net in cell.inputs:
        return f"v({net.lower()}{name})"
    return f"v(x{tag}.{net.lower()})"


def start_lines(nodes, start):
    """.ic lines that start each node at its settled voltage. nodes: settled_nodes; start: {(net, load index): volts}."""
    return [f".ic {node}={start[net, l]:.9g}" for net, l, node in nodes]


def split_lines(cell, corner, split, name, loads):
    """One core with its own supply and held bias sources, and an output stage for each load. The first stage hangs on
    the core. Each other one reads the core's driven nets through ideal buffers, so that it loads nothing, and drives
    copies of the core's readers, on a supply of their own, so that it carries their load."""
    core = {pin: f"{pin.lower()}{name}" for pin in [*cell.inputs, *cell.bias]} | {"VDD": f"vddcore{name}", "VSS": "0"}
    lines = [f"Vddcore{name} vddcore{name} 0 {corner.vdd}"]
    lines += [f"Xcore{name} {' '.join((core | crossing_nets(split, name))[port] for port in split.core_ports)} {cell.name}_core"]
    lines += [f"V{pin}core{name} {pin.lower()}{name} 0 {volts}" for pin, volts in held_bias(cell).items()]
    for l, (tag, load) in enumerate(loads):
        nets = core | crossing_nets(split, tag if l else name) | {pin: f"{pin.lower()}{tag}" for pin in cell.outputs}
        lines += [f"Vdd{tag} vdd{tag} 0 {corner.vdd}", f"X{tag} {' '.join((nets | {'VDD': f'vdd{tag}'})[port] for port in split.stage_ports)} "
                  f"{cell.name}_stage"]
        lines += [f"C{pin}{tag} {pin.lower()}{tag} 0 {load}p" for pin in cell.outputs]
        if l:
            lines += [f"E{net}{tag} core_{net.lower()}{tag} 0 core_{net.lower()}{name} 0 1" for net in split.driven]
        if l and split.reader_ports:
            lines += [f"Vread{tag} vread{tag} 0 {corner.vdd}",
                      f"Xread{tag} {' '.join((nets | {'VDD': f'vread{tag}'})[port] for port in split.reader_ports)} {cell.name}_readers"]
    return lines


def crossing_nets(split, suffix):
    return {net: f"core_{net.lower()}{suffix}" for net in split.crossing}


def deck_event(cell, related, part):
    """The index of the event that a part drives: its own, or for "cap" the first event that raises the pin."""
    if part != "cap":
        return part[0]
    return next((k for k, event in enumerate(related_events(cell, related)) if event.before[cell.inputs.index(related)] == 0), 0)


def deck_path(cell, related, part):
    event = related_events(cell, related)[deck_event(cell, related, part)]
    return path_to(cell, event.before, event.state)


def event_deck(cell, related, corner, netlist, models, part, start=None, split=None):
    """One transient of one input pin: every load of one event and input slew, each through its own copy of the cell,
    or the copy that measures the pin's capacitance. Without a start, each copy walks the event's run of moves from the
    operating point of its first vector, and each part of a pin has its edge at the same time. With one, the event
    starts settled, from start, the {(net, load index): volts} of a settle deck, or from the operating point of its own
    vector where start is empty, and its edge comes IDLE_NS after the start. With a split, the loads share one core and
    each has an output stage of its own."""
    vdd, found = corner.vdd, related_events(cell, related)
    paths = [path_to(cell, event.before, event.state) for event in found]
    k = deck_event(cell, related, part)
    if start is None:
        edge_at, path, nets = edge_time(paths), paths[k], []
    elif len(paths[k]) > 1 and not start:
        raise CharacteriseError(f"{cell.name} from {related}: the event after {vector_text(cell, paths[k][0])} needs a settled start")
    else:
        edge_at, path, nets = IDLE_NS, paths[k][-1:], list(dict.fromkeys(net for net, _ in start))
    stop = edge_at + SETTLE_NS
    lines = [f"* {cell.name} from {related} at {corner.name}, part {part_name(part)}", f".lib {models} mos_{corner.process}",
             f".temp {corner.temp:g}", split.text if split and part != "cap" else f".include {netlist}"]
    measures = []
    if part == "cap":
        # CAPACITANCE COPY
        rising = found[k].before[cell.inputs.index(related)] == 0
        lines += source_lines(cell, corner, "cap", path, edge_at, related, CAPACITANCE_SLEW_NS, back=True)
        lines += instance_lines(cell, corner, "cap", "cap", CAPACITANCE_LOAD_PF)
        lines += start_lines([(net, LOADS_PF.index(CAPACITANCE_LOAD_PF), copy_node(cell, net, "cap", "cap")) for net in nets], start)
        ramp = ramp_ns(CAPACITANCE_SLEW_NS)
        for edge, at in zip(("r", "f") if rising else ("f", "r"), (edge_at, edge_at + SETTLE_NS)):
            measures.append(f".meas tran charge_{edge} integ i(V{related}cap) from={at - ramp / 2:.6g}n to={at + ramp / 2:.6g}n")
        stop += SETTLE_NS
    else:
        s, slew = part[1], SLEWS_NS[part[1]]
        event, name = found[k], f"{k}_{s}"
        rising = event.before[cell.inputs.index(related)] == 0
        tags = [f"{name}_{l}" for l in range(len(LOADS_PF))]
        lines += source_lines(cell, corner, name, path, edge_at, related, slew)
        if split:
            lines += split_lines(cell, corner, split, name, list(zip(tags, LOADS_PF)))
        else:
            for tag, load in zip(tags, LOADS_PF):
                lines += instance_lines(cell, corner, name, tag, load)
        lines += start_lines(settled_nodes(cell, split, nets, name, tags), start)
        begin = edge_at - ramp_ns(slew) / 2 - 0.1
        trig = f"trig v({related.lower()}{name}) val={vdd * THRESHOLDS['delay']} {'rise' if rising else 'fall'}=1 td={begin:.6g}n"
        for l, tag in enumerate(tags):
            for pin, level in event.switched:
                cross, out = ("rise" if level else "fall"), f"v({pin.lower()}{tag})"
                for measure, share in (("delay", "delay"), ("lower", "slew_lower"), ("upper", "slew_upper")):
                    measures.append(f".meas tran {measure}_{pin}_{tag} {trig} targ {out} val={vdd * THRESHOLDS[share]} "
                                    f"{cross}=1 td={begin:.6g}n")
            for source in sources(cell, corner):
                if not split or source == "dd":
                    current = f"i(V{source}{tag})"
                    measures.append(f".meas tran energy_{source}_{tag} integ {current} from={begin:.6g}n to={stop - 0.5:.6g}n")
                    if s == 0 and l == 0:
                        for window, at in leakage_windows(path, edge_at).items():
                            measures.append(f".meas tran {window}_{source}_{k} avg {current} from={at - 1:.6g}n to={at - 0.5:.6g}n")
        for source in sources(cell, corner) if split else ():
            current = f"i(V{source}core{name})"
            measures.append(f".meas tran energy_{source}_core_{name} integ {current} from={begin:.6g}n to={stop - 0.5:.6g}n")
            if s == 0:
                for window, at in leakage_windows(path, edge_at).items():
                    measures.append(f".meas tran {window}_{source}_core_{k} avg {current} from={at - 1:.6g}n to={at - 0.5:.6g}n")
    lines += [OPTIONS, f".tran {STEP_PS}p {stop:g}n 0 {MAX_STEP_PS}p"] + measures + [".end", ""]
    return "\n".join(lines)


def joined(cell, corner, part, values):
    """The measures of a split deck, with each load's energy and leakage as its stage's and the core's together."""
    k, s = part
    found = dict(values)
    for source in sources(cell, corner):
        for l in range(len(LOADS_PF)):
            own = values[f"energy_{source}_{k}_{s}_{l}"] if source == "dd" else 0.0
            found[f"energy_{source}_{k}_{s}_{l}"] = values[f"energy_{source}_core_{k}_{s}"] + own
        for window in ("leak", "start") if s == 0 else ():
            if f"{window}_{source}_core_{k}" in values:
                own = values[f"{window}_{source}_{k}"] if source == "dd" else 0.0
                found[f"{window}_{source}_{k}"] = values[f"{window}_{source}_core_{k}"] + own
    return found


def bias_deck(cell, corner, netlist, models):
    """With the cell idle: each held bias pin swept over the supply and back, and each open pin's small-signal
    admittance at the operating point that the cell gives it, for their capacitance."""
    vdd, path, held = corner.vdd, [vectors(cell)[0]], held_bias(cell)
    lines = [f"* {cell.name} bias pins at {corner.name}", f".lib {models} mos_{corner.process}",
             f".temp {corner.temp:g}", f".include {netlist}"]
    if held:
        lines += source_lines(cell, corner, "idle", path, IDLE_NS)
        nets = {pin: f"{pin.lower()}idle" for pin in cell.inputs} | {pin: f"{pin.lower()}out" for pin in cell.outputs}
        nets |= {pin: pin.lower() for pin in cell.bias} | {"VDD": "vdd", "VSS": "0"}
        lines += [f"Vdd vdd 0 {vdd}", f"X1 {' '.join(nets[port] for port in cell.ports)} {cell.name}"]
        lines += [f"C{pin} {pin.lower()}out 0 {CAPACITANCE_LOAD_PF}p" for pin in cell.outputs]
        ramp, measures = ramp_ns(SLEWS_NS[1]), []
        for pin in held:
            points = [(0, 0), (IDLE_NS - ramp / 2, 0), (IDLE_NS + ramp / 2, vdd),
                      (IDLE_NS + SETTLE_NS - ramp / 2, vdd), (IDLE_NS + SETTLE_NS + ramp / 2, 0)]
            lines.append(f"V{pin} {pin.lower()} 0 {pwl(points)}")
            for edge, at in (("r", IDLE_NS), ("f", IDLE_NS + SETTLE_NS)):
                measures.append(f".meas tran charge_{pin}_{edge} integ i(V{pin}) from={at - 0.5:.6g}n to={at + SETTLE_NS - 1:.6g}n")
        lines += [OPTIONS, f".tran {STEP_PS}p {IDLE_NS + 2 * SETTLE_NS:g}n 0 {MAX_STEP_PS}p"] + measures
    if floating := [pin for pin in cell.bias if pin not in held]:
        # OPEN COPIES
        # A unit AC current into the pin gives its impedance. The source carries no DC current, so the pin stays where
        # the cell holds it.
        control = [f"ac lin 1 {OPEN_HZ:g} {OPEN_HZ:g}"]
        for k, pin in enumerate(floating):
            name = f"open{k}"
            lines += source_lines(cell, corner, name, path, IDLE_NS)
            lines += instance_lines(cell, corner, name, name, CAPACITANCE_LOAD_PF)
            lines.append(f"I{pin}{name} 0 {pin.lower()}{name} dc 0 ac 1")
            control += [f"let capacitance_{pin} = real(imag(1 / v({pin.lower()}{name})) / (2 * pi * frequency))",
                        f"print capacitance_{pin}"]
        lines += [OPTIONS] * (not held) + [".control", *control, "rusage time", ".endc"]
    return "\n".join(lines + [".end", ""])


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
    return re.findall(r"^(?:\.meas tran|print) (\S+)", deck, re.M)


# FIGURES

def slowest(candidates):
    """The (delay, slew, event) of the side state with the greatest delay."""
    if not candidates:
        raise CharacteriseError("no side state gave a delay")
    return max(candidates, key=lambda candidate: candidate[0])


def event_figures(cell, related, corner, values):
    """For each event of the pin: delays and slews (ns) of each switched output, energy (pJ) and leakage (nW)."""
    vdd, found = corner.vdd, related_events(cell, related)
    paths = [path_to(cell, event.before, event.state) for event in found]
    figures = []
    for k, (event, path) in enumerate(zip(found, paths)):
        leakage = {}
        for name, vector in (("leak", event.before), ("start", path[0])):
            if f"{name}_dd_{k}" in values:
                leakage[vector] = -sum(volts * values[f"{name}_{source}_{k}"] for source, volts in sources(cell, corner).items())
        watts = leakage[event.before]
        delay = {pin: [[0.0] * len(LOADS_PF) for _ in SLEWS_NS] for pin, _ in event.switched}
        slew = {pin: [[0.0] * len(LOADS_PF) for _ in SLEWS_NS] for pin, _ in event.switched}
        energy = [[0.0] * len(LOADS_PF) for _ in SLEWS_NS]
        for s, l in itertools.product(range(len(SLEWS_NS)), range(len(LOADS_PF))):
            tag = f"{k}_{s}_{l}"
            for pin, _ in event.switched:
                delay[pin][s][l] = values[f"delay_{pin}_{tag}"] * 1e9
                slew[pin][s][l] = abs(values[f"upper_{pin}_{tag}"] - values[f"lower_{pin}_{tag}"]) * 1e9
                if slew[pin][s][l] <= 0:
                    raise CharacteriseError(f"{cell.name} {related} to {pin} at {corner.name}: "
                                            f"a slew of {slew[pin][s][l]:g} ns is not positive")
            window = (IDLE_NS + SETTLE_NS - 0.5) - (IDLE_NS - ramp_ns(SLEWS_NS[s]) / 2 - 0.1)
            joules = -sum(volts * values[f"energy_{source}_{tag}"] for source, volts in sources(cell, corner).items())
            joules -= watts * window * 1e-9
            joules -= sum(level for _, level in event.switched) * LOADS_PF[l] * 1e-12 * vdd ** 2
            energy[s][l] = joules * 1e12 / len(event.switched)
        figures.append({"delay": delay, "slew": slew, "energy": energy,
                        "leakage": {vector: power * 1e9 for vector, power in leakage.items()}})
    # A source's current is positive into its plus terminal, so it gives charge on a rise and takes it back on a fall.
    capacitance = {"rise": -values["charge_r"] / vdd * 1e12, "fall": values["charge_f"] / vdd * 1e12}
    for edge, picofarads in capacitance.items():
        if picofarads <= 0:
            raise CharacteriseError(f"{cell.name} {related} at {corner.name}: a {edge} capacitance of "
                                    f"{picofarads * 1e3:g} fF is not positive")
    return figures, capacitance


def arc_tables(cell, arc, figures):
    """Delay, transition and energy tables of each output edge that the arc makes, from its slowest event."""
    found = related_events(cell, arc.related)
    tables = {}
    for edge, made in arc.events.items():
        ks = [found.index(event) for event in made]
        delay, slew, energy = [], [], []
        for s in range(len(SLEWS_NS)):
            delay.append([]), slew.append([]), energy.append([])
            for l in range(len(LOADS_PF)):
                d, t, k = slowest([(figures[k]["delay"][arc.pin][s][l], figures[k]["slew"][arc.pin][s][l], k) for k in ks])
                delay[-1].append(d)
                slew[-1].append(t)
                energy[-1].append(figures[k]["energy"][s][l])
        tables[edge] = {"delay": delay, "slew": slew, "energy": energy}
    return tables


def leakage_states(cell, figures_by_pin):
    """{input vector: nW} for each vector, measured before an edge or a run of moves, whose state the inputs alone decide."""
    unknown = (None,) * len(cell.nodes)
    states = {}
    for figures, _ in figures_by_pin.values():
        for figure in figures:
            for vector, nanowatts in figure["leakage"].items():
                if None not in next_state(cell, vector, unknown):
                    states.setdefault(vector, []).append(nanowatts)
    return {vector: sum(values) / len(values) for vector, values in states.items()}


def bias_capacitance(cell, corner, values):
    """{pin: pF} of each bias pin: a held pin's larger rise or fall charge over the supply, and an open pin's
    small-signal capacitance."""
    found = {}
    for pin, volts in cell.bias.items():
        if volts != OPEN:
            found[pin] = max(abs(values[f"charge_{pin}_{edge}"]) for edge in ("r", "f")) / corner.vdd * 1e12
        elif (farads := values[f"capacitance_{pin}"]) > 0:
            found[pin] = farads * 1e12
        else:
            raise CharacteriseError(f"{cell.name} {pin} at {corner.name}: an open pin's capacitance of {farads * 1e15:g} fF "
                                    "is not positive")
    return found


@dataclasses.dataclass
class Job:
    cell: Cell
    related: str
    part: object
    corner: Corner
    netlist: Path
    folder: Path
    kit_root: Path
    start: dict = None
    split: Split = None


@dataclasses.dataclass
class Settle:
    cell: Cell
    path: tuple
    corner: Corner
    netlist: Path
    nets: list
    folder: Path
    kit_root: Path
    split: Split = None


def run_job(job):
    models = job.kit_root / "libs.tech/ngspice/models/cornerMOShv.lib"
    if job.related is None:
        deck = bias_deck(job.cell, job.corner, job.netlist.resolve(), models)
    else:
        deck = event_deck(job.cell, job.related, job.corner, job.netlist.resolve(), models, job.part, job.start,
                          job.split)
    text, seconds = run_deck(job.folder, deck, job.kit_root)
    values = parse_measures(text, wanted_measures(deck))
    if job.related is None:
        return bias_capacitance(job.cell, job.corner, values), seconds
    if job.split and job.part != "cap":
        values = joined(job.cell, job.corner, job.part, values)
    return values, seconds


def run_settle(job):
    """{(net, load index): volts} at the moment the event decks start from, {source: amperes} before the first move,
    and seconds."""
    models = job.kit_root / "libs.tech/ngspice/models/cornerMOShv.lib"
    deck = settle_deck(job.cell, job.corner, job.netlist.resolve(), models, list(job.path), job.nets, job.split)
    text, seconds = run_deck(job.folder, deck, job.kit_root)
    values = parse_measures(text, wanted_measures(deck))
    tags = [f"settle{l}" for l in range(len(LOADS_PF))]
    start = {}
    for k, (net, l, _) in enumerate(settled_nodes(job.cell, job.split, job.nets, "settle", tags)):
        # A net that the loads share also starts each unsplit copy, such as the capacitance copy.
        start |= {(net, every): values[f"net_{k}"] for every in ([l] if l is not None else [None, *range(len(tags))])}
    before = {source: sum(value for name, value in values.items() if name.startswith(f"start_{source}_"))
              for source in sources(job.cell, job.corner)}
    return start, before, seconds


# LIBERTY

def row_text(values):
    return ", ".join(f"{value:.5g}" for value in values)


def table_text(kind, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{row_text(SLEWS_NS)}");', f'{pad}  index_2 ("{row_text(LOADS_PF)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row_text(row)}"' + (", \\" if at < len(rows) - 1 else " \\") for at, row in enumerate(rows)]
    return lines + [f"{pad}  );", f"{pad}}}"]


def when_text(cell, vector):
    return " & ".join(pin if level else f"!{pin}" for pin, level in zip(cell.inputs, vector))


def next_words(cell, vector, state):
    """The next-state words of a statetable row: H or L where the settled nodes set or reset, N where a node holds."""
    after = next_state(cell, vector, state)
    levels = dict(zip(cell.inputs, vector)) | dict(zip(cell.nodes, after))
    words = []
    for (set_text, reset_text), was, now in zip(cell.nodes.values(), state, after):
        forced = evaluate(set_text, levels) or evaluate(reset_text, levels)
        words.append("N" if now == was and not forced else "H" if now else "L")
    return tuple(words)


def statetable_text(cell):
    """A statetable group of the cell's nodes. Each allowed input vector gets one row, or one for each level of the
    nodes that its next state reads, so that a single look-up gives the settled state."""
    rows, count = [], len(cell.nodes)
    for vector in vectors(cell):
        words = {state: next_words(cell, vector, state) for state in itertools.product((0, 1), repeat=count)}
        read = [at for at in range(count) if any(words[state] != words[flipped_state(state, at)] for state in words)]
        levels = " ".join("H" if level else "L" for level in vector)
        for state in (state for state in words if not any(state[at] for at in range(count) if at not in read)):
            held = " ".join(("H" if state[at] else "L") if at in read else "-" for at in range(count))
            rows.append(f"{levels} : {held} : {' '.join(words[state])}")
    lines = [f'    statetable ("{" ".join(cell.inputs)}", "{" ".join(cell.nodes)}") {{', '      table : "\\']
    lines += [f"        {row}" + (", \\" if at < len(rows) - 1 else '";') for at, row in enumerate(rows)]
    return lines + ["    }"]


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
    """results: {related pin: (event figures, capacitance)} and, under None, the bias pins' capacitance."""
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:g};",
             "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    if cell.nodes:
        lines += statetable_text(cell)
    leakage = leakage_states(cell, {pin: found for pin, found in results.items() if pin is not None})
    if leakage:
        lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.5g};")
    for vector, value in sorted(leakage.items()):
        lines += ["    leakage_power () {", f'      when : "{when_text(cell, vector)}";',
                  f"      value : {value:.5g};", '      related_pg_pin : "VDD";', "    }"]
    for pin in cell.inputs:
        caps = results[pin][1]
        lines += [f"    pin ({pin}) {{", "      direction : input;", '      related_power_pin : "VDD";',
                  '      related_ground_pin : "VSS";', f"      capacitance : {(caps['rise'] + caps['fall']) / 2:.5g};",
                  f"      rise_capacitance : {caps['rise']:.5g};", f"      fall_capacitance : {caps['fall']:.5g};", "    }"]
    for pin, farads in results.get(None, {}).items():
        if cell.bias[pin] == OPEN:
            lines += [f"    pin ({pin}) {{", "      direction : input;", '      related_power_pin : "VDD";',
                      '      related_ground_pin : "VSS";', f"      capacitance : {farads:.5g};", "    }"]
        else:
            lines += [f"    pin ({pin}) {{", "      direction : inout;", f"      capacitance : {farads:.5g};", "    }"]
    found = arcs(cell)
    for pin, function in cell.outputs.items():
        stored = [node for node in cell.nodes if re.search(rf"\b{node}\b", function)]
        lines += [f"    pin ({pin}) {{", "      direction : output;"]
        if stored:
            lines += [f'      state_function : "{function}";', f'      internal_node : "{stored[0]}";']
        else:
            lines.append(f'      function : "{function}";')
        lines += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";', f"      max_capacitance : {LOADS_PF[-1]:g};"]
        for arc in (arc for arc in found if arc.pin == pin):
            tables = arc_tables(cell, arc, results[arc.related][0])
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            for edge, word in (("r", "rise"), ("f", "fall")):
                if edge in tables:
                    lines += table_text(f"cell_{word}", "delay_5x5", tables[edge]["delay"], 8)
                    lines += table_text(f"{word}_transition", "delay_5x5", tables[edge]["slew"], 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.related}";',
                      '        related_pg_pin : "VDD";']
            for edge, word in (("r", "rise"), ("f", "fall")):
                if edge in tables:
                    lines += table_text(f"{word}_power", "energy_5x5", tables[edge]["energy"], 8)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


# COMMAND LINE

def characterise(cell_names, corners, extracted, lef_folder, description_folder, lib_folder, run_folder, kit_root, workers):
    """Simulate every input pin's events at every corner in a pool, then write one Liberty file a corner; any failure writes none."""
    if workers < 1:
        raise CharacteriseError(f"--workers is {workers}; give at least 1")
    cells = [load_cell(Path(description_folder) / name / f"{name}.toml", Path(lef_folder) / f"{name}.lef") for name in cell_names]
    parts = [(cell, related, part) for cell in cells for related in cell.inputs for part in deck_parts(cell, related)]
    parts += [(cell, None, None) for cell in cells if cell.bias]
    jobs = [Job(cell, related, part, corner, Path(extracted) / f"{cell.name}.spice",
                Path(run_folder) / cell.name / corner.name / (related or "bias") / ("" if part is None else part_name(part)),
                Path(kit_root))
            for corner in corners for cell, related, part in parts]
    for job in jobs:
        if not job.netlist.is_file():
            raise CharacteriseError(f"{job.netlist} is missing; run signoff extract first")
    if not (Path(kit_root) / "libs.tech/ngspice/.spiceinit").is_file():
        raise CharacteriseError(f"{kit_root} holds no ngspice set-up; is PDK_ROOT right?")
    netlists = {cell.name: read_netlist(Path(extracted) / f"{cell.name}.spice", cell) for cell in cells}

    # Settled starts
    # Only a split cell starts its events settled. The others walk every run of moves in each deck, as their figures
    # were first made, because a settled start moves which of two near-equal events is slowest at some grid points.
    splits = {cell.name: output_stage(cell, netlists[cell.name]) for cell in cells}
    settles = {}
    for job in jobs:
        if job.related is not None and splits[job.cell.name] and len(path := deck_path(job.cell, job.related, job.part)) > 1:
            key = (job.cell.name, job.corner.name, tuple(path))
            folder = Path(run_folder) / job.cell.name / job.corner.name / "settle" / "_".join(
                "".join(map(str, vector)) for vector in path)
            settles[key] = Settle(job.cell, tuple(path), job.corner, job.netlist, settled_nets(job.cell, netlists[job.cell.name]),
                                  folder, Path(kit_root), splits[job.cell.name])
    with ProcessPoolExecutor(max_workers=workers) as pool:
        settled = dict(zip(settles, pool.map(run_settle, settles.values())))
        for job in jobs:
            if job.related is not None and splits[job.cell.name]:
                job.split = splits[job.cell.name]
                path = deck_path(job.cell, job.related, job.part)
                job.start = settled[job.cell.name, job.corner.name, tuple(path)][0] if len(path) > 1 else {}
        outcomes = list(pool.map(run_job, jobs))
    cost = {}
    for (name, corner, _), (_, _, seconds) in settled.items():
        cost[name, corner] = cost.get((name, corner), 0) + seconds
    results, measured = {}, {}
    for job, (result, seconds) in zip(jobs, outcomes):
        cost[job.cell.name, job.corner.name] = cost.get((job.cell.name, job.corner.name), 0) + seconds
        if job.related is None:
            results.setdefault(job.corner.name, {}).setdefault(job.cell.name, {})[None] = result
        else:
            measured.setdefault((job.corner.name, job.cell.name, job.related), (job, {}))[1].update(result)
    for (corner, name, related), (job, values) in measured.items():
        for k, event in enumerate(related_events(job.cell, related)):
            if (name, corner, tuple(path := path_to(job.cell, event.before, event.state))) in settled:
                before = settled[name, corner, tuple(path)][1]
                values |= {f"start_{source}_{k}": amperes for source, amperes in before.items()}
        results.setdefault(corner, {}).setdefault(name, {})[related] = event_figures(job.cell, related, job.corner, values)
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
             "in all.", "",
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
    try:
        kit_root = kit.root()
        corners = load_corners(args.limits)
        cost = characterise(args.cells, corners, args.extracted, args.lef, args.cells_folder, args.out, args.runs, kit_root, args.workers)
    except (CharacteriseError, kit.KitError) as error:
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
