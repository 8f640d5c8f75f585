from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

from ..kit import KitError, layers
from .parse import StickError

LAYERS = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "thick": "ThickGateOx.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "metal2_pin": "Metal2.pin",
    "metal2_text": "Metal2.text",
    "boundary": "prBoundary.boundary",
}
SUPPLIES = ("VDD", "VSS")
RAIL_OF = {"nmos": "VSS", "pmos": "VDD"}


def kit_layers(kit):
    """(layer, datatype) of each layer we draw, from the kit's layer properties."""
    try:
        return dict(zip(LAYERS, layers(*LAYERS.values(), kit=kit)))
    except KitError as error:
        raise StickError(error.path, 0, error.message) from None


class Drawn:
    """A compiled cell: its shapes by layer and the Metal1 and Metal2 of each net."""

    def __init__(self, stick, template, rules, layers):
        self.stick, self.template, self.rules, self.layers = stick, template, rules, layers
        self.width = stick.sites * template.site_width
        self.height = stick.height * template.height
        self.boundary = db.Box(0, 0, self.width, self.height)
        self.shapes = defaultdict(db.Region)
        self.nets = {"metal1": defaultdict(db.Region), "metal2": defaultdict(db.Region)}
        self.labels = []
        self.pins = {}
        self.sources = []

    def fail(self, line, message):
        raise StickError(self.stick.path, line, message)

    def add(self, layer, box, net=None, line=0):
        self.shapes[layer].insert(box)
        if net and layer in self.nets:
            self.nets[layer][net].insert(box)
            self.sources.append((layer, net, box, line))

    # BANDS

    def rails(self):
        """(net, y) of each rail, bottom first."""
        h = self.template.height
        names = ["VSS", "VDD", "VSS"] if self.stick.height == 2 else ["VSS", "VDD"]
        return [(name, level * h) for level, name in enumerate(names)]

    def bands(self, kind):
        t, h = self.template, self.template.height
        low = {"nmos": t.nmos_band, "pmos": t.pmos_band, "psd": t.psd_band}[kind]
        if self.stick.height == 1:
            return [low]
        return [low, (2 * h - low[1], 2 * h - low[0])]

    # DEVICES

    def uses(self):
        counted = Counter()
        for row in self.stick.rows:
            counted.update(row.nets[::2])
        for column in self.stick.columns:
            counted[column.gate] += 1
        for item in self.stick.wires + self.stick.vias + self.stick.pins:
            counted[item.net] += 1
        return counted

    def devices(self):
        r, t = self.rules, self.template
        length, uses = t.length, self.uses()
        contacted_pitch = length + 2 * r["Cnt_f"] + r["Cnt_a"]
        plain_pitch = length + max(r["Gat_b"], r["Gat_b1"])
        end_contacted = r["Cnt_f"] + r["Cnt_a"] + r["Cnt_c"]
        edge = -(-r["Act_b"] // 2 // self.template.grid) * self.template.grid
        spans, diffusions = defaultdict(list), []
        for row in self.stick.rows:
            top = row.bottom + row.width
            if not any(low <= row.bottom and top <= high for low, high in self.bands(row.kind)):
                self.fail(row.line, f"row '{row.name}' lies outside the template's {row.kind.upper()} band")
            if row.width < r["Act_a"]:
                self.fail(row.line, f"row '{row.name}' width {row.width / 1000} um is below Act.a ({r['Act_a'] / 1000} um)")
            columns = []
            for name in row.nets[1::2]:
                column = self.stick.column(name)
                if column is None:
                    self.fail(row.line, f"row '{row.name}' names no column '{name}'")
                columns.append(column)
            if any(b.x <= a.x for a, b in zip(columns, columns[1:])):
                self.fail(row.line, f"row '{row.name}' lists its columns out of left-to-right order")
            contacted = [uses[net] > 1 or net in SUPPLIES for net in row.nets[::2]]
            if any(contacted) and row.width < r["Cnt_a"] + 2 * r["Cnt_c"]:
                self.fail(row.line, f"row '{row.name}' width {row.width / 1000} um is below Cnt.a plus twice Cnt.c "
                                    f"({(r['Cnt_a'] + 2 * r['Cnt_c']) / 1000} um) for its contacts")
            for at, (a, b) in enumerate(zip(columns, columns[1:])):
                needed = contacted_pitch if contacted[at + 1] else plain_pitch
                if b.x - a.x < needed:
                    self.fail(row.line, f"columns '{a.name}' and '{b.name}' are {(b.x - a.x) / 1000} um apart, "
                                        f"below {needed / 1000} um for {'a contact' if contacted[at + 1] else 'two gates'}")
            left = columns[0].x - length // 2 - (end_contacted if contacted[0] else r["Act_c"])
            right = columns[-1].x + length // 2 + (end_contacted if contacted[-1] else r["Act_c"])
            if left < edge or right > self.width - edge:
                self.fail(row.line, f"row '{row.name}' comes closer than Act.b/2 to the cell edge")
            diffusion = db.Box(left, row.bottom, right, top)
            for other, box in diffusions:
                if box.touches(diffusion):
                    self.fail(row.line, f"row '{row.name}' meets row '{other.name}' in diffusion, which joins their nets")
            diffusions.append((row, diffusion))
            self.add("activ", diffusion)
            grid = self.template.grid
            centres = [left + r["Cnt_c"] + r["Cnt_a"] // 2] + [(a.x + b.x) // 2 // grid * grid for a, b in zip(columns, columns[1:])] \
                + [right - r["Cnt_c"] - r["Cnt_a"] // 2]
            for net, x, wanted in zip(row.nets[::2], centres, contacted):
                if wanted:
                    self.diffusion_contacts(net, row.kind, x, row.bottom, top, row.line)
            for column in columns:
                spans[column.name] += [row.bottom - r["Gat_c"], top + r["Gat_c"]]
        polys = []
        for column in self.stick.columns:
            poly = self.gate(column, spans[column.name])
            for other, region in polys:
                if other.gate != column.gate and not region.interacting(poly).is_empty():
                    self.fail(column.line, f"poly of column '{column.name}' ({column.gate}) meets poly of column "
                                           f"'{other.name}' ({other.gate}): a short")
            for row, diffusion in diffusions:
                if column.name not in row.nets[1::2] and not poly.overlapping(db.Region(diffusion)).is_empty():
                    self.fail(max(column.line, row.line),
                              f"column '{column.name}' crosses row '{row.name}', which does not name it")
            polys.append((column, poly))

    def contact_stack(self, low, high):
        """Centres of contacts that fit between low and high with Cnt.b spacing, centred."""
        r = self.rules
        step = r["Cnt_a"] + r["Cnt_b"]
        count = (high - low - r["Cnt_a"]) // step + 1
        start = low + (high - low - (count - 1) * step - r["Cnt_a"]) // 2 + r["Cnt_a"] // 2
        start -= start % self.template.grid
        return [start + n * step for n in range(count)]

    def diffusion_contacts(self, net, kind, x, bottom, top, line):
        r, half = self.rules, self.rules["Cnt_a"] // 2
        ys = self.contact_stack(bottom + r["Cnt_c"], top - r["Cnt_c"])
        for y in ys:
            self.add("cont", db.Box(x - half, y - half, x + half, y + half))
        low, high = ys[0] - half - r["M1_c1"], ys[-1] + half + r["M1_c1"]
        # A bar to a rail across the other kind's band would cut every wire between the rows, so the cell wires it.
        if net == RAIL_OF[kind]:
            rail = min((y for name, y in self.rails() if name == net), key=lambda y: abs(y - (low + high) // 2))
            low, high = min(low, rail), max(high, rail)
        w = self.template.wire_width // 2
        self.add("metal1", db.Box(x - w, low, x + w, high), net, line)

    def gate(self, column, span):
        r, t = self.rules, self.template
        if not span and not column.contacts:
            self.fail(column.line, f"column '{column.name}' crosses no row and has no contact")
        pad = r["Cnt_a"] // 2 + r["Cnt_d"]
        ends = span + [y - pad for y in column.contacts] + [y + pad for y in column.contacts]
        edge = r["Gat_b"] // 2
        if column.x - t.length // 2 < edge or column.x + t.length // 2 > self.width - edge:
            self.fail(column.line, f"column '{column.name}' comes closer than Gat.b/2 to the cell edge")
        poly = db.Region(db.Box(column.x - t.length // 2, min(ends), column.x + t.length // 2, max(ends)))
        half, w = r["Cnt_a"] // 2, t.wire_width // 2
        for y in column.contacts:
            poly.insert(db.Box(column.x - pad, y - pad, column.x + pad, y + pad))
            self.add("cont", db.Box(column.x - half, y - half, column.x + half, y + half))
            self.add("metal1", db.Box(column.x - w, y - half - r["M1_c1"], column.x + w, y + half + r["M1_c1"]), column.gate, column.line)
        self.shapes["poly"] += poly
        return poly

    # WIRING

    def wires(self):
        r = self.rules
        for wire in self.stick.wires:
            layer = wire.layer
            least = r["M1_a"] if layer == "metal1" else r["Mn_a"]
            width = wire.width or (self.template.wire_width if layer == "metal1" else least)
            if width < least:
                self.fail(wire.line, f"wire width {width / 1000} um is below the {layer} minimum {least / 1000} um")
            if width % (2 * self.template.grid):
                self.fail(wire.line, f"wire width {width / 1000} um puts its edges off the grid")
            half = width // 2
            for (x0, y0), (x1, y1) in zip(wire.points, wire.points[1:]):
                box = db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
                if not box.inside(self.boundary):
                    self.fail(wire.line, f"{layer} of {wire.net} runs outside the cell, which is "
                                         f"{self.width / 1000} by {self.height / 1000} um")
                self.add(layer, box, wire.net, wire.line)
        half = r["V1_a"] // 2
        for via in self.stick.vias:
            self.add("via1", db.Box(via.x - half, via.y - half, via.x + half, via.y + half))
            cover1 = half + r["V1_c1"]
            self.add("metal1", db.Box(via.x - cover1, via.y - cover1, via.x + cover1, via.y + cover1), via.net, via.line)
            # The rule table has no Metal2 endcap rule for Via1, so a wire2 of the net must carry the via.
            cover2 = db.Box(via.x - half, via.y - half, via.x + half, via.y + half).enlarged(r["Mn_c"], r["Mn_c"])
            metal2 = self.nets["metal2"].get(via.net, db.Region())
            if not (db.Region(cover2) - metal2).is_empty():
                self.fail(via.line, f"via1 of {via.net} needs a wire2 of the net over it, enclosing it by Mn.c "
                                    f"({r['Mn_c'] / 1000} um)")
        for net, metal2 in self.nets["metal2"].items():
            vias = db.Region([db.Box(via.x - half, via.y - half, via.x + half, via.y + half)
                              for via in self.stick.vias if via.net == net])
            for piece in metal2.merged().each():
                if db.Region(piece).interacting(vias).is_empty():
                    line = min(source[3] for source in self.sources if source[:2] == ("metal2", net)
                               and not db.Region(piece).interacting(db.Region(source[2])).is_empty())
                    self.fail(line, f"wire2 of {net} carries no via1 of its net, so its Metal2 floats")

    def ties(self):
        r, t = self.rules, self.template
        half, c = t.tie_height // 2, r["Cnt_a"] // 2
        for tie in self.stick.ties:
            # Keep ties NW.e1 inside the sides, so that a tap can end a row.
            edge = max(r["NW_e1"], r["TGO_a"], r["Act_b"] // 2)
            # Ties of two rows that share a rail lie whole sites apart: they must merge or keep Act.b.
            if 0 < (self.width - 2 * edge) % t.site_width > t.site_width - r["Act_b"]:
                self.fail(tie.line, "ties of two rows that share this rail would come closer than Act.b")
            # Put tie contacts on site edges: ties of two rows that share a rail then meet contact on contact.
            first = -(-(edge + r["Cnt_c"] + c) // t.site_width)
            xs = [k * t.site_width for k in range(first, self.width // t.site_width + 1)
                  if k * t.site_width + c + r["Cnt_c"] <= self.width - edge]
            if not xs:
                self.fail(tie.line, f"the cell is too narrow for a {tie.net} tie with a contact on a site edge")
            for net, y in self.rails():
                if net != tie.net:
                    continue
                self.add("activ", db.Box(edge, y - half, self.width - edge, y + half))
                if net == "VSS":
                    self.add("psd", db.Box(0, y - t.tie_psd_height // 2, self.width, y + t.tie_psd_height // 2))
                for x in xs:
                    self.add("cont", db.Box(x - c, y - c, x + c, y + c))

    def frame(self):
        t, w = self.template, self.width
        for net, y in self.rails():
            self.add("metal1", db.Box(0, y - t.rail_width // 2, w, y + t.rail_width // 2), net)
        if self.stick.height == 1:
            self.add("nwell", db.Box(0, t.nwell_bottom, w, self.height + t.nwell_past_top))
        else:
            self.add("nwell", db.Box(0, t.nwell_bottom, w, self.height - t.nwell_bottom))
        for low, high in self.bands("psd"):
            self.add("psd", db.Box(0, low, w, high))
        self.add("thick", db.Box(0, -t.thick_past_edge, w, self.height + t.thick_past_edge))
        self.add("boundary", db.Box(0, 0, w, self.height))

    # NETS AND PINS

    def check_nets(self):
        """Refuse Metal1 or Metal2 of two nets that touch, naming the later statement of the two."""
        for layer, nets in self.nets.items():
            merged = {net: region.merged() for net, region in nets.items()}
            for source_layer, net, box, line in self.sources:
                if source_layer != layer:
                    continue
                for other, region in merged.items():
                    if other == net or region.interacting(db.Region(box)).is_empty():
                        continue
                    touch = (region.sized(1) & db.Region(box)).bbox()
                    earlier = min((entry[3] for entry in self.sources if entry[0] == layer and entry[1] == other
                                   and not db.Region(entry[2]).interacting(db.Region(box)).is_empty()), default=0)
                    self.fail(max(line, earlier), f"{layer} of nets {net} and {other} touch near "
                                                  f"({touch.left / 1000}, {touch.bottom / 1000}): a short")

    def pin_spans(self):
        """(low, high) y of the pin tracks of each row, the upper row's mirrored."""
        t = self.template
        low, high = (t.metal1_y(track) for track in t.pin_tracks)
        return [(low, high)] if self.stick.height == 1 else [(low, high), (2 * t.height - high, 2 * t.height - low)]

    def pin_tracks_text(self):
        t = self.template
        first, last = t.pin_tracks
        if self.stick.height == 1:
            return f"Metal1 tracks {first} to {last}"
        top = 2 * t.height // t.metal1_pitch
        return f"Metal1 tracks {first} to {last} or {top - last} to {top - first}"

    def place_pins(self):
        t = self.template
        for pin in self.stick.pins:
            if pin.net in SUPPLIES:
                self.fail(pin.line, f"{pin.net} is a rail and needs no pin statement")
            if pin.net in self.pins:
                self.fail(pin.line, f"pin {pin.net} given twice")
            metal = self.nets["metal1"].get(pin.net)
            if metal is None:
                self.fail(pin.line, f"pin {pin.net} names a net with no Metal1 in the cell")
            on_track = (pin.x - t.metal2_offset) % t.metal2_pitch == 0 and (pin.y - t.metal1_offset) % t.metal1_pitch == 0
            if not on_track or not any(low <= pin.y <= high for low, high in self.pin_spans()):
                self.fail(pin.line, f"pin {pin.net} at ({pin.x / 1000}, {pin.y / 1000}) is not a Metal2 track crossing "
                                    f"on {self.pin_tracks_text()}")
            if not metal.merged().interacting(db.Region(db.Box(pin.x - 1, pin.y - 1, pin.x + 1, pin.y + 1))).is_empty():
                self.pins[pin.net] = pin
                self.labels.append(("metal1_text", pin.net, pin.x, pin.y))
            else:
                self.fail(pin.line, f"pin {pin.net} at ({pin.x / 1000}, {pin.y / 1000}) is not on the net's Metal1")
        for label in self.stick.labels:
            if label.net in SUPPLIES or label.net in self.pins:
                self.fail(label.line, f"{label.net} is a rail or a pin and is labelled already")
            if any(entry[1] == label.net for entry in self.labels):
                self.fail(label.line, f"{label.net} is labelled twice")
            metal = self.nets["metal1"].get(label.net, db.Region())
            if metal.merged().interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))).is_empty():
                self.fail(label.line, f"label {label.net} at ({label.x / 1000}, {label.y / 1000}) is not on the net's Metal1")
            self.labels.append(("metal1_text", label.net, label.x, label.y))
        # Label each rail, since the two VSS rails of a double-height cell meet only in the row above.
        for net, y in self.rails():
            if not any(label[1] == net and label[3] == y for label in self.labels):
                self.labels.append(("metal1_text", net, self.width // 2, y))

    def check_device_nets(self):
        """Refuse wiring of a net that no device uses, naming its first statement."""
        used = set(SUPPLIES)
        for row in self.stick.rows:
            used.update(row.nets[::2])
            used.update(self.stick.column(name).gate for name in row.nets[1::2])
        wiring = [(item.line, item.net) for item in self.stick.wires + self.stick.vias + self.stick.pins + self.stick.labels]
        wiring += [(column.line, column.gate) for column in self.stick.columns]
        for line, net in sorted(wiring):
            if net not in used:
                self.fail(line, f"net {net} is on no device: no row names it and no column of it crosses a row")

    def build(self):
        self.frame()
        self.devices()
        self.wires()
        self.ties()
        self.check_nets()
        self.place_pins()
        self.check_device_nets()
        return self

    # OUTPUT

    def cell(self, layout):
        top = layout.create_cell(self.stick.name)
        for key, region in self.shapes.items():
            top.shapes(layout.layer(*self.layers[key])).insert(region.merged())
        pins = layout.layer(*self.layers["metal1_pin"])
        for net in list(self.pins) + list(SUPPLIES):
            top.shapes(pins).insert(self.nets["metal1"][net].merged())
        for key, net, x, y in self.labels:
            top.shapes(layout.layer(*self.layers[key])).insert(db.Text(net, db.Trans(x, y)))
        return top

    def write_gds(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        self.cell(layout)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


def compile_stick(stick, template, rules, kit):
    return Drawn(stick, template, rules, kit_layers(kit)).build()
