import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail import template as row_template  # noqa: E402

SINGLE = "probe_single"
DOUBLE = "probe_double"
SITE_LEF = ROOT / "template" / row_template.SITE_LEF
TRACKS_TCL = ROOT / "template" / row_template.TRACKS_TCL
DIE_AREA = "0 0 24 37.8"
CORE_AREA = "0.96 0 23.04 37.8"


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


def write_netlist(directory, instances):
    nets = [f"n{index}" for index in range(len(instances) + 1)]
    lines = ["module probe ();", f"  wire {', '.join(nets)};"]
    for index, (name, master) in enumerate(instances):
        if master in (SINGLE, DOUBLE):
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


def run_openroad(openroad, directory, site_lef, template, placements=()):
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
    if placements:
        script += [
            f"place_inst -name {name} -location {{{x} {y}}} -status {status}"
            for name, _, x, y, status in placements
        ]
        script.append(REPORT_PLACEMENT)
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
    assert run.returncode == 0 and "done" in figures, f"openroad stopped early:\n{log}"
    return figures, log


# CHECKS

def check_template_figures(figures, template):
    dbu = int(figures["dbu"])
    tolerance = 0.5 / dbu

    def micron(name):
        return int(figures[name]) / dbu

    measured = {
        "row height": (micron("row_height"), template.number("site.height")),
        "site width": (micron("site_width"), template.number("site.width")),
    }
    problems = []
    for layer in row_template.TEMPLATE_LAYERS:
        key = layer.lower()
        pitch = micron(f"{layer}.pitch")
        origin = int(figures[f"{layer}.origin"]) - int(figures[f"{layer}.die"])
        offset = origin % int(figures[f"{layer}.pitch"]) / dbu
        measured[f"{layer} pitch"] = (pitch, template.number(f"{key}.pitch"))
        measured[f"{layer} offset"] = (offset, template.number(f"{key}.offset"))
        direction = figures[f"{layer}.direction"]
        if direction != template.text(f"{key}.direction"):
            problems.append(f"{layer} tracks run {direction}, template says {template.text(f'{key}.direction')}")
    for label, (value, expected) in measured.items():
        if not math.isclose(value, expected, abs_tol=tolerance):
            problems.append(f"{label} is {value:g} um, template says {expected:g} um")
    if problems:
        raise AssertionError("; ".join(problems))


# R0 rows carry VSS on their bottom edge, as the cells do unflipped
def rails(figures):
    height = int(figures["row_height"])
    nets = {}
    for name, value in figures.items():
        if name.startswith("row."):
            y, orient = value.split()
            bottom, top = ("VSS", "VDD") if orient == "R0" else ("VDD", "VSS")
            for position, net in ((int(y), bottom), (int(y) + height, top)):
                assert nets.setdefault(position, net) == net, f"rows disagree on the rail at {position} dbu"
    return nets


def instance(figures, name):
    x, y, orient, status = figures[f"inst.{name}"].split()
    return int(x), int(y), orient, status


class RailMismatch(AssertionError):
    pass


def check_double_rails(figures):
    height = int(figures["row_height"])
    _, y, _, _ = instance(figures, "double")
    row_rails = rails(figures)
    found = [row_rails.get(y + row * height) for row in range(3)]
    if found != ["VSS", "VDD", "VSS"]:
        raise RailMismatch(
            f"double-height cell at y {y} dbu sits on rails {'-'.join(map(str, found))}, its own are VSS-VDD-VSS"
        )


def check_placement_clean(figures, log):
    assert figures["placement_check"] == "passed", log
    assert not re.search(r"check failed", log), log


def double_height_placements(double_y, double_status="PLACED"):
    placements = [("double", DOUBLE, 10.08, double_y, double_status)]
    placements += [
        (f"single{index}", SINGLE, 9.6 + 0.3 * index, double_y + 1.0, "PLACED") for index in range(4)
    ]
    placements += [
        (f"library{index}", macro, 8.0 + 1.1 * index, double_y + 8.0, "PLACED")
        for index, macro in enumerate(library_macros())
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


# GARBLED TEMPLATE

def drop_key(text, table, key):
    lines = []
    section = None
    dropped = False
    for line in text.splitlines(keepends=True):
        header = re.match(r"\s*\[(\S+)\]\s*$", line)
        if header:
            section = header.group(1)
        elif section == table and re.match(rf"\s*{key}\s*=", line):
            dropped = True
            continue
        lines.append(line)
    assert dropped, f"{table}.{key} not in the template"
    return "".join(lines)


def test_missing_key_names_key_and_file(tmp_path):
    garbled = tmp_path / "template.toml"
    garbled.write_text(drop_key(row_template.TEMPLATE_TOML.read_text(), "metal2", "pitch"))
    with pytest.raises(row_template.TemplateError, match=r"metal2\.pitch") as error:
        row_template.load(garbled)
    assert str(garbled) in str(error.value)


def test_missing_key_read_later_names_key(tmp_path):
    garbled = tmp_path / "template.toml"
    garbled.write_text(drop_key(row_template.TEMPLATE_TOML.read_text(), "nwell", "bottom"))
    with pytest.raises(row_template.TemplateError, match=r"missing key nwell\.bottom"):
        row_template.load(garbled).number("nwell.bottom")


def test_missing_file_names_file(tmp_path):
    with pytest.raises(row_template.TemplateError, match="absent.toml: file not found"):
        row_template.load(tmp_path / "absent.toml")


# OPENROAD

def test_openroad_reads_template(tmp_path, template, openroad):
    figures, _ = run_openroad(openroad, tmp_path, SITE_LEF, template)
    check_template_figures(figures, template)


def test_openroad_catches_wrong_site_height(tmp_path, template, openroad):
    site = SITE_LEF.read_text()
    wrong = site.replace(f"BY {row_template.micron(template.number('site.height'))} ;", "BY 3.78 ;")
    assert wrong != site
    wrong_lef = tmp_path / "wrong_site.lef"
    wrong_lef.write_text(wrong)
    figures, _ = run_openroad(openroad, tmp_path, wrong_lef, template)
    with pytest.raises(AssertionError, match="row height is 3.78 um"):
        check_template_figures(figures, template)


def test_placer_accepts_double_height_cell(tmp_path, template, openroad):
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, double_height_placements(1.0))
    check_placement_clean(figures, log)
    check_double_rails(figures)


@pytest.mark.xfail(
    strict=True,
    raises=RailMismatch,
    reason=(
        "detailed_placement snaps a 15.12 um cell to the nearest yo_site row of either parity; "
        "from y 9 um it lands on the MX row at 7.56 um, so its VSS-VDD-VSS rails sit on VDD-VSS-VDD, "
        "and check_placement has no rail check to report it"
    ),
)
def test_placer_keeps_rails_of_double_height_cell(tmp_path, template, openroad):
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, double_height_placements(9.0))
    check_placement_clean(figures, log)
    check_double_rails(figures)


def test_placement_check_sees_overlap(tmp_path, template, openroad):
    placements = [("double", DOUBLE, 10.08, 0, "FIRM"), ("single0", SINGLE, 10.56, 7.56, "FIRM")]
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements)
    with pytest.raises(AssertionError):
        check_placement_clean(figures, log)
    assert re.search(r"^ single0 .*overlaps double ", log, re.MULTILINE), log


def test_placer_keeps_firm_double_height_cell(tmp_path, template, openroad):
    placements = double_height_placements(15.12, "FIRM")
    figures, log = run_openroad(openroad, tmp_path, SITE_LEF, template, placements)
    check_placement_clean(figures, log)
    check_double_rails(figures)
    x, y, _, status = instance(figures, "double")
    assert (x, y, status) == (10080, 15120, "FIRM")
