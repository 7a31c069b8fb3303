"""VDD, PGOOD and VDDP of the two slow-ramp switches of the power_up bench, PD low and PD high."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rerun import rerun  # noqa: E402

NODES = ["v(vdd2)", "v(pgood2)", "v(vddp2)", "v(pgood3)", "v(vddp3)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="signoff run folder of the power_up bench, holding run.sp and cells.spice")
    parser.add_argument("--start", type=float, default=0.0, help="first time shown (us)")
    parser.add_argument("--stop", type=float, default=10.5, help="last time shown (us)")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    waves = rerun(options.run, "tran 5p 10.5u 0 0.5n uic", NODES)

    # PLOT
    inside = (waves.time >= options.start * 1e-6) & (waves.time <= options.stop * 1e-6)
    time = waves.time[inside] * 1e6
    figure, (low, high) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for axis, pgood, vddp, label in ((low, "v(pgood2)", "v(vddp2)", "PD low"), (high, "v(pgood3)", "v(vddp3)", "PD high")):
        axis.plot(time, waves["v(vdd2)"][inside], label="VDD", color="black", linewidth=1)
        axis.plot(time, waves[vddp][inside], label="VDDP", color="tab:blue", linewidth=1)
        axis.plot(time, waves[pgood][inside], label="PGOOD", color="tab:red", linewidth=1)
        axis.axhline(0.1, color="grey", linestyle=":", linewidth=0.8)
        axis.set_ylabel(f"{label} (V)")
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(alpha=0.3)
    high.set_xlabel("time (us)")
    if options.title:
        low.set_title(options.title)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    main()
