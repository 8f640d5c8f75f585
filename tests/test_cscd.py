import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "cscd"))

from cases import CASES  # noqa: E402
from yokedrail.characterise import load_corners, parse_measures, run_deck  # noqa: E402
from yokedrail.cscd import main  # noqa: E402


def write(folder, case):
    header, rows = CASES[case]
    path = folder / f"{case}.txt"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def run(capsys, bench, *paths):
    code = main([bench, *map(str, paths)])
    printed = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed.out, re.M)}
    return code, figures, printed


# TRIP

def test_trip_is_the_mean_of_the_ramp_crossings(capsys, tmp_path):
    code, figures, printed = run(capsys, "trip", write(tmp_path, "ramp"), write(tmp_path, "steps"))
    assert code == 0, printed.err
    assert figures["ramp_up_ua"] == pytest.approx(24 * 891 / 2000, rel=1e-6)
    assert figures["ramp_down_ua"] == pytest.approx(24 * 899 / 2000, rel=1e-6)
    assert figures["dc_trip_ua"] == pytest.approx(24 * 895 / 2000, rel=1e-6)


@pytest.mark.parametrize("case", ["steps", "steps_descending"])
def test_step_trip_is_the_smallest_step_that_raises_busy(capsys, tmp_path, case):
    code, figures, printed = run(capsys, "trip", write(tmp_path, "ramp"), write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["step_trip_ua"] == pytest.approx(10.6, rel=1e-6)
    assert figures["step_vs_dc_pct"] == pytest.approx((10.74 - 10.6) / 10.74 * 100, rel=1e-5)
    assert "step of 10.4 uA: BUSY stays low" in printed.out


def test_busy_rising_just_past_the_window_does_not_count(capsys, tmp_path):
    code, figures, printed = run(capsys, "trip", write(tmp_path, "ramp"), write(tmp_path, "steps_past_window"))
    assert code == 0, printed.err
    assert figures["step_trip_ua"] == pytest.approx(10.8, rel=1e-6)


@pytest.mark.parametrize("ramp, steps, message", [
    ("ramp_twice", "steps", "BUSY crosses VDD/2 2 times on the ramp up, not once"),
    ("ramp_no_end", "steps", "ends before the ramp comes down"),
    ("ramp", "steps_undecided", "the trip is undecided"),
    ("ramp", "steps_none_rise", "no step up to 10.8 uA raises BUSY"),
    ("ramp", "steps_all_rise", "the smallest step, 10.4 uA, already raises BUSY"),
    ("ramp", "steps_short", "less than the 100 ns window"),
    ("ramp", "absent", "cannot read"),
    ("steps", "steps", "has no column v(ramp_shape)"),
])
def test_trip_refuses_what_it_cannot_decide(capsys, tmp_path, ramp, steps, message):
    paths = [write(tmp_path, name) if name in CASES else tmp_path / f"{name}.txt" for name in (ramp, steps)]
    code, figures, printed = run(capsys, "trip", *paths)
    assert code == 1
    assert figures == {}
    assert message in printed.err


# ONE GATE

@pytest.mark.parametrize("case", ["one_gate_fall_smaller", "one_gate_rise_smaller"])
def test_one_gate_takes_the_smaller_peak(capsys, tmp_path, case):
    code, figures, printed = run(capsys, "one_gate", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["dc_trip_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["peak_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["peak_over_trip"] == pytest.approx(2.0, rel=1e-3)
    assert figures["busy_pulses"] == 1


@pytest.mark.parametrize("case, pulses, delay", [
    ("one_gate_pulse_in_window", 1, 19.475), ("one_gate_pulse_past_window", 0, 0.375)])
def test_busy_pulses_count_only_inside_the_window(capsys, tmp_path, case, pulses, delay):
    code, figures, printed = run(capsys, "one_gate", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["busy_pulses"] == pulses
    assert figures["busy_delay_ns"] == pytest.approx(delay, abs=1e-6)


@pytest.mark.parametrize("case, delay", [("one_gate_rise_later", 1.175), ("one_gate_pulse_in_window", 19.475)])
def test_busy_delay_is_the_longer_of_the_two_edges(capsys, tmp_path, case, delay):
    code, figures, printed = run(capsys, "one_gate", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["busy_delay_ns"] == pytest.approx(delay, abs=1e-6)


def test_busy_high_at_the_edge_is_refused(capsys, tmp_path):
    code, figures, printed = run(capsys, "one_gate", write(tmp_path, "one_gate_busy_at_edge"))
    assert code == 1 and figures == {}
    assert "BUSY is already high at the input edge of Z rising" in printed.err


# REQUESTS

@pytest.mark.parametrize("case", ["requests_slowest_second", "requests_slowest_first"])
def test_requests_report_the_longest_delay(capsys, tmp_path, case):
    code, figures, printed = run(capsys, "req_only", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures == {"missed_done": 0, "requests": 3, "done_delay_ns": pytest.approx(5.0, rel=1e-6)}


@pytest.mark.parametrize("case, missed", [("requests_one_missed", 1), ("requests_done_stuck", 2)])
def test_a_request_without_its_own_done_is_missed(capsys, tmp_path, case, missed):
    code, figures, printed = run(capsys, "req_only", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["missed_done"] == missed


@pytest.mark.parametrize("case, message", [
    ("requests_no_fall", "does not fall again"),
    ("requests_none", "REQ never rises"),
])
def test_requests_refuse_an_unfinished_table(capsys, tmp_path, case, message):
    code, figures, printed = run(capsys, "req_only", write(tmp_path, case))
    assert code == 1 and figures == {}
    assert message in printed.err


# IDLE

def test_idle_reads_the_current_a_microsecond_after_the_last_input(capsys, tmp_path):
    code, figures, printed = run(capsys, "idle", write(tmp_path, "idle"))
    assert code == 0, printed.err
    assert figures["false_done"] == 0
    assert figures["quiescent_ua"] == pytest.approx(2e-6 + 2e-6 * 0.05 / 80, rel=1e-3)
    assert figures["quiescent_over_trip"] == pytest.approx(figures["quiescent_ua"] / 10.0, rel=1e-3)


def test_only_done_rises_after_clr_falls_are_false(capsys, tmp_path):
    code, figures, printed = run(capsys, "idle", write(tmp_path, "idle_false_done"))
    assert code == 0, printed.err
    assert figures["false_done"] == 1


def test_a_ramp_before_the_idle_microsecond_is_refused(capsys, tmp_path):
    code, figures, printed = run(capsys, "idle", write(tmp_path, "idle_ramp_early"))
    assert code == 1 and figures == {}
    assert "before the idle current is read at 1020 ns" in printed.err


# BURST, CHAIN AND SKEW

@pytest.mark.parametrize("case", ["burst_last_second", "burst_last_first"])
def test_lag_counts_from_the_last_output(capsys, tmp_path, case):
    code, figures, printed = run(capsys, "burst", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["lag_ns"] == pytest.approx(1.0, abs=1e-6)


def test_lag_counts_from_90_percent_of_the_settled_swing(capsys, tmp_path):
    code, figures, printed = run(capsys, "burst", write(tmp_path, "burst_settles_low"))
    assert code == 0, printed.err
    assert figures["lag_ns"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("burst_no_done", "DONE does not rise between REQ's rise at 40 ns and its fall at 70 ns"),
    ("burst_done_after_request", "DONE does not rise between REQ's rise at 40 ns and its fall at 70 ns"),
    ("burst_twice", "the bench has 2 handshakes, not one"),
    ("burst_no_switch", "no output switches between 30 and 70 ns"),
    ("burst_request_stays", "does not fall again before the waveform ends"),
    ("ramp", "has no column v(req)"),
])
def test_burst_refuses_what_it_cannot_decide(capsys, tmp_path, case, message):
    code, figures, printed = run(capsys, "burst", write(tmp_path, case))
    assert code == 1 and figures == {}
    assert message in printed.err


@pytest.mark.parametrize("case, current", [("chain", 47 - (45.6 - 4.6 / 3)), ("chain_current_late", 47 - 51 + 10 / 3)])
def test_chain_margins_from_the_outputs_and_the_current(capsys, tmp_path, case, current):
    code, figures, printed = run(capsys, "chain", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["dc_trip_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["margin_output_ns"] == pytest.approx(2.0, abs=1e-6)
    assert figures["margin_current_ns"] == pytest.approx(current, abs=1e-3)


@pytest.mark.parametrize("case, least", [("skew_one_early", -2.5), ("skew_early_first", -1.5)])
def test_skew_counts_early_done_and_the_least_margin(capsys, tmp_path, case, least):
    code, figures, printed = run(capsys, "skew", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["early_done"] == 1 and figures["points"] == 3
    assert figures["least_margin_ns"] == pytest.approx(least, abs=1e-6)
    assert figures["busy_fell_before_request"] == 1 and figures["busy_high_at_request"] == 1


@pytest.mark.parametrize("case, early", [("skew_just_early", 1), ("skew_just_late", 0)])
def test_done_just_before_the_last_output_is_early(capsys, tmp_path, case, early):
    code, figures, printed = run(capsys, "skew", write(tmp_path, case))
    assert code == 0, printed.err
    assert figures["early_done"] == early
    assert figures["least_margin_ns"] == pytest.approx(0.05 if early == 0 else -0.05, abs=1e-6)


def test_skew_needs_busy(capsys, tmp_path):
    code, figures, printed = run(capsys, "skew", write(tmp_path, "burst_twice"))
    assert code == 1 and figures == {}
    assert "has no column v(xsensor.busy)" in printed.err


# COMMAND LINE

def test_wrong_file_count_is_refused(tmp_path):
    with pytest.raises(SystemExit) as raised:
        main(["trip", str(tmp_path / "ramp.txt")])
    assert raised.value.code == 2


# STAND-IN LOAD

@pytest.mark.parametrize("bench, idle", [("cscd_one_gate", 15), ("cscd_chain", 8), ("cscd_skew", 14)])
def test_the_stand_in_carries_every_idle_gate(bench, idle):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    pins = re.findall(r"^X\d+ 0 a_b 0 b_b \S+ \S+ (\S+) vdd 0 yo_cvsl_and2$", text, re.M)
    copies = re.findall(r"^Fidle 0 sense Vidle (\d+)$", text, re.M)
    assert pins == ["idle_idd"], f"{bench}: idle gates {pins} besides the one that stands in"
    assert re.search(r"^Vidle idle_idd sense 0$", text, re.M), f"{bench}: the stand-in's current is not metered into SENSE"
    assert [1 + int(count) for count in copies] == [idle]


# SECOND SIMULATION

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "yokedrail.limits.toml"
SENSOR = ROOT / "build" / "extracted" / "yo_cscd.spice"
GATE = ROOT / "build" / "extracted" / "yo_cvsl_and2.spice"
RUNS = ROOT / "build" / "signoff" / "yokedrail" / "spec"
TYPICAL = "tt_3p30V_25C"


def typical():
    corner, = [corner for corner in load_corners(LIMITS) if corner.name == TYPICAL]
    return corner


def extracted():
    """The extracted netlists that sign-off simulates, extracted again if a clean build has none yet."""
    for path in (SENSOR, GATE):
        if not path.is_file():
            subprocess.run(["signoff", "extract", "signoff/yokedrail.toml", path.stem], cwd=ROOT, check=True)


def header(corner):
    extracted()
    return [f"* second simulation at {corner.name}",
            f".lib {KIT_ROOT / 'libs.tech/ngspice/models/cornerMOShv.lib'} mos_{corner.process}",
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {SENSOR}", f".include {GATE}"]


def signed_off(bench):
    """The figures that sign-off's last whole run printed for a bench at the typical corner."""
    log = RUNS / bench / TYPICAL / "post.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing: run make signoff first")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def bench_with_measures(folder, name, lines):
    """The bench deck at the typical corner, with ngspice measures added after its own commands."""
    corner = typical()
    body = (ROOT / "benches" / f"{name}.sp").read_text().replace("{vdd/2}", f"{corner.vdd / 2:g}").splitlines()[1:]
    at = body.index(".endc")
    deck = "\n".join(header(corner) + body[:at] + lines + body[at:]) + "\n"
    text, _ = run_deck(folder, deck, KIT_ROOT)
    return text


def test_dc_trip_matches_a_dc_sweep_of_the_bare_sensor(tmp_path):
    corner = typical()
    lines = header(corner) + ["Vdd vdd 0 {vdd}", "Vreq req 0 0", "Vclr clr 0 0", "Isense 0 sense 0",
                              "Xsensor sense req clr done vdd 0 yo_cscd", ".control", "dc Isense 0 24u 0.01u",
                              f"meas dc swept when v(xsensor.busy)={corner.vdd / 2:g} rise=1", ".endc", ".end"]
    text, _ = run_deck(tmp_path, "\n".join(lines) + "\n", KIT_ROOT)
    swept_ua = parse_measures(text, ["swept"])["swept"] * 1e6
    figures = signed_off("cscd_trip")
    assert figures["dc_trip_ua"] == pytest.approx(swept_ua, rel=0.02)
    assert figures["step_trip_ua"] == pytest.approx(swept_ua, rel=0.02)


def test_one_gate_figures_match_ngspice_measures(tmp_path):
    text = bench_with_measures(tmp_path, "cscd_one_gate", [
        "meas tran standing avg i(Vpin) from=36n to=40n", "meas tran rise_top max i(Vpin) from=40n to=60n",
        "meas tran fall_top max i(Vpin) from=80n to=100n",
        "meas tran rise_busy when v(xsensor.busy)=1.65 rise=1 from=40n", "meas tran fall_busy when v(xsensor.busy)=1.65 rise=2 from=40n"])
    found = parse_measures(text, ["standing", "rise_top", "fall_top", "rise_busy", "fall_busy"])
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", subprocess.run(
        [sys.executable, "-m", "yokedrail.cscd", "one_gate", str(tmp_path / "one_gate.txt")], cwd=ROOT,
        capture_output=True, text=True, check=True).stdout, re.M)}
    peak_ua = (min(found["rise_top"], found["fall_top"]) - found["standing"]) * 1e6
    assert figures["peak_ua"] == pytest.approx(peak_ua, rel=0.02)
    assert 40e-9 < found["rise_busy"] < 60e-9 and 80e-9 < found["fall_busy"] < 100e-9
    assert figures["busy_pulses"] == 1


def test_request_and_idle_figures_match_ngspice_measures(tmp_path):
    text = bench_with_measures(tmp_path / "requests", "cscd_req_only", [
        f"meas tran done{number} when v(done)=1.65 rise={number + 1}" for number in range(4)])
    dones = parse_measures(text, [f"done{number}" for number in range(4)])
    assert all(40e-9 + 20e-9 * number < dones[f"done{number}"] < 52e-9 + 20e-9 * number for number in range(4))
    assert signed_off("cscd_req_only")["missed_done"] == 0

    text = bench_with_measures(tmp_path / "idle", "cscd_idle", [
        "meas tran quiet find i(Vpin) at=1020n", "meas tran done_high max v(done) from=30.1n to=1750n"])
    found = parse_measures(text, ["quiet", "done_high"])
    figures = signed_off("cscd_idle")
    assert found["done_high"] < 0.1 and figures["false_done"] == 0
    assert figures["quiescent_ua"] == pytest.approx(abs(found["quiet"]) * 1e6, rel=0.05)


def output_measures(names, corner):
    """ngspice measures of the last 90% crossing of each output after REQ rises, from 10% to 90% of the supply."""
    lines = []
    for name in names:
        rising = not name.startswith("zb")
        level = corner.vdd * (0.9 if rising else 0.1)
        lines.append(f"meas tran cross_{name} when v({name})={level:g} {'rise' if rising else 'fall'}=last from=40n")
    return lines


def test_burst_lag_matches_ngspice_measures(tmp_path):
    corner = typical()
    names = [f"z{number}" for number in range(1, 17)] + [f"zb{number}" for number in range(1, 17)]
    text = bench_with_measures(tmp_path, "cscd_burst", output_measures(names, corner) + [
        f"meas tran done_at when v(done)={corner.vdd / 2:g} rise=1 from=40n"])
    found = parse_measures(text, [f"cross_{name}" for name in names] + ["done_at"])
    lag_ns = (found["done_at"] - max(found[f"cross_{name}"] for name in names)) * 1e9
    assert signed_off("cscd_burst")["lag_ns"] == pytest.approx(lag_ns, abs=0.05)


def test_chain_margins_match_ngspice_measures(tmp_path):
    corner = typical()
    names = [f"z{number}" for number in range(1, 9)] + [f"zb{number}" for number in range(1, 9)]
    figures = signed_off("cscd_chain")
    text = bench_with_measures(tmp_path, "cscd_chain", output_measures(names, corner) + [
        f"meas tran done_at when v(done)={corner.vdd / 2:g} rise=1 from=40n",
        f"meas tran current_at when i(Vpin)={figures['dc_trip_ua'] * 1e-6:g} fall=last from=40n to=80n"])
    found = parse_measures(text, [f"cross_{name}" for name in names] + ["done_at", "current_at"])
    assert figures["margin_output_ns"] == pytest.approx((found["done_at"] - max(found[f"cross_{name}"] for name in names)) * 1e9, abs=0.05)
    assert figures["margin_current_ns"] == pytest.approx((found["done_at"] - found["current_at"]) * 1e9, abs=0.05)


def skew_generator():
    spec = importlib.util.spec_from_file_location("cscd_skew", ROOT / "benches" / "cscd_skew.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_skew_deck_is_the_generator_output():
    module = skew_generator()
    assert module.deck() == (ROOT / "benches" / "cscd_skew.sp").read_text(), "benches/cscd_skew.sp is stale: run the generator"


def test_skew_points_match_ngspice_measures(tmp_path):
    """Three leads of the sweep, measured by ngspice in the same run as the script reads."""
    module = skew_generator()
    module.LEADS_NS = [0.0, 3.0, 6.0]
    corner = typical()
    body = module.deck().replace("{vdd/2}", f"{corner.vdd / 2:g}").splitlines()[1:]
    at = body.index(".endc")
    lines, names = [], []
    for number in range(3):
        start = module.FIRST_NS + module.PERIOD_NS * number
        window = f"from={start}n to={start + module.REQUEST_NS}n"
        lines.append(f"meas tran done{number} when v(done)={corner.vdd / 2:g} rise=1 {window}")
        # The even handshakes take 10+10 to 01+01, so z1 falls and z2 rises, and the odd ones the reverse.
        for output, rising in (("z1", number % 2), ("zb1", 1 - number % 2), ("z2", 1 - number % 2), ("zb2", number % 2)):
            level = corner.vdd * (0.9 if rising else 0.1)
            lines.append(f"meas tran {output}_{number} when v({output})={level:g} {'rise' if rising else 'fall'}=last {window}")
            names.append(f"{output}_{number}")
    deck = "\n".join(header(corner) + body[:at] + lines + body[at:]) + "\n"
    text, _ = run_deck(tmp_path, deck, KIT_ROOT)
    found = parse_measures(text, [f"done{number}" for number in range(3)] + names)
    margins = [(found[f"done{number}"] - max(found[name] for name in names if name.endswith(f"_{number}"))) * 1e9
               for number in range(3)]
    printed = subprocess.run([sys.executable, "-m", "yokedrail.cscd", "skew", str(tmp_path / "skew.txt")], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}
    assert figures["points"] == 3
    assert figures["early_done"] == sum(margin < 0 for margin in margins)
    assert figures["least_margin_ns"] == pytest.approx(min(margins), abs=0.05)
