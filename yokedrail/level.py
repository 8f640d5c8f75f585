import argparse
import dataclasses
import sys

from yokedrail.characterise import THRESHOLDS
from yokedrail.waveform import WaveformError, crossings, read_waveform, value_at

AFTER_S = 1e-9
SUPPLY = "v(vdd)"
INPUTS = ("v(a)", "v(a_b)", "v(b)", "v(b_b)")
RAIL_BAND = 0.1
FLAT_SUPPLY = 0.01
NEEDED = {"high": (SUPPLY,), "hold": (SUPPLY, *INPUTS)}


class LevelError(Exception):
    pass


# WAVEFORMS

def supply(waveform):
    """VDD of the written data, which must already stand at its final value."""
    values = waveform.columns[SUPPLY]
    vdd = values[-1]
    if vdd <= 0 or max(values) - min(values) > FLAT_SUPPLY * vdd:
        raise LevelError(f"{waveform.path}: {SUPPLY} moves by more than {FLAT_SUPPLY:.0%} in the written data; "
                         "start writing after the supply ramp")
    return vdd


def label(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


# HIGH LEVEL AFTER A RISING EDGE

@dataclasses.dataclass
class Edge:
    crossing: float
    level: float
    rise: float


def rising_edges(waveform, name, vdd):
    """Every rising edge of one output: its level 1 ns after the delay threshold and its slew."""
    time, values = waveform.time, waveform.columns[name]
    middle, lower, upper = (vdd * THRESHOLDS[share] for share in ("delay", "slew_lower", "slew_upper"))
    starts = crossings(time, values, lower, rising=True)
    ends = crossings(time, values, upper, rising=True)
    falls = crossings(time, values, middle, rising=False)
    edges = []
    for crossing in crossings(time, values, middle, rising=True):
        try:
            level = value_at(time, values, crossing + AFTER_S)
        except WaveformError:
            raise LevelError(f"{waveform.path}: the data end less than 1 ns after {label(name)} rises "
                             f"through {middle:.3f} V at {crossing * 1e9:.3f} ns") from None
        start = max((at for at in starts if at <= crossing), default=None)
        next_fall = min((at for at in falls if at > crossing), default=float("inf"))
        end = min((at for at in ends if at >= crossing), default=float("inf"))
        if start is None:
            raise LevelError(f"{waveform.path}: {label(name)} rises through {middle:.3f} V at {crossing * 1e9:.3f} ns "
                             f"without coming from below {lower:.3f} V")
        if end >= next_fall:
            raise LevelError(f"{waveform.path}: {label(name)} rises through {middle:.3f} V at {crossing * 1e9:.3f} ns "
                             f"but never reaches {upper:.3f} V")
        edges.append(Edge(crossing, level, end - start))
    return edges


def high_figures(waveform):
    """{figure: value}: the least high level over every output and edge, less the upper slew threshold.

    Each output adds its own least level and its slowest rise."""
    vdd = supply(waveform)
    outputs = [name for name in waveform.columns if name != SUPPLY]
    if not outputs:
        raise LevelError(f"{waveform.path}: no output column beside {SUPPLY}")
    levels, figures = [], {}
    for name in outputs:
        edges = rising_edges(waveform, name, vdd)
        if not edges:
            raise LevelError(f"{waveform.path}: {label(name)} never rises through "
                             f"{vdd * THRESHOLDS['delay']:.3f} V")
        levels.append(min(edge.level for edge in edges))
        figures[f"{label(name)}_level_v"] = levels[-1]
        figures[f"{label(name)}_rise_ns"] = max(edge.rise for edge in edges) * 1e9
    return {"high_margin_v": min(levels) - vdd * THRESHOLDS["slew_upper"]} | figures


# HOLD IN THE SPACER

def spacers(waveform, vdd):
    """(reference, first, last) sample indices of each spacer that follows a valid word.

    A spacer holds every input within the rail band of VSS. Its reference is the last sample before it at which
    some input still stood within the rail band of VDD, that is, the output level that the valid word reached."""
    inputs = [waveform.columns[name] for name in INPUTS]
    quiet = [all(column[at] < RAIL_BAND * vdd for column in inputs) for at in range(len(waveform.time))]
    held = [any(column[at] > (1 - RAIL_BAND) * vdd for column in inputs) for at in range(len(waveform.time))]
    found, at = [], 0
    while at < len(quiet):
        if not quiet[at]:
            at += 1
            continue
        first = at
        while at < len(quiet) and quiet[at]:
            at += 1
        reference = max((index for index in range(first) if held[index]), default=None)
        if reference is not None:
            found.append((reference, first, at - 1))
    return found


def hold_figures(waveform):
    """{figure: value}: output states lost in the spacers, and the worst drift towards the other rail.

    A low is lost above the rail band of VSS. A high is lost once it falls by more than the same band below the
    level that the valid word left it at, because a CVSL high stops short of VDD. The drift is taken from the
    first sample of the spacer, once the falling inputs have coupled into the outputs."""
    vdd = supply(waveform)
    outputs = [name for name in waveform.columns if name != SUPPLY and name not in INPUTS]
    if not outputs:
        raise LevelError(f"{waveform.path}: no output column beside the supply and the inputs")
    windows = spacers(waveform, vdd)
    if not windows:
        raise LevelError(f"{waveform.path}: no spacer follows a valid word")
    lost, drifts = 0, []
    for reference, first, last in windows:
        for name in outputs:
            values = waveform.columns[name]
            window = values[first:last + 1]
            if values[reference] > vdd * THRESHOLDS["delay"]:
                lost += min(window) < values[reference] - RAIL_BAND * vdd
                drifts.append(window[0] - min(window))
            else:
                lost += max(window) > RAIL_BAND * vdd
                drifts.append(max(window) - window[0])
    return {"lost_states": lost, "held_states": len(drifts) - lost, "spacer_drift_v": max(drifts)}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yokedrail.level")
    parser.add_argument("measure", choices=("high", "hold"))
    parser.add_argument("waveform", help="the table that the bench wrote with wrdata")
    args = parser.parse_args(argv)
    try:
        waveform = read_waveform(args.waveform, needed=NEEDED[args.measure])
        figures = high_figures(waveform) if args.measure == "high" else hold_figures(waveform)
    except (LevelError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name.endswith("_ns"):
            print(f"{name} = {value:.3f}")
        elif name.endswith("_v"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
