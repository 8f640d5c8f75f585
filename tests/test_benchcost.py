import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.benchcost import main  # noqa: E402

CASES = ROOT / "tests" / "cases" / "benchcost"


def spec_folder(tmp_path, case):
    """The case's runs, with each run.txt named run.log as sign-off names its logs."""
    folder = tmp_path / "spec"
    shutil.copytree(CASES / case, folder)
    for table in folder.rglob("run.txt"):
        table.rename(table.with_name("run.log"))
    return folder


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    return code, capsys.readouterr()


def test_runs_and_samples_are_summed_apart_for_each_corner(capsys, tmp_path):
    code, printed = run(capsys, spec_folder(tmp_path, "good"), "cscd_a", "cscd_b")
    assert code == 0, printed.err
    assert printed.out.splitlines() == [
        "cscd_a cscd_b: 0.51 core-minutes at ss_3p00V_125C in 2 runs",
        "cscd_a cscd_b: 0.75 core-minutes at tt_3p30V_25C in 2 runs",
        "cscd_a cscd_b: 1.50 core-minutes at tt_3p30V_25C in 2 mismatch samples",
    ]


def test_one_bench_alone(capsys, tmp_path):
    code, printed = run(capsys, spec_folder(tmp_path, "good"), "cscd_b")
    assert code == 0, printed.err
    assert "cscd_b: 0.25 core-minutes at tt_3p30V_25C in 1 run" in printed.out


@pytest.mark.parametrize("case, message", [
    ("no_time", "no 'Total analysis time' line"),
    ("garbled", "an analysis time is not a number"),
    ("missing_log", "cannot read"),
])
def test_a_log_that_cannot_be_read_fails(capsys, tmp_path, case, message):
    code, printed = run(capsys, spec_folder(tmp_path, case), "cscd_a")
    assert code == 1
    assert printed.out == ""
    assert message in printed.err


@pytest.mark.parametrize("value", ["nan", "inf", "-0.5"])
def test_an_analysis_time_that_is_no_duration_fails(capsys, tmp_path, value):
    folder = spec_folder(tmp_path, "good")
    log = folder / "cscd_a" / "tt_3p30V_25C" / "run.log"
    log.write_text(log.read_text() + f"Total analysis time (seconds) = {value}\n")
    code, printed = run(capsys, folder, "cscd_a")
    assert code == 1
    assert printed.out == ""
    assert "negative or not finite" in printed.err


def test_a_bench_with_no_runs_fails(capsys, tmp_path):
    code, printed = run(capsys, spec_folder(tmp_path, "good"), "cscd_c")
    assert code == 1
    assert printed.out == ""
    assert "no runs of bench cscd_c" in printed.err
