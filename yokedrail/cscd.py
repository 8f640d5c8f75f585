import argparse
import dataclasses
import re
import sys

from yokedrail.waveform import WaveformError, crossings, read_scaled, value_at

CURRENT = "i(vpin)"
BUSY = "v(xsensor.busy)"
SUPPLY = "v(vdd)"
RAMP = "v(ramp_shape)"
STEP = "v(step_shape)"
STEP_WINDOW_NS = 100.0
EDGE_WINDOW_NS = 20.0
STANDING_NS = 4.0
QUIET_NS = 1000.0
EDGES = {"rise": "v(a1)", "fall": "v(a_b1)"}
EDGE_WORDS = {"rise": "Z rising", "fall": "Z falling"}


class SensorError(Exception):
    pass


@dataclasses.dataclass
class Trip:
    up_ua: float
    down_ua: float

    @property
    def mean_ua(self):
        return (self.up_ua + self.down_ua) / 2


# WAVEFORMS

def half_supply(wave):
    return max(wave[SUPPLY]) / 2


def inside(times, begin, end):
    return [moment for moment in times if begin <= moment < end]


# TRIP BY RAMP

def ramp_start(wave):
    time, shape = wave["time"], wave[RAMP]
    first = next((at for at, value in enumerate(shape) if value > 0), None)
    if first is None:
        raise SensorError("the ramp never starts")
    if first == 0:
        raise SensorError("the ramp is already on as the waveform starts")
    return time[first - 1]


def ramp_trip(wave):
    """The current at BUSY's one rise while the ramp climbs and at its one fall while the ramp comes down."""
    time, shape = wave["time"], wave[RAMP]
    top = max(range(len(shape)), key=shape.__getitem__)
    if shape[top] <= 0:
        raise SensorError("the ramp never starts")
    start = ramp_start(wave)
    stop = next((time[at] for at in range(top, len(shape)) if shape[at] <= 0), None)
    if stop is None:
        raise SensorError("the waveform ends before the ramp comes down to zero")
    level = half_supply(wave)
    found = {}
    for name, rising, begin, end in (("up", True, start, time[top]), ("down", False, time[top], stop)):
        moments = inside(crossings(time, wave[BUSY], level, rising), begin, end)
        if len(moments) != 1:
            raise SensorError(f"BUSY crosses VDD/2 {len(moments)} times on the ramp {name}, not once")
        found[name] = value_at(time, wave[CURRENT], moments[0])
    return Trip(found["up"], found["down"])


# TRIP BY STEPS

def step_trip(wave):
    """The smallest step that raises BUSY within its window, and the steps tried as (current, raised)."""
    time, shape, busy = wave["time"], wave[STEP], wave[BUSY]
    level = half_supply(wave)
    on = crossings(time, shape, 0.5 * max(shape), rising=True) if max(shape) > 0 else []
    off = crossings(time, shape, 0.5 * max(shape), rising=False) if max(shape) > 0 else []
    if not on or len(on) != len(off):
        raise SensorError(f"the step shape has {len(on)} starts and {len(off)} ends")
    tried = []
    for begin, end in zip(on, off):
        if end - begin < STEP_WINDOW_NS - 1:
            raise SensorError(f"the step at {begin:g} ns lasts {end - begin:g} ns, less than the {STEP_WINDOW_NS:g} ns window")
        if value_at(time, busy, begin) >= level:
            raise SensorError(f"BUSY is already high as the step at {begin:g} ns starts")
        current = value_at(time, wave[CURRENT], end - 1)
        rises = inside(crossings(time, busy, level, rising=True), begin, begin + STEP_WINDOW_NS)
        tried.append((current, bool(rises)))
    tried.sort()
    raised = [current for current, rose in tried if rose]
    if not raised:
        raise SensorError(f"no step up to {tried[-1][0]:.4g} uA raises BUSY")
    if raised[0] == tried[0][0]:
        raise SensorError(f"the smallest step, {tried[0][0]:.4g} uA, already raises BUSY")
    if any(not rose and current > raised[0] for current, rose in tried):
        raise SensorError("a larger step fails to raise BUSY where a smaller one did, so the trip is undecided")
    return raised[0], tried


# ONE GATE

def one_gate(wave, trip):
    """The smaller sensed peak of the two edges above the standing current, the fewer BUSY pulses, and the
    longer delay from an input edge to BUSY."""
    time, current = wave["time"], wave[CURRENT]
    level = half_supply(wave)
    rises = crossings(time, wave[BUSY], level, rising=True)
    found = {}
    for edge, column in EDGES.items():
        starts = crossings(time, wave[column], level, rising=True)
        if not starts:
            raise SensorError(f"{column} never rises, so {EDGE_WORDS[edge]} has no input edge")
        begin = starts[-1]
        end = begin + EDGE_WINDOW_NS
        if begin - STANDING_NS < time[0] or end > time[-1]:
            raise SensorError(f"the waveform does not cover {begin - STANDING_NS:g} to {end:g} ns around {EDGE_WORDS[edge]}")
        if value_at(time, wave[BUSY], begin) >= level:
            raise SensorError(f"BUSY is already high at the input edge of {EDGE_WORDS[edge]}")
        before = [value for moment, value in zip(time, current) if begin - STANDING_NS <= moment < begin]
        standing = sum(before) / len(before) if before else value_at(time, current, begin)
        peak = max(value for moment, value in zip(time, current) if begin <= moment <= end) - standing
        raised = inside(rises, begin, end)
        found[edge] = (peak, len(raised), raised[0] - begin if raised else None)
    weaker = min(found, key=lambda edge: found[edge][0])
    delays = [delay for _, _, delay in found.values() if delay is not None]
    values = {"peak_ua": found[weaker][0], "peak_over_trip": found[weaker][0] / trip.mean_ua,
              "busy_pulses": min(pulses for _, pulses, _ in found.values())}
    return values | ({"busy_delay_ns": max(delays)} if delays else {})


# REQUESTS

def missed_requests(wave):
    """Rising REQ edges that DONE does not follow before REQ falls, and the longest REQ-to-DONE delay."""
    time, level = wave["time"], half_supply(wave)
    starts = crossings(time, wave["v(req)"], level, rising=True)
    ends = crossings(time, wave["v(req)"], level, rising=False)
    if not starts:
        raise SensorError("REQ never rises")
    dones = crossings(time, wave["v(done)"], level, rising=True)
    missed, delays = 0, []
    for begin in starts:
        end = next((moment for moment in ends if moment > begin), None)
        if end is None:
            raise SensorError(f"REQ rises at {begin:g} ns and does not fall again before the waveform ends")
        followed = inside(dones, begin, end)
        if value_at(time, wave["v(done)"], begin) >= level or not followed:
            missed += 1
        else:
            delays.append(followed[0] - begin)
    found = {"missed_done": missed, "requests": len(starts)}
    return found | ({"done_delay_ns": max(delays)} if delays else {})


# IDLE

def clear_fall(wave):
    clear = crossings(wave["time"], wave["v(clr)"], half_supply(wave), rising=False)
    if not clear:
        raise SensorError("CLR never falls")
    return clear[-1]


def idle(wave, trip):
    """DONE rises after CLR falls, and the sensed current a microsecond after the gates' last input transition."""
    time, level = wave["time"], half_supply(wave)
    false_done = len(inside(crossings(time, wave["v(done)"], level, rising=True), clear_fall(wave), time[-1] + 1))
    transitions = [moment for column in ("v(a_b)", "v(b_b)") for rising in (True, False)
                   for moment in crossings(time, wave[column], level, rising)]
    if not transitions:
        raise SensorError("the gates' inputs never switch")
    quiet = max(transitions) + QUIET_NS
    start = ramp_start(wave)
    if quiet > start:
        raise SensorError(f"the ramp starts at {start:g} ns, before the idle current is read at {quiet:g} ns")
    quiescent = abs(value_at(time, wave[CURRENT], quiet))
    return {"false_done": false_done, "quiescent_ua": quiescent, "quiescent_over_trip": quiescent / trip.mean_ua}


# HANDSHAKES

def handshakes(wave):
    """(start, request, end) of each handshake: from CLR's fall or the previous REQ fall, through REQ's rise,
    to REQ's fall."""
    time, level = wave["time"], half_supply(wave)
    start = clear_fall(wave)
    rises = [moment for moment in crossings(time, wave["v(req)"], level, rising=True) if moment > start]
    falls = crossings(time, wave["v(req)"], level, rising=False)
    if not rises:
        raise SensorError("REQ never rises after CLR falls")
    found = []
    for rise in rises:
        end = next((moment for moment in falls if moment > rise), None)
        if end is None:
            raise SensorError(f"REQ rises at {rise:g} ns and does not fall again before the waveform ends")
        found.append((start, rise, end))
        start = end
    return found


def last_output(wave, outputs, start, end):
    """The last moment at which an output that switches between start and end crosses 90% of its settled swing."""
    time, half = wave["time"], half_supply(wave)
    found = {}
    for name in outputs:
        before, after = value_at(time, wave[name], start), value_at(time, wave[name], end)
        if abs(after - before) < half:
            continue
        moments = inside(crossings(time, wave[name], before + 0.9 * (after - before), after > before), start, end)
        if not moments:
            raise SensorError(f"{name} settles from {before:.3g} to {after:.3g} V without a crossing inside its handshake")
        found[name] = moments[-1]
    if not found:
        raise SensorError(f"no output switches between {start:g} and {end:g} ns")
    last = max(found, key=found.get)
    return last, found[last]


def done_rise(wave, request, end):
    rises = inside(crossings(wave["time"], wave["v(done)"], half_supply(wave), rising=True), request, end)
    if not rises:
        raise SensorError(f"DONE does not rise between REQ's rise at {request:g} ns and its fall at {end:g} ns")
    return rises[0]


def outputs_of(wave):
    return sorted(name for name in wave if re.fullmatch(r"v\(zb?\d+\)", name))


def only_handshake(wave):
    (start, request, end), *others = handshakes(wave)
    if others:
        raise SensorError(f"the bench has {len(others) + 1} handshakes, not one")
    return start, request, end


def burst(wave):
    """DONE rise minus the last output's 90% crossing, in the one handshake of the bench."""
    start, request, end = only_handshake(wave)
    _, last = last_output(wave, outputs_of(wave), start, end)
    return {"lag_ns": done_rise(wave, request, end) - last}


def chain(wave, trip):
    """DONE rise minus the last output's 90% crossing and minus the last fall of the sensed current below the trip."""
    start, request, end = only_handshake(wave)
    done = done_rise(wave, request, end)
    _, last = last_output(wave, outputs_of(wave), start, end)
    below = inside(crossings(wave["time"], wave[CURRENT], trip.mean_ua, rising=False), start, end)
    if not below:
        raise SensorError(f"the sensed current never falls through the trip of {trip.mean_ua:.4g} uA in the handshake")
    return {"margin_output_ns": done - last, "margin_current_ns": done - below[-1]}


def skew(wave):
    """Handshakes in which DONE rises before the last output's 90% crossing, the least margin of all, and how
    many handshakes had BUSY fall before REQ rose or still high as it rose."""
    time, level = wave["time"], half_supply(wave)
    falls = crossings(time, wave[BUSY], level, rising=False)
    margins, fell, high = [], 0, 0
    for start, request, end in handshakes(wave):
        _, last = last_output(wave, outputs_of(wave), start, end)
        margins.append(done_rise(wave, request, end) - last)
        fell += bool(inside(falls, start, request))
        high += value_at(time, wave[BUSY], request) >= level
    return {"early_done": sum(margin < 0 for margin in margins), "points": len(margins), "least_margin_ns": min(margins),
            "busy_fell_before_request": fell, "busy_high_at_request": high}


# COMMAND LINE

def trip_figures(ramp_path, step_path):
    trip = ramp_trip(read_scaled(ramp_path, (CURRENT, BUSY, SUPPLY, RAMP)))
    step, tried = step_trip(read_scaled(step_path, (CURRENT, BUSY, SUPPLY, STEP)))
    return trip, tried, {"dc_trip_ua": trip.mean_ua, "ramp_up_ua": trip.up_ua, "ramp_down_ua": trip.down_ua,
                         "step_trip_ua": step, "step_vs_dc_pct": abs(step - trip.mean_ua) / trip.mean_ua * 100}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yokedrail.cscd")
    parser.add_argument("bench", choices=["trip", "one_gate", "req_only", "idle", "burst", "chain", "skew"])
    parser.add_argument("waveforms", nargs="+", help="the files that the bench writes with wrdata")
    args = parser.parse_args(argv)
    wanted = {"trip": 2}.get(args.bench, 1)
    if len(args.waveforms) != wanted:
        parser.error(f"the {args.bench} bench gives {wanted} waveform file{'s' * (wanted > 1)}")
    try:
        if args.bench == "trip":
            _, tried, values = trip_figures(*args.waveforms)
            for current, rose in tried:
                print(f"step of {current:.4g} uA: BUSY {'rises' if rose else 'stays low'}")
        elif args.bench == "one_gate":
            wave = read_scaled(args.waveforms[0], (CURRENT, BUSY, SUPPLY, RAMP, *EDGES.values()))
            trip = ramp_trip(wave)
            values = {"dc_trip_ua": trip.mean_ua, **one_gate(wave, trip)}
        elif args.bench == "req_only":
            values = missed_requests(read_scaled(args.waveforms[0], ("v(req)", "v(done)", SUPPLY)))
        elif args.bench == "idle":
            wave = read_scaled(args.waveforms[0], (CURRENT, BUSY, "v(done)", "v(clr)", "v(a_b)", "v(b_b)", SUPPLY, RAMP))
            trip = ramp_trip(wave)
            values = {"dc_trip_ua": trip.mean_ua, **idle(wave, trip)}
        elif args.bench == "chain":
            wave = read_scaled(args.waveforms[0], (CURRENT, BUSY, "v(req)", "v(done)", "v(clr)", SUPPLY, RAMP))
            trip = ramp_trip(wave)
            values = {"dc_trip_ua": trip.mean_ua, **chain(wave, trip)}
        else:
            wave = read_scaled(args.waveforms[0], ("v(req)", "v(done)", "v(clr)", SUPPLY, *(BUSY,) * (args.bench == "skew")))
            if not outputs_of(wave):
                raise SensorError(f"{args.waveforms[0]}: no output column v(zN) or v(zbN)")
            values = (burst if args.bench == "burst" else skew)(wave)
    except (SensorError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
