import bisect
import dataclasses
import math
from pathlib import Path


class WaveformError(Exception):
    pass


@dataclasses.dataclass
class Waveform:
    path: Path
    time: list
    columns: dict


# TABLE

def read_waveform(path, needed=()):
    """The table that ngspice's wrdata writes with wr_singlescale and wr_vecnames, with its names in lower case.

    needed lists the columns beside time that the caller reads, in lower case."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path}: empty")

    # Header
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: line 1 is not a header starting with 'time'; "
                            "write it with wr_vecnames and wr_singlescale")
    repeated = next((name for at, name in enumerate(names) if name in names[:at]), None)
    if repeated:
        raise WaveformError(f"{path}: line 1 names {repeated} twice")

    # Rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(fields)} values for {len(names)} columns, "
                                f"not a row of {len(names)} numbers")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} holds something that is not a number") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: the table ends at line {len(lines)} with fewer than two rows")

    # Time
    time = [row[0] for row in rows]
    for number, (earlier, later) in enumerate(zip(time, time[1:]), start=3):
        if later <= earlier:
            raise WaveformError(f"{path}: time does not increase from line {number - 1} to line {number}")

    # Columns the caller reads
    missing = [name for name in needed if name not in names]
    if missing:
        raise WaveformError(f"{path}: line 1 has no column {missing[0]}; the table needs {' '.join(needed)}")

    return Waveform(path, time, {name: [row[at] for row in rows] for at, name in enumerate(names) if at})


# CROSSINGS

def level_time(first, second, level):
    """The time at which the line through two (time, value) points passes level."""
    (t0, v0), (t1, v1) = first, second
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def crossings(time, values, level, rising):
    """Interpolated times at which values pass level in the given direction."""
    found = []
    for at in range(1, len(time)):
        before, after = values[at - 1], values[at]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(level_time((time[at - 1], before), (time[at], after), level))
    return found


def value_at(time, values, moment):
    """values at moment, on the straight line between the samples around it."""
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"the waveform from {time[0]:g} to {time[-1]:g} does not reach {moment:g}")
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


# SCALED TABLE

def read_scaled(path, needed):
    """{column: [values]} of a wrdata table, with time in ns, currents in uA and voltages in V."""
    table = read_waveform(path, needed=needed)
    columns = {"time": [value * 1e9 for value in table.time]}
    for name, values in table.columns.items():
        columns[name] = [value * 1e6 for value in values] if name.startswith("i(") else list(values)
    return columns
