"""Runs a signoff run folder's deck again in a scratch copy with one write line added, and reads the raw file."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from waves import read_raw  # noqa: E402


def rerun(run, after, nodes):
    """The waves of nodes from the deck in run, written right after its first line equal to after.

    The benches keep no waveforms, so the deck runs again under the start-up file that signoff
    wrote for the run's configuration.
    """
    init = Path(run).resolve().parents[2] / "spice"
    if not (init / ".spiceinit").exists():
        sys.exit(f"no .spiceinit in {init}; give a run folder that signoff made")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for name in ("run.sp", "cells.spice"):
            (folder / name).write_text((Path(run) / name).read_text())
        lines = (folder / "run.sp").read_text().split("\n")
        if after not in lines:
            sys.exit(f"no '{after}' line in {Path(run) / 'run.sp'}")
        at = lines.index(after) + 1
        lines[at:at] = [f"write waves.raw {' '.join(nodes)}"]
        (folder / "run.sp").write_text("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
        if done.returncode or not (folder / "waves.raw").exists():
            sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return read_raw(folder / "waves.raw")
