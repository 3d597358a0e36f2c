from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


Window = tuple[float, float]


# RECORDS

@dataclass
class Record:
    time: np.ndarray
    signals: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.signals[name]


def load_record(path, required=()) -> Record:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first column must be time, header reads {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {' '.join(missing)}")

    body = lines[1:]
    if not any(line.strip() for line in body):
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError:
        raise MeasureError(_garbled_line(path, body, len(names))) from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} entries a row, header has {len(names)}")

    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0, 0])
        raise MeasureError(f"{path}: NaN or infinite entry in data row {row + 1}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"{path}: time not strictly increasing at data row {row + 2}")

    return Record(time, {name: data[:, column] for column, name in enumerate(names)})


def _garbled_line(path, body, width) -> str:
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if fields and len(fields) != width:
            return f"{path}:{number}: {len(fields)} entries, header has {width}"
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"{path}:{number}: non-numeric entry"
    return f"{path}: unreadable data"


def load_info(path, required=()) -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    info = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', read {line[:60]!r}")
        name, text = fields
        if name in info:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        info[name] = value

    missing = [name for name in required if name not in info]
    if missing:
        raise MeasureError(f"{path}: missing {' '.join(missing)}")
    return info


def check_complete(time, tstop, freq, min_cycles=40):
    period = 1 / freq
    if time[-1] < tstop - period / 2:
        raise MeasureError(f"truncated: last point {time[-1]:.6g} s, tstop {tstop:.6g} s")
    cycles = (time[-1] - time[0]) * freq
    if cycles < min_cycles:
        raise MeasureError(f"truncated: {cycles:.1f} carrier cycles recorded, {min_cycles} needed")


# WINDOWS

def last_cycles(time, freq, cycles, before=0) -> Window:
    end = time[-1] - before / freq
    start = end - cycles / freq

    # A record of exactly the needed length can miss its first point by rounding, so allow for that.
    if start < time[0] - 1e-9 / freq:
        raise MeasureError(f"record too short for {cycles + before} cycles")
    return max(start, time[0]), end


def segment(time, values, window: Window):
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s outside the record")
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return t, v


# FIGURES OF ONE SIGNAL

def mean(time, values, window: Window) -> float:
    t, v = segment(time, values, window)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def maximum(time, values, window: Window | None = None) -> float:
    if window is None:
        return float(np.max(values))
    return float(np.max(segment(time, values, window)[1]))


def minimum(time, values, window: Window | None = None) -> float:
    if window is None:
        return float(np.min(values))
    return float(np.min(segment(time, values, window)[1]))


def peak_to_peak(time, values, window: Window | None = None) -> float:
    return maximum(time, values, window) - minimum(time, values, window)


def crossing_time(time, values, level):
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        return None
    i = above[0]
    if i == 0:
        return float(time[0])
    return float(time[i - 1] + (level - values[i - 1]) * (time[i] - time[i - 1]) / (values[i] - values[i - 1]))


def last_rise(time, values, reference):
    """Time of the last upward crossing of values over reference, None if values end below it."""
    above = values > reference
    if not above[-1]:
        return None
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        return float(time[0])
    i = rises[-1]
    gap = (values - reference)[i:i + 2]
    return float(time[i] + (time[i + 1] - time[i]) * -gap[0] / (gap[1] - gap[0]))


def cycle_average(time, values, freq, points=64):
    period = 1 / freq
    grid = np.arange(time[0], time[-1], period / points)
    if grid.size <= points:
        raise MeasureError("record shorter than one carrier cycle")
    sampled = np.interp(grid, time, values)
    sums = np.cumsum(np.concatenate(([0.0], sampled)))
    return grid[points - 1:], (sums[points:] - sums[:-points]) / points


def settling_time(time, values, freq, final, band):
    """End of the last carrier cycle whose mean lies outside final +- band."""
    t, average = cycle_average(time, values, freq)
    outside = np.flatnonzero(np.abs(average - final) > band)
    if outside.size == 0:
        return float(t[0])
    if outside[-1] == t.size - 1:
        return None
    return float(t[outside[-1] + 1])


def maximum_while_below(values, reference, level) -> float:
    below = reference < level

    # The crossing points count as well, because a steep edge of values can fall between samples.
    crossing = below[:-1] != below[1:]
    fraction = (level - reference[:-1][crossing]) / (reference[1:][crossing] - reference[:-1][crossing])
    at_crossing = values[:-1][crossing] + fraction * (values[1:][crossing] - values[:-1][crossing])

    candidates = np.concatenate((values[below], at_crossing))
    if candidates.size == 0:
        raise MeasureError(f"reference never below {level}")
    return float(np.max(candidates))


# POWER

def output_power(time, voltage, current, window: Window) -> float:
    return mean(time, voltage, window) * mean(time, current, window)


def input_power(time, ports, window: Window) -> float:
    return mean(time, sum(voltage * current for voltage, current in ports), window)


def pce(p_out, p_in) -> float:
    if p_in <= 0:
        raise MeasureError(f"input power {p_in:.4g} W is not positive: an input current sign is reversed")
    if p_out <= 0:
        raise MeasureError(f"output power {p_out:.4g} W is not positive: the load current sign is reversed")

    # One reversed input current cancels P_in down to rounding noise of either sign.
    if p_out > p_in:
        raise MeasureError(f"output power {p_out:.4g} W exceeds input power {p_in:.4g} W: "
                           "one input current sign is reversed")
    return p_out / p_in


# WORST OF SEVERAL

def worst(figures: dict[str, float]):
    if not figures:
        raise MeasureError("nothing to pick a worst from")
    name = max(figures, key=figures.get)
    return name, figures[name]


def largest_excess(pairs: dict[str, tuple[np.ndarray, np.ndarray]]):
    return worst({name: float(np.max(high - low)) for name, (high, low) in pairs.items()})


def largest_difference(pairs: dict[str, tuple[np.ndarray, np.ndarray]]):
    return worst({name: float(np.max(np.abs(a - b))) for name, (a, b) in pairs.items()})
