import argparse
import os
import re
import sys
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_DIRECTORY = ROOT / "template"
TEMPLATE_TOML = TEMPLATE_DIRECTORY / "template.toml"
SITE_LEF = "yo_site.lef"
TRACKS_TCL = "tracks.tcl"

# Keys the generated files are made from; all others are checked when read
REQUIRED_TEXT = ("site.name", "metal1.direction", "metal2.direction")
REQUIRED_NUMBERS = (
    "site.width",
    "site.height",
    "metal1.offset",
    "metal1.pitch",
    "metal2.offset",
    "metal2.pitch",
)
TEMPLATE_LAYERS = ("Metal1", "Metal2")


class TemplateError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


class Template(Mapping):
    def __init__(self, path, values):
        self.path = Path(path)
        self._values = values

    def __getitem__(self, key):
        try:
            return self._values[key]
        except KeyError:
            raise TemplateError(f"{shown(self.path)}: missing key {key}") from None

    def __iter__(self):
        return iter(self._values)

    def __len__(self):
        return len(self._values)

    def number(self, key):
        value = self[key]
        if isinstance(value, bool) or not isinstance(value, int | float):
            raise TemplateError(f"{shown(self.path)}: key {key} is {value!r}, not a number")
        return float(value)

    def text(self, key):
        value = self[key]
        if not isinstance(value, str):
            raise TemplateError(f"{shown(self.path)}: key {key} is {value!r}, not a string")
        return value


def flatten(table, prefix=""):
    values = {}
    for key, value in table.items():
        if isinstance(value, dict):
            values.update(flatten(value, f"{prefix}{key}."))
        else:
            values[f"{prefix}{key}"] = value
    return values


def load(path=TEMPLATE_TOML):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            document = tomllib.load(stream)
    except FileNotFoundError:
        raise TemplateError(f"{shown(path)}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{shown(path)}: {error}") from None

    template = Template(path, flatten(document))
    for key in REQUIRED_TEXT:
        template.text(key)
    for key in REQUIRED_NUMBERS:
        template.number(key)
    return template


# TECHNOLOGY LEF

@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str
    x_offset: float
    x_pitch: float
    y_offset: float
    y_pitch: float


def technology_lef():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise TemplateError("FLOW_HOME is not set; the technology LEF is found under it")
    return Path(flow_home) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"


def layer_statements(body):
    tokens = re.findall(r'"[^"]*"|#[^\n]*|;|[^\s;"]+', body)
    statement = []
    for token in tokens:
        if token.startswith("#"):
            continue
        if token == ";":
            if statement:
                yield statement
            statement = []
        else:
            statement.append(token)


def pair(path, layer, keyword, words):
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        numbers = []
    if len(numbers) == 1:
        return numbers[0], numbers[0]
    if len(numbers) == 2:
        return numbers[0], numbers[1]
    raise TemplateError(f"{path}: LAYER {layer} has {keyword} {' '.join(words)}, expected one or two numbers")


def routing_layers(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"{path}: technology LEF not found") from None

    # Match only block openings alone on their line; LAYER statements inside VIA blocks end in ';'
    blocks = re.finditer(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1\b", text, re.MULTILINE | re.DOTALL)
    layers = []
    for block in blocks:
        name, body = block.group(1), block.group(2)
        fields = {}
        for statement in layer_statements(body):
            fields.setdefault(statement[0], statement[1:])
        if fields.get("TYPE") != ["ROUTING"]:
            continue
        for keyword in ("DIRECTION", "PITCH", "OFFSET"):
            if keyword not in fields:
                raise TemplateError(f"{path}: routing LAYER {name} has no {keyword}")
        x_pitch, y_pitch = pair(path, name, "PITCH", fields["PITCH"])
        x_offset, y_offset = pair(path, name, "OFFSET", fields["OFFSET"])
        direction = " ".join(fields["DIRECTION"]).lower()
        layers.append(RoutingLayer(name, direction, x_offset, x_pitch, y_offset, y_pitch))
    if not layers:
        raise TemplateError(f"{path}: no routing layers found")
    return layers


def template_layer(template, layer):
    key = layer.name.lower()
    direction = template.text(f"{key}.direction")
    if direction != layer.direction:
        raise TemplateError(
            f"{shown(template.path)}: {key}.direction is {direction}, "
            f"but the technology LEF makes {layer.name} {layer.direction}"
        )
    offset = template.number(f"{key}.offset")
    pitch = template.number(f"{key}.pitch")
    return RoutingLayer(layer.name, direction, offset, pitch, offset, pitch)


def track_layers(template, lef_path):
    layers = routing_layers(lef_path)
    names = [layer.name for layer in layers]
    for name in TEMPLATE_LAYERS:
        if name not in names:
            raise TemplateError(f"{lef_path}: routing layer {name} not found")
    return [template_layer(template, layer) if layer.name in TEMPLATE_LAYERS else layer for layer in layers]


# WRITERS

def micron(value):
    text = repr(float(value))
    if text.endswith(".0"):
        text = text[:-2]
    return "0" if text == "-0" else text


def banner(template):
    return f"# Generated by yokedrail.template from {shown(template.path)}; do not edit.\n"


def site_lef(template):
    name = template.text("site.name")
    width = micron(template.number("site.width"))
    height = micron(template.number("site.height"))
    return (
        banner(template)
        + "VERSION 5.8 ;\n"
        + 'BUSBITCHARS "[]" ;\n'
        + 'DIVIDERCHAR "/" ;\n'
        + "\n"
        + f"SITE {name}\n"
        + "  CLASS CORE ;\n"
        + "  SYMMETRY Y ;\n"
        + f"  SIZE {width} BY {height} ;\n"
        + f"END {name}\n"
        + "\n"
        + "END LIBRARY\n"
    )


def tracks_tcl(template, lef_path):
    lines = [
        banner(template),
        f"# {' and '.join(TEMPLATE_LAYERS)} from the template, other layers from the flow's {Path(lef_path).name}.\n",
    ]
    for layer in track_layers(template, lef_path):
        lines.append(
            f"make_tracks {layer.name}"
            f" -x_offset {micron(layer.x_offset)} -x_pitch {micron(layer.x_pitch)}"
            f" -y_offset {micron(layer.y_offset)} -y_pitch {micron(layer.y_pitch)}\n"
        )
    return "".join(lines)


def write(template, directory=TEMPLATE_DIRECTORY, lef_path=None):
    lef_path = technology_lef() if lef_path is None else Path(lef_path)
    directory = Path(directory)
    outputs = {
        directory / SITE_LEF: site_lef(template),
        directory / TRACKS_TCL: tracks_tcl(template, lef_path),
    }
    directory.mkdir(parents=True, exist_ok=True)
    for path, text in outputs.items():
        path.write_text(text)
    return list(outputs)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m yokedrail.template",
        description="Write the yo_site LEF and the OpenROAD track commands from template/template.toml.",
    )
    parser.add_argument("--out", type=Path, default=TEMPLATE_DIRECTORY, help="output directory (default %(default)s)")
    options = parser.parse_args(arguments)
    try:
        for path in write(load(), options.out):
            print(f"wrote {shown(path)}")
    except TemplateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
