# WAVEFORM TABLES
# Each case is a header and rows in the units that ngspice's wrdata writes: seconds, amperes and volts.
# An input edge crosses half the supply 25 ps after its nominal time, as the rows bracket it unevenly.
# The columns are functions of time in ns, sampled at the listed moments; the readers join rows by straight lines.

RAMP = "time i(vpin) v(xsensor.busy) v(vdd) v(ramp_shape)"
STEP = "time i(vpin) v(xsensor.busy) v(vdd) v(step_shape)"
ONE_GATE = "time i(vpin) v(xsensor.busy) v(vdd) v(ramp_shape) v(a1) v(a_b1)"
REQUESTS = "time v(req) v(done) v(vdd)"
IDLE = "time i(vpin) v(xsensor.busy) v(done) v(clr) v(a_b) v(b_b) v(vdd) v(ramp_shape)"
HIGH = 3.3
EDGE = 0.05


def table(moments, *columns):
    rows = []
    for moment in sorted(set(moments)):
        values = [column(moment) for column in columns]
        rows.append(" ".join([f"{moment * 1e-9:.9e}", *(f"{value:.9g}" for value in values)]))
    return rows


def around(*moments):
    return [moment + offset for moment in moments for offset in (-EDGE, EDGE)]


def high(spans):
    return lambda at: HIGH * any(begin < at < end for begin, end in spans)


def supply(at):
    return HIGH


def ramp_shape(begin, top, end):
    def shape(at):
        if begin <= at <= top:
            return (at - begin) / (top - begin)
        if top < at <= end:
            return (end - at) / (end - top)
        return 0.0
    return shape


# TRIP BY RAMP

def ramp(up, down, dips=(), stop=4150):
    """A ramp to 24 uA from 100 ns to 2100 ns and back by 4100 ns, with BUSY high from up to down less the dips."""
    shape = ramp_shape(100, 2100, 4100)
    busy = high([(up, down)])
    moments = [0, 100, 2100, 4100, *around(up, down, *dips)]
    return table([moment for moment in [*moments, stop] if moment <= stop],
                 lambda at: 24e-6 * shape(at), lambda at: 0.0 if any(abs(at - dip) <= EDGE for dip in dips) else busy(at),
                 supply, shape)


# TRIP BY STEPS

def steps(currents, rises, length=100):
    """Steps 40 ns apart from 100 ns, BUSY rising the given ns after a step starts and falling as it ends."""
    spans, busy, moments, at = [], [], [0], 100
    for current, rise in zip(currents, rises):
        spans.append((at, at + length, current))
        if rise is not None:
            busy.append((at + rise, at + length))
            moments += around(at + rise)
        moments += around(at, at + length)
        at += length + 40
    moments.append(at)

    def current(moment):
        return next((amps for begin, end, amps in spans if begin < moment < end), 0.0)

    return table(moments, current, high(busy), supply, lambda moment: current(moment) / 10.6e-6)


# ONE GATE

def one_gate(rise_peak, fall_peak, rise_busy=(0.4, 1.5), fall_busy=(0.4, 1.6), busy_at_edge=False):
    """Z rises on A at 40 ns and falls on A_B at 80 ns, each a triangle of current, then a ramp with a trip of 10 uA."""
    shape = ramp_shape(120, 620, 1120)
    pulses = [(40, rise_peak), (80, fall_peak)]

    def triangle(at, start):
        if start <= at <= start + 0.5:
            return (at - start) / 0.5
        if start + 0.5 < at <= start + 2:
            return (start + 2 - at) / 1.5
        return 0.0

    def current(at):
        sensed = sum(triangle(at, start) * peak for start, peak in pulses)
        return 0.01e-6 + sensed * 1e-6 + 24e-6 * shape(at)

    spans = [(40 + rise_busy[0], 40 + rise_busy[1]), (80 + fall_busy[0], 80 + fall_busy[1]), (328.33, 911.67)]
    if busy_at_edge:
        spans.append((39, 40.2))
    moments = [0, 30, 120, 620, 1120, 1150, 38.5, 40, 40.5, 42, 78.5, 80, 80.5, 82, *around(40, 60, 80, 100),
               *around(*(moment for span in spans for moment in span))]
    return table(moments, current, high(spans), supply, shape, high([(40, 60)]), high([(80, 100)]))


# REQUESTS

def requests(delays, stuck=False, last_falls=True):
    """REQ high for 15 ns every 30 ns from 40 ns, DONE rising the given ns later and falling with REQ."""
    req, done, moments = [], [], [0]
    for number, delay in enumerate(delays):
        start = 40 + 30 * number
        end = start + 15 if last_falls or number < len(delays) - 1 else start + 1000
        req.append((start, end))
        if delay is not None:
            done.append((start + delay, end))
            moments += around(start + delay)
        moments += around(start, end) if end < start + 1000 else around(start)
    moments.append(40 + 30 * len(delays))
    level = high(done)
    return table(moments, high(req), lambda at: HIGH if stuck and at > 50 else level(at), supply)


# IDLE

def idle(done_rises=(), ramp_start=1100):
    """CLR falls at 30 ns after a reset token from 10 to 20 ns, then a ramp with a trip of 10 uA."""
    shape = ramp_shape(ramp_start, ramp_start + 500, ramp_start + 1000)
    done = [(moment, moment + 1) for moment in done_rises]
    busy = (ramp_start + 208.33, ramp_start + 791.67)
    moments = [0, 1020, ramp_start, ramp_start + 500, ramp_start + 1000, ramp_start + 1050, *around(10, 20, 30, *busy),
               *around(*(moment for span in done for moment in span))]
    return table(moments, lambda at: 2e-12 + 24e-6 * shape(at), high([busy]), high(done), high([(0, 30)]),
                 high([(10, 20)]), high([(10, 20)]), supply, shape)


# HANDSHAKES

def outputs(rises, settle=HIGH):
    """Z columns that rise from 0 at the given ns to settle, each crossing 90% of settle 1 ns after it starts."""
    return [lambda at, start=start: min(max((at - start) / (1 / 0.9), 0.0), 1.0) * settle for start in rises]


def handshaking(requests, dones, rises, settle=HIGH, current=None, ramp=None, stop=None, busy=None, late=()):
    """CLR falls at 30 ns. Each request is (rise, fall) in ns, DONE rises at the given ns and falls with REQ,
    and each output column rises as outputs() draws it. A late DONE is a (rise, fall) span of its own."""
    columns = outputs(rises, settle)
    done = [(moment, fall) for moment, (_, fall) in zip(dones, requests) if moment is not None] + list(late)
    last = max(fall for _, fall in requests) + 10
    moments = [0, last if stop is None else stop, *around(30, *(moment for span in [*requests, *done] for moment in span))]
    moments += [moment for start in rises for moment in (start, start + 1 / 0.9)]
    header = "time v(req) v(done) v(clr) v(vdd) " + " ".join(f"v(z{number + 1})" for number in range(len(rises)))
    functions = [high(requests), high(done), high([(0, 30)]), supply, *columns]
    if current is not None:
        header = "time i(vpin) v(xsensor.busy) v(ramp_shape) " + header.removeprefix("time ")
        shape = ramp_shape(*ramp)
        tripped = (ramp[0] + (ramp[1] - ramp[0]) * 10 / 24, ramp[2] - (ramp[2] - ramp[1]) * 10 / 24)
        moments += [*current[0], ramp[0], ramp[1], ramp[2], ramp[2] + 20, *around(*tripped)]
        functions = [lambda at: current[1](at) + 24e-6 * shape(at), high([tripped]), shape, *functions]
    if busy is not None:
        header += " v(xsensor.busy)"
        moments += around(*(moment for span in busy for moment in span))
        functions.append(high(busy))
    moments = [moment for moment in moments if stop is None or moment <= stop]
    return header, table(moments, *functions)


def sensed(begin, top, end):
    """Moments and a triangle of 30 uA from begin through top to end, in ns."""
    def current(at):
        if begin <= at <= top:
            return 30e-6 * (at - begin) / (top - begin)
        if top < at <= end:
            return 30e-6 * (end - at) / (end - top)
        return 0.0
    return [begin, top, end], current


CASES = {
    "ramp": (RAMP, ramp(991, 3201)),
    "ramp_twice": (RAMP, ramp(991, 3201, dips=(1500,))),
    "ramp_no_end": (RAMP, ramp(991, 3201, stop=3500)),
    "steps": (STEP, steps([10.4e-6, 10.6e-6, 10.8e-6], [None, 60, 20])),
    "steps_descending": (STEP, steps([10.8e-6, 10.6e-6, 10.4e-6], [20, 60, None])),
    "steps_past_window": (STEP, steps([10.4e-6, 10.6e-6, 10.8e-6], [None, 100.5, 99.5], length=110)),
    "steps_undecided": (STEP, steps([10.2e-6, 10.4e-6, 10.6e-6, 10.8e-6], [None, 50, None, 20])),
    "steps_none_rise": (STEP, steps([10.4e-6, 10.6e-6, 10.8e-6], [None, None, None])),
    "steps_all_rise": (STEP, steps([10.4e-6, 10.6e-6, 10.8e-6], [80, 60, 20])),
    "steps_short": (STEP, steps([10.4e-6, 10.6e-6, 10.8e-6], [None, 60, 20], length=90)),
    "one_gate_fall_smaller": (ONE_GATE, one_gate(30, 20)),
    "one_gate_rise_smaller": (ONE_GATE, one_gate(20, 30)),
    "one_gate_pulse_past_window": (ONE_GATE, one_gate(30, 20, fall_busy=(20.5, 21.5))),
    "one_gate_pulse_in_window": (ONE_GATE, one_gate(30, 20, fall_busy=(19.5, 20.5))),
    "one_gate_busy_at_edge": (ONE_GATE, one_gate(30, 20, busy_at_edge=True)),
    "one_gate_rise_later": (ONE_GATE, one_gate(30, 20, rise_busy=(1.2, 2.0))),
    "requests_slowest_second": (REQUESTS, requests([3, 5, 4])),
    "requests_slowest_first": (REQUESTS, requests([5, 3, 4])),
    "requests_one_missed": (REQUESTS, requests([3, None, 4])),
    "requests_done_stuck": (REQUESTS, requests([3, 3, 3], stuck=True)),
    "requests_no_fall": (REQUESTS, requests([3, 3], last_falls=False)),
    "requests_none": (REQUESTS, requests([])),
    "idle": (IDLE, idle()),
    "idle_false_done": (IDLE, idle(done_rises=(25, 500))),
    "idle_ramp_early": (IDLE, idle(ramp_start=1000)),
    "burst_last_second": handshaking([(40, 70)], [45], [41, 43, 42]),
    "burst_last_first": handshaking([(40, 70)], [45], [43, 41, 42]),
    "burst_settles_low": handshaking([(40, 70)], [45], [41, 43], settle=3.0),
    "burst_no_done": handshaking([(40, 70)], [None], [41, 43]),
    "burst_done_after_request": handshaking([(40, 70)], [None], [41, 43], late=[(70.2, 75)]),
    "skew_just_early": handshaking([(40, 62)], [44.95], [44], busy=[(41, 43)]),
    "skew_just_late": handshaking([(40, 62)], [45.05], [44], busy=[(41, 43)]),
    "burst_twice": handshaking([(40, 70), (80, 100)], [45, 85], [41, 43]),
    "burst_no_switch": handshaking([(40, 70)], [45], [100]),
    "burst_request_stays": handshaking([(40, 1000)], [45], [41], stop=200),
    "chain": handshaking([(40, 80)], [47], [41, 44], current=sensed(40, 41, 45.6), ramp=(100, 400, 700)),
    "chain_current_late": handshaking([(40, 80)], [47], [41, 44], current=sensed(40, 41, 51), ramp=(100, 400, 700)),
    "skew_one_early": handshaking([(40, 62), (70, 92), (100, 122)], [46, 73.5, 106.5], [44, 75, 105],
                                   busy=[(38, 39.5), (69, 71), (101, 104)]),
    "skew_early_first": handshaking([(40, 62), (70, 92), (100, 122)], [43.5, 77, 106.5], [44, 75, 105],
                                     busy=[(38, 39.5), (69, 71), (101, 104)]),
}
