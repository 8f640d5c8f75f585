import re

from yokedrail.waveform import read_waveform

TRANSIENT = re.compile(r"^(\s*\.?tran\s+\S+\s+)(\S+)(.*)$", re.M | re.I)
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ReplayError(Exception):
    pass


# PLAYBACK OF A TABLE

def node(column):
    """The node whose voltage plays a column back: i(vpin) becomes i_vpin and v(xsensor.busy) v_xsensor_busy."""
    return re.sub(r"\W+", "_", column.lower()).strip("_")


def replay_deck(path, columns, measures):
    """A deck that plays the columns of a wrdata table back as piecewise-linear voltages and takes ngspice's
    measures on them. The measures name the columns as the bench did, i(vpin) or v(done).

    Every sample is a breakpoint of its source, so ngspice measures the samples themselves and the straight
    lines between them."""
    columns = [column.lower() for column in columns]
    nodes = {}
    for column in columns:
        if node(column) in nodes:
            raise ReplayError(f"columns {nodes[node(column)]} and {column} would play back on one node {node(column)}")
        nodes[node(column)] = column
    table = read_waveform(path, needed=columns)

    lines = [f"* {path} played back"]
    for column in columns:
        lines.append(f"V{node(column)} {node(column)} 0 pwl(")
        lines += [f"+ {time:.12e} {value:.12e}" for time, value in zip(table.time, table.columns[column])]
        lines.append("+ )")

    # Measures on the played nodes
    named = re.compile("|".join(rf"(?<![\w.]){re.escape(column)}" for column in sorted(columns, key=len, reverse=True)),
                       re.I)
    played = [named.sub(lambda found: f"v({node(found[0])})", line) for line in measures]
    return "\n".join(lines + [".control", f"tran 1n {table.time[-1]:.12e}", *played, ".endc", ".end"]) + "\n"


# SHORTER RUNS OF A BENCH

def seconds(text):
    """A SPICE time such as 750n or 3.1e-6, in seconds."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpf]?)s?", text.strip(), re.I)
    if not found:
        raise ReplayError(f"{text!r} is not a time")
    return float(found[1]) * UNITS[found[2].lower()]


def stopped_at(deck, stop_ns):
    """The deck with its one transient run stopped at stop_ns, which must lie inside the run."""
    runs = TRANSIENT.findall(deck)
    if len(runs) != 1:
        raise ReplayError(f"the deck has {len(runs)} tran commands, not one, so it has no one run to stop early")
    _, stop, rest = runs[0]
    start = seconds(rest.split()[0]) if rest.split() else 0.0
    if not start < stop_ns * 1e-9 < seconds(stop):
        raise ReplayError(f"the run cannot stop at {stop_ns:g} ns: it runs from {start * 1e9:g} to "
                          f"{seconds(stop) * 1e9:g} ns")
    return TRANSIENT.sub(lambda found: f"{found[1]}{stop_ns:.6g}n{found[3]}", deck)
