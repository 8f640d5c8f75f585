import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.stage import StageError, main, read_record  # noqa: E402

# Half a second of CPU in a child, whatever else the machine runs.
BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5:\n    pass\n"


def test_record_holds_the_child_cpu_time(tmp_path, capsys):
    code = main(["busy", "--folder", str(tmp_path), "--", sys.executable, "-c", BUSY])
    wall, cpu, cores = read_record(tmp_path / "busy.txt")
    assert code == 0
    assert 0.5 <= cpu < 1.5
    assert wall >= 0.5 * cpu / cores
    assert capsys.readouterr().out.startswith("stage busy: ")


def test_failing_command_passes_its_code_on_and_is_still_recorded(tmp_path):
    code = main(["failing", "--folder", str(tmp_path), "--", sys.executable, "-c", "raise SystemExit(3)"])
    assert code == 3
    assert (tmp_path / "failing.txt").is_file()


def test_missing_command_fails(tmp_path, capsys):
    code = main(["missing", "--folder", str(tmp_path), "--", str(tmp_path / "no_such_program")])
    assert code == 1
    assert "cannot run" in capsys.readouterr().err
    assert not (tmp_path / "missing.txt").exists()


def test_no_command_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        main(["empty", "--folder", str(tmp_path), "--"])


@pytest.mark.parametrize("text, message", [
    ("wall_s = 1\ncpu_s = 2\n", "lacks cores"),
    ("wall_s = 1\ncpu_s = -0.1\ncores = 2\n", "not a name = number line"),
    ("wall_s = 1\ncpu_s = nan\ncores = 2\n", "not a name = number line"),
    ("wall_s = 1\ncpu_s = inf\ncores = 2\n", "not a name = number line"),
    ("wall_s = 1\ncpu_s two\ncores = 2\n", "not a name = number line"),
    ("wall_s = 1\ncpu_s = 2\ncores = 0\n", "not a whole number of at least 1"),
    ("wall_s = 1\ncpu_s = 2\ncores = 1.5\n", "not a whole number of at least 1"),
])
def test_garbled_record_fails(tmp_path, text, message):
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(StageError, match=message):
        read_record(tmp_path / "record.txt")


def test_missing_or_binary_record_fails(tmp_path):
    with pytest.raises(StageError, match="cannot read"):
        read_record(tmp_path / "absent.txt")
    (tmp_path / "binary.txt").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(StageError, match="not text"):
        read_record(tmp_path / "binary.txt")


def test_zero_cpu_on_one_core_is_read():
    assert read_record(ROOT / "tests" / "cases" / "projection" / "stages" / "block.txt") == (12.0, 0.0, 1)
