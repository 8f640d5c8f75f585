import argparse
import dataclasses
import json
import math
import sys
import tomllib
from pathlib import Path

from yokedrail import characterise
from yokedrail.benchcost import CostError, costs, run_seconds
from yokedrail.stage import StageError, read_record

STAGES = ("views", "characterisation", "benches", "upset", "demonstrator", "block", "signoff checks", "pytest")
BUDGETED = ("views", "characterisation", "benches", "upset", "demonstrator", "block", "pytest")
TWO_CORES = 2


class ProjectionError(Exception):
    pass


@dataclasses.dataclass
class Stage:
    runs_now: int = 0
    seconds_now: float = 0.0
    runs_complete: int = 0
    seconds_complete: float = 0.0
    measured: bool = True

    def add(self, runs, seconds, now=True):
        if now:
            self.runs_now += runs
            self.seconds_now += seconds
        self.runs_complete += runs
        self.seconds_complete += seconds


# INPUTS

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ProjectionError(f"{path}: cannot read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ProjectionError(f"{path}: not TOML: {error}") from None


def load_plan(path):
    data = read_toml(path)
    budget = data.get("budget")
    wanted = [*BUDGETED, "whole", "serial_wall"]
    if not isinstance(budget, dict) or (missing := [key for key in wanted if key not in budget]):
        raise ProjectionError(f"{path}: [budget] lacks {missing[0] if isinstance(budget, dict) else 'every budget'}")
    if wrong := [key for key in wanted if not (isinstance(budget[key], (int, float)) and not isinstance(budget[key], bool)
                                               and 0 < budget[key] < math.inf)]:
        raise ProjectionError(f"{path}: budget {wrong[0]} is not a positive number of minutes")
    for entry in data.get("runs", []):
        if not (isinstance(entry.get("count"), int) and entry["count"] > 0 and entry.get("stage") in STAGES
                and isinstance(entry.get("name"), str) and isinstance(entry.get("reason"), str)):
            raise ProjectionError(f"{path}: a [[runs]] entry needs a name, a reason, a whole positive count and a "
                                  f"stage of {', '.join(STAGES)}")
        if ("like" in entry) == ("seconds" in entry):
            raise ProjectionError(f"{path}: runs '{entry['name']}' needs either like or seconds")
        if "seconds" in entry and not (isinstance(entry["seconds"], (int, float)) and 0 < entry["seconds"] < math.inf):
            raise ProjectionError(f"{path}: runs '{entry['name']}' has seconds that are not a positive number")
    for entry in data.get("cell", []):
        if not (isinstance(entry.get("like"), str) and isinstance(entry.get("devices"), int) and entry["devices"] > 0):
            raise ProjectionError(f"{path}: planned cell {entry.get('name')} needs like and a whole positive devices")
    return data


def planned_cell(entry):
    """A characteriser cell of a planned description, whose arcs the characteriser's own rules find."""
    state = {node: (texts["set"], texts["reset"]) for node, texts in entry.get("state", {}).items()}
    outputs, bias = entry.get("function", {}), entry.get("bias", {})
    inputs = [port for port in entry["ports"] if port not in outputs and port not in bias and port not in ("VDD", "VSS")]
    legal = " & ".join(f"!({first} & {second})" for first, second in entry.get("pairs", [])) or "1"
    cell = characterise.Cell(entry["name"], 0.0, entry["ports"], inputs, outputs, state, legal, bias)
    try:
        characterise.arcs(cell)
    except characterise.CharacteriseError as error:
        raise ProjectionError(f"planned cell {entry['name']}: {error}") from None
    return cell


def run_count(cell):
    """Runs of one corner: every part of every input pin, and one run of the bias pins."""
    return sum(len(characterise.deck_parts(cell, pin)) for pin in cell.inputs) + bool(cell.bias)


def device_count(netlist):
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise ProjectionError(f"{netlist}: cannot read: {error.strerror}") from None
    count = sum(1 for line in lines if line[:1] in "XxMm" and " sg13_hv_" in line)
    if not count:
        raise ProjectionError(f"{netlist}: no sg13_hv device")
    return count


def log_seconds(log):
    try:
        return run_seconds(log)
    except CostError as error:
        raise ProjectionError(str(error)) from None


def characterised_runs(folder):
    """{cell: (runs, analysis seconds)} from every ngspice log under the characteriser's run folder."""
    found = {}
    for cell in sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []:
        logs = sorted(cell.rglob("*.log"))
        if logs:
            found[cell.name] = (len(logs), sum(log_seconds(log) for log in logs))
    if not found:
        raise ProjectionError(f"{folder}: no characterisation logs; run make first")
    return found


def bench_runs(folder, benches):
    """{bench: (runs, analysis seconds)} from sign-off's spec folder, over every corner and sample."""
    found = {}
    for bench in benches:
        try:
            split = costs(folder, [bench]).values()
        except CostError as error:
            raise ProjectionError(str(error)) from None
        found[bench] = (sum(runs for _, runs in split), sum(seconds for seconds, _ in split))
    return found


def bench_names(config):
    names = [bench.get("name") for bench in read_toml(config).get("bench", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise ProjectionError(f"{config}: no named [[bench]] entries")
    return names


def group_seconds(report):
    """{check: wall seconds} of sign-off's last run."""
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except OSError as error:
        raise ProjectionError(f"{report}: cannot read: {error.strerror}") from None
    except (ValueError, KeyError, TypeError, AttributeError):
        raise ProjectionError(f"{report}: not a sign-off report with each check's seconds") from None


def stage_records(folder):
    """{step: (wall, CPU, cores)} of the recorded steps. The views are the build stage less characterisation."""
    records = {}
    for name in ("build", "characterisation", "block", "signoff", "pytest"):
        path = Path(folder) / f"{name}.txt"
        if path.is_file():
            records[name] = read_record(path)
        elif name in ("characterisation", "signoff"):
            raise ProjectionError(f"{path} is missing; the {name} step records it")
    if "build" in records:
        (wall, cpu, cores), (char_wall, char_cpu, _) = records.pop("build"), records["characterisation"]
        if wall < char_wall or cpu < char_cpu:
            raise ProjectionError(f"{folder}: the build stage took less than its characterisation, so they are of two runs")
        records["views"] = (wall - char_wall, cpu - char_cpu, cores)
    return records


# PROJECTION

def project(plan, records, characterised, benches, cells_now, corners, extracted):
    """{stage: Stage} of core-seconds now and for the complete library, and the serial part in seconds.
    records: {step: (wall, CPU, cores)}, with characterisation and signoff."""
    found = {name: Stage() for name in STAGES}

    # Characterisation
    wall, cpu, _ = records["characterisation"]
    analysed = sum(seconds for _, seconds in characterised.values())
    if analysed <= 0:
        raise ProjectionError("the characterisation logs hold no analysis time")
    per_run = {}
    for cell, (runs, seconds) in characterised.items():
        share = cpu * seconds / analysed
        per_run[cell] = share / runs
        found["characterisation"].add(runs, share)
    for entry in plan.get("cell", []):
        if entry["name"] in per_run:
            raise ProjectionError(f"planned cell {entry['name']} is characterised already, so the plan counts it twice")
        if entry["like"] not in per_run:
            raise ProjectionError(f"planned cell {entry['name']} is like {entry['like']}, which was not characterised")
        runs = run_count(planned_cell(entry)) * corners
        scale = entry["devices"] / device_count(Path(extracted) / f"{entry['like']}.spice")
        found["characterisation"].add(runs, runs * per_run[entry["like"]] * scale, now=False)

    # Benches and the rest of sign-off
    wall, cpu, _ = records["signoff"]
    for bench, (runs, seconds) in benches.items():
        found["benches"].add(runs, seconds)
    found["signoff checks"].add(1, max(cpu - found["benches"].seconds_now, 0.0))
    cells_complete = cells_now + len(plan.get("cell", []))
    growth = cells_complete / cells_now
    found["signoff checks"].seconds_complete *= growth
    for entry in plan.get("runs", []):
        if "like" in entry:
            if entry["like"] not in benches:
                raise ProjectionError(f"runs '{entry['name']}' are like bench {entry['like']}, which did not run")
            runs, seconds = benches[entry["like"]]
            cost = seconds / runs
        else:
            cost = entry["seconds"]
        found[entry["stage"]].add(entry["count"], entry["count"] * cost, now=False)

    # Steps measured as a whole
    for name in ("block", "pytest", "views"):
        if name in records:
            found[name].add(1, records[name][1])
        else:
            found[name].measured = False
    found["pytest"].seconds_complete *= growth
    for name in ("upset", "demonstrator"):
        found[name].measured = False

    serial = sum(serial_seconds(*record) for record in records.values())
    return found, serial


def serial_seconds(wall, cpu, cores):
    """Seconds of a step that did not spread over its cores: (N W - C) / (N - 1), and all of W on one core."""
    if cores == 1:
        return wall
    return min(max((cores * wall - cpu) / (cores - 1), 0.0), wall)


def two_core_minutes(cpu, serial):
    return (serial + max(cpu - serial, 0.0) / TWO_CORES) / 60


def report_lines(plan, found, serial, groups, benches):
    budget = plan["budget"]
    lines = [f"budget: sign-off group {name}: {seconds:.0f} s wall" for name, seconds in groups.items()]
    lines += [f"budget: bench {bench}: {seconds / 60:.2f} core-minutes in {runs} run{'s' * (runs != 1)}"
              for bench, (runs, seconds) in benches.items()]
    lines += ["budget: stage, runs and core-minutes now, then for the complete library, and the budget",
             f"{'stage':<18}{'runs':>7}{'now':>9}{'runs':>9}{'complete':>10}{'budget':>9}"]
    for name in STAGES:
        stage = found[name]
        limit = budget[name] if name in BUDGETED else None
        now = f"{stage.seconds_now / 60:9.2f}" if stage.measured or stage.seconds_now else f"{'-':>9}"
        mark = ""
        if limit is not None and max(stage.seconds_now, stage.seconds_complete) / 60 > limit:
            mark = "  over"
        lines.append(f"{name:<18}{stage.runs_now:>7}{now}{stage.runs_complete:>9}{stage.seconds_complete / 60:>10.2f}"
                     f"{'' if limit is None else f'{limit:9g}'}{mark}")
    now = sum(stage.seconds_now for stage in found.values())
    complete = sum(stage.seconds_complete for stage in found.values())
    lines.append(f"{'whole':<18}{'':>7}{now / 60:9.2f}{'':>9}{complete / 60:>10.2f}{budget['whole']:9g}"
                 + ("  over" if complete / 60 > budget["whole"] else ""))
    lines.append(f"{'serial (wall)':<18}{'':>7}{serial / 60:9.2f}{'':>9}{serial / 60:>10.2f}{budget['serial_wall']:9g}"
                 + ("  over" if serial / 60 > budget["serial_wall"] else ""))
    lines.append(f"{'two cores (wall)':<18}{'':>7}{two_core_minutes(now, serial):9.1f}{'':>9}"
                 f"{two_core_minutes(complete, serial):>10.1f}{60:9g}"
                 + ("  over" if two_core_minutes(complete, serial) > 60 else ""))
    if not found["views"].measured:
        lines.append("budget: views were not measured in this run, so now and complete leave them out")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yokedrail.projection")
    parser.add_argument("--plan", default="signoff/budget.toml")
    parser.add_argument("--config", default="signoff/yokedrail.toml")
    parser.add_argument("--stages", default="build/stages")
    parser.add_argument("--characterise", default="build/characterise")
    parser.add_argument("--signoff", default="build/signoff/yokedrail")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--limits", default="signoff/yokedrail.limits.toml")
    args = parser.parse_args(argv)
    try:
        plan = load_plan(args.plan)
        records = stage_records(args.stages)
        corners = len(characterise.load_corners(args.limits))
        characterised = characterised_runs(args.characterise)
        benches = bench_runs(Path(args.signoff) / "spec", bench_names(args.config))
        found, serial = project(plan, records, characterised, benches, len(characterised), corners, args.extracted)
        lines = report_lines(plan, found, serial, group_seconds(Path(args.signoff) / "report.json"), benches)
    except (ProjectionError, StageError, characterise.CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
