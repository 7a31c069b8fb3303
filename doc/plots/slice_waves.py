"""SAE, the sense nodes, DEC and Q of the slice_layout bench around its two reads."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from waves import read_raw  # noqa: E402

NODES = ["v(sae)", "v(xslice.sn)", "v(xslice.snb)", "v(dec)", "v(q)", "v(bl)", "v(blb)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="signoff run folder of the slice_layout bench, holding run.sp and cells.spice")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    # RERUN WITH A RAW FILE
    # The bench keeps no waveforms, so its deck is run again in a scratch copy with one write line,
    # under the start-up file that signoff wrote for the run's configuration.
    init = options.run.resolve().parents[2] / "spice"
    if not (init / ".spiceinit").exists():
        sys.exit(f"no .spiceinit in {init}; give a run folder that signoff made")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for name in ("run.sp", "cells.spice"):
            (folder / name).write_text((options.run / name).read_text())
        deck = (folder / "run.sp").read_text()
        if "\nrun\n" not in deck:
            sys.exit(f"no 'run' line in {options.run / 'run.sp'}")
        deck = deck.replace("\nrun\n", f"\nrun\nwrite slice.raw {' '.join(NODES)}\n", 1)
        (folder / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
        if done.returncode or not (folder / "slice.raw").exists():
            sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        waves = read_raw(folder / "slice.raw")

    # PLOT
    time = waves.time * 1e9
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for axis, names in ((axes[0], ["v(bl)", "v(blb)", "v(xslice.sn)", "v(xslice.snb)"]), (axes[1], ["v(sae)", "v(dec)", "v(q)"])):
        for name in names:
            axis.plot(time, waves[name], label=name[2:-1].replace("xslice.", ""), linewidth=1)
        axis.set_ylabel("V")
        axis.legend(loc="lower left", fontsize=8, ncol=4)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("time (ns)")
    if options.title:
        axes[0].set_title(options.title)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    main()
