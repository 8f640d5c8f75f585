import os
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.characterise import load_corners, parse_measures, run_deck  # noqa: E402
from yokedrail.level import LevelError, high_figures, hold_figures, main, read_waveform, rising_edges  # noqa: E402

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT_ROOT / "libs.tech/ngspice/models/cornerMOShv.lib"
LIMITS = ROOT / "signoff" / "yokedrail.limits.toml"
CASES = ROOT / "tests" / "cases" / "level"
TABLES = ROOT / "tests" / "cases" / "waveform"
VDD = 3.0
UPPER = 0.7 * VDD
Z, ZB = "v(yo_cvsl_and2_z)", "v(yo_cvsl_and2_zb)"
INPUTS = ("v(a)", "v(a_b)", "v(b)", "v(b_b)")


# SYNTHETIC WAVEFORMS

def write_table(path, points, stop_ns, step_ns=0.007):
    """A wrdata table of piecewise-linear columns, sampled on a grid and at every corner, so that interpolation is exact."""
    corners = {time for column in points.values() for time, _ in column if time <= stop_ns}
    time = numpy.union1d(numpy.arange(0, stop_ns, step_ns), sorted(corners | {stop_ns}))
    columns = {"v(vdd)": numpy.full(len(time), VDD)}
    columns |= {name: numpy.interp(time, *zip(*column)) for name, column in points.items()}
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{value:.15e}" for value in (t * 1e-9, *(column[at] for column in columns.values())))
              for at, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return path


def edge(start, level):
    """A rise from 0 V at start (ns) that passes VDD/2 at start + 1.5 ns and stands at level 1 ns later."""
    return [(start, 0.0), (start + 2, 2.0), (start + 3, 2 * level - 2.0)]


def rise_ns(level):
    """The 30-70% time of edge(): 30% falls on the first segment, 70% on the second."""
    return 2 + (UPPER - 2.0) / (2 * level - 4.0) - 0.3 * VDD


def run(argv, capsys):
    code = main(argv)
    out, err = capsys.readouterr()
    return code, out, err


# LEVEL 1 NS AFTER THE CROSSING

@pytest.mark.parametrize("level", [UPPER + 0.3 + 0.001, UPPER + 0.3 - 0.001])
def test_level_is_read_1_ns_after_the_50_percent_crossing(tmp_path, level):
    path = write_table(tmp_path / "level.txt", {Z: edge(10, level), ZB: edge(40, 2.45)}, 60)
    waveform = read_waveform(path)
    crossing, = rising_edges(waveform, Z, VDD)
    assert crossing.crossing == pytest.approx(11.5e-9, rel=0, abs=1e-18)
    figures = high_figures(waveform)
    assert figures["high_margin_v"] == pytest.approx(level - UPPER, rel=0, abs=1e-9)
    assert figures["yo_cvsl_and2_z_rise_ns"] == pytest.approx(rise_ns(level), rel=0, abs=1e-9)


@pytest.mark.parametrize("z_level, zb_level", [(2.35, 2.25), (2.25, 2.35)])
def test_least_level_is_taken_over_both_outputs(tmp_path, z_level, zb_level):
    path = write_table(tmp_path / "level.txt", {Z: edge(10, z_level), ZB: edge(40, zb_level)}, 60)
    figures = high_figures(read_waveform(path))
    assert figures["high_margin_v"] == pytest.approx(min(z_level, zb_level) - UPPER, rel=0, abs=1e-9)
    assert figures["yo_cvsl_and2_z_level_v"] == pytest.approx(z_level, rel=0, abs=1e-9)
    assert figures["yo_cvsl_and2_zb_level_v"] == pytest.approx(zb_level, rel=0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(2.35, 2.25), (2.25, 2.35)])
def test_least_level_and_slowest_rise_are_taken_over_the_edges_of_one_output(tmp_path, first, second):
    z = edge(10, first) + [(30, 2 * first - 2.0), (30.1, 0.0)] + edge(40, second)
    path = write_table(tmp_path / "level.txt", {Z: z, ZB: edge(70, 2.45)}, 90)
    figures = high_figures(read_waveform(path))
    assert figures["yo_cvsl_and2_z_level_v"] == pytest.approx(min(first, second), rel=0, abs=1e-9)
    assert figures["yo_cvsl_and2_z_rise_ns"] == pytest.approx(rise_ns(min(first, second)), rel=0, abs=1e-9)


def test_figures_are_printed_as_name_and_number(tmp_path, capsys):
    path = write_table(tmp_path / "level.txt", {Z: edge(10, 2.35), ZB: edge(40, 2.25)}, 60)
    code, out, _ = run(["high", str(path)], capsys)
    assert code == 0
    assert out.splitlines()[0] == "high_margin_v = 0.1500"


# LEVEL INPUTS THAT MUST FAIL

def test_missing_waveform_fails(tmp_path, capsys):
    code, out, err = run(["high", str(tmp_path / "cvsl_level.txt")], capsys)
    assert code != 0 and out == ""
    assert "cannot read" in err


@pytest.mark.parametrize("case, says", [("short_line.txt", "line 3 has 3 values for 4 columns"),
                                        ("not_a_number.txt", "line 3 holds something that is not a number")])
def test_garbled_waveform_fails(capsys, case, says):
    code, out, err = run(["high", str(CASES / case)], capsys)
    assert code != 0 and out == ""
    assert says in err


def test_output_that_never_crosses_50_percent_fails(tmp_path, capsys):
    path = write_table(tmp_path / "level.txt", {Z: edge(10, 2.35), ZB: [(40, 0.0), (42, 1.4)]}, 60)
    code, out, err = run(["high", str(path)], capsys)
    assert code != 0 and out == ""
    assert "yo_cvsl_and2_zb never rises through 1.500 V" in err


def test_output_that_never_reaches_70_percent_fails(tmp_path, capsys):
    path = write_table(tmp_path / "level.txt", {Z: edge(10, 2.35), ZB: [(40, 0.0), (42, 2.0)]}, 60)
    code, out, err = run(["high", str(path)], capsys)
    assert code != 0 and out == ""
    assert "never reaches 2.100 V" in err


def test_data_ending_within_1_ns_of_the_crossing_fails(tmp_path):
    path = write_table(tmp_path / "level.txt", {Z: edge(10, 2.35), ZB: edge(40, 2.35)}, 42)
    with pytest.raises(LevelError, match="less than 1 ns after"):
        high_figures(read_waveform(path))


def test_supply_ramp_in_the_data_fails(tmp_path):
    path = write_table(tmp_path / "level.txt", {Z: edge(10, 2.35), ZB: edge(40, 2.35)}, 60)
    text = path.read_text().splitlines()
    first = text[1].split()
    text[1] = " ".join([first[0], "0.0", *first[2:]])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(LevelError, match="moves by more than"):
        high_figures(read_waveform(path))


# HOLD IN THE SPACER

def spacer_table(path, z, zb):
    """Word 11 from 0 to 100 ns and a spacer from 100.1 ns to 1100 ns; z and zb are extra output points."""
    word = [(0, VDD), (100, VDD), (100.1, 0.0)]
    points = {"v(a)": word, "v(a_b)": [(0, 0.0)], "v(b)": word, "v(b_b)": [(0, 0.0)]}
    return write_table(path, points | {Z: [(0, 2.6), *z], ZB: [(0, 0.0), *zb]}, 1100, step_ns=0.3)


@pytest.mark.parametrize("peak, lost", [(0.1 * VDD - 0.001, 0), (0.1 * VDD + 0.001, 1)])
def test_low_is_lost_above_10_percent_of_vdd(tmp_path, peak, lost):
    path = spacer_table(tmp_path / "spacer.txt", [], [(100.1, 0.0), (1100, peak)])
    figures = hold_figures(read_waveform(path))
    assert figures["lost_states"] == lost
    assert figures["spacer_drift_v"] == pytest.approx(peak, rel=0, abs=1e-9)


@pytest.mark.parametrize("dip, lost", [(0.1 * VDD - 0.001, 0), (0.1 * VDD + 0.001, 1)])
def test_high_is_lost_10_percent_of_vdd_below_its_valid_level(tmp_path, dip, lost):
    path = spacer_table(tmp_path / "spacer.txt", [(100.1, 2.6), (1100, 2.6 - dip)], [])
    assert hold_figures(read_waveform(path))["lost_states"] == lost


@pytest.mark.parametrize("z_drop, zb_rise", [(0.05, 0.02), (0.02, 0.05)])
def test_worst_drift_is_taken_over_both_outputs(tmp_path, z_drop, zb_rise):
    path = spacer_table(tmp_path / "spacer.txt", [(100.1, 2.6), (1100, 2.6 - z_drop)], [(100.1, 0.0), (1100, zb_rise)])
    figures = hold_figures(read_waveform(path))
    assert figures == {"lost_states": 0, "held_states": 2, "spacer_drift_v": pytest.approx(0.05, rel=0, abs=1e-9)}


def test_coupling_kick_counts_against_the_valid_level_but_not_as_drift(tmp_path):
    path = spacer_table(tmp_path / "spacer.txt", [(100, 2.6), (100.05, 2.2), (1100, 2.25)], [])
    figures = hold_figures(read_waveform(path))
    assert figures["lost_states"] == 1
    assert figures["spacer_drift_v"] == pytest.approx(0.0, rel=0, abs=1e-9)


def test_waveform_without_a_spacer_fails(tmp_path, capsys):
    points = {name: [(0, 0.0)] for name in INPUTS} | {"v(a)": [(0, VDD)], Z: [(0, 2.6)], ZB: [(0, 0.0)]}
    path = write_table(tmp_path / "spacer.txt", points, 100, step_ns=0.3)
    code, out, err = run(["hold", str(path)], capsys)
    assert code != 0 and out == ""
    assert "no spacer follows a valid word" in err


def test_waveform_without_inputs_fails(tmp_path, capsys):
    path = write_table(tmp_path / "spacer.txt", {Z: [(0, 2.6)], ZB: [(0, 0.0)]}, 100, step_ns=0.3)
    code, out, err = run(["hold", str(path)], capsys)
    assert code != 0 and out == ""
    assert "no column v(a)" in err


# TABLES THAT THE READER REFUSES

# table.txt is a good table, but without the bench's columns.
@pytest.mark.parametrize("case", ["absent.txt", *sorted(path.name for path in TABLES.glob("*.txt"))])
@pytest.mark.parametrize("measure", ["high", "hold"])
def test_refused_table_prints_one_error_line_and_no_figure(capsys, measure, case):
    path = TABLES / case
    code, out, err = run([measure, str(path)], capsys)
    assert code != 0 and out == ""
    assert err.startswith(f"error: {path}: ") and err.count("\n") == 1


# SECOND SIMULATION

RUN = ROOT / "build" / "signoff" / "yokedrail" / "spec" / "cvsl_level" / "tt_3p30V_25C"


def signed_off_file(name):
    path = RUN / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make signoff first")
    return path


def with_header(deck, corner):
    title, *body = deck.splitlines()
    header = [f".lib {MODELS} mos_{corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".include {signed_off_file('cells.spice')}"]
    return "\n".join([title, *header, *body]) + "\n"


def plain_deck(vdd):
    """Word 11 and then word 10 after a reset, each after a spacer, with ngspice's own measures.

    Words and spacers last 20 ns, not the bench's 100 ns, which moves the levels at tt by less than 1 mV."""
    half = 0.5 * vdd
    return f"""* yo_cvsl_and2 edges measured by ngspice
Vdd vdd 0 pwl(0 0 10n {vdd})
Vidd idd 0 pwl(0 0 10n 0.8)
Va a 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd})
Va_b a_b 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
Vb b 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
Vb_b b_b 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 100n 0 100.1n {vdd})
Xcell a a_b b b_b z zb idd vdd 0 yo_cvsl_and2
Cz z 0 12.3f
Czb zb 0 12.3f
.control
tran 5p 110n
meas tran z_cross when v(z)={half} rise=1 td=50n
meas tran zb_cross when v(zb)={half} rise=1 td=50n
let z_read = z_cross + 1n
let zb_read = zb_cross + 1n
meas tran z_level find v(z) at=$&z_read
meas tran zb_level find v(zb) at=$&zb_read
.endc
.end
"""


def test_figure_agrees_with_plain_measures_of_a_second_simulation(tmp_path):
    """The post script's levels of sign-off's last whole run against ngspice's measures of a short run of one gate."""
    corner, = [corner for corner in load_corners(LIMITS) if corner.process == "tt"]
    figures = high_figures(read_waveform(signed_off_file("cvsl_level.txt")))
    text, _ = run_deck(tmp_path / "plain", with_header(plain_deck(corner.vdd), corner), KIT_ROOT)
    plain = parse_measures(text, ["z_level", "zb_level"])
    # Reading 0.5 ns or 2 ns after the crossing moves the level by about 0.2 V.
    assert figures["yo_cvsl_and2_z_level_v"] == pytest.approx(plain["z_level"], rel=0, abs=0.01)
    assert figures["yo_cvsl_and2_zb_level_v"] == pytest.approx(plain["zb_level"], rel=0, abs=0.01)
    least = min(plain["z_level"], plain["zb_level"]) - 0.7 * corner.vdd
    assert figures["high_margin_v"] == pytest.approx(least, rel=0, abs=0.01)
