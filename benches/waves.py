"""Reads ngspice binary raw files and finds the events that the macro benches measure."""

import re
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """The waveform file is missing, cut off or not what the bench wrote."""


class Waves:
    """Vectors of one transient, by lower-case name, on a common time axis."""

    def __init__(self, time, vectors):
        self.time = np.asarray(time, dtype=float)
        self.vectors = {name.lower(): np.asarray(values, dtype=float) for name, values in vectors.items()}
        if self.time.ndim != 1 or len(self.time) < 2 or np.any(np.diff(self.time) < 0):
            raise WaveError("the time axis is empty or runs backwards")

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise WaveError(f"no vector {name} was saved (saved: {', '.join(sorted(self.vectors)[:12])})") from None

    def at(self, name, time):
        """The vector's value at a time, linearly interpolated."""
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveError(f"{time:.4g} s lies outside the run")
        return float(np.interp(time, self.time, self[name]))

    def crossings(self, name, level, start, stop, direction=0):
        """Times where the vector crosses level within [start, stop): +1 rising, -1 falling, 0 either."""
        values, time = self[name], self.time
        inside = np.nonzero((time >= start) & (time < stop))[0]
        if len(inside) < 2:
            return []
        first, last = max(inside[0] - 1, 0), inside[-1]
        above = values[first:last + 1] > level
        found = []
        for index in np.nonzero(above[1:] != above[:-1])[0] + first:
            rising = values[index + 1] > values[index]
            if direction and (1 if rising else -1) != direction:
                continue
            span = values[index + 1] - values[index]
            moment = time[index] + (level - values[index]) / span * (time[index + 1] - time[index])
            if start <= moment < stop:
                found.append(float(moment))
        return found

    def integral(self, name, start, stop):
        """Trapezoidal integral of the vector over [start, stop]."""
        grid = np.concatenate(([start], self.time[(self.time > start) & (self.time < stop)], [stop]))
        return float(np.trapezoid(np.interp(grid, self.time, self[name]), grid))


def read_raw(path):
    """A binary ngspice raw file of one real transient plot, as the write command makes it."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path} has no Binary: section")
    header_end = marker + len(b"Binary:\n")
    header = data[:header_end].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path} has no variable or point count in its header") from None
    if "complex" in fields.get("Flags", "").lower():
        raise WaveError(f"{path} holds a complex plot, not a transient")
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("Variables:", 1)[-1])
    if len(names) != count or count < 2 or names[0].lower() != "time":
        raise WaveError(f"{path} lists {len(names)} variables for {count}, or does not start with time")
    body = data[header_end:]
    if len(body) != count * points * 8:
        raise WaveError(f"{path} holds {len(body)} bytes of values for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path} holds values that are not finite")
    return Waves(np.abs(table[:, 0]), {name: table[:, index] for index, name in enumerate(names) if index})

