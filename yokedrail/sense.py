import argparse
import dataclasses
import sys

from yokedrail.waveform import WaveformError, crossings, level_time, read_scaled, value_at

# The planned trip currents are those of the schematic prototype of yo_cscd.
PLANNED_TRIP_UA = {"tt_3p30V_25C": 5.8, "ss_3p00V_125C": 3.2}

SENSED = "i(vsensed)"
OUTPUT = "v(z)"
TRIGGERS = {"rise": "v(a)", "fall": "v(a_b)"}
NEEDED = (SENSED, OUTPUT, *TRIGGERS.values())
EDGE_WORDS = {"rise": "Z rising", "fall": "Z falling"}
WINDOW_NS = 20.0
LEAD_NS = 0.5
STANDING_NS = 4.5
NOISE_UA = 0.01


class SenseError(Exception):
    pass


@dataclasses.dataclass
class Pulse:
    edge: str
    standing_ua: float
    peak_ua: float
    charge_fc: float
    width_ns: float


# WAVEFORMS

def read_sensed(path):
    """{column: [values]} of the bench's table, time in ns and currents in uA."""
    return read_scaled(path, NEEDED)


def span(time, values, begin, end):
    """The samples between begin and end, with both ends interpolated."""
    inside = [(t, v) for t, v in zip(time, values) if begin < t < end]
    return [(begin, value_at(time, values, begin)), *inside, (end, value_at(time, values, end))]


def integral(points):
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


# PULSES

def measure(waveform, edge):
    """The sensed pulse after the last rising edge of the edge's trigger input, less the standing current before it."""
    time, current, trigger = waveform["time"], waveform[SENSED], waveform[TRIGGERS[edge]]
    high = max(trigger)
    edges = crossings(time, trigger, high / 2, rising=True)
    if not edges:
        raise SenseError(f"{TRIGGERS[edge]} never rises, so {EDGE_WORDS[edge]} has no input edge")
    start = edges[-1] - LEAD_NS
    end = start + WINDOW_NS
    if start - STANDING_NS < time[0] or end > time[-1]:
        raise SenseError(f"the waveform from {time[0]:g} to {time[-1]:g} ns does not cover {start - STANDING_NS:g} "
                         f"to {end:g} ns around {EDGE_WORDS[edge]}")

    # Output edge
    output = span(time, waveform[OUTPUT], edges[-1], end)
    if not crossings([t for t, _ in output], [v for _, v in output], high / 2, rising=edge == "rise"):
        raise SenseError(f"Z does not cross {high / 2:g} V within {WINDOW_NS:g} ns of the edge meant for "
                         f"{EDGE_WORDS[edge]}")

    # Standing current and excess
    standing = integral(span(time, current, start - STANDING_NS, start)) / STANDING_NS
    excess = [(t, v - standing) for t, v in span(time, current, start, end)]
    top = max(range(len(excess)), key=lambda at: excess[at][1])
    peak = excess[top][1]
    if peak < NOISE_UA:
        raise SenseError(f"no pulse after the edge meant for {EDGE_WORDS[edge]}: the sensed current rises "
                         f"{peak:.3g} uA above the standing {standing:.3g} uA")

    # Width at half height
    half = peak / 2
    left = next((at for at in range(top, -1, -1) if excess[at][1] < half), None)
    right = next((at for at in range(top, len(excess)) if excess[at][1] < half), None)
    if left is None:
        raise SenseError(f"the sensed current is already above half its peak as the window of {EDGE_WORDS[edge]} opens")
    if right is None:
        raise SenseError(f"the sensed current stays above half its peak to the end of the {WINDOW_NS:g} ns window "
                         f"of {EDGE_WORDS[edge]}")
    width = level_time(excess[right - 1], excess[right], half) - level_time(excess[left], excess[left + 1], half)

    return Pulse(edge, standing, peak, integral(excess), width)


def figures(path, corner):
    """The pulse of the edge with the smaller peak, both pulses, and the figures that the bench prints."""
    if corner not in PLANNED_TRIP_UA:
        raise SenseError(f"no planned trip current for corner {corner}; known: {', '.join(PLANNED_TRIP_UA)}")
    waveform = read_sensed(path)
    pulses = [measure(waveform, edge) for edge in TRIGGERS]
    weaker = min(pulses, key=lambda pulse: pulse.peak_ua)
    values = {"peak_ua": weaker.peak_ua, "charge_fc": weaker.charge_fc, "width_ns": weaker.width_ns,
              "peak_over_planned_trip": weaker.peak_ua / PLANNED_TRIP_UA[corner]}
    return weaker, pulses, values


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yokedrail.sense")
    parser.add_argument("waveform", help="the file that benches/cvsl_sense.sp writes with wrdata")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        weaker, pulses, values = figures(args.waveform, args.corner)
    except (SenseError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for pulse in pulses:
        print(f"{EDGE_WORDS[pulse.edge]}: peak {pulse.peak_ua:.4g} uA over a standing {pulse.standing_ua:.4g} uA, "
              f"{pulse.charge_fc:.4g} fC, {pulse.width_ns:.4g} ns wide at half height")
    print(f"The figures are those of {EDGE_WORDS[weaker.edge]}, the smaller peak.")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
