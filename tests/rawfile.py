"""Writes small ngspice binary raw files for the tests."""

import numpy as np


def write_raw(path, time, vectors, points=None, cut=0):
    """vectors maps names such as v(q0) to arrays on the time axis. cut drops bytes from the end."""
    names = ["time", *vectors]
    table = np.column_stack([time, *vectors.values()]).astype("<f8")
    lines = [
        "Title: test bench",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else len(time)}",
        "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
        "Binary:",
    ]
    body = table.tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + (body[:-cut] if cut else body))
