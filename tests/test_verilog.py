import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail import characterise, verilog  # noqa: E402

TYPICAL = ROOT / "lib" / "yokedrail_tt_3p30V_25C.lib"
INVERTER = ROOT / "verilog" / "yo_inv_x1.v"
CASES = ROOT / "tests" / "cases" / "verilog"
PROBE = CASES / "probe.lib"
PROBE_MODEL = CASES / "yo_probe.v"
PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);", re.M)


@pytest.fixture(scope="module")
def typical():
    return verilog.read_liberty(TYPICAL)


def printed(model):
    """{(related, pin): (rise, fall)} as the specify block of the model prints them."""
    return {(related, pin): (rise, fall) for related, pin, rise, fall in PATH.findall(Path(model).read_text())}


def table(kind):
    """One table of the A to Y arc of yo_inv_x1 in the typical library."""
    cell = next(cell for cell in parse_liberty(TYPICAL.read_text()).get_groups("cell") if cell.args[0] == "yo_inv_x1")
    output = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "Y")
    return output.get_groups("timing")[0].get_groups(kind)[0]


# COMMITTED DELAYS

def test_committed_inverter_delays_match_the_typical_library(typical):
    wanted = {arc: tuple(f"{value:.3f}" for value in pair) for arc, pair in verilog.delays(typical, TYPICAL, "yo_inv_x1").items()}
    assert printed(INVERTER) == wanted


SINGLE = re.compile(r"^\s*\((\w+) => (\w+)\) = ([-\d.]+);", re.M)


def test_committed_cvsl_delays_give_each_arc_its_one_edge(typical):
    found = verilog.delays(typical, TYPICAL, "yo_cvsl_and2")
    assert found["A", "Z"][1] is None and found["A_B", "Z"][0] is None
    wanted = {arc: f"{next(value for value in pair if value is not None):.3f}" for arc, pair in found.items()}
    model = (ROOT / "verilog" / "yo_cvsl_and2.v").read_text()
    assert {(related, pin): delay for related, pin, delay in SINGLE.findall(model)} == wanted
    assert len(wanted) == 8 and not PATH.search(model)


def test_arc_with_neither_delay_table_is_an_error(tmp_path):
    text = TYPICAL.read_text()
    cell = text[text.index("cell (yo_cvsl_and2)"):]
    stripped = text[:text.index("cell (yo_cvsl_and2)")] + re.sub(r"cell_rise \(delay_5x5\) \{.*?\n        \}", "", cell, flags=re.S)
    path = tmp_path / "stripped.lib"
    path.write_text(stripped)
    with pytest.raises(verilog.VerilogError, match="neither cell_rise nor cell_fall"):
        verilog.delays(verilog.read_liberty(path), path, "yo_cvsl_and2")


def test_inverter_delays_match_a_hand_interpolation():
    rise_table, fall_table = table("cell_rise"), table("cell_fall")
    assert list(rise_table.get_array("index_1")[0][1:3]) == [0.06, 0.18]
    assert list(rise_table.get_array("index_2")[0][1:3]) == [0.004, 0.012]

    # 0.1 ns is a third of the way from 0.06 to 0.18; 0.01 pF is three quarters from 0.004 to 0.012
    at_006, at_018 = 2 / 3, 1 / 3
    at_0004, at_0012 = 1 / 4, 3 / 4

    def interpolated(values):
        return (at_006 * at_0004 * values[1][1] + at_006 * at_0012 * values[1][2]
                + at_018 * at_0004 * values[2][1] + at_018 * at_0012 * values[2][2])

    rise, fall = interpolated(rise_table.get_array("values")), interpolated(fall_table.get_array("values"))

    specify_rise, specify_fall = (float(value) for value in printed(INVERTER)["A", "Y"])
    assert abs(specify_rise - rise) < 1e-3 and abs(specify_fall - fall) < 1e-3, (specify_rise, rise, specify_fall, fall)
    assert abs(rise - fall) > 1e-3


def test_reading_at_the_table_corners_gives_the_corner_entries():
    rise_table = table("cell_rise")
    slews, loads = rise_table.get_array("index_1")[0], rise_table.get_array("index_2")[0]
    values = rise_table.get_array("values")
    assert verilog.table_delay(rise_table, slews[0], loads[0], "rise") == values[0][0]
    assert verilog.table_delay(rise_table, slews[-1], loads[-1], "rise") == values[-1][-1]


@pytest.mark.parametrize("slew_scale, load_scale, edge", [
    (1.001, 1, -1), (1, 1.001, -1), (0.999, 1, 0), (1, 0.999, 0),
], ids=["above index_1", "above index_2", "below index_1", "below index_2"])
def test_reading_just_past_a_table_edge_fails(slew_scale, load_scale, edge):
    rise_table = table("cell_rise")
    slew, load = rise_table.get_array("index_1")[0][edge], rise_table.get_array("index_2")[0][edge]
    with pytest.raises(verilog.VerilogError, match=r"rise: \(.*\) lies outside the table"):
        verilog.table_delay(rise_table, slew * slew_scale, load * load_scale, "rise")


# WRITER

def test_writer_is_idempotent(tmp_path):
    assert verilog.main([str(TYPICAL), str(tmp_path / "once"), str(INVERTER)]) == 0
    assert verilog.main([str(TYPICAL), str(tmp_path / "twice"), str(tmp_path / "once" / INVERTER.name)]) == 0
    assert (tmp_path / "twice" / INVERTER.name).read_text() == (tmp_path / "once" / INVERTER.name).read_text()


def test_probe_delays_are_the_table_entries_at_the_stated_point(tmp_path):
    assert verilog.main([str(PROBE), str(tmp_path / "out"), str(PROBE_MODEL)]) == 0
    assert printed(tmp_path / "out" / PROBE_MODEL.name) == {("A", "Y"): ("0.080", "0.070")}


def test_zero_delay_at_the_stated_point_is_written(tmp_path):
    assert verilog.main([str(CASES / "zero_delay.lib"), str(tmp_path / "out"), str(PROBE_MODEL)]) == 0
    assert printed(tmp_path / "out" / PROBE_MODEL.name) == {("A", "Y"): ("0.080", "0.000")}


def refused(tmp_path, capsys, arguments, words):
    """Runs the writer into a folder that does not exist yet, and expects an error with words and nothing written."""
    out = tmp_path / "out"
    assert verilog.main([str(arguments[0]), str(out)] + [str(argument) for argument in arguments[1:]]) == 1
    assert not out.exists()
    assert words in capsys.readouterr().err


def test_negative_delay_at_the_stated_point_is_refused(tmp_path, capsys):
    lib = CASES / "negative_delay.lib"
    refused(tmp_path, capsys, [lib, PROBE_MODEL], f"{lib}: yo_probe A to Y: a negative delay (-0.001 ns) at the stated point")


def test_model_with_two_specify_blocks_is_refused(tmp_path, capsys):
    model = CASES / "two_specify" / "yo_probe.v"
    refused(tmp_path, capsys, [PROBE, model], f"{model}: 2 specify blocks, where the writer rewrites one")


def test_specify_block_indented_otherwise_is_refused(tmp_path, capsys):
    model = tmp_path / "yo_probe.v"
    model.write_text(PROBE_MODEL.read_text().replace("\nendmodule", "\n  specify\n  endspecify\n\nendmodule"))
    refused(tmp_path, capsys, [PROBE, model], f"{model}: its specify block does not start and end four spaces in")


def test_model_without_endmodule_is_refused(tmp_path, capsys):
    model = tmp_path / "yo_probe.v"
    model.write_text(PROBE_MODEL.read_text().replace("endmodule", ""))
    refused(tmp_path, capsys, [PROBE, model], f"{model}: no endmodule in the model")


def test_missing_and_binary_models_are_refused(tmp_path, capsys):
    refused(tmp_path, capsys, [PROBE, tmp_path / "yo_probe.v"], f"{tmp_path / 'yo_probe.v'}: cannot read")
    binary = tmp_path / "binary" / "yo_probe.v"
    binary.parent.mkdir()
    binary.write_bytes((CASES / "garbage.lib").read_bytes())
    refused(tmp_path, capsys, [PROBE, binary], f"{binary}: not text")


def test_two_models_of_one_name_are_refused(tmp_path, capsys):
    model = CASES / "two_specify" / "yo_probe.v"
    refused(tmp_path, capsys, [PROBE, PROBE_MODEL, model], f"{model}: a second model named yo_probe.v")


def test_missing_library_with_no_models_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, [tmp_path / "absent.lib"], f"{tmp_path / 'absent.lib'}: cannot read")


def test_no_models_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, [PROBE], f"no model given to write the delays of {PROBE} into")


def test_no_arguments_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as raised:
        verilog.main([])
    assert raised.value.code == 2
    assert "the following arguments are required: lib, out" in capsys.readouterr().err


def test_library_without_the_cell_is_an_error(typical):
    with pytest.raises(verilog.VerilogError, match="yo_absent"):
        verilog.delays(typical, TYPICAL, "yo_absent")


def test_missing_library_is_an_error(tmp_path):
    with pytest.raises(verilog.VerilogError, match="cannot read"):
        verilog.read_liberty(tmp_path / "absent.lib")


# GARBLED LIBERTY

@pytest.mark.parametrize("case, words", [
    ("short_values_row.lib", "yo_probe A to Y cell_fall: values row 2 does not match index_2: 2 against 3 numbers"),
    ("not_liberty.lib", "line 4: not Liberty"),
    ("garbage.lib", "not Liberty, as it is not text"),
])
def test_garbled_library_case_is_refused(tmp_path, capsys, case, words):
    refused(tmp_path, capsys, [CASES / case, PROBE_MODEL], f"{CASES / case}: {words}")


TIMING = re.search(r"      timing \(\) \{.*?\n      \}\n", PROBE.read_text(), re.S)[0]


@pytest.mark.parametrize("old, new, words", [
    ('related_pin : "A";', "", "yo_probe Y has a timing group with no related_pin"),
    (TIMING, TIMING * 2, "yo_probe A to Y: two timing groups"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is"),
], ids=["no related pin", "two timing groups", "time unit"])
def test_garbled_library_is_refused(tmp_path, capsys, old, new, words):
    lib = tmp_path / "probe.lib"
    assert old in PROBE.read_text()
    lib.write_text(PROBE.read_text().replace(old, new))
    refused(tmp_path, capsys, [lib, PROBE_MODEL], f"{lib}: {words}")


# SIMULATION

@pytest.mark.parametrize("defines, power", [([], ""), (["-DUSE_POWER_PINS"], ", .VDD(VDD), .VSS(VSS)")],
                         ids=["logic only", "with power pins"])
def test_zero_delay_model_inverts(tmp_path, defines, power):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH; the model cannot be simulated without it")
    assert "specify" in INVERTER.read_text()
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "    reg A;",
        "    wire Y;",
        "    supply1 VDD;",
        "    supply0 VSS;",
        f"    yo_inv_x1 inverter (.A(A), .Y(Y){power});",
        "    initial begin",
        '        A = 0; #1 $display("%b %b", A, Y);',
        '        A = 1; #1 $display("%b %b", A, Y);',
        "        $finish;",
        "    end",
        "endmodule",
        ""]))
    subprocess.run(["iverilog", *defines, "-o", str(tmp_path / "bench.vvp"), str(bench), str(INVERTER)], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True)
    assert done.stdout.split("\n")[:2] == ["0 1", "1 0"], done.stdout


# FORM

MODELS = sorted((ROOT / "verilog").glob("*.v"))
BLOCK = ROOT / "blocks" / "rows" / "rows.v"


def elaborated(tmp_path, sources, defines=()):
    """iverilog's messages on the sources, and whether it elaborated them."""
    done = subprocess.run(["iverilog", *defines, "-o", str(tmp_path / "probe.vvp"), *map(str, sources)],
                          capture_output=True, text=True)
    return done.returncode == 0, done.stderr


@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.stem)
def test_model_is_a_cell_with_every_net_declared(model):
    directives = [line for line in model.read_text().splitlines()
                  if line.startswith("`") and not line.startswith(("`ifdef USE_POWER_PINS", "`endif"))]
    assert directives == ["`timescale 1ns/1ps", "`default_nettype none", "`celldefine", "`endcelldefine",
                          "`default_nettype wire"]
    assert model.read_text().endswith("`default_nettype wire\n")


@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.stem)
def test_power_ports_exist_only_under_use_power_pins(tmp_path, model):
    bench = tmp_path / "bench.v"
    bench.write_text(f"`timescale 1ns/1ps\nmodule bench;\n    supply1 VDD;\n    supply0 VSS;\n"
                     f"    {model.stem} dut (.VDD(VDD), .VSS(VSS));\nendmodule\n")
    assert elaborated(tmp_path, [bench, model], ["-DUSE_POWER_PINS"]) == (True, "")
    done, messages = elaborated(tmp_path, [bench, model])
    assert not done
    assert "port ``VDD'' is not a port of dut" in messages and "port ``VSS'' is not a port of dut" in messages


def test_cvsl_current_pin_is_a_port_without_power_pins(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns/1ps\nmodule bench;\n    wire IDD;\n    yo_cvsl_and2 dut (.IDD(IDD));\nendmodule\n")
    assert elaborated(tmp_path, [bench, ROOT / "verilog" / "yo_cvsl_and2.v"]) == (True, "")


def lint_block(netlist, defines):
    """Verilator's complaints about the block netlist over the committed models, missing pins among them."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH; the block netlist cannot be linted without it")
    # Specify blocks are beyond Verilator, and the UDPs are named after their cell, not their file.
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-SPECIFYIGN", "-Wno-DECLFILENAME", *defines,
                           "--top-module", "rows", str(netlist), *map(str, MODELS)], capture_output=True, text=True)
    return [line for line in done.stderr.splitlines() if line.startswith("%")]


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["logic only", "with power pins"])
def test_block_netlist_agrees_with_the_models(defines):
    assert lint_block(BLOCK, defines) == []


def test_block_instance_without_its_power_pins_is_found(tmp_path):
    power = "\n`ifdef USE_POWER_PINS\n        , .VDD(VDD), .VSS(VSS)\n`endif\n    );"
    text = BLOCK.read_text()
    assert f"yo_c2r join_gate (.A(z_out), .B(a_out), .CLR(clear), .Q(q_out){power}" in text
    netlist = tmp_path / "rows.v"
    netlist.write_text(text.replace(f".Q(q_out){power}", ".Q(q_out));"))
    assert lint_block(netlist, []) == []
    complaints = lint_block(netlist, ["-DUSE_POWER_PINS"])
    assert any("PINMISSING" in line and "'VDD'" in line for line in complaints), complaints


# SENSOR

SENSOR_MODEL = ROOT / "verilog" / "yo_cscd.v"


@pytest.fixture(scope="module")
def sensor(tmp_path_factory):
    """The committed description of yo_cscd, with an area that the tests do not read."""
    lef = tmp_path_factory.mktemp("lef") / "yo_cscd.lef"
    lef.write_text("MACRO yo_cscd\n  SIZE 60 BY 15.12 ;\nEND yo_cscd\n")
    return characterise.load_cell(ROOT / "cells" / "yo_cscd" / "yo_cscd.toml", lef)


def sensor_runs(sensor):
    """Every move from every state that a run reaches, and a CLR pulse after DONE has risen with REQ held high."""
    runs = [path + [characterise.flipped(sensor, vector, pin)]
            for (vector, _), path in characterise.reached(sensor).items() for pin in sensor.inputs]
    return runs + [[(0, 0), (1, 0), (1, 1), (1, 0)], [(0, 1), (1, 1), (1, 0)]]


def described_done(sensor, run):
    state = characterise.next_state(sensor, run[0], (None,) * len(sensor.nodes))
    for vector in run[1:]:
        state = characterise.next_state(sensor, vector, state)
    return characterise.shown(sensor, run[-1], state)["DONE"]


def test_sensor_model_follows_its_description_over_every_move(tmp_path, sensor):
    runs = sensor_runs(sensor)
    lines = ["`timescale 1ns/1ps", "module bench;"]
    for k, run in enumerate(runs):
        lines += [f"    reg req{k}, clr{k};", f"    wire done{k};",
                  f"    yo_cscd dut{k} (.SENSE(), .REQ(req{k}), .CLR(clr{k}), .DONE(done{k}));"]
    lines.append("    initial begin")
    for step in range(max(map(len, runs))):
        lines += [f"        req{k} = {run[step][0]}; clr{k} = {run[step][1]};" for k, run in enumerate(runs) if step < len(run)]
        lines.append("        #10;")
    lines += [f'        $display("DONE {k} %b", done{k});' for k in range(len(runs))]
    lines += ["        $finish;", "    end", "endmodule", ""]
    (tmp_path / "bench.v").write_text("\n".join(lines))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"), str(SENSOR_MODEL)],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True).stdout
    found = dict(re.findall(r"^DONE (\d+) (\S)$", text, re.M))
    assert [found[str(k)] for k in range(len(runs))] == [str(described_done(sensor, run)) for run in runs], runs


def test_sensor_model_is_unknown_after_power_up_with_req_high_and_clr_low(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns/1ps\nmodule bench;\n    reg REQ, CLR;\n    wire DONE;\n"
                     "    yo_cscd dut (.SENSE(), .REQ(REQ), .CLR(CLR), .DONE(DONE));\n"
                     '    initial begin\n        REQ = 1; CLR = 0; #10 $display("%b", DONE);\n'
                     '        CLR = 1; #10 CLR = 0; #10 $display("%b", DONE);\n        $finish;\n    end\nendmodule\n')
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench), str(SENSOR_MODEL)], check=True)
    text = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True).stdout
    assert text.split()[:2] == ["x", "0"]


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["logic only", "with power pins"])
def test_sensor_model_passes_lint_where_a_block_would_hold_it(defines):
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-SPECIFYIGN", "-Wno-DECLFILENAME", *defines,
                           "--top-module", "yo_cscd", str(SENSOR_MODEL)], capture_output=True, text=True)
    assert [line for line in done.stderr.splitlines() if line.startswith("%")] == []


def test_sensor_specify_block_comes_from_its_liberty_arcs(tmp_path, sensor):
    """The writer gives REQ both edges and CLR its falling edge alone, from a library of made-up tables."""
    results = {}
    for pin in sensor.inputs:
        figures = []
        for event in (event for event in characterise.events(sensor) if event.related == pin):
            delay = 3.5 if event.switched[0][1] else 0.2 if pin == "REQ" else 0.15
            grid = [[delay] * len(characterise.LOADS_PF) for _ in characterise.SLEWS_NS]
            figures.append({"delay": {"DONE": grid}, "slew": {"DONE": grid}, "energy": grid, "leakage": {}})
        results[pin] = (figures, {"rise": 0.005, "fall": 0.005})
    corner = characterise.load_corners(ROOT / "signoff" / "yokedrail.limits.toml")[0]
    lib = tmp_path / "sensor.lib"
    lib.write_text(characterise.library_text(corner, [sensor], {"yo_cscd": results | {None: {"SENSE": 0.014}}}))
    assert verilog.main([str(lib), str(tmp_path / "out"), str(SENSOR_MODEL)]) == 0
    written = (tmp_path / "out" / SENSOR_MODEL.name).read_text()
    assert printed(tmp_path / "out" / SENSOR_MODEL.name) == {("REQ", "DONE"): ("3.500", "0.200")}
    assert {(related, pin): delay for related, pin, delay in SINGLE.findall(written)} == {("CLR", "DONE"): "0.150"}
