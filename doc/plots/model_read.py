"""The model bench's column read: BL - BLB of the transistors and of the model up to the sense onset, with the wordline and SAE."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import yield_bench as bench  # noqa: E402
from model.bitline import CurrentTable, column_differential  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="sample folder of a model bench run, holding read.txt, read_cell.txt and model_parameters.json")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    parameters = json.loads((options.run / "model_parameters.json").read_text())
    vdd = parameters["supply"]
    time, trace = bench.read_record(options.run)
    voltage, currents = bench.swept(options.run / "read_cell.txt", 2, vdd)
    cell = CurrentTable(voltage, currents[:, 0], np.zeros_like(voltage))
    leakage = CurrentTable.constant(currents[0, 1] / (bench.ROWS - 1), 0.0)
    bitline = parameters["bitline_capacitance"]["fixed"] + bench.ROWS * parameters["bitline_capacitance"]["per_cell"]

    edge = bench.crossing(time, trace["clk"], vdd / 2, +1, bench.FIRST_EDGE - bench.PERIOD / 4, "CLK")
    floating = bench.crossing(time, trace["pcb"], vdd / 2, +1, edge - 1e-9, "PCB")
    onset = bench.crossing(time, trace["sae"], bench.SENSE_LEVEL * vdd, +1, edge, "SAE")

    # MODEL ALONG THE READ
    moments = np.linspace(floating + 20e-12, onset, 40)
    modelled = [column_differential(cell, leakage, bench.ROWS, time, trace["wl"], moment, bitline,
                                    parameters["sense_capacitance"], parameters["isolation_resistance"],
                                    data=1, start_time=floating) for moment in moments]

    start, stop = edge - 0.2e-9, onset + 1.0e-9
    inside = (time >= start) & (time <= stop)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.2), height_ratios=[2, 1])
    ns = (time[inside] - edge) * 1e9
    upper.plot(ns, (trace["bl"] - trace["blb"])[inside] * 1e3, label="BL - BLB, transistors")
    upper.plot(ns, (trace["sn"] - trace["snb"])[inside] * 1e3, "--", label="SN - SNB, transistors")
    upper.plot((moments - edge) * 1e9, [value.bitline_mean * 1e3 for value in modelled], "o", markersize=3,
               label="BL - BLB, model")
    upper.plot((moments - edge) * 1e9, [value.sense_mean * 1e3 for value in modelled], "x", markersize=3,
               label="SN - SNB, model")
    upper.axvline((onset - edge) * 1e9, color="grey", linewidth=0.8)
    upper.set_ylim(-20, 1.5 * max(value.bitline_mean for value in modelled) * 1e3)
    upper.set_ylabel("mV")
    upper.legend(loc="upper left", fontsize=8)
    upper.set_title(options.title, fontsize=9)
    lower.plot(ns, trace["wl"][inside], label="read wordline")
    lower.plot(ns, trace["sae"][inside], label="SAE")
    lower.plot(ns, trace["pcb"][inside], ":", label="PCB")
    lower.axvline((onset - edge) * 1e9, color="grey", linewidth=0.8)
    lower.set_xlabel("ns after the CLK edge")
    lower.set_ylabel("V")
    lower.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out, dpi=110)


if __name__ == "__main__":
    main()
