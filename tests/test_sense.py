import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.characterise import load_corners, parse_measures, run_deck  # noqa: E402
from yokedrail.replay import replay_deck  # noqa: E402
from yokedrail.sense import LEAD_NS, SENSED, STANDING_NS, TRIGGERS, WINDOW_NS, main, measure, read_sensed  # noqa: E402

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "yokedrail.limits.toml"
BENCH = ROOT / "benches" / "cvsl_sense.sp"
CASES = ROOT / "tests" / "cases" / "sense"
TABLES = ROOT / "tests" / "cases" / "waveform"
TYPICAL, SLOW = "tt_3p30V_25C", "ss_3p00V_125C"


def run(capsys, case, corner):
    code = main([str(CASES / case), corner])
    printed = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed.out, re.M)}
    return code, figures, printed


# WEAKER EDGE

@pytest.mark.parametrize("case, edge, charge, width", [
    ("rise_smaller.txt", "Z rising", 20.0, 1.0),
    ("fall_smaller.txt", "Z falling", 30.0, 1.5),
])
def test_figures_are_those_of_the_smaller_peak(capsys, case, edge, charge, width):
    code, figures, printed = run(capsys, case, TYPICAL)
    assert code == 0, printed.err
    assert figures["peak_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["charge_fc"] == pytest.approx(charge, rel=1e-6)
    assert figures["width_ns"] == pytest.approx(width, rel=1e-6)
    assert figures["peak_over_planned_trip"] == pytest.approx(20.0 / 5.8, rel=1e-5)
    assert f"those of {edge}," in printed.out


# RATIO LIMIT

def test_ratio_just_under_two_is_printed_under_two(capsys):
    code, figures, _ = run(capsys, "ratio_past_limit.txt", SLOW)
    assert code == 0
    assert figures["peak_over_planned_trip"] == pytest.approx(6.38 / 3.2, rel=1e-5)
    assert figures["peak_over_planned_trip"] < 2


def test_planned_trip_follows_the_corner(capsys):
    _, slow, _ = run(capsys, "ratio_past_limit.txt", SLOW)
    _, typical, _ = run(capsys, "ratio_past_limit.txt", TYPICAL)
    assert slow["peak_over_planned_trip"] / typical["peak_over_planned_trip"] == pytest.approx(5.8 / 3.2, rel=1e-5)


# BAD INPUTS

@pytest.mark.parametrize("case, corner, message", [
    ("absent.txt", TYPICAL, "cannot read"),
    ("garbled.txt", TYPICAL, "not a row of 5 numbers"),
    ("flat.txt", TYPICAL, "no pulse"),
    ("output_stays_low.txt", TYPICAL, "Z does not cross"),
    ("rise_smaller.txt", "ff_3p60V_m40C", "no planned trip current"),
])
def test_bad_input_fails_and_prints_no_figure(capsys, case, corner, message):
    code, figures, printed = run(capsys, case, corner)
    assert code != 0
    assert figures == {}
    assert message in printed.err


# table.txt is a good table, but without the bench's columns.
@pytest.mark.parametrize("case", ["absent.txt", *sorted(path.name for path in TABLES.glob("*.txt"))])
def test_refused_table_prints_one_error_line_and_no_figure(capsys, case):
    path = TABLES / case
    code = main([str(path), TYPICAL])
    printed = capsys.readouterr()
    assert code != 0 and printed.out == ""
    assert printed.err.startswith(f"error: {path}: ") and printed.err.count("\n") == 1


# SECOND SIMULATION
# The loaded pulses are those of sign-off's last whole run of the bench, measured by the post script and by ngspice
# on the same waveform played back. The ideal-source run is the short independent run.

RUN = ROOT / "build" / "signoff" / "yokedrail" / "spec" / "cvsl_sense" / TYPICAL


def signed_off_file(name):
    path = RUN / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make signoff first")
    return path


def header(corner):
    return [f"* {BENCH.name} at {corner.name}",
            f".lib {KIT_ROOT / 'libs.tech/ngspice/models/cornerMOShv.lib'} mos_{corner.process}",
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {signed_off_file('cells.spice')}"]


def measures(edges, current):
    """ngspice measures of the standing current, the charge and the top of the pulse after each edge's trigger."""
    lines = []
    for edge, trigger, half in edges:
        lines += [f"meas tran {edge}_at when {trigger}={half:g} rise=last",
                  f"let {edge}_open = {edge}_at - {LEAD_NS:g}n",
                  f"let {edge}_before = {edge}_open - {STANDING_NS:g}n",
                  f"let {edge}_close = {edge}_open + {WINDOW_NS:g}n",
                  f"meas tran {edge}_standing avg {current} from=$&{edge}_before to=$&{edge}_open",
                  f"meas tran {edge}_total integ {current} from=$&{edge}_open to=$&{edge}_close",
                  f"meas tran {edge}_top max {current} from=$&{edge}_open to=$&{edge}_close"]
    return lines


def edges(corner):
    return [(edge, trigger, corner.vdd / 2) for edge, trigger in (("rise", "v(a)"), ("fall", "v(a_b)"))]


def played_deck(corner):
    """The sign-off run's waveform of the bench, played back and measured by ngspice."""
    return replay_deck(signed_off_file("sense.txt"), [SENSED, *TRIGGERS.values()], measures(edges(corner), SENSED))


def ideal_deck(corner):
    """The bench's supply and switching gate alone, with IDD held at 0.8 V by an ideal source, measured by ngspice."""
    stimulus = [line.replace(" sense ", " idd ") for line in BENCH.read_text().splitlines()
                if re.match(r"(Vdd|Va|Va_b|Vb|Vb_b|X1|Cz|Czb) ", line)]
    lines = header(corner) + stimulus + ["Vidd idd 0 0.8", ".control", "tran 5p 195n 0 10p"]
    return "\n".join(lines + measures(edges(corner), "i(Vidd)") + [".endc", ".end", ""])


# Each xdist worker runs a module fixture of its own, so the tests that read this one share a worker.
TYPICAL_RUNS = pytest.mark.xdist_group("sense_typical_runs")


@pytest.fixture(scope="module")
def typical_runs(tmp_path_factory):
    """Both pulses of the sign-off run at the typical corner, and the ngspice measures of that run and of the
    ideal-source run."""
    corner, = [corner for corner in load_corners(LIMITS) if corner.name == TYPICAL]
    found = {}
    for name, deck in (("ideal", ideal_deck(corner)), ("loaded", played_deck(corner))):
        text, _ = run_deck(tmp_path_factory.mktemp(name), deck, KIT_ROOT)
        found[name] = parse_measures(text, re.findall(r"^meas tran (\S+)", deck, re.M))
    waveform = read_sensed(signed_off_file("sense.txt"))
    return {edge: measure(waveform, edge) for edge in ("rise", "fall")}, found


@TYPICAL_RUNS
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sensed_charge_matches_the_ideal_source_run(typical_runs, edge):
    pulses, runs = typical_runs
    ideal = runs["ideal"]
    charge_fc = (ideal[f"{edge}_total"] - ideal[f"{edge}_standing"] * WINDOW_NS * 1e-9) * 1e15
    assert pulses[edge].charge_fc == pytest.approx(charge_fc, rel=0.1)


# The first-size gate's pulse was about 2.5 ns wide, and the loaded SENSE node kept about two thirds of its
# peak. The restored gate's falling-edge pulse is about 0.9 ns wide and the node keeps 0.44 of it, so that case
# is a listed miss (signoff/pending, plan:miss:sense_peak_ideal_ratio).
@TYPICAL_RUNS
@pytest.mark.parametrize("edge", ["rise", pytest.param("fall", marks=pytest.mark.xfail(
    strict=True, reason="the loaded node keeps 0.44 of the ideal-source peak of a 0.9 ns pulse"))])
def test_sensed_peak_lies_below_the_ideal_source_peak(typical_runs, edge):
    pulses, runs = typical_runs
    ideal = runs["ideal"]
    peak_ua = (ideal[f"{edge}_top"] - ideal[f"{edge}_standing"]) * 1e6
    assert 0.5 < pulses[edge].peak_ua / peak_ua < 1.0, (pulses[edge].peak_ua, peak_ua)


@TYPICAL_RUNS
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sensed_peak_and_charge_match_ngspice_measures_of_the_same_bench(typical_runs, edge):
    """The post script's pulse against ngspice's measures of the same sign-off waveform."""
    pulses, runs = typical_runs
    loaded = runs["loaded"]
    peak_ua = (loaded[f"{edge}_top"] - loaded[f"{edge}_standing"]) * 1e6
    charge_fc = (loaded[f"{edge}_total"] - loaded[f"{edge}_standing"] * WINDOW_NS * 1e-9) * 1e15
    assert pulses[edge].peak_ua == pytest.approx(peak_ua, rel=0.02)
    assert pulses[edge].charge_fc == pytest.approx(charge_fc, rel=0.02)
