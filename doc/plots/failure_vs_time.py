import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, MaxNLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from yield_bench import stretched_wordline  # noqa: E402
from model.bitline import CurrentTable, column_differential, crossing_time  # noqa: E402
from model.failure import log_column_failure, log_word_failure  # noqa: E402

REQUIRED = ("supply", "offset", "cell", "leakage", "wordline", "bitline_capacitance", "sense_capacitance",
            "isolation_resistance", "delay")


def current_table(entry, name):
    if "voltage" in entry:
        return CurrentTable(entry["voltage"], entry["mean"], entry["sigma"])
    if set(entry) != {"mean", "sigma"}:
        sys.exit(f"{name} needs voltage, mean and sigma, or a constant mean and sigma")
    return CurrentTable.constant(entry["mean"], entry["sigma"])


def read_parameters(path):
    parameters = json.loads(Path(path).read_text())
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        sys.exit(f"{path} has no {', '.join(missing)}")
    return parameters


def word_failure_curve(parameters, cells, delays):
    """log10 of the failure per word read at each wordline-to-sense delay in s."""
    supply = parameters["supply"]
    time = np.asarray(parameters["wordline"]["time"], dtype=float)
    wordline = np.asarray(parameters["wordline"]["voltage"], dtype=float)
    cell = current_table(parameters["cell"], "cell")
    leakage = current_table(parameters["leakage"], "leakage")
    capacitance = parameters["bitline_capacitance"]["fixed"] + cells * parameters["bitline_capacitance"]["per_cell"]
    offset = parameters["offset"]
    half = crossing_time(time, wordline, supply / 2)

    # A later sense instant means a longer SAE chain, so the recorded wordline's fall moves with it.
    curve = []
    for delay in delays:
        moved = wordline
        if "sense_time" in parameters:
            moved = stretched_wordline(time, wordline, half + delay - parameters["sense_time"])
        reads = [column_differential(cell, leakage, cells, time, moved, half + delay, capacitance,
                                     parameters["sense_capacitance"], parameters["isolation_resistance"], data=data,
                                     start_time=parameters.get("precharge_off"),
                                     independent_leakage=parameters.get("independent_leakage", False))
                 for data in (1, 0)]
        log_column = log_column_failure(offset["mean"], offset["sigma"], reads[0].sense_mean, reads[0].sense_sigma,
                                        cells, supply, reads[1].sense_mean, reads[1].sense_sigma)
        curve.append(log_word_failure(log_column, parameters.get("columns", 16)) / math.log(10))
    return np.array(curve)


def main():
    parser = argparse.ArgumentParser(description="Failure per word read against wordline-to-sense time.")
    parser.add_argument("parameters", type=Path, help="JSON file of model parameters")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    parameters = read_parameters(options.parameters)
    span = parameters["delay"]
    delays = np.linspace(span["start"], span["stop"], span["count"])
    curves = {cells: word_failure_curve(parameters, cells, delays) for cells in parameters.get("cells", [16, 64])}

    print("delay_ps " + " ".join(f"log10_word_failure_{cells}" for cells in curves))
    for index, delay in enumerate(delays):
        print(f"{delay * 1e12:8.1f} " + " ".join(f"{curve[index]:10.3f}" for curve in curves.values()))

    # PLOT
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for cells, curve in curves.items():
        axes.plot(delays * 1e12, curve, label=f"{cells} cells per bitline")
    if "limit" in parameters:
        axes.axhline(math.log10(parameters["limit"]), color="grey", linestyle="--", linewidth=0.8, label="limit")
    floor = parameters.get("floor", -30)
    axes.set_ylim(max(floor, min(curve.min() for curve in curves.values()) - 1), 0.5)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"$10^{{{value:.0f}}}$"))
    axes.set_xlabel("wordline at 50% to sense instant (ps)")
    axes.set_ylabel("failure probability per word read")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=150)


if __name__ == "__main__":
    main()
