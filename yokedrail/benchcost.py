import argparse
import math
import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_\d+$")


class CostError(Exception):
    pass


def run_seconds(log):
    """The analysis time of every simulation in one ngspice log, summed."""
    try:
        text = log.read_text()
    except OSError as error:
        raise CostError(f"{log}: cannot read: {error.strerror}") from None
    found = TIME.findall(text)
    if not found:
        raise CostError(f"{log}: no 'Total analysis time' line; the deck needs 'rusage time' after each analysis")
    try:
        seconds = [float(value) for value in found]
    except ValueError:
        raise CostError(f"{log}: an analysis time is not a number") from None
    if not all(0 <= value < math.inf for value in seconds):
        raise CostError(f"{log}: an analysis time is negative or not finite")
    return sum(seconds)


def costs(folder, benches):
    """{(corner, sampled): (core-seconds, runs)} over the named benches' runs under sign-off's spec folder."""
    found = {}
    for bench in benches:
        runs = sorted(path for path in (Path(folder) / bench).glob("*") if path.is_dir())
        if not runs:
            raise CostError(f"{Path(folder) / bench}: no runs of bench {bench}")
        for run in runs:
            sample = SAMPLE.match(run.name)
            key = (sample["corner"] if sample else run.name, bool(sample))
            seconds, count = found.get(key, (0.0, 0))
            found[key] = (seconds + run_seconds(run / "run.log"), count + 1)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yokedrail.benchcost")
    parser.add_argument("folder", help="sign-off's spec folder, build/signoff/NAME/spec")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    try:
        found = costs(args.folder, args.benches)
    except CostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (corner, sampled), (seconds, runs) in sorted(found.items()):
        kind = ("mismatch sample" if sampled else "run") + "s" * (runs != 1)
        print(f"{' '.join(args.benches)}: {seconds / 60:.2f} core-minutes at {corner} in {runs} {kind}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
