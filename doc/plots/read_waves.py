"""Bitlines, sense nodes, wordline, SAE and the tail gate of one column around one read of a march run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from macro_post import Macro, read_schedule, replay  # noqa: E402
from waves import read_raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of a march bench, holding march.raw and schedule.txt")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--read", type=int, default=0, help="which read of the schedule, from 0")
    parser.add_argument("--column", type=int, default=0)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    waves = read_raw(options.run / "march.raw")
    macro = Macro(waves, options.vdd)
    checks, _ = replay(read_schedule(options.run / "schedule.txt"))
    check = [check for check in checks if check.is_read][options.read]
    entry = check.entry
    edge = macro.clock_edge(entry)
    onset = macro.sense_onset(edge)

    # WINDOW
    start, stop = edge - 0.2e-9, edge + 6.5e-9
    inside = (waves.time >= start) & (waves.time <= stop)
    time = (waves.time[inside] - edge) * 1e9
    column = options.column

    def trace(name):
        return waves[name][inside]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.2), height_ratios=[2, 1])
    upper.plot(time, trace(f"v(xdut.bl{column})"), label="BL")
    upper.plot(time, trace(f"v(xdut.blb{column})"), label="BLB")
    upper.plot(time, trace(f"v(xdut.xslice{column}.sn)"), "--", label="SN")
    upper.plot(time, trace(f"v(xdut.xslice{column}.snb)"), "--", label="SNB")
    upper.axvline((onset - edge) * 1e9, color="grey", linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(loc="lower left", ncol=4, fontsize=8)
    upper.set_title(options.title, fontsize=9)

    lower.plot(time, trace(f"v(xdut.wl{entry.address})"), label=f"WL{entry.address}")
    lower.plot(time, trace("v(xdut.sae)"), label="SAE (isolation gate)")
    if "v(xdut.xslice0.xsa.tail_g)" in waves.vectors:
        lower.plot(time, trace("v(xdut.xslice0.xsa.tail_g)"), label="tail gate, column 0")
    lower.plot(time, trace("v(xdut.pcb)"), ":", label="PCB")
    lower.axvline((onset - edge) * 1e9, color="grey", linewidth=0.8)
    lower.set_xlabel("ns after the CLK edge")
    lower.set_ylabel("V")
    lower.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)

    differential = macro.data_differential(column, check.expected, onset)
    print(f"read of word {entry.address} at {edge * 1e9:.3f} ns, sense onset {(onset - edge) * 1e9:.3f} ns after the edge, "
          f"column {column} differential {differential * 1e3:.1f} mV")


if __name__ == "__main__":
    main()
