import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.characterise import load_corners  # noqa: E402
from yokedrail.projection import (ProjectionError, bench_runs, characterised_runs, load_plan, main, planned_cell,  # noqa: E402
                                  project, run_count, serial_seconds, stage_records, two_core_minutes)

CASES = ROOT / "tests" / "cases" / "projection"


@pytest.fixture
def case(tmp_path):
    """The case's folders, with each arc.txt and run.txt named .log as ngspice's logs are."""
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    for table in [*folder.rglob("arc.txt"), *folder.rglob("run.txt")]:
        table.rename(table.with_suffix(".log"))
    return folder


def arguments(folder):
    return ["--plan", folder / "plan.toml", "--config", folder / "config.toml", "--stages", folder / "stages",
            "--characterise", folder / "characterise", "--signoff", folder / "signoff", "--extracted", folder / "extracted",
            "--limits", folder / "limits.toml"]


def run(capsys, folder):
    code = main([str(argument) for argument in arguments(folder)])
    return code, capsys.readouterr()


def projected(folder):
    plan = load_plan(folder / "plan.toml")
    characterised = characterised_runs(folder / "characterise")
    benches = bench_runs(folder / "signoff" / "spec", ["bench_a", "bench_b"])
    return project(plan, stage_records(folder / "stages"), characterised, benches, len(characterised),
                   len(load_corners(folder / "limits.toml")), folder / "extracted")


def row(printed, stage):
    return next(line.split() for line in printed.out.splitlines() if line.startswith(stage))


# RUN COUNTS

def test_a_planned_nor2_has_eleven_runs_a_pin():
    """Each input has two events (the other input low), five slews each, and a capacitance run."""
    cell = planned_cell({"name": "yo_n", "ports": ["A", "B", "Y", "VDD", "VSS"], "function": {"Y": "!(A | B)"}})
    assert run_count(cell) == 22


def test_a_planned_cvsl_cell_adds_its_bias_run():
    cell = planned_cell({"name": "yo_x", "ports": ["A", "A_B", "Y", "YB", "IDD", "VDD", "VSS"], "pairs": [["A", "A_B"]],
                         "bias": {"IDD": 0.8}, "state": {"I": {"set": "A", "reset": "A_B"}},
                         "function": {"Y": "I", "YB": "!I"}})
    assert run_count(cell) == 2 * 6 + 1


def test_a_planned_cell_whose_input_moves_nothing_fails():
    with pytest.raises(ProjectionError, match="never moves an output"):
        planned_cell({"name": "yo_n", "ports": ["A", "B", "Y", "VDD", "VSS"], "function": {"Y": "!A"}})


# FIGURES

def test_stages_against_a_hand_count(case):
    found, serial = projected(case)
    characterisation = found["characterisation"]
    assert (characterisation.runs_now, characterisation.seconds_now) == (6, pytest.approx(600))
    assert (characterisation.runs_complete, characterisation.seconds_complete) == (6 + 44, pytest.approx(600 + 44 * 150 * 2))
    assert (found["benches"].runs_now, found["benches"].seconds_now) == (5, pytest.approx(120))
    assert found["benches"].seconds_complete == pytest.approx(120 + 3 * 30)
    assert found["upset"].seconds_complete == pytest.approx(60)
    assert found["signoff checks"].seconds_now == pytest.approx(180)
    assert found["signoff checks"].seconds_complete == pytest.approx(270)
    assert found["pytest"].seconds_complete == pytest.approx(360)
    assert found["views"].seconds_now == pytest.approx(300)
    assert serial == pytest.approx(200 / 3 + 100 + 12 + 80 / 3 + 100 / 3)


def test_characterisation_is_shared_by_analysis_time_not_by_runs(case):
    """yo_b has twice the runs of yo_a at half the time each, so the two share the stage equally."""
    characterised = characterised_runs(case / "characterise")
    assert characterised == {"yo_a": (2, 200.0), "yo_b": (4, 200.0)}


def test_printed_table(case, capsys):
    code, printed = run(capsys, case)
    assert code == 0, printed.err
    assert row(printed, "characterisation") == ["characterisation", "6", "10.00", "50", "230.00", "15", "over"]
    assert row(printed, "whole") == ["whole", "24.00", "250.00", "90", "over"]
    assert row(printed, "two cores") == ["two", "cores", "(wall)", "14.0", "127.0", "60", "over"]
    assert "budget: sign-off group spec: 140 s wall" in printed.out
    assert "budget: bench bench_b: 1.00 core-minutes in 3 runs" in printed.out


@pytest.mark.parametrize("budget, over", [(3.5, False), (3.49, True)])
def test_a_stage_just_past_its_budget_is_over(case, capsys, budget, over):
    plan = (case / "plan.toml").read_text().replace("benches = 3.5", f"benches = {budget}")
    (case / "plan.toml").write_text(plan)
    code, printed = run(capsys, case)
    assert code == 0, printed.err
    assert (row(printed, "benches")[-1] == "over") == over


def test_no_bench_or_stage_record_ends_a_run_without_one(case, capsys):
    (case / "stages" / "block.txt").unlink()
    (case / "stages" / "build.txt").unlink()
    code, printed = run(capsys, case)
    assert code == 0, printed.err
    assert row(printed, "views")[2] == "-"
    assert "views were not measured in this run" in printed.out


@pytest.mark.parametrize("wall, cpu, cores, seconds", [
    (100, 100, 1, 100),
    (100, 200, 2, 0),
    (100, 100, 2, 100),
    (100, 150, 2, 50),
    (100, 250, 2, 0),
    (100, 50, 4, 100),
])
def test_serial_part_of_a_step(wall, cpu, cores, seconds):
    assert serial_seconds(wall, cpu, cores) == pytest.approx(seconds)


def test_two_core_wall_time():
    assert two_core_minutes(600, 60) == pytest.approx((60 + 270) / 60)
    assert two_core_minutes(30, 60) == pytest.approx(1)


# BAD INPUT

@pytest.mark.parametrize("edit, message", [
    (("benches = 3.5\n", ""), "[budget] lacks benches"),
    (("benches = 3.5", "benches = -1"), "budget benches is not a positive number"),
    (("benches = 3.5", "benches = true"), "budget benches is not a positive number"),
    (("count = 3", "count = 0"), "whole positive count"),
    (('stage = "upset"', 'stage = "lunch"'), "whole positive count and a stage"),
    (("seconds = 6", 'like = "bench_a"\nseconds = 6'), "needs either like or seconds"),
    (("seconds = 6", "seconds = -6"), "seconds that are not a positive number"),
    (("devices = 4", "devices = 0"), "needs like and a whole positive devices"),
    (('like = "yo_a"', 'like = "yo_z"'), "which was not characterised"),
    (('like = "bench_a"', 'like = "bench_z"'), "which did not run"),
    (("[budget]", "[budget"), "not TOML"),
    (('name = "yo_n"', 'name = "yo_b"'), "characterised already"),
])
def test_garbled_plan_fails(case, capsys, edit, message):
    plan = case / "plan.toml"
    assert edit[0] in plan.read_text()
    plan.write_text(plan.read_text().replace(*edit, 1))
    code, printed = run(capsys, case)
    assert code == 1
    assert message in printed.err
    assert printed.out == ""


@pytest.mark.parametrize("remove, message", [
    ("stages/characterisation.txt", "characterisation step records it"),
    ("stages/signoff.txt", "signoff step records it"),
    ("characterise", "no characterisation logs"),
    ("signoff/spec/bench_b", "no runs of bench bench_b"),
    ("signoff/report.json", "cannot read"),
    ("extracted/yo_a.spice", "cannot read"),
    ("plan.toml", "cannot read"),
])
def test_missing_input_fails(case, capsys, remove, message):
    path = case / remove
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    code, printed = run(capsys, case)
    assert code == 1
    assert message in printed.err


@pytest.mark.parametrize("path, text, message", [
    ("characterise/yo_a/tt/A/0_0/arc.log", "no time here\n", "no 'Total analysis time' line"),
    ("signoff/spec/bench_a/tt/run.log", "Total analysis time (seconds) = fast\n", "an analysis time is not a number"),
    ("signoff/report.json", '{"checks": {"spec": {"status": "open"}}}', "not a sign-off report"),
    ("signoff/report.json", "not json", "not a sign-off report"),
    ("stages/build.txt", "wall_s = 100\ncpu_s = 900\ncores = 4\n", "two runs"),
    ("extracted/yo_a.spice", "* no devices\n", "no sg13_hv device"),
    ("config.toml", "name = \"rows\"\n", "no named [[bench]] entries"),
    ("limits.toml", "[[corner]\n", "not TOML"),
])
def test_garbled_input_fails(case, capsys, path, text, message):
    (case / path).write_text(text)
    code, printed = run(capsys, case)
    assert code == 1
    assert message in printed.err
