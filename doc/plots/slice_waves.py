"""SAE, the sense nodes, DEC and Q of the slice_layout bench around its two reads."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rerun import rerun  # noqa: E402

NODES = ["v(sae)", "v(xslice.sn)", "v(xslice.snb)", "v(dec)", "v(q)", "v(bl)", "v(blb)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="signoff run folder of the slice_layout bench, holding run.sp and cells.spice")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    waves = rerun(options.run, "run", NODES)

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
