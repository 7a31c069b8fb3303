"""SAE, the kick dummies' gate, the tail gate, the sense nodes and the bitlines around one read of the offset bench.

The sample folder is one that signoff wrote for the offset or code_steps bench (header.spice and
cells.spice); the read runs again under that run's start-up file, without mismatch unless --mismatch.
"""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import offset  # noqa: E402

WINDOW_NS = (-0.4, 1.4)  # around SAE's 50% point


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sample", type=Path, help="a sample folder of the offset or code_steps bench")
    parser.add_argument("--code", type=int, default=offset.MID_CODE)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    init = options.sample.resolve().parents[2] / "spice"
    if not (init / ".spiceinit").exists():
        sys.exit(f"no .spiceinit in {init}; give a sample folder that signoff made")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    text = (options.sample / "header.spice").read_text()
    if not options.mismatch:
        text = text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    vdd = float(re.search(r"(?m)^\.param vdd=([0-9.]+)", text).group(1))
    netlist = (options.sample / "cells.spice").resolve()
    offset.use_netlist(netlist)
    nodes = {"SAE": "sae", "kick_g": f"xslice.{offset.KICK_NODES['kick']}", "tail_g": f"xslice.{offset.KICK_NODES['tail']}",
             "SN": "xslice.sn", "SNB": "xslice.snb", "BL": "bl", "BLB": "blb"}

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        header = folder / "header.spice"
        header.write_text(text)
        spice = offset.search_process(folder, header, netlist)
        try:
            bench = offset.StaticSlice(spice, vdd)
            sources = bench.code_sources(options.code, 2) | offset.bitline_sources(vdd, (-offset.PRESET_MV, 0.0))
            data = folder / "waves.txt"
            bench.run(offset.cycle_sample_time(1) + offset.CONTROL_EDGE, sources, [offset.cycle_sample_time(1)],
                      [f"wrdata {data} " + " ".join(f"v({node})" for node in nodes.values())])
            waves = np.loadtxt(data)
        finally:
            spice.close()

    time = waves[:, 0] * 1e9
    columns = {name: waves[:, 2 * index + 1] for index, name in enumerate(nodes)}
    sae = columns["SAE"]
    start = offset.cycle_sample_time(1) * 1e9 - 4
    crossing = next(t for t, before, after in zip(time[1:], sae[:-1], sae[1:]) if t > start and before < vdd / 2 <= after)
    shown = (time > crossing + WINDOW_NS[0]) & (time < crossing + WINDOW_NS[1])

    figure, (controls, nodes_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for name in ("SAE", "kick_g", "tail_g"):
        controls.plot(time[shown] - crossing, columns[name][shown], label=name)
    controls.set_ylabel("V")
    controls.legend(fontsize=8)
    for name in ("SN", "SNB", "BL", "BLB"):
        nodes_axis.plot(time[shown] - crossing, columns[name][shown], label=name)
    nodes_axis.axhline(vdd, color="grey", linewidth=0.6)
    nodes_axis.set_ylabel("V")
    nodes_axis.set_xlabel("time from SAE's 50% point (ns)")
    nodes_axis.legend(fontsize=8)
    for axis in (controls, nodes_axis):
        axis.grid(True, linewidth=0.3)
    if options.title:
        controls.set_title(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    main()
