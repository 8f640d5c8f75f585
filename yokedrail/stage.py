import argparse
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

FOLDER = Path("build/stages")


class StageError(Exception):
    pass


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def record_text(wall, cpu, cores):
    return f"wall_s = {wall:.1f}\ncpu_s = {cpu:.1f}\ncores = {cores}\n"


def read_record(path):
    """(wall seconds, CPU seconds, cores) of one stage record."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StageError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StageError(f"{path}: not text") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            equals = ""
        if not equals or not 0 <= values.get(name.strip(), -1) < math.inf:
            raise StageError(f"{path}:{number}: not a name = number line: {line!r}")
    if missing := [key for key in ("wall_s", "cpu_s", "cores") if key not in values]:
        raise StageError(f"{path}: lacks {missing[0]}")
    if values["cores"] < 1 or values["cores"] != int(values["cores"]):
        raise StageError(f"{path}: cores is {values['cores']:g}, not a whole number of at least 1")
    return values["wall_s"], values["cpu_s"], int(values["cores"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m yokedrail.stage", usage="%(prog)s NAME [--folder FOLDER] -- COMMAND ...")
    parser.add_argument("name")
    parser.add_argument("--folder", default=str(FOLDER))
    if "--" not in argv or argv.index("--") == len(argv) - 1:
        parser.error("give the command after --")
    args = parser.parse_args(argv[:argv.index("--")])
    command = argv[argv.index("--") + 1:]

    start, before = time.monotonic(), children_seconds()
    try:
        done = subprocess.run(command)
    except OSError as error:
        print(f"error: stage {args.name}: cannot run {command[0]}: {error.strerror}", file=sys.stderr)
        return 1
    wall, cpu = time.monotonic() - start, children_seconds() - before
    cores = len(os.sched_getaffinity(0))

    Path(args.folder).mkdir(parents=True, exist_ok=True)
    (Path(args.folder) / f"{args.name}.txt").write_text(record_text(wall, cpu, cores))
    print(f"stage {args.name}: {wall:.0f} s wall, {cpu / 60:.2f} core-minutes on {cores} cores")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
