import importlib.util
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "cscd"))

from cases import CASES  # noqa: E402
from yokedrail.characterise import load_corners, parse_measures, run_deck  # noqa: E402
from yokedrail.cscd import BUSY, CURRENT, EDGE_WINDOW_NS, EDGES, QUIET_NS, STANDING_NS, main  # noqa: E402
from yokedrail.replay import replay_deck, stopped_at  # noqa: E402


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
# The post script reads the waveforms of sign-off's last whole run, and its figures are compared with ngspice's
# measures of the same waveforms played back. One short run of the same bench on the same netlist stands in for
# the whole run at one point.

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "yokedrail.limits.toml"
RUNS = ROOT / "build" / "signoff" / "yokedrail" / "spec"
TYPICAL = "tt_3p30V_25C"
MEASURED = re.compile(r"^meas \w+ (\w+)", re.M)


def typical():
    corner, = [corner for corner in load_corners(LIMITS) if corner.name == TYPICAL]
    return corner


def signed_off_file(bench, name):
    """A file of sign-off's last whole run of a bench at the typical corner."""
    path = RUNS / bench / TYPICAL / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make signoff first")
    return path


def post_figures(capsys, bench, *tables):
    """The figures that the post script prints for the waveforms of sign-off's last whole run of a bench."""
    code, figures, printed = run(capsys, bench.removeprefix("cscd_"), *(signed_off_file(bench, table) for table in tables))
    assert code == 0, printed.err
    return figures


def header(bench, corner):
    """The corner's models and the netlists that sign-off simulated in its run of the bench."""
    return [f"* second simulation of {bench} at {corner.name}",
            f".lib {KIT_ROOT / 'libs.tech/ngspice/models/cornerMOShv.lib'} mos_{corner.process}",
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {signed_off_file(bench, 'cells.spice')}"]


def measured(folder, deck, lines):
    text, _ = run_deck(folder, deck, KIT_ROOT)
    return parse_measures(text, MEASURED.findall("\n".join(lines)))


def played(folder, bench, table, columns, lines):
    """ngspice's measures on the waveform that sign-off's run of the bench wrote."""
    return measured(folder / "played", replay_deck(signed_off_file(bench, table), columns, lines), lines)


def short_run(folder, bench, stop_ns, lines):
    """ngspice's measures of the bench at the typical corner, stopped at stop_ns."""
    corner = typical()
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    body = stopped_at(deck.replace("{vdd/2}", f"{corner.vdd / 2:g}"), stop_ns).splitlines()[1:]
    at = body.index(".endc")
    return measured(folder / "short", "\n".join(header(bench, corner) + body[:at] + lines + body[at:]) + "\n", lines)


def test_dc_trip_matches_a_dc_sweep_of_the_bare_sensor(capsys, tmp_path):
    corner = typical()
    lines = header("cscd_trip", corner) + [
        "Vdd vdd 0 {vdd}", "Vreq req 0 0", "Vclr clr 0 0", "Isense 0 sense 0", "Xsensor sense req clr done vdd 0 yo_cscd",
        ".control", "dc Isense 0 24u 0.01u", f"meas dc swept when v(xsensor.busy)={corner.vdd / 2:g} rise=1", ".endc", ".end"]
    swept_ua = measured(tmp_path, "\n".join(lines) + "\n", lines)["swept"] * 1e6
    figures = post_figures(capsys, "cscd_trip", "ramp.txt", "step.txt")
    assert figures["dc_trip_ua"] == pytest.approx(swept_ua, rel=0.02)
    assert figures["step_trip_ua"] == pytest.approx(swept_ua, rel=0.02)


def edge_measures(half):
    """The sensed peak over the standing current and BUSY's rise after each input edge of the switching gate."""
    lines = []
    for edge, column in EDGES.items():
        lines += [f"meas tran {edge}_at when {column}={half:g} rise=last",
                  f"let {edge}_before = {edge}_at - {STANDING_NS:g}n",
                  f"let {edge}_close = {edge}_at + {EDGE_WINDOW_NS:g}n",
                  f"meas tran {edge}_standing avg i(Vpin) from=$&{edge}_before to=$&{edge}_at",
                  f"meas tran {edge}_top max i(Vpin) from=$&{edge}_at to=$&{edge}_close",
                  f"meas tran {edge}_busy when v(xsensor.busy)={half:g} rise=1 from=$&{edge}_at"]
    return lines


def one_gate_figures(found):
    peak_ua = min(found[f"{edge}_top"] - found[f"{edge}_standing"] for edge in EDGES) * 1e6
    delays_ns = [(found[f"{edge}_busy"] - found[f"{edge}_at"]) * 1e9 for edge in EDGES]
    return peak_ua, delays_ns


def test_one_gate_figures_match_ngspice_measures(capsys, tmp_path):
    """The smaller peak, the BUSY pulse of each edge and the longer delay, from the sign-off waveform and from a
    run that stops at the end of the second edge's window."""
    lines = edge_measures(typical().vdd / 2)
    figures = post_figures(capsys, "cscd_one_gate", "one_gate.txt")
    found = played(tmp_path, "cscd_one_gate", "one_gate.txt", [CURRENT, BUSY, *EDGES.values()], lines)
    peak_ua, delays_ns = one_gate_figures(found)
    assert figures["peak_ua"] == pytest.approx(peak_ua, rel=0.02)
    assert all(0 < delay < EDGE_WINDOW_NS for delay in delays_ns) and figures["busy_pulses"] == 1
    assert figures["busy_delay_ns"] == pytest.approx(max(delays_ns), abs=0.05)

    stop_ns = max(found[f"{edge}_at"] for edge in EDGES) * 1e9 + EDGE_WINDOW_NS + 1
    peak_ua, delays_ns = one_gate_figures(short_run(tmp_path, "cscd_one_gate", stop_ns, lines))
    assert figures["peak_ua"] == pytest.approx(peak_ua, rel=0.02)
    assert figures["busy_delay_ns"] == pytest.approx(max(delays_ns), abs=0.05)


def request_measures(half, count):
    """REQ's rise and fall and DONE's first rise after REQ in each request."""
    lines = []
    for number in range(1, count + 1):
        lines += [f"meas tran request{number} when v(req)={half:g} rise={number}",
                  f"meas tran finish{number} when v(req)={half:g} fall={number}",
                  f"meas tran done{number} when v(done)={half:g} rise=1 from=$&request{number}"]
    return lines


def idle_measures(half):
    """The sensed current a microsecond after each input's last fall, and DONE's highest after CLR's last fall."""
    lines = [f"meas tran clear when v(clr)={half:g} fall=last", "meas tran done_high max v(done) from=$&clear"]
    for column in ("a_b", "b_b"):
        lines += [f"meas tran last_{column} when v({column})={half:g} fall=last",
                  f"let quiet_{column} = last_{column} + {QUIET_NS:g}n",
                  f"meas tran current_{column} find i(Vpin) at=$&quiet_{column}"]
    return lines


def quiescent_ua(found):
    later = max(("a_b", "b_b"), key=lambda column: found[f"last_{column}"])
    return abs(found[f"current_{later}"]) * 1e6


def test_request_and_idle_figures_match_ngspice_measures(capsys, tmp_path):
    """DONE inside every request and the longest delay, the sensed current a microsecond after the last input edge,
    and DONE held low while idle, from the sign-off waveforms. The short runs stop as the first request ends and
    just after the idle microsecond."""
    half = typical().vdd / 2
    figures = post_figures(capsys, "cscd_req_only", "req_only.txt")
    found = played(tmp_path / "requests", "cscd_req_only", "req_only.txt", ["v(req)", "v(done)"],
                   request_measures(half, int(figures["requests"])))
    delays = [found[f"done{number}"] - found[f"request{number}"] for number in range(1, int(figures["requests"]) + 1)]
    assert all(0 < delay < found[f"finish{number}"] - found[f"request{number}"] for number, delay in enumerate(delays, 1))
    assert figures["missed_done"] == 0 and figures["requests"] == 4
    assert figures["done_delay_ns"] == pytest.approx(max(delays) * 1e9, abs=0.05)
    first = short_run(tmp_path / "requests", "cscd_req_only", found["finish1"] * 1e9 + 1, request_measures(half, 1))
    assert (first["done1"] - first["request1"]) * 1e9 == pytest.approx(delays[0] * 1e9, abs=0.05)

    figures = post_figures(capsys, "cscd_idle", "idle.txt")
    columns = [CURRENT, "v(done)", "v(clr)", "v(a_b)", "v(b_b)"]
    found = played(tmp_path / "idle", "cscd_idle", "idle.txt", columns, idle_measures(half))
    assert found["done_high"] < 0.1 and figures["false_done"] == 0
    assert figures["quiescent_ua"] == pytest.approx(quiescent_ua(found), rel=0.05)
    stop_ns = max(found["last_a_b"], found["last_b_b"]) * 1e9 + QUIET_NS + 1
    again = short_run(tmp_path / "idle", "cscd_idle", stop_ns, idle_measures(half))
    assert again["done_high"] < 0.1
    assert figures["quiescent_ua"] == pytest.approx(quiescent_ua(again), rel=0.05)


def output_measures(names, half, window):
    """The last 90% crossing of each output from 10% to 90% of the supply within the window."""
    lines = []
    for name in names:
        rising = not name.startswith("zb")
        level = 2 * half * (0.9 if rising else 0.1)
        lines.append(f"meas tran cross_{name} when v({name})={level:g} {'rise' if rising else 'fall'}=last {window}")
    return lines


def handshake_measures(names, half):
    """The last output crossing and DONE's rise in the first handshake after CLR falls."""
    return [f"meas tran clear when v(clr)={half:g} fall=last", f"meas tran request when v(req)={half:g} rise=1",
            f"meas tran finish when v(req)={half:g} fall=1", f"meas tran done_at when v(done)={half:g} rise=1 from=$&request",
            *output_measures(names, half, "from=$&clear to=$&finish")]


def last_output(found, names):
    return max(found[f"cross_{name}"] for name in names)


def test_burst_lag_matches_ngspice_measures(capsys, tmp_path):
    """DONE's rise after the last output edge, from the sign-off waveform and from a run that stops as REQ falls."""
    half = typical().vdd / 2
    names = [f"z{number}" for number in range(1, 17)] + [f"zb{number}" for number in range(1, 17)]
    lines = handshake_measures(names, half)
    lag_ns = post_figures(capsys, "cscd_burst", "burst.txt")["lag_ns"]
    found = played(tmp_path, "cscd_burst", "burst.txt", ["v(req)", "v(done)", "v(clr)", *(f"v({name})" for name in names)], lines)
    assert lag_ns == pytest.approx((found["done_at"] - last_output(found, names)) * 1e9, abs=0.05)

    again = short_run(tmp_path, "cscd_burst", found["finish"] * 1e9 + 0.5, lines)
    assert lag_ns == pytest.approx((again["done_at"] - last_output(again, names)) * 1e9, abs=0.05)


def test_chain_margins_match_ngspice_measures(capsys, tmp_path):
    """DONE's rise after the last output edge and after the sensed current's last fall through the trip, from the
    sign-off waveform and from a run that stops as REQ falls, before the trip ramp."""
    half = typical().vdd / 2
    names = [f"z{number}" for number in range(1, 9)] + [f"zb{number}" for number in range(1, 9)]
    figures = post_figures(capsys, "cscd_chain", "chain.txt")
    lines = handshake_measures(names, half) + [
        f"meas tran current_at when i(Vpin)={figures['dc_trip_ua'] * 1e-6:g} fall=last from=$&clear to=$&finish"]
    columns = [CURRENT, "v(req)", "v(done)", "v(clr)", *(f"v({name})" for name in names)]
    found = played(tmp_path, "cscd_chain", "chain.txt", columns, lines)
    again = short_run(tmp_path, "cscd_chain", found["finish"] * 1e9 + 0.5, lines)
    for measures in (found, again):
        output_ns = (measures["done_at"] - last_output(measures, names)) * 1e9
        assert figures["margin_output_ns"] == pytest.approx(output_ns, abs=0.05)
        assert figures["margin_current_ns"] == pytest.approx((measures["done_at"] - measures["current_at"]) * 1e9, abs=0.05)


def skew_generator():
    spec = importlib.util.spec_from_file_location("cscd_skew", ROOT / "benches" / "cscd_skew.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_skew_deck_is_the_generator_output():
    module = skew_generator()
    assert module.deck() == (ROOT / "benches" / "cscd_skew.sp").read_text(), "benches/cscd_skew.sp is stale: run the generator"


def skew_measures(module, count, half):
    """DONE's rise and the last crossing of z1, zb1, z2 and zb2 in each of the first count handshakes."""
    lines = []
    for number in range(count):
        start = module.FIRST_NS + module.PERIOD_NS * number
        window = f"from={start}n to={start + module.REQUEST_NS}n"
        lines.append(f"meas tran done{number} when v(done)={half:g} rise=1 {window}")
        # The even handshakes take 10+10 to 01+01, so z1 falls and z2 rises, and the odd ones the reverse.
        for output, rising in (("z1", number % 2), ("zb1", 1 - number % 2), ("z2", 1 - number % 2), ("zb2", number % 2)):
            level = 2 * half * (0.9 if rising else 0.1)
            lines.append(f"meas tran {output}_{number} when v({output})={level:g} {'rise' if rising else 'fall'}=last {window}")
    return lines


def skew_margins(found, count):
    return [(found[f"done{number}"] - max(found[f"{output}_{number}"] for output in ("z1", "zb1", "z2", "zb2"))) * 1e9
            for number in range(count)]


def test_skew_points_match_ngspice_measures(capsys, tmp_path):
    """Every lead of the sweep from the sign-off waveform, and the first lead again in a run that stops after it."""
    module = skew_generator()
    half = typical().vdd / 2
    figures = post_figures(capsys, "cscd_skew", "skew.txt")
    count = len(module.LEADS_NS)
    found = played(tmp_path, "cscd_skew", "skew.txt", ["v(done)", "v(z1)", "v(zb1)", "v(z2)", "v(zb2)"],
                   skew_measures(module, count, half))
    margins = skew_margins(found, count)
    assert figures["points"] == count
    assert figures["early_done"] == sum(margin < 0 for margin in margins)
    assert figures["least_margin_ns"] == pytest.approx(min(margins), abs=0.05)

    stop_ns = module.FIRST_NS + module.REQUEST_NS + 1
    first, = skew_margins(short_run(tmp_path, "cscd_skew", stop_ns, skew_measures(module, 1, half)), 1)
    assert first == pytest.approx(margins[0], abs=0.05)
