import math
from dataclasses import dataclass

import numpy as np

from measure.records import MeasureError


def integral(time, values, at):
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    at = np.asarray(at, dtype=np.float64)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("integral asked outside the record")

    steps = np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(0.5 * steps * (values[1:] + values[:-1]))))

    # exact for the piecewise-linear waveform that the record describes
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    offset = at - time[index]
    slope = (values[index + 1] - values[index]) / steps[index]
    return running[index] + values[index] * offset + 0.5 * slope * offset**2


def mean_over(time, values, start, stop):
    if not stop > start:
        raise MeasureError(f"empty interval [{start:g}, {stop:g}]")
    ends = integral(time, values, [start, stop])
    return float((ends[1] - ends[0]) / (stop - start))


def moving_average(time, values, width):
    time = np.asarray(time, dtype=np.float64)
    if not width > 0:
        raise MeasureError(f"averaging width {width!r} must be positive")
    centres = time[(time - width / 2 >= time[0]) & (time + width / 2 <= time[-1])]
    if len(centres) < 2:
        raise MeasureError(f"record of {time[-1] - time[0]:.6g} s is too short to average over {width:.6g} s")
    ends = integral(time, values, np.concatenate((centres - width / 2, centres + width / 2)))
    count = len(centres)
    return centres, (ends[count:] - ends[:count]) / width


def settling_time(time, values, final, band, after):
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    keep = time >= after
    time, values = time[keep], values[keep]
    if len(time) == 0:
        raise MeasureError(f"no samples after {after:.6g} s")

    excess = np.abs(values - final) - band
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return after
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("never settles within its band before the record ends")

    # band crossing between the last sample outside and the next one
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


@dataclass(frozen=True)
class Settled:
    name: str
    final: float
    band: float
    time: float


def kind_of(name):
    if "#" in name:
        raise MeasureError(f"column {name} is an ngspice branch vector, name it with let as i... or v...")
    head = name[:1].lower()
    if head == "i":
        return "current"
    if head == "v":
        return "voltage"
    raise MeasureError(f"column {name} is neither a current (i...) nor a voltage (v...)")


def tail_start(record, edge, average, tail, relative, absolute):
    """Start of the stretch that sets each final value, once the settings and the record are checked."""
    time = record.time
    for label, value in (("average", average), ("tail", tail), ("relative", relative), ("absolute", absolute)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{label} {value!r} must be positive")
    if not math.isfinite(edge):
        raise MeasureError(f"edge {edge!r} must be finite")

    start = time[-1] - tail
    if start <= edge or start < time[0]:
        raise MeasureError(
            f"{record.source}: record ends at {time[-1]:.6g} s, too short for a tail of "
            f"{tail:.6g} s after the edge at {edge:.6g} s"
        )
    if edge - average / 2 < time[0]:
        raise MeasureError(f"{record.source}: edge at {edge:.6g} s lies before the averaged record starts")
    return start


def wakeup(record, edge, average, tail, relative, absolute):
    time = record.time
    tail_begins = tail_start(record, edge, average, tail, relative, absolute)

    # final value, band and entry of each column
    settled = []
    moved = False
    for name in record.names:
        kind = kind_of(name)
        values = record.column(name)
        final = mean_over(time, values, tail_begins, time[-1])
        band = relative * abs(final) if kind == "current" else absolute
        centres, smooth = moving_average(time, values, average)
        try:
            moment = settling_time(centres, smooth, final, band, edge)
        except MeasureError as error:
            raise MeasureError(f"{record.source}: {name} {error}") from None
        moved = moved or moment > edge
        settled.append(Settled(name, final, band, moment))

    if not moved:
        raise MeasureError(f"{record.source}: no column leaves its band after the edge at {edge:.6g} s")
    return settled
