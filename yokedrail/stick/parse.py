import dataclasses
import re
from pathlib import Path


class StickError(Exception):
    """An error in a stick file, a template or a rule table, named by file and line."""

    def __init__(self, path, line, message):
        self.path, self.line, self.message = str(path), line, message
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


@dataclasses.dataclass
class Row:
    name: str
    kind: str
    bottom: int
    width: int
    nets: list
    line: int


@dataclasses.dataclass
class Column:
    name: str
    gate: str
    x: int
    contacts: list
    line: int


@dataclasses.dataclass
class Wire:
    net: str
    layer: str
    points: list
    width: int
    line: int


@dataclasses.dataclass
class Via:
    net: str
    x: int
    y: int
    line: int


@dataclasses.dataclass
class Pin:
    net: str
    direction: str
    x: int
    y: int
    line: int


@dataclasses.dataclass
class Label:
    net: str
    x: int
    y: int
    line: int


@dataclasses.dataclass
class Tie:
    net: str
    line: int


@dataclasses.dataclass
class Stick:
    path: Path
    name: str = ""
    line: int = 0
    sites: int = 0
    height: int = 1
    rows: list = dataclasses.field(default_factory=list)
    columns: list = dataclasses.field(default_factory=list)
    wires: list = dataclasses.field(default_factory=list)
    vias: list = dataclasses.field(default_factory=list)
    pins: list = dataclasses.field(default_factory=list)
    ties: list = dataclasses.field(default_factory=list)
    labels: list = dataclasses.field(default_factory=list)

    def column(self, name):
        return next((column for column in self.columns if column.name == name), None)


KINDS = ("nmos", "pmos")
DIRECTIONS = ("input", "output", "inout")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
NUMBER = re.compile(r"-?\d+(\.\d+)?$")


class Reader:
    def __init__(self, path, template):
        self.path, self.template = Path(path), template
        self.line = 0

    def fail(self, message):
        raise StickError(self.path, self.line, message)

    def length(self, text, what):
        """A length in um on the kit's grid, as integer nm."""
        if not NUMBER.match(text):
            self.fail(f"{what} '{text}' is not a number")
        value = round(float(text) * 1000, 6)
        if abs(value - round(value)) > 1e-6 or round(value) % self.template.grid:
            self.fail(f"{what} {text} um is off the {self.template.grid} nm grid")
        return round(value)

    def x(self, text):
        if text.startswith("s") and text[1:].isdigit():
            return self.template.metal2_x(int(text[1:]))
        return self.length(text, "x")

    def y(self, text):
        if text.startswith("t") and text[1:].isdigit():
            return self.template.metal1_y(int(text[1:]))
        return self.length(text, "y")

    def point(self, text):
        parts = text.split(",")
        if len(parts) != 2:
            self.fail(f"point '{text}' is not X,Y")
        return self.x(parts[0]), self.y(parts[1])

    def net(self, text):
        if not NET.match(text):
            self.fail(f"'{text}' is not a net name")
        return text

    def keywords(self, words, wanted):
        """Pairs of keyword and value, each keyword of wanted at most once."""
        found = {}
        if len(words) % 2:
            self.fail(f"'{words[-1]}' has no value")
        for key, value in zip(words[::2], words[1::2]):
            if key not in wanted:
                self.fail(f"unknown keyword '{key}'")
            if key in found:
                self.fail(f"'{key}' given twice")
            found[key] = value
        return found


def parse(path, template):
    reader, stick = Reader(path, template), Stick(Path(path))
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StickError(path, 0, f"cannot read: {error.strerror}") from None
    try:
        text = data.decode()
    except UnicodeDecodeError as error:
        raise StickError(path, data.count(b"\n", 0, error.start) + 1, "not a text file: a byte that is not UTF-8") from None
    if "\0" in text:
        raise StickError(path, text.count("\n", 0, text.index("\0")) + 1, "not a text file: a NUL byte") from None
    for number, raw in enumerate(text.splitlines(), 1):
        reader.line = number
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        statement, rest = words[0], words[1:]
        if statement != "cell" and not stick.name:
            reader.fail("the first statement must be 'cell'")
        handler = STATEMENTS.get(statement)
        if handler is None:
            reader.fail(f"unknown keyword '{statement}'")
        handler(reader, stick, rest)
    if not stick.name:
        raise StickError(path, 0, "no 'cell' statement")
    return stick


# STATEMENTS

def cell(reader, stick, words):
    if stick.name:
        reader.fail("a second 'cell' statement")
    if len(words) < 3 or not NET.match(words[0]):
        reader.fail("expected 'cell NAME sites N [height 1|2]'")
    stick.name, stick.line = words[0], reader.line
    found = reader.keywords(words[1:], ("sites", "height"))
    if "sites" not in found or not found["sites"].isdigit() or int(found["sites"]) < 1:
        reader.fail("'sites' needs a whole number of sites")
    stick.sites = int(found["sites"])
    if found.get("height", "1") not in ("1", "2"):
        reader.fail("'height' is 1 or 2 rows")
    stick.height = int(found.get("height", "1"))


def row(reader, stick, words):
    if len(words) < 2:
        reader.fail("expected 'row NAME KIND bottom Y width W nets ...'")
    name, kind = words[0], words[1]
    if kind not in KINDS:
        reader.fail(f"row kind '{kind}' is not one of {', '.join(KINDS)}")
    if any(one.name == name for one in stick.rows):
        reader.fail(f"row '{name}' given twice")
    if "nets" not in words:
        reader.fail("a row needs 'nets'")
    at = words.index("nets")
    found = reader.keywords(words[2:at], ("bottom", "width"))
    for key in ("bottom", "width"):
        if key not in found:
            reader.fail(f"a row needs '{key}'")
    nets = words[at + 1:]
    if len(nets) < 3 or len(nets) % 2 == 0:
        reader.fail("'nets' alternates nets and columns, starting and ending with a net")
    for net in nets[::2]:
        reader.net(net)
    stick.rows.append(Row(name, kind, reader.y(found["bottom"]), reader.length(found["width"], "width"), nets, reader.line))


def column(reader, stick, words):
    if len(words) < 5:
        reader.fail("expected 'column NAME gate NET at X [contact Y ...]'")
    name = words[0]
    if stick.column(name):
        reader.fail(f"column '{name}' given twice")
    contacts = []
    if "contact" in words:
        at = words.index("contact")
        contacts, words = [reader.y(value) for value in words[at + 1:]], words[:at]
        if not contacts:
            reader.fail("'contact' needs at least one Y")
    found = reader.keywords(words[1:], ("gate", "at"))
    for key in ("gate", "at"):
        if key not in found:
            reader.fail(f"a column needs '{key}'")
    stick.columns.append(Column(name, reader.net(found["gate"]), reader.x(found["at"]), contacts, reader.line))


def wire(reader, stick, words, layer="metal1"):
    width = None
    if "width" in words:
        at = words.index("width")
        if at != len(words) - 2:
            reader.fail("'width W' ends the wire")
        width, words = reader.length(words[at + 1], "width"), words[:at]
    if len(words) < 3:
        reader.fail(f"expected '{'wire' if layer == 'metal1' else 'wire2'} NET X,Y X,Y ... [width W]' with two points or more")
    points = [reader.point(text) for text in words[1:]]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            reader.fail("a wire runs only horizontally or vertically")
        if (x0, y0) == (x1, y1):
            reader.fail(f"a wire repeats the point {x0 / 1000},{y0 / 1000}")
    stick.wires.append(Wire(reader.net(words[0]), layer, points, width, reader.line))


def wire2(reader, stick, words):
    wire(reader, stick, words, "metal2")


def via1(reader, stick, words):
    if len(words) != 2:
        reader.fail("expected 'via1 NET X,Y'")
    x, y = reader.point(words[1])
    stick.vias.append(Via(reader.net(words[0]), x, y, reader.line))


def pin(reader, stick, words):
    if len(words) != 3 or words[1] not in DIRECTIONS:
        reader.fail(f"expected 'pin NET {'|'.join(DIRECTIONS)} X,Y'")
    x, y = reader.point(words[2])
    stick.pins.append(Pin(reader.net(words[0]), words[1], x, y, reader.line))


def label(reader, stick, words):
    if len(words) != 2:
        reader.fail("expected 'label NET X,Y'")
    x, y = reader.point(words[1])
    stick.labels.append(Label(reader.net(words[0]), x, y, reader.line))


def tie(reader, stick, words):
    if len(words) != 1 or words[0] not in ("VDD", "VSS"):
        reader.fail("expected 'tie VDD' or 'tie VSS'")
    stick.ties.append(Tie(words[0], reader.line))


STATEMENTS = {"cell": cell, "row": row, "column": column, "wire": wire, "wire2": wire2, "via1": via1, "pin": pin, "label": label, "tie": tie}
