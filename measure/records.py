import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class Record:
    def __init__(self, names, rows, source="record", first_line=None):
        names = list(names)
        rows = np.asarray(rows, dtype=np.float64)
        if len(names) < 2:
            raise MeasureError(f"{source}: needs a scale and at least one vector")
        if len(set(names)) != len(names):
            raise MeasureError(f"{source}: repeated vector name in {' '.join(names)}")
        if rows.ndim != 2 or rows.shape[1] != len(names):
            raise MeasureError(f"{source}: rows do not match the {len(names)} vector names")
        if rows.shape[0] < 2:
            raise MeasureError(f"{source}: fewer than two rows of data")

        def where(row):
            return f"row {row + 1}" if first_line is None else f"line {first_line + row}"

        if not np.all(np.isfinite(rows)):
            row, field = np.argwhere(~np.isfinite(rows))[0]
            raise MeasureError(f"{source}: {where(row)} holds a non-finite {names[field]}")

        steps = np.diff(rows[:, 0])
        if not np.all(steps > 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise MeasureError(
                f"{source}: {names[0]} does not increase at {where(row)} "
                f"({rows[row - 1, 0]:.15g} then {rows[row, 0]:.15g})"
            )

        self.source = source
        self.names = names[1:]
        self.scale = rows[:, 0]
        self._columns = {name: rows[:, index + 1] for index, name in enumerate(self.names)}

    @property
    def time(self):
        return self.scale

    def column(self, name):
        if name not in self._columns:
            raise MeasureError(f"{self.source}: no vector {name} (has {' '.join(self.names)})")
        return self._columns[name]


def require_window(time, start, stop, source="record"):
    # allow a shortfall far below any time step, because the printed
    # end time and start + length can differ in the last digit
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError(f"{source}: empty window [{start:g}, {stop:g})")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"{source}: window [{start:.6g}, {stop:.6g}) lies outside "
            f"the record [{time[0]:.6g}, {time[-1]:.6g}]"
        )


def read_record(path, scale="time"):
    path = Path(path)
    source = str(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{source}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{source}: not a text file") from None

    # header
    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{source}: empty file")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(
            f"{source}: header must start with '{scale}' "
            f"(wrdata needs wr_vecnames and wr_singlescale), found '{lines[0].strip()[:40]}'"
        )

    # rows
    row_pattern = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER}){{{len(names) - 1}}}\s*")
    fields = []
    for number, line in enumerate(lines[1:], start=2):
        if not row_pattern.fullmatch(line):
            count = len(line.split())
            if count != len(names):
                raise MeasureError(f"{source}: line {number} has {count} fields, header has {len(names)}")
            raise MeasureError(f"{source}: line {number} holds a field that is not a number")
        fields.append(line.split())

    if not fields:
        raise MeasureError(f"{source}: header but no data")
    rows = np.array(fields, dtype=np.float64)
    return Record(names, rows, source=source, first_line=2)
