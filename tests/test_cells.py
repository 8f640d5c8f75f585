import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail import cells as descriptions  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cells"
CONFIG = tomllib.loads((ROOT / "signoff" / "yokedrail.toml").read_text())
ARRAY = "yo_abut_array"


def described():
    return descriptions.load()


# SIGN-OFF CONFIGURATION

def test_signoff_lists_every_described_cell_and_the_array():
    assert sorted(CONFIG["library"]["cells"]) == sorted([*described(), ARRAY])


def test_committed_views_exist_for_every_cell():
    for name, data in described().items():
        assert (ROOT / "spice" / f"{name}.spice").is_file(), name
        if data["drawn"]:
            assert (ROOT / "lef" / f"{name}.lef").is_file(), name
            assert (ROOT / "verilog" / f"{name}.v").is_file(), name
    assert not {path.stem for path in (ROOT / "lef").glob("*.lef")} - {name for name, data in described().items() if data["drawn"]}


def test_a_cell_with_no_layout_has_no_views_in_signoff():
    entries = {entry["name"]: entry for entry in CONFIG["cell"]}
    for name, data in described().items():
        if not data["drawn"]:
            assert {key: entries[name].get(key) for key in ("layout", "lef", "verilog")} == {"layout": "", "lef": "", "verilog": ""}


def test_rebuilt_covers_every_characterised_model():
    compared = {entry["committed"] for entry in CONFIG["rebuilt"]}
    for name, data in described().items():
        if data["characterised"]:
            assert f"verilog/{name}.v" in compared, name
    assert {"lib/*.lib", "lef/*.lef", "spice/*.spice", f"verilog/{ARRAY}.v"} <= compared


def test_ports_get_direction_and_use():
    ports = descriptions.ports(described()["yo_cvsl_and2"])
    assert ports["A_B"] == ("input", "signal") and ports["ZB"] == ("output", "signal")
    assert ports["IDD"] == ("inout", "current") and ports["VDD"] == ("inout", "power") and ports["VSS"] == ("inout", "ground")


def test_open_bias_pin_is_a_current_input():
    ports = descriptions.ports(described()["yo_cscd"])
    assert ports["SENSE"] == ("input", "current") and ports["DONE"] == ("output", "signal")


def test_pairs_make_the_legal_expression():
    assert descriptions.legal(described()["yo_cvsl_and2"]) == "!(A & A_B) & !(B & B_B)"
    assert descriptions.legal({"pairs": [["A", "A_B"]], "legal": "!C"}) == "!(A & A_B) & (!C)"
    assert descriptions.legal({"legal": "!C"}) == "!C"
    assert descriptions.legal({}) == "1"


# BAD DESCRIPTIONS

@pytest.mark.parametrize("case, says", [
    ("wrong_name", "name must be wrong_name"),
    ("no_ports", "ports is not a list of names"),
    ("characterised_word", "characterised is not true or false"),
    ("no_function", "needs a [function] table"),
    ("pair_not_ports", "is not two of its ports"),
    ("no_kit", "[datasheet] has no kit cell"),
    ("missing_notes", "notes cells/missing_notes/absent.rst are missing"),
    ("figures_not_names", "the datasheet's figures are not a table of benches, each with a list of figure names"),
    ("figures_empty", "the datasheet's figures are not a table of benches, each with a list of figure names"),
    ("figures_without_bench", "the datasheet's figures are read in the run of its bench rows, but it has none"),
    ("garbled", "not TOML"),
    ("drawn_word", "drawn is not true or false"),
    ("characterised_undrawn", "a cell with no layout cannot be characterised"),
])
def test_bad_description_names_its_file(case, says):
    path = CASES / case / f"{case}.toml"
    with pytest.raises(descriptions.DescriptionError, match=re.escape(f"{path}: ")) as raised:
        descriptions.read(path)
    assert says in str(raised.value)


def test_datasheet_figures_follow_the_bench_rows_on_the_command_line():
    sheet = {"kit": "sg13g2_inv_1", "bench": ["probe_swing"], "figures": {"probe_level": ["low_v"], "probe_sense": ["peak_ua", "width_ns"]}}
    assert descriptions.datasheet_arguments("yo_probe", {"datasheet": sheet}) == [
        "yo_probe", "sg13g2_inv_1", "doc/cells/yo_probe.rst", "--bench", descriptions.VALUES, "probe_swing",
        "--figure", "probe_level", "low_v", "--figure", "probe_sense", "peak_ua", "width_ns"]


def test_missing_description_is_refused():
    with pytest.raises(descriptions.DescriptionError, match="cannot read"):
        descriptions.read(CASES / "absent" / "absent.toml")


def test_command_line_fails_on_an_unknown_datasheet():
    done = subprocess.run([sys.executable, "-m", "yokedrail.cells", "datasheet", "yo_tap"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no datasheet is described for yo_tap" in done.stderr and not done.stdout


# INCREMENTAL BUILD

def make_dry_run(*words):
    done = subprocess.run(["make", "-n", *words], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return [line for line in done.stdout.splitlines() if line.strip() and not re.match(r"make(\[\d+\])?: ", line)]


def test_second_make_does_nothing():
    assert make_dry_run("all") == []


def test_touching_the_tap_rebuilds_only_its_layout_and_the_array():
    commands = make_dry_run("-W", "cells/yo_tap/yo_tap.stick", "all")
    assert any("yokedrail.stick cells/yo_tap/yo_tap.stick" in line for line in commands), commands
    assert any("yokedrail.array" in line for line in commands), commands
    assert not [line for line in commands if re.search(r"characterise|signoff extract|yokedrail\.verilog|schematics", line)]
    assert not [line for line in commands if "yokedrail.stick" in line and "yo_tap" not in line]
