import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail import template as row_template  # noqa: E402
from yokedrail.stick.__main__ import main as stick_main  # noqa: E402
from yokedrail.stick.parse import StickError  # noqa: E402
from yokedrail.stick.rules import Rules, Template as StickTemplate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "template"
INVERTER = ROOT / "cells" / "yo_inv_x1" / "yo_inv_x1.stick"
FLOW_TEMPLATE = ROOT / "flow" / "template.py"
FLOORPLAN = ("CORE_UTILIZATION", "CORE_ASPECT_RATIO", "PLACE_DENSITY")
SINGLE = "probe_single"
DOUBLE = "probe_double"
TRIPLE = "probe_triple"
SITE_LEF = ROOT / "template" / row_template.SITE_LEF
TRACKS_TCL = ROOT / "template" / row_template.TRACKS_TCL
DOUBLE_HEIGHT_TCL = ROOT / "flow" / "double_height.tcl"
SENSOR_LEF = ROOT / "lef" / "yo_cscd.lef"
# Five rows, wide enough for the sensor
DIE_AREA = "0 0 96 37.8"
CORE_AREA = "0.96 0 95.04 37.8"


@pytest.fixture
def template():
    return row_template.load()


@pytest.fixture
def openroad():
    path = shutil.which("openroad")
    if path is None:
        pytest.fail("openroad is not on PATH; the template cannot be checked without it")
    return path


# PROBE CELLS

def pin(name, direction, use, rects):
    shapes = "".join(f"        RECT {rect} ;\n" for rect in rects)
    return (
        f"  PIN {name}\n"
        f"    DIRECTION {direction} ;\n"
        f"    USE {use} ;\n"
        + ("    SHAPE ABUTMENT ;\n" if use != "SIGNAL" else "")
        + "    PORT\n"
        "      LAYER Metal1 ;\n"
        f"{shapes}"
        "    END\n"
        f"  END {name}\n"
    )


# Rails as in the library cells: VSS at the bottom edge, VDD above it, VSS again on top of a double
def probe_macro(name, template, columns, rows):
    micron = row_template.micron
    width = columns * template.number("site.width")
    height = template.number("site.height")
    half_rail = template.number("rails.width") / 2
    half_wire = template.number("metal1.wire_width") / 2
    pitch = template.number("metal1.pitch")
    x = template.number("metal2.offset")
    first = template["metal1.first_pin_track"] * pitch
    last = (rows - 1) * height + template["metal1.last_pin_track"] * pitch

    def rail(y):
        return f"0 {micron(y - half_rail)} {micron(width)} {micron(y + half_rail)}"

    def pad(y):
        return f"{micron(x - half_wire)} {micron(y - half_wire)} {micron(x + half_wire)} {micron(y + half_wire)}"

    ground = [rail(row * height) for row in range(0, rows + 1, 2)]
    power = [rail(row * height) for row in range(1, rows + 1, 2)]
    return (
        f"MACRO {name}\n"
        "  CLASS CORE ;\n"
        "  ORIGIN 0 0 ;\n"
        f"  SIZE {micron(width)} BY {micron(rows * height)} ;\n"
        "  SYMMETRY X Y ;\n"
        f"  SITE {template.text('site.name')} ;\n"
        + pin("A", "INPUT", "SIGNAL", [pad(first)])
        + pin("Y", "OUTPUT", "SIGNAL", [pad(last)])
        + pin("VDD", "INOUT", "POWER", power)
        + pin("VSS", "INOUT", "GROUND", ground)
        + f"END {name}\n\n"
    )


def write_probe_lef(directory, template):
    path = directory / "probe.lef"
    path.write_text(
        'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
        + probe_macro(SINGLE, template, columns=1, rows=1)
        + probe_macro(DOUBLE, template, columns=2, rows=2)
        + probe_macro(TRIPLE, template, columns=2, rows=3)
        + "END LIBRARY\n"
    )
    return path


def library_lefs():
    return sorted((ROOT / "lef").glob("*.lef"))


def library_macros():
    names = []
    for path in library_lefs():
        names += re.findall(r"^MACRO\s+(\S+)", path.read_text(), re.MULTILINE)
    return names


def macro_text(name):
    for path in library_lefs():
        found = re.search(rf"^MACRO\s+{name}\s*$(.*?)^END\s+{name}\s*$", path.read_text(), re.MULTILINE | re.DOTALL)
        if found:
            return found.group(1)
    raise AssertionError(f"no LEF in lef/ describes {name}")


def macro_size(name):
    width, height = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro_text(name), re.MULTILINE).groups()
    return float(width), float(height)


def single_height_macros(template):
    return [name for name in library_macros() if macro_size(name)[1] == template.number("site.height")]


def macro_rails(name):
    """(y, net) for each Metal1 shape of a supply pin that spans the cell, as the cell is drawn."""
    width, _ = macro_size(name)
    rails = []
    for net, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro_text(name), re.MULTILINE | re.DOTALL):
        if not re.search(r"^\s*USE\s+(POWER|GROUND)\s*;", body, re.MULTILINE):
            continue
        for left, bottom, right, top in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body):
            if float(left) <= 0 and float(right) >= width:
                rails.append((round((float(bottom) + float(top)) / 2, 3), net))
    return sorted(rails)


def write_netlist(directory, instances):
    nets = [f"n{index}" for index in range(len(instances) + 1)]
    lines = ["module probe ();", f"  wire {', '.join(nets)};"]
    for index, (name, master) in enumerate(instances):
        if master in (SINGLE, DOUBLE, TRIPLE):
            lines.append(f"  {master} {name} (.A({nets[index]}), .Y({nets[index + 1]}));")
        else:
            lines.append(f"  {master} {name} ();")
    lines.append("endmodule")
    path = directory / "probe.v"
    path.write_text("\n".join(lines) + "\n")
    return path


# OPENROAD RUN

REPORT_TEMPLATE = """
set block [ord::get_db_block]
set tech [ord::get_db_tech]
report dbu [$block getDbUnitsPerMicron]
set site [[lindex [$block getRows] 0] getSite]
report row_height [$site getHeight]
report site_width [$site getWidth]
set die [$block getDieArea]
foreach name {Metal1 Metal2} {
  set layer [$tech findLayer $name]
  set grid [$block findTrackGrid $layer]
  if {[$layer getDirection] == "HORIZONTAL"} {
    set pattern [$grid getGridPatternY 0]
    set low [$die yMin]
  } else {
    set pattern [$grid getGridPatternX 0]
    set low [$die xMin]
  }
  report $name.direction [string tolower [$layer getDirection]]
  report $name.pitch [lindex $pattern 2]
  report $name.origin [lindex $pattern 0]
  report $name.die $low
}
"""

REPORT_PLACEMENT = """
detailed_placement
if {[catch {check_placement -verbose} message]} {
  report placement_check failed
} else {
  report placement_check passed
}
foreach row [$block getRows] {
  report row.[$row getName] "[lindex [$row getOrigin] 1] [$row getOrient]"
}
foreach inst [$block getInsts] {
  report inst.[$inst getName] "[$inst getLocation] [$inst getOrient] [$inst getPlacementStatus]"
}
"""

# The power grid's Metal1 rails along the rows, as y:net in dbu
REPORT_RAILS = """
set rails {}
foreach net {VDD VSS} {
  foreach wire [[$block findNet $net] getSWires] {
    foreach box [$wire getWires] {
      if {[[$box getTechLayer] getName] eq "Metal1"} {
        lappend rails "[expr {([$box yMin] + [$box yMax]) / 2}]:$net"
      }
    }
  }
}
report rails [lsort -unique $rails]
"""


def power_grid(template):
    return [
        "add_global_connection -net VDD -pin_pattern {^VDD$} -power",
        "add_global_connection -net VSS -pin_pattern {^VSS$} -ground",
        "global_connect",
        "set_voltage_domain -name CORE -power VDD -ground VSS",
        "define_pdn_grid -name grid -voltage_domains CORE",
        f"add_pdn_stripe -grid grid -layer Metal1 -width {template.number('rails.width')} -followpins",
        "pdngen",
    ]


def run_openroad(openroad, directory, site_lef, template, placements=(), snap=False, rows=None, succeed=True):
    """snap runs the block flow's place_double_height and remove_taps_under_double_height between place_inst and
    detailed_placement. rows, as
    (orientation, sites) from the bottom of the core, replace the floorplan's rows."""
    instances = [(name, master) for name, master, *_ in placements]
    if not instances:
        instances = [("single0", SINGLE), ("single1", SINGLE)]
        instances += [(f"library{index}", macro) for index, macro in enumerate(library_macros())]
    netlist = write_netlist(directory, instances)
    lefs = [row_template.technology_lef(), site_lef, *library_lefs(), write_probe_lef(directory, template)]

    script = ['proc report {name value} { puts "figure $name $value" }']
    script += [f"read_lef {{{lef}}}" for lef in lefs]
    script += [
        f"read_verilog {{{netlist}}}",
        "link_design probe",
        f"initialize_floorplan -site {template.text('site.name')} -die_area {{{DIE_AREA}}} -core_area {{{CORE_AREA}}}",
        f"source {{{TRACKS_TCL}}}",
        REPORT_TEMPLATE,
    ]
    if rows is not None:
        script.append("set left [[$block getCoreArea] xMin]")
        script.append("foreach row [$block getRows] { odb::dbRow_destroy $row }")
        script += [
            f"odb::dbRow_create $block ROW_{index} $site $left [expr {{{index} * [$site getHeight]}}] "
            f"{orient} HORIZONTAL {sites} [$site getWidth]"
            for index, (orient, sites) in enumerate(rows)
        ]
    # The power grid comes before placement, as in the block flow.
    if placements:
        script += power_grid(template)
        script += [
            f"place_inst -name {name} -location {{{x} {y}}} -status {status}"
            for name, _, x, y, status in placements
        ]
        if snap:
            script += [
                f"source {{{DOUBLE_HEIGHT_TCL}}}",
                "place_double_height",
                f"remove_taps_under_double_height {template.text('taps.cell')}",
            ]
        script += [REPORT_PLACEMENT, REPORT_RAILS]
    script.append("report done 1")
    path = directory / "probe.tcl"
    path.write_text("\n".join(script) + "\n")

    run = subprocess.run(
        [openroad, "-no_init", "-no_splash", "-exit", str(path)],
        cwd=directory,
        capture_output=True,
        text=True,
        timeout=600,
    )
    log = run.stdout + run.stderr
    (directory / "openroad.log").write_text(log)
    figures = dict(re.findall(r"^figure (\S+) (.*)$", run.stdout, re.MULTILINE))
    if succeed:
        assert run.returncode == 0 and "done" in figures, f"openroad stopped early:\n{log}"
    else:
        assert run.returncode != 0 and "done" not in figures, f"openroad went on:\n{log}"
    return figures, log


# CHECKS

def rails(figures):
    """The net of each power grid rail, by its y in dbu."""
    nets = {}
    for entry in figures["rails"].split():
        y, net = entry.split(":")
        assert nets.setdefault(int(y), net) == net, f"the power grid has both {nets[int(y)]} and {net} at {y} dbu"
    return nets


def instance(figures, name):
    x, y, orient, status = figures[f"inst.{name}"].split()
    return int(x), int(y), orient, status


class RailMismatch(AssertionError):
    pass


def check_double_rails(figures, template):
    height = int(figures["row_height"])
    _, y, _, _ = instance(figures, "double")
    grid = rails(figures)
    found = [grid.get(y + row * height) for row in range(3)]
    own = list(template["site.double_rails"])
    if found != own:
        raise RailMismatch(
            f"double-height cell at y {y} dbu sits on rails {'-'.join(map(str, found))}, its own are {'-'.join(own)}"
        )


def check_placement_clean(figures, log):
    assert figures["placement_check"] == "passed", log
    assert not re.search(r"check failed", log), log


def double_height_placements(template, double_y, double_status="PLACED", master=DOUBLE, double_x=10.08):
    placements = [("double", master, double_x, double_y, double_status)]
    placements += [
        (f"single{index}", SINGLE, 9.6 + 0.3 * index, double_y + 1.0, "PLACED") for index in range(4)
    ]
    placements += [
        (f"library{index}", macro, 8.0 + 1.1 * index, double_y + 8.0, "PLACED")
        for index, macro in enumerate(single_height_macros(template))
    ]
    return placements


# GENERATED FILES

def test_regenerated_files_match_committed(tmp_path):
    run = subprocess.run(
        [sys.executable, "-m", "yokedrail.template", "--out", str(tmp_path)],
        cwd=ROOT,
        env={**os.environ, "PYTHONPATH": str(ROOT)},
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stderr
    for name in (row_template.SITE_LEF, row_template.TRACKS_TCL):
        assert (tmp_path / name).read_bytes() == (ROOT / "template" / name).read_bytes(), (
            f"template/{name} is stale: rerun python -m yokedrail.template"
        )


def test_generated_files_open_with_banner():
    for name in (row_template.SITE_LEF, row_template.TRACKS_TCL):
        first = (ROOT / "template" / name).read_text().splitlines()[0]
        assert first == "# Generated by yokedrail.template from template/template.toml; do not edit."


def test_tracks_cover_every_routing_layer():
    layers = [layer.name for layer in row_template.routing_layers(row_template.technology_lef())]
    commands = TRACKS_TCL.read_text()
    assert layers == re.findall(r"^make_tracks (\S+)", commands, re.MULTILINE)


# BAD TEMPLATES

# The committed template with one entry set to value, or dropped for None
def edited(table, key, value):
    lines = []
    section = None
    found = False
    for line in row_template.TEMPLATE_TOML.read_text().splitlines(keepends=True):
        header = re.match(r"\s*\[(\S+)\]\s*$", line)
        if header:
            section = header.group(1)
        elif section == table and re.match(rf"\s*{key}\s*=", line):
            found = True
            if value is None:
                continue
            line = f"{key} = {value}\n"
        lines.append(line)
    assert found, f"{table}.{key} not in the template"
    return "".join(lines)


def line_in_template(table, key):
    text = edited(table, key, "@")
    return next(number for number, line in enumerate(text.splitlines(), 1) if line == f"{key} = @")


def run_command(*arguments, **variables):
    """A run with the floorplan variables unset but for those given."""
    environment = {name: value for name, value in os.environ.items() if name not in FLOORPLAN}
    return subprocess.run(
        [sys.executable, *map(str, arguments)],
        cwd=ROOT,
        env={**environment, **variables, "PYTHONPATH": str(ROOT)},
        capture_output=True,
        text=True,
    )


BAD_TEMPLATES = [
    ("negative_site_height", 4, "key site.height is -7.56, not above zero"),
    ("zero_metal1_pitch", 17, "key metal1.pitch is 0.0, not above zero"),
    ("tap_distance_far", 52, "key taps.distance is 'far', not a number"),
    ("garbage", 1, "not UTF-8 text"),
    ("site_height_in_microns", 4, "after a statement at column 15"),
    ("truncated", 51, "Unterminated string at the end"),
    ("site_width_quoted", 3, "key site.width is '0.48', not a number"),
    ("rail_width_true", 9, "key rails.width is true, not a number"),
    ("nmos_top_infinite", 40, "key nmos.top is inf, not a finite number"),
    ("pin_track_fraction", 19, "key metal1.first_pin_track is 2.5, not a track number"),
    ("site_name_with_space", 2, "key site.name is 'yo site', not a name"),
    ("double_rails_not_a_list", 6, "key site.double_rails is 'VSS VDD VSS', not a list of names"),
    ("metal2_direction_diagonal", 23, "key metal2.direction is 'diagonal', not horizontal or vertical"),
    ("metal2_offset_below_zero", 24, "key metal2.offset is -0.005, below zero"),
    ("nmos_bottom_at_top", 39, "nmos.bottom 2.08 is not below nmos.top 2.08"),
    ("first_pin_track_after_last", 19, "metal1.first_pin_track 17 is above metal1.last_pin_track 16"),
]
BAD_TEMPLATE_IDS = [case for case, _, _ in BAD_TEMPLATES]


@pytest.mark.parametrize("case, line, message", BAD_TEMPLATES, ids=BAD_TEMPLATE_IDS)
def test_bad_template_is_refused_at_its_line(case, line, message):
    path = CASES / f"{case}.toml"
    with pytest.raises(row_template.TemplateError) as caught:
        row_template.load(path)
    assert (caught.value.path, caught.value.line) == (path, line)
    assert message in caught.value.message
    assert str(caught.value).startswith(f"tests/cases/template/{case}.toml:{line}: ")


@pytest.mark.parametrize("case, line, message", BAD_TEMPLATES, ids=BAD_TEMPLATE_IDS)
def test_template_writer_refuses_bad_template_and_writes_nothing(tmp_path, case, line, message):
    run = run_command("-m", "yokedrail.template", "--template", CASES / f"{case}.toml", "--out", tmp_path / "out")
    assert run.returncode == 1
    assert run.stderr.startswith(f"error: tests/cases/template/{case}.toml:{line}: ")
    assert message in run.stderr
    assert run.stdout == ""
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("case, line, message", BAD_TEMPLATES, ids=BAD_TEMPLATE_IDS)
def test_flow_variables_refuse_bad_template_and_print_nothing(case, line, message):
    run = run_command(FLOW_TEMPLATE, CASES / f"{case}.toml")
    assert run.returncode == 1
    assert run.stderr.startswith(f"error: tests/cases/template/{case}.toml:{line}: ")
    assert message in run.stderr
    assert run.stdout == ""


def test_flow_variables_of_committed_template():
    run = run_command(FLOW_TEMPLATE, row_template.TEMPLATE_TOML)
    assert run.returncode == 0, run.stderr
    assert run.stdout == (
        "set template_site yo_site\n"
        "set template_site_width 0.48\n"
        "set template_site_height 7.56\n"
        "set template_rail_width 0.44\n"
        "set template_tap_cell yo_tap\n"
        "set template_tap_distance 36.0\n"
        "set core_utilization 54\n"
        "set core_aspect_ratio 0.6\n"
        "set place_density 0.7\n"
    )


@pytest.mark.parametrize("variables, lines", [
    ({"CORE_UTILIZATION": "100", "PLACE_DENSITY": "1"}, ["set core_utilization 100", "set place_density 1"]),
    ({"CORE_UTILIZATION": "0.01", "CORE_ASPECT_RATIO": "0.01", "PLACE_DENSITY": "0.01"},
     ["set core_utilization 0.01", "set core_aspect_ratio 0.01", "set place_density 0.01"]),
    ({"CORE_UTILIZATION": " 65 ", "CORE_ASPECT_RATIO": "2.5"}, ["set core_utilization 65", "set core_aspect_ratio 2.5"]),
    ({"CORE_UTILIZATION": "", "PLACE_DENSITY": ""}, ["set core_utilization 54", "set place_density 0.7"]),
], ids=["at the upper limits", "just above zero", "set", "empty"])
def test_flow_variables_take_the_floorplan_from_the_environment(variables, lines):
    run = run_command(FLOW_TEMPLATE, row_template.TEMPLATE_TOML, **variables)
    assert run.returncode == 0, run.stderr
    assert set(lines) <= set(run.stdout.splitlines())


@pytest.mark.parametrize("name, value, message", [
    ("CORE_UTILIZATION", "100.01", "CORE_UTILIZATION is 100.01, above 100"),
    ("PLACE_DENSITY", "1.01", "PLACE_DENSITY is 1.01, above 1"),
    ("CORE_UTILIZATION", "0", "CORE_UTILIZATION is 0, not above 0"),
    ("CORE_ASPECT_RATIO", "0", "CORE_ASPECT_RATIO is 0, not above 0"),
    ("CORE_ASPECT_RATIO", "-0.6", "CORE_ASPECT_RATIO is -0.6, not above 0"),
    ("PLACE_DENSITY", "0", "PLACE_DENSITY is 0, not above 0"),
    ("CORE_UTILIZATION", "54%", "CORE_UTILIZATION is '54%', not a number"),
    ("PLACE_DENSITY", "nan", "PLACE_DENSITY is nan, not a finite number"),
    ("CORE_ASPECT_RATIO", "inf", "CORE_ASPECT_RATIO is inf, not a finite number"),
])
def test_flow_variables_refuse_a_floorplan_variable_past_its_limits(name, value, message):
    run = run_command(FLOW_TEMPLATE, row_template.TEMPLATE_TOML, **{name: value})
    assert run.returncode == 1
    assert run.stderr == f"error: {message}\n"
    assert run.stdout == ""


def test_flow_variables_without_template_argument_fail():
    run = run_command(FLOW_TEMPLATE)
    assert run.returncode == 2
    assert "required: template" in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("case", ["nmos_bottom_below_top", "first_pin_track_at_last"])
def test_template_just_inside_its_own_limits_loads(case):
    row_template.load(CASES / f"{case}.toml")


COMMITTED = {
    f"{table}.{key}": value
    for table, entries in tomllib.loads(row_template.TEMPLATE_TOML.read_text()).items()
    for key, value in entries.items()
}
NUMBERS = [key for key, value in COMMITTED.items() if isinstance(value, int | float)]
OFFSETS = [key for key in NUMBERS if key.endswith(".offset")]
TRACKS = [key for key in NUMBERS if key.endswith("_track")]
LENGTHS = [key for key in NUMBERS if key not in OFFSETS + TRACKS]


@pytest.mark.parametrize("key, value, message", [
    *[(key, "0", "not above zero") for key in LENGTHS],
    *[(key, "-0.005", "below zero") for key in OFFSETS],
    *[(key, "-1", "not a track number") for key in TRACKS],
])
def test_every_number_just_past_zero_is_refused_at_its_line(tmp_path, key, value, message):
    table, name = key.split(".")
    path = tmp_path / "template.toml"
    path.write_text(edited(table, name, value))
    with pytest.raises(row_template.TemplateError) as caught:
        row_template.load(path)
    assert caught.value.line == line_in_template(table, name)
    assert caught.value.message == f"key {key} is {value}, {message}"


@pytest.mark.parametrize("key", [*OFFSETS, "metal1.first_pin_track"])
def test_offsets_and_first_track_at_zero_load(tmp_path, key):
    table, name = key.split(".")
    path = tmp_path / "template.toml"
    path.write_text(edited(table, name, "0"))
    assert row_template.load(path)[key] == 0


@pytest.mark.parametrize("key", list(COMMITTED))
def test_every_missing_key_is_named(tmp_path, key):
    table, name = key.split(".")
    path = tmp_path / "template.toml"
    path.write_text(edited(table, name, None))
    with pytest.raises(row_template.TemplateError) as caught:
        row_template.load(path)
    assert (caught.value.path, caught.value.line, caught.value.message) == (path, 0, f"missing key {key}")


def test_missing_file_names_file(tmp_path):
    with pytest.raises(row_template.TemplateError, match="absent.toml: file not found"):
        row_template.load(tmp_path / "absent.toml")


def test_folder_in_place_of_template_is_refused(tmp_path):
    with pytest.raises(row_template.TemplateError, match="cannot read"):
        row_template.load(tmp_path)


def test_writer_refuses_output_folder_that_is_a_file(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("")
    run = run_command("-m", "yokedrail.template", "--out", taken)
    assert run.returncode == 1
    assert run.stderr.startswith(f"error: {taken}: cannot write")
    assert taken.read_text() == ""


# TECHNOLOGY LEF

def test_tracks_from_small_technology_lef(tmp_path, template):
    row_template.write(template, tmp_path, CASES / "tech.lef")
    assert (tmp_path / row_template.TRACKS_TCL).read_text().splitlines()[2:] == [
        "make_tracks Metal1 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42",
        "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48",
        "make_tracks Metal3 -x_offset 0 -x_pitch 0.42 -y_offset 0.21 -y_pitch 0.48",
    ]


@pytest.mark.parametrize("case, line, message", [
    ("tech_binary", 9, "not UTF-8 text"),
    ("tech_metal3_pitch_zero", 32, "LAYER Metal3 has PITCH 0, not above zero"),
    ("tech_metal3_offset_below_zero", 33, "LAYER Metal3 has OFFSET -0.005, below zero"),
    ("tech_metal3_pitch_not_a_number", 32, "LAYER Metal3 has PITCH 0.42um, expected one or two numbers"),
    ("tech_metal3_without_offset", 29, "routing LAYER Metal3 has no OFFSET"),
    ("tech_metal3_diagonal", 31, "routing LAYER Metal3 has DIRECTION DIAGONAL, not HORIZONTAL or VERTICAL"),
    ("tech_without_metal2", 0, "routing layer Metal2 not found"),
    ("tech_no_routing_layers", 0, "no routing layers found"),
])
def test_bad_technology_lef_is_refused_and_nothing_written(tmp_path, template, case, line, message):
    path = CASES / f"{case}.lef"
    with pytest.raises(row_template.TemplateError) as caught:
        row_template.write(template, tmp_path / "out", path)
    assert (caught.value.path, caught.value.line, caught.value.message) == (path, line, message)
    assert not (tmp_path / "out").exists()


def test_missing_technology_lef_is_refused(tmp_path):
    with pytest.raises(row_template.TemplateError, match="absent.lef: technology LEF not found"):
        row_template.routing_layers(tmp_path / "absent.lef")


def test_flow_home_without_technology_lef_writes_nothing(tmp_path, template, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(row_template.TemplateError, match="sg13g2_tech.lef: technology LEF not found"):
        row_template.write(template, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_flow_home_unset_is_refused(monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(row_template.TemplateError, match="FLOW_HOME is not set"):
        row_template.technology_lef()


# BAND CHECKS OF THE STICK COMPILER

@pytest.fixture(scope="module")
def rules():
    return Rules.of_kit("ihp-sg13g2")


@pytest.mark.parametrize("case", ["at_limits", "at_limits_psd_below_pmos"])
def test_template_at_every_band_limit_loads(rules, case):
    StickTemplate(CASES / f"{case}.toml", rules)


@pytest.mark.parametrize("case, base, key, problem", [
    ("past_nw_d1", "at_limits", "nwell.bottom", "NMOS band top closer than NW.d1 to the NWell edge"),
    ("past_nw_c1", "at_limits", "pmos.bottom", "PMOS band bottom closer than NW.c1 to the NWell edge"),
    ("past_psd_j1_nmos", "at_limits", "psd.bottom", "pSD band closer than pSD.j1 to the NMOS band"),
    ("past_psd_i1_bottom", "at_limits_psd_below_pmos", "psd.bottom",
     "pSD band encloses the PMOS band by less than pSD.i1"),
    ("past_psd_i1_top", "at_limits", "pmos.top", "pSD band encloses the PMOS band by less than pSD.i1"),
    ("past_nw_e1", "at_limits", "nwell.past_top",
     "NWell reaches past the top edge by less than NW.e1 beyond the NWell tie"),
    ("past_cnt_g1", "at_limits", "psd.top", "pSD band top closer than Cnt.g1 to the NWell tie contacts"),
    ("past_tgo_a", "at_limits", "thickgateox.past_edge",
     "ThickGateOx passes the edge by less than TGO.a beyond the ties"),
    ("past_psd_j1_tie", "at_limits", "nmos.bottom", "substrate tie pSD closer than pSD.j1 to the NMOS band"),
    ("past_cnt_a", "at_limits", "ties.height", "tie height below Cnt.a plus twice Cnt.c"),
    ("past_m1_a_rail", "at_limits", "rails.width", "Metal1 rail or wire below M1.a"),
    ("past_m1_a_wire", "at_limits", "metal1.wire_width", "Metal1 rail or wire below M1.a"),
    ("past_gat_a3", "at_limits", "device.length", "device length below Gat.a3"),
    ("past_metal1_pitch", "at_limits", "site.height", "cell height or site width off the Metal1 or Metal2 pitch"),
    ("past_metal2_pitch", "at_limits", "site.width", "cell height or site width off the Metal1 or Metal2 pitch"),
])
def test_template_one_grid_step_past_a_band_limit_is_refused(rules, case, base, key, problem):
    path = CASES / f"{case}.toml"
    past, inside = row_template.load(path), row_template.load(CASES / f"{base}.toml")
    changed = [name for name in inside if past[name] != inside[name]]
    assert changed == [key]
    assert abs(past.number(key) - inside.number(key)) == pytest.approx(rules.grid / 1000)
    with pytest.raises(StickError) as caught:
        StickTemplate(path, rules)
    assert (caught.value.path, caught.value.line, caught.value.message) == (str(path), 0, problem)


def test_stick_compiler_reads_the_row_template_in_nm(rules):
    template = StickTemplate(row_template.TEMPLATE_TOML, rules)
    assert isinstance(template, row_template.Template)
    assert dict(template) == dict(row_template.load())
    assert (template.site_width, template.height, template.metal2_offset) == (480, 7560, 240)
    assert template.pin_tracks == (template["metal1.first_pin_track"], template["metal1.last_pin_track"])


@pytest.mark.parametrize("table, key, value", [("site", "width", "0.482"), ("metal2", "offset", "0.2401")])
def test_stick_compiler_refuses_a_length_off_the_grid_at_its_line(tmp_path, rules, table, key, value):
    path = tmp_path / "template.toml"
    path.write_text(edited(table, key, value))
    with pytest.raises(StickError) as caught:
        StickTemplate(path, rules)
    expected = (str(path), line_in_template(table, key), f"'{table}.{key}' is off the {rules.grid} nm grid")
    assert (caught.value.path, caught.value.line, caught.value.message) == expected


@pytest.mark.parametrize("case, message", [
    ("negative_site_height", "key site.height is -7.56, not above zero"),
    ("zero_metal1_pitch", "key metal1.pitch is 0.0, not above zero"),
    ("garbage", "not UTF-8 text"),
])
def test_stick_compiler_refuses_bad_template_and_writes_nothing(tmp_path, capsys, case, message):
    path = CASES / f"{case}.toml"
    arguments = [str(INVERTER), "--template", str(path), "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]
    assert stick_main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and message in error
    assert f"tests/cases/template/{case}.toml" in error
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


# OPENROAD

def test_openroad_reads_template(tmp_path, template, openroad):
    figures, _ = run_openroad(openroad, tmp_path, SITE_LEF, template)
    dbu = int(figures["dbu"])

    def micron(name):
        return pytest.approx(int(figures[name]) / dbu, abs=0.5 / dbu)

    assert template.number("site.height") == micron("row_height")
    assert template.number("site.width") == micron("site_width")
    for layer in row_template.TEMPLATE_LAYERS:
        key = layer.lower()
        assert figures[f"{layer}.direction"] == template.text(f"{key}.direction")
        assert template.number(f"{key}.pitch") == micron(f"{layer}.pitch")
        origin = int(figures[f"{layer}.origin"]) - int(figures[f"{layer}.die"])
        offset = origin % int(figures[f"{layer}.pitch"]) / dbu
        assert template.number(f"{key}.offset") == pytest.approx(offset, abs=0.5 / dbu)


def test_openroad_takes_row_height_from_site_lef(tmp_path, template, openroad):
    site = SITE_LEF.read_text()
    wrong = site.replace(f"BY {row_template.micron(template.number('site.height'))} ;", "BY 3.78 ;")
    assert wrong != site
    wrong_lef = tmp_path / "wrong_site.lef"
    wrong_lef.write_text(wrong)
    figures, _ = run_openroad(openroad, tmp_path, wrong_lef, template)
    assert int(figures["row_height"]) / int(figures["dbu"]) == pytest.approx(3.78)


def test_placer_accepts_double_height_cell(tmp_path, template, openroad):
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, double_height_placements(template, 1.0))
    check_placement_clean(figures, log)
    check_double_rails(figures, template)


def test_cells_and_power_grid_put_vss_at_the_bottom_of_r0_rows(tmp_path, template, openroad):
    height = template.number("site.height")
    own = {1: ["VSS", "VDD"], 2: list(template["site.double_rails"])}
    for name in library_macros():
        nets = own[round(macro_size(name)[1] / height)]
        assert macro_rails(name) == [(round(row * height, 3), net) for row, net in enumerate(nets)], name
    figures, _ = run_openroad(openroad, tmp_path, SITE_LEF, template, double_height_placements(template, 1.0))
    grid = rails(figures)
    rows = [value.split() for name, value in figures.items() if name.startswith("row.")]
    assert len(rows) == 5
    for y, orient in rows:
        assert grid[int(y)] == ("VSS" if orient == "R0" else "VDD"), f"row at {y} dbu, {orient}"


# Starts of the sensor and where place_double_height puts it. The R0 rows lie at 0, 15.12 and 30.24 um, and the
# one at 30.24 um has no row above it. The MX row at 7.56 um is the nearest row from 3.78 um to 11.34 um.
SNAPS = [
    ((10.08, 9.0), (10.08, 15.12)),
    ((10.08, 3.79), (10.08, 0.0)),
    ((10.08, 11.33), (10.08, 15.12)),
    ((10.08, 7.55), (10.08, 0.0)),
    ((10.08, 7.57), (10.08, 15.12)),
    ((10.08, 29.0), (10.08, 15.12)),
    ((10.31, 15.12), (10.08, 15.12)),
    ((10.33, 15.12), (10.56, 15.12)),
]
SNAP_IDS = [
    "odd row", "just nearer the odd row from below", "just nearer the odd row from above",
    "just below the middle of two R0 rows", "just above the middle of two R0 rows", "top R0 row has none above",
    "just nearer the lower site", "just nearer the upper site",
]


@pytest.mark.parametrize("start, end", SNAPS, ids=SNAP_IDS)
def test_flow_places_sensor_on_vss_rows(tmp_path, template, openroad, start, end):
    assert SENSOR_LEF.is_file(), f"{SENSOR_LEF} is missing; the flow is checked on the sensor's own LEF"
    placements = double_height_placements(template, start[1], master="yo_cscd", double_x=start[0])
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements, snap=True)
    check_placement_clean(figures, log)
    check_double_rails(figures, template)
    x, y, orient, status = instance(figures, "double")
    dbu = int(figures["dbu"])
    assert (x, y, orient, status) == (round(end[0] * dbu), round(end[1] * dbu), "R0", "FIRM")


@pytest.mark.parametrize("past", [-1, 0, 1], ids=["one site short of the last", "last site", "one site past the last"])
def test_flow_keeps_sensor_inside_the_core(tmp_path, template, openroad, past):
    assert SENSOR_LEF.is_file(), f"{SENSOR_LEF} is missing; the flow is checked on the sensor's own LEF"
    site = template.number("site.width")
    left, _, right, _ = map(float, CORE_AREA.split())
    last = left + math.floor(round((right - left - macro_size("yo_cscd")[0]) / site, 6)) * site
    start = last + past * site
    placements = double_height_placements(template, 15.12, master="yo_cscd", double_x=round(start, 3))
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements, snap=True)
    check_placement_clean(figures, log)
    dbu = int(figures["dbu"])
    assert instance(figures, "double") == (round(min(start, last) * dbu), 15120, "R0", "FIRM")


def test_flow_removes_only_the_taps_under_the_sensor(tmp_path, template, openroad):
    assert SENSOR_LEF.is_file(), f"{SENSOR_LEF} is missing; the flow is checked on the sensor's own LEF"
    tap = template.text("taps.cell")
    width = macro_size("yo_cscd")[0]
    tap_width = macro_size(tap)[0]
    placements = double_height_placements(template, 9.0, master="yo_cscd")
    placements += [
        ("tap_under_left", tap, 10.08, 15.12, "FIRM"),
        ("tap_under_right", tap, round(10.08 + width - tap_width, 3), 15.12, "FIRM"),
        ("tap_left", tap, round(10.08 - tap_width, 3), 15.12, "FIRM"),
        ("tap_right", tap, round(10.08 + width, 3), 15.12, "FIRM"),
        ("tap_above", tap, 10.08, 30.24, "FIRM"),
    ]
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements, snap=True)
    check_placement_clean(figures, log)
    assert instance(figures, "double")[:2] == (10080, 15120)
    assert sorted(name for name in figures if name.startswith("inst.tap_")) == [
        "inst.tap_above", "inst.tap_left", "inst.tap_right"
    ]
    assert all(f"inst.{name}" in figures for name, *_ in placements if not name.startswith("tap_")), log


@pytest.mark.parametrize("extra, succeed", [(0, True), (-1, False)], ids=["sensor's width", "one site less"])
def test_flow_needs_a_row_pair_as_wide_as_the_sensor(tmp_path, template, openroad, extra, succeed):
    assert SENSOR_LEF.is_file(), f"{SENSOR_LEF} is missing; the flow is checked on the sensor's own LEF"
    sites = math.ceil(macro_size("yo_cscd")[0] / template.number("site.width")) + extra
    placements = [("double", "yo_cscd", 10.08, 9.0, "PLACED")]
    rows = [("R0", sites), ("MX", sites)]
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements, True, rows, succeed)
    if succeed:
        check_placement_clean(figures, log)
        check_double_rails(figures, template)
        assert instance(figures, "double") == (960, 0, "R0", "FIRM")
    else:
        assert "place_double_height: no R0 row with an MX row above it is wide enough for double" in log


@pytest.mark.parametrize("rows", [[("R0", 140)] * 5, [("MX", 140)] * 5], ids=["only R0 rows", "only MX rows"])
def test_flow_refuses_rows_with_no_pair(tmp_path, template, openroad, rows):
    placements = [("double", DOUBLE, 10.08, 9.0, "PLACED")]
    _, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements, True, rows, succeed=False)
    assert "place_double_height: no R0 row with an MX row above it is wide enough for double" in log


def test_flow_refuses_a_cell_three_rows_high(tmp_path, template, openroad):
    placements = [("triple", TRIPLE, 10.08, 9.0, "PLACED")]
    _, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements, snap=True, succeed=False)
    assert "place_double_height: triple is 22680 dbu high, neither one row nor two" in log


# Planted wrong rails, which the check must catch
@pytest.mark.parametrize("start", [9.0, 3.79, 11.33])
def test_rail_check_catches_placer_on_odd_row(tmp_path, template, openroad, start):
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, double_height_placements(template, start))
    check_placement_clean(figures, log)
    assert instance(figures, "double")[1] == 7560
    with pytest.raises(RailMismatch, match="sits on rails VDD-VSS-VDD"):
        check_double_rails(figures, template)


@pytest.mark.parametrize("y", [7.56, 22.68])
def test_rail_check_catches_firm_cell_on_odd_row(tmp_path, template, openroad, y):
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, double_height_placements(template, y, "FIRM"))
    check_placement_clean(figures, log)
    with pytest.raises(RailMismatch, match="sits on rails VDD-VSS-VDD"):
        check_double_rails(figures, template)


def test_placement_check_sees_overlap(tmp_path, template, openroad):
    placements = [("double", DOUBLE, 10.08, 0, "FIRM"), ("single0", SINGLE, 10.56, 7.56, "FIRM")]
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements)
    with pytest.raises(AssertionError):
        check_placement_clean(figures, log)
    assert re.search(r"^ single0 .*overlaps double ", log, re.MULTILINE), log


def test_placer_keeps_firm_double_height_cell(tmp_path, template, openroad):
    placements = double_height_placements(template, 15.12, "FIRM")
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements)
    check_placement_clean(figures, log)
    check_double_rails(figures, template)
    x, y, _, status = instance(figures, "double")
    assert (x, y, status) == (10080, 15120, "FIRM")
