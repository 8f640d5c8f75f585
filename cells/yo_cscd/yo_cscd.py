import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from yokedrail.stick.rules import Rules, Template  # noqa: E402

STICK = Path(__file__).with_suffix(".stick")
KIT = "ihp-sg13g2"
STRAP = 300
# An empty stretch of row for the Metal2 that joins the rows: two crossings, then the next diffusion.
FEED = (600, 1300, 2000)
SEARCH_STEPS = 20000
# The power grid lands Via1 and Metal2 0.29 um high on the middle of each rail, so our strap ends keep M2.b
# from that Metal2.
RAIL_OFFSET = 550
# Keep Metal1 this far inside the sides, as the other cells do, for the router's Via1 landings in a neighbour.
SIDE = 205
# Metal1 as high as a via pad keeps this far along from any Metal1 of another net on the next track, for M1.b.
TALL_REACH = 130
# A bar runs on twice this far past its via, away from the strap, so that a lone bar and pad meet M1.d.
BAR_REACH = 100
PINS = {"SENSE": "input", "REQ": "input", "CLR": "input", "DONE": "output"}
LABELS = ["BUSY"]
CROSSING = ("pulse", "idle_b")
# The stage counts and input branches of the schematic, which LVS holds the layout to
PULSE_STAGES = 6
HOLD_STAGES = 1
INPUT_BRANCHES = ("SENSE", "compare", "compare", "SENSE") * 2 + ("SENSE", "compare")
SUPPLIES = ("VDD", "VSS")


class LayoutError(Exception):
    pass


@dataclasses.dataclass
class Group:
    """Devices that share poly columns: each row lists the nets between and beside its columns."""
    name: str
    gates: list
    rows: dict
    spans: dict = dataclasses.field(default_factory=dict)

    def span(self, kind):
        return self.spans.get(kind, (0, len(self.gates) - 1))

    def flipped(self):
        last = len(self.gates) - 1
        return Group(self.name, self.gates[::-1], {kind: (width, nets[::-1]) for kind, (width, nets) in self.rows.items()},
                     {kind: (last - self.span(kind)[1], last - self.span(kind)[0]) for kind in self.rows})


def inverter(name, source, out, p=1.0, n=0.5, fingers=1):
    nets = ["SUPPLY"] + [out if at % 2 == 0 else "SUPPLY" for at in range(fingers)]
    return Group(name, [source] * fingers, {"pmos": (p, [net.replace("SUPPLY", "VDD") for net in nets]),
                                            "nmos": (n, [net.replace("SUPPLY", "VSS") for net in nets])})


def slow_inverter(name, source, out):
    return Group(name, [source, source], {"pmos": (0.3, ["VDD", f"{name}_p", out]), "nmos": (0.3, ["VSS", f"{name}_n", out])})


def nor(name, inputs, out):
    inner = [f"{name}_p{at}" for at in range(len(inputs) - 1)]
    pulled = ["VSS" if at % 2 == 0 else out for at in range(len(inputs) + 1)]
    return Group(name, list(inputs), {"pmos": (1.0, ["VDD"] + inner + [out]), "nmos": (0.5, pulled)})


# CIRCUIT
# The sensor of yokedrail/schematics/cells.py, in the order placed along each row.

def series_branches(name, kind, gate, width, ends):
    """Branches of two devices in series with one gate, side by side between the nets in ends."""
    nets = [ends[0]]
    for at, end in enumerate(ends[1:]):
        nets += [f"{name}{at}_s", end]
    return Group(name, [gate] * 2 * (len(ends) - 1), {kind: (width, nets)})


def bottom_groups():
    inputs = ["SENSE"] + [drain if at % 2 else "VSS" for at, drain in enumerate(INPUT_BRANCHES)]
    groups = [
        Group("bias_sink", ["bias", "bias_mid"], {"nmos": (1.2, ["bias", "bias_mid", "VSS"])}),
        series_branches("bias_diode", "pmos", "bias", 1.2, ["bias", "VDD", "bias"]),
        series_branches("reference", "pmos", "bias", 1.2, ["VDD", "compare", "VDD", "compare", "VDD"]),
        series_branches("prebias", "pmos", "bias", 1.5, ["VDD", "SENSE", "VDD"]),
        series_branches("input", "nmos", "SENSE", 1.2, inputs),
        Group("clamp_up", ["amplified"] * 2, {"nmos": (0.8, ["compare", "VDD", "compare"])}),
        Group("clamp_down", ["amplified"] * 2, {"pmos": (1.0, ["VSS", "compare", "VSS"])}),
        Group("amplify", ["compare", "compare"],
              {"pmos": (1.0, ["VDD", "amplified", "VDD"]), "nmos": (0.4, ["VSS", "amplified"])}, {"nmos": (0, 0)}),
        Group("slice", ["amplified", "amplified"], {"pmos": (1.0, ["VDD", "sliced", "VDD"]), "nmos": (0.3, ["VSS", "sliced"])},
              {"nmos": (0, 0)}),
        inverter("sensed", "sliced", "sensed"),
        Group("busy_or", ["sensed", "pulse", "pulse", "sensed"],
              {"pmos": (1.0, ["VDD", "busy_or_p0", "busy_b", "busy_or_p0", "VDD"]),
               "nmos": (0.5, ["VSS", "busy_b", "VSS", "busy_b", "VSS"])}),
        inverter("busy", "busy_b", "BUSY", fingers=2),
        Group("feed", [], {}),
    ]
    held = "BUSY"
    for at in range(HOLD_STAGES):
        groups += [nor(f"hold{at}", ["BUSY", held], f"idle{at}"), inverter(f"hold_invert{at}", f"idle{at}", f"held{at}")]
        held = f"held{at}"
    return groups + [inverter("idle_invert", held.replace("held", "idle"), "idle_b")]


def top_groups():
    groups = [inverter("request_invert", "REQ", "request_b")]
    previous = "REQ"
    for at in range(PULSE_STAGES):
        groups.append(slow_inverter(f"request_delay{at}", previous, f"request_delay{at}"))
        previous = f"request_delay{at}"
    groups += [
        nor("pulse", ["request_b", previous], "pulse"),
        nor("enable", ["request_b", "CLR"], "enable"),
        inverter("enable_invert", "enable", "enable_b"),
        nor("arm_set", ["pulse", "armed"], "arm_b"),
        nor("arm_hold", ["arm_b", "enable_b"], "armed"),
        inverter("arm_invert", "armed", "armed_b"),
        Group("feed", [], {}),
        nor("set", ["armed_b", f"request_delay{PULSE_STAGES - 2}", "idle_b"], "set"),
        nor("done_set", ["set", "DONE"], "done_b"),
        nor("done_hold", ["done_b", "enable_b"], "DONE"),
    ]
    return groups


# PLACEMENT

class Layout:
    def __init__(self, rules, template):
        self.r, self.t = rules, template
        r, t = rules, template
        self.grid = t.grid
        self.contacted = t.length + 2 * r["Cnt_f"] + r["Cnt_a"]
        self.plain = t.length + max(r["Gat_b"], r["Gat_b1"])
        self.end = t.length // 2 + r["Cnt_f"] + r["Cnt_a"] + r["Cnt_c"]
        self.edge = -(-r["Act_b"] // 2 // self.grid) * self.grid
        self.apart = 2 * self.end + r["Act_b"]
        slot = t.length // 2 + r["Cnt_f"] + r["Cnt_a"] // 2
        self.margin = max(self.edge, SIDE + r["V1_a"] // 2 + r["V1_c1"] + slot - self.end)
        self.height = 2 * t.height
        self.columns, self.rows = [], []
        self.used = {}

    def count_uses(self, halves):
        for groups in halves:
            for group in groups:
                for _, nets in group.rows.values():
                    for net in nets:
                        self.used[net] = self.used.get(net, 0) + 1
                for gate in group.gates:
                    self.used[gate] = self.used.get(gate, 0) + 2

    def contacted_net(self, net):
        return net in SUPPLIES or self.used.get(net, 0) > 1

    def gap(self, group, at):
        """Least pitch between columns at and at + 1 of one group."""
        pitch = self.plain
        for kind, (_, nets) in group.rows.items():
            low, high = group.span(kind)
            if low <= at and at + 1 <= high:
                pitch = max(pitch, self.contacted if self.contacted_net(nets[at - low + 1]) else self.plain)
        return pitch

    def joins(self, left, right):
        """Whether two groups share their facing diffusion in every kind that both reach."""
        shared = False
        for kind in set(left.rows) & set(right.rows):
            if left.span(kind)[1] != len(left.gates) - 1 or right.span(kind)[0] != 0:
                return False
            (lw, lnets), (rw, rnets) = left.rows[kind], right.rows[kind]
            if lw != rw or lnets[-1] != rnets[0] or lnets[-1] not in SUPPLIES:
                return False
            shared = True
        return shared

    def place(self, groups, half, feed_at=0):
        """The placed groups of one row, left to right, the x of each crossing to the other row and the row's width.
        A group is flipped where that shares a supply, and an empty group leaves room for the crossings."""
        placed, right, last, feeds = [], self.margin, None, []
        for group in groups:
            if not group.gates:
                right = max(right, feed_at)
                feeds += [right + FEED[0], right + FEED[1]]
                right, last = right + FEED[2], None
                continue
            # Turn a group that cannot share with the one before so that the next one can share with it.
            choices = [group, group.flipped()]
            ready = [one for one in choices if all(nets[-1] in SUPPLIES for _, nets in one.rows.values())]
            chosen = next((one for one in choices if last and self.joins(last[0], one)), (ready + choices)[0])
            joined = bool(last) and self.joins(last[0], chosen)
            first = last[1][-1] + self.contacted if joined else right + self.apart - self.end if last else right + self.end
            xs = [first]
            for at in range(len(chosen.gates) - 1):
                xs.append(xs[-1] + self.gap(chosen, at))
            placed.append((chosen, xs, joined))
            last, right = (chosen, xs), xs[-1] + self.end
        return placed, feeds, right + self.margin

    def row_y(self, kind, width, half):
        t = self.t
        if half == 0:
            return t.nmos_band[0] if kind == "nmos" else t.pmos_band[1] - width
        return self.height - t.nmos_band[0] - width if kind == "nmos" else self.height - t.pmos_band[1]

    def pieces(self, placed, half):
        """Diffusion runs, shared across joined groups, and every column."""
        for kind in ("nmos", "pmos"):
            run = None
            for group, xs, joined in placed:
                if kind not in group.rows:
                    continue
                width, nets = group.rows[kind]
                low, high = group.span(kind)
                names = [f"{group.name}_{index}" for index in range(len(group.gates))]
                pairs = [item for pair in zip(names[low:high + 1], nets[1:]) for item in pair]
                if joined and run is not None and low == 0:
                    run["nets"] += pairs
                    run["xs"] += xs[low:high + 1]
                else:
                    run = {"kind": kind, "width": round(width * 1000), "nets": [nets[0]] + pairs, "xs": xs[low:high + 1], "half": half}
                    self.rows.append(run)
                if high != len(group.gates) - 1:
                    run = None
        for group, xs, _ in placed:
            for index, (gate, x) in enumerate(zip(group.gates, xs)):
                self.columns.append({"name": f"{group.name}_{index}", "gate": gate, "x": x, "half": half})

    def contacts(self, run):
        """Centres of the slot contacts of a run and the contact nearest the channel."""
        r, xs = self.r, run["xs"]
        centres = [xs[0] - self.t.length // 2 - r["Cnt_f"] - r["Cnt_a"] // 2]
        centres += [(a + b) // 2 // self.grid * self.grid for a, b in zip(xs, xs[1:])]
        centres += [xs[-1] + self.t.length // 2 + r["Cnt_f"] + r["Cnt_a"] // 2]
        bottom = self.row_y(run["kind"], run["width"], run["half"])
        low, high = bottom + r["Cnt_c"], bottom + run["width"] - r["Cnt_c"]
        step = r["Cnt_a"] + r["Cnt_b"]
        count = (high - low - r["Cnt_a"]) // step + 1
        start = low + (high - low - (count - 1) * step - r["Cnt_a"]) // 2 + r["Cnt_a"] // 2
        start -= start % self.grid
        ys = [start + n * step for n in range(count)]
        towards_channel = (run["kind"] == "nmos") == (run["half"] == 0)
        return centres, ys[-1] if towards_channel else ys[0], (ys[0], ys[-1])


# ROUTING

@dataclasses.dataclass
class Vertical:
    net: str
    x: int
    low: object
    high: object


class Router:
    def __init__(self, layout):
        self.layout, self.t, self.r = layout, layout.t, layout.r
        self.nets = {}
        self.fixed = []
        self.pad = self.r["V1_a"] // 2 + self.r["V1_c1"]

    def terminal(self, net, half, kind, x, y=None):
        self.nets.setdefault((net, half), []).append((kind, x, y))

    def collect(self):
        lay = self.layout
        for column in lay.columns:
            self.terminal(column["gate"], column["half"], "gate", column["x"])
        for run in lay.rows:
            centres, via_y, _ = lay.contacts(run)
            for net, x in zip(run["nets"][::2], centres):
                if not lay.contacted_net(net):
                    continue
                own = "VSS" if run["kind"] == "nmos" else "VDD"
                if net == own:
                    continue
                if net in SUPPLIES:
                    spot = self.rail_spot(net, via_y)
                    self.fixed.append(Vertical(net, x, min(via_y, spot), max(via_y, spot)))
                    continue
                self.terminal(net, run["half"], "bar", x, via_y)
        for (net, half), terms in list(self.nets.items()):
            if net in SUPPLIES:
                x = terms[0][1]
                self.terminal(net, half, "rail", x, self.rail_spot(net, self.channel(half)[0]))

    def rails(self):
        t = self.t
        return [(0, "VSS"), (t.height, "VDD"), (2 * t.height, "VSS")]

    def rail_spot(self, net, start):
        """The via spot for a strap from start to the nearest rail of net, RAIL_OFFSET off the rail."""
        rail = min((y for y, name in self.rails() if name == net), key=lambda y: abs(y - start))
        return rail + RAIL_OFFSET * (1 if start > rail else -1)

    def rail_of(self, spot):
        return min((y for y, _ in self.rails()), key=lambda y: abs(y - spot))

    def channel(self, half):
        """Metal1 track ys free between the rows of one half."""
        lay, r = self.layout, self.r
        lows, highs = [], []
        for run in lay.rows:
            if run["half"] != half:
                continue
            _, via_y, (first, last) = lay.contacts(run)
            below = (run["kind"] == "nmos") == (half == 0)
            bar = (last + r["Cnt_a"] // 2 + r["M1_c1"], via_y + self.pad) if below else (first - r["Cnt_a"] // 2 - r["M1_c1"], via_y - self.pad)
            if below:
                lows.append(max(bar))
            else:
                highs.append(min(bar))
        half_wire = self.t.wire_width // 2
        tracks = [self.t.metal1_y(k) for k in range(0, 2 * self.t.height // self.t.metal1_pitch + 1)]
        reach = max(half_wire, self.pad) + r["M1_b"]
        return [y for y in tracks if y - reach >= max(lows) and y + reach <= min(highs)]

    def extent(self, net, half, terms):
        xs = [x for _, x, _ in terms]
        low, high = min(xs), max(xs)
        if high - low < 400:
            middle = (low + high) // 2
            low, high = middle - 200, middle + 200
        half_wire = self.t.wire_width // 2
        left = min([low - half_wire] + [x - self.pad for kind, x, _ in terms if kind != "gate"])
        right = max([high + half_wire] + [x + self.pad for kind, x, _ in terms if kind != "gate"])
        return low, high, left, right

    def tall(self, key):
        """x spans on the net's track where Metal1 stands as high as a via pad: pads, and bridges to a near gate pad."""
        terms = self.nets[key]
        half_gate = self.t.wire_width // 2
        spans = []
        for kind, x, _ in terms:
            if kind == "gate":
                continue
            low, high = x - self.pad, x + self.pad
            for other, gate, _ in terms:
                # A gap under M1.b between the two pads is a notch, so the bridge fills it.
                if other == "gate" and abs(gate - x) - self.pad - half_gate < self.r["M1_b"]:
                    low, high = min(low, gate - half_gate), max(high, gate + half_gate)
            spans.append((low, high))
        return spans

    def verticals(self, key, y, terms, choice):
        net, half = key
        found = []
        for kind, x, other in terms:
            if kind == "bar" or kind == "rail":
                found.append(Vertical(net, x, min(y, other), max(y, other)))
            elif kind == "cross":
                partner = choice.get((net, 1 - half))
                if partner is not None and half == 0:
                    found.append(Vertical(net, x, y, partner))
        return found

    def clash(self, a, b):
        if a.net == b.net:
            return False
        x_gap = abs(a.x - b.x) - STRAP
        y_gap = max(b.low - a.high, a.low - b.high) - STRAP
        return x_gap < self.r["Mn_b"] and y_gap < self.r["Mn_b"]

    def conflicts(self, key, y, choice, shapes):
        net, half = key
        terms = self.nets[key]
        _, _, left, right = self.extent(net, half, terms)
        pads = self.tall(key)
        space = self.r["M1_b"]
        pitch = self.t.metal1_pitch
        for other, (other_y, other_left, other_right, other_pads) in shapes.items():
            if other[0] == net or other[1] != half:
                continue
            if other_y == y and not (other_right + space <= left or right + space <= other_left):
                return True
            if abs(other_y - y) == pitch:
                reach = TALL_REACH
                if any(other_left < high + reach and low - reach < other_right for low, high in pads):
                    return True
                if any(left < high + reach and low - reach < right for low, high in other_pads):
                    return True
        mine = self.verticals(key, y, terms, choice)
        for other, other_y in choice.items():
            for b in self.verticals(other, other_y, self.nets[other], choice):
                if any(self.clash(a, b) for a in mine):
                    return True
        for partner in [(net, 1 - half)] if (net, 1 - half) in choice and any(k == "cross" for k, _, _ in terms) else []:
            low, high = (y, choice[partner]) if half == 0 else (choice[partner], y)
            cross = [Vertical(net, x, low, high) for kind, x, _ in terms if kind == "cross"]
            for other, other_y in choice.items():
                if other[0] == net:
                    continue
                for b in self.verticals(other, other_y, self.nets[other], choice):
                    if any(self.clash(a, b) for a in cross):
                        return True
            if any(self.clash(a, b) for a in cross for b in self.fixed):
                return True
        if any(self.clash(a, b) for a in mine for b in self.fixed):
            return True
        return False

    def route(self):
        keys = sorted(self.nets, key=lambda key: -(self.extent(*key, self.nets[key])[1] - self.extent(*key, self.nets[key])[0]))
        tracks = {half: self.channel(half) for half in (0, 1)}
        choice, shapes = {}, {}
        steps = [0]

        def shape(key, y):
            terms = self.nets[key]
            _, _, left, right = self.extent(*key, terms)
            return y, left, right, self.tall(key)

        def options(key):
            return [y for y in tracks[key[1]] if not self.conflicts(key, y, choice, shapes)]

        def search():
            steps[0] += 1
            if steps[0] > SEARCH_STEPS:
                raise LayoutError(f"the track search gave up after {SEARCH_STEPS} steps")
            left = [key for key in keys if key not in choice]
            if not left:
                return True
            found = {key: options(key) for key in left}
            key = min(left, key=lambda key: (len(found[key]), keys.index(key)))
            for y in found[key]:
                choice[key], shapes[key] = y, shape(key, y)
                if search():
                    return True
                del choice[key], shapes[key]
            return False

        if not search():
            raise LayoutError("no track assignment meets the spacing rules")
        return choice


# OUTPUT

def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text


def stick_text(layout, router, choice, width):
    t = layout.t
    sites = -(-width // t.site_width)
    lines = ["# Generated by cells/yo_cscd/yo_cscd.py; do not edit.", f"cell yo_cscd sites {sites} height 2", "", "# DEVICES"]
    gate_y = {}
    for (net, half), y in choice.items():
        gate_y[(net, half)] = y
    for column in layout.columns:
        y = gate_y[(column["gate"], column["half"])]
        lines.append(f"column {column['name']} gate {column['gate']} at {um(column['x'])} contact {um(y)}")
    for at, run in enumerate(layout.rows):
        bottom = layout.row_y(run["kind"], run["width"], run["half"])
        lines.append(f"row r{at} {run['kind']} bottom {um(bottom)} width {um(run['width'])} nets {' '.join(run['nets'])}")
    lines += ["", "# WIRING"]
    inset = router.pad
    for key, y in sorted(choice.items(), key=lambda item: (item[0][1], item[1])):
        net, half = key
        terms = router.nets[key]
        low, high, _, _ = router.extent(net, half, terms)
        lines.append(f"wire {net} {um(low)},{um(y)} {um(high)},{um(y)}")
        tall = 2 * router.pad
        for low_x, high_x in router.tall(key):
            if high_x - low_x > tall:
                lines.append(f"wire {net} {um(low_x + router.pad)},{um(y)} {um(high_x - router.pad)},{um(y)} width {um(tall)}")
        for vertical in router.verticals(key, y, terms, choice):
            lines += strap(vertical)
        lines += [bar_wire(net, x, other, y) for kind, x, other in terms if kind == "bar"]
        lines += [stub(net, x, spot, router.rail_of(spot), inset, 2 * router.pad) for kind, x, spot in terms if kind == "rail"]
    for vertical in router.fixed:
        lines += strap(vertical)
        spot = min((vertical.low, vertical.high), key=lambda y: abs(y - router.rail_of(y)))
        bar_y = vertical.high if spot == vertical.low else vertical.low
        lines.append(bar_wire(vertical.net, vertical.x, bar_y, spot))
        lines.append(stub(vertical.net, vertical.x, spot, router.rail_of(spot), inset, 2 * router.pad))
    lines += ["", "# TIES", "tie VSS", "tie VDD", "", "# PINS"]
    for net, direction in PINS.items():
        lines.append(f"pin {net} {direction} {pin_point(layout, router, choice, net)}")
    for net in LABELS:
        lines.append(f"label {net} {pin_point(layout, router, choice, net)}")
    return "\n".join(lines) + "\n"


def strap(vertical):
    x, net = um(vertical.x), vertical.net
    return [f"wire2 {net} {x},{um(vertical.low)} {x},{um(vertical.high)} width {um(STRAP)}",
            f"via1 {net} {x},{um(vertical.low)}", f"via1 {net} {x},{um(vertical.high)}"]


def stub(net, x, spot, rail, inset, width):
    """Metal1 as wide as the via pad from a via spot to the middle of the rail."""
    end = rail + inset if spot > rail else rail - inset
    return f"wire {net} {um(x)},{um(spot)} {um(x)},{um(end)} width {um(width)}"


def bar_wire(net, x, y, towards):
    """Metal1 along a bar from its via away from the strap's other end, which a lone pad and contact need for M1.d."""
    away = -2 * BAR_REACH if towards > y else 2 * BAR_REACH
    return f"wire {net} {um(x)},{um(y + away)} {um(x)},{um(y)}"


def pin_point(layout, router, choice, net):
    t = layout.t
    for (name, half), y in sorted(choice.items(), key=lambda item: item[0][1]):
        if name != net:
            continue
        low, high, _, _ = router.extent(name, half, router.nets[(name, half)])
        tracks = [k for k in range(0, high // t.metal2_pitch + 2) if low <= t.metal2_x(k) <= high]
        if tracks:
            middle = tracks[len(tracks) // 2]
            return f"{um(t.metal2_x(middle))},{um(y)}"
    raise LayoutError(f"{net} has no Metal2 track crossing on its wire")


def placed(rules):
    """The sensor's layout, placed with the two rows' crossings lined up, its router with every terminal, and its width."""
    layout = Layout(rules, Template(ROOT / "template/template.toml", rules))
    halves = [bottom_groups(), top_groups()]
    layout.count_uses(halves)
    starts = [layout.place(groups, half)[1][0] - FEED[0] for half, groups in enumerate(halves)]
    widths = []
    for half, groups in enumerate(halves):
        rows, feeds, width = layout.place(groups, half, max(starts))
        layout.pieces(rows, half)
        widths.append(width)
    router = Router(layout)
    router.collect()
    for net, x in zip(CROSSING, feeds):
        for half in (0, 1):
            router.terminal(net, half, "cross", x)
    # Sign-off checks the cell with nothing beside its right side, so the NWell must enclose P+ there by itself.
    pmos_right = max(run["xs"][-1] + layout.end for run in layout.rows if run["kind"] == "pmos")
    return layout, router, max(*widths, pmos_right + layout.r["NW_c1"])


def build(rules=None):
    layout, router, width = placed(rules or Rules.of_kit(KIT))
    return stick_text(layout, router, router.route(), width)


if __name__ == "__main__":
    STICK.write_text(build())
