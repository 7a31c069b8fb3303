"""|Offset| before and after trim over the mismatch samples of a sign-off run, one panel a corner."""

import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
ROWS = {"offset_before_trim": "before trim", "offset_after_trim": "after trim"}
LIMIT_MV = 4.0


def read_values(path):
    """Per row and corner, the values of every sample in a values.csv that signoff wrote."""
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in ROWS and " sample " in record["where"]:
                corner = record["where"].split(" sample ")[0]
                values[record["row"]][corner].append(float(record["value"]))
    for row in ROWS:
        if not values[row]:
            raise SystemExit(f"{path} holds no samples of {row}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, help="spec/values.csv of a run of signoff/kimtrimsram.toml")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    values = read_values(options.values)
    corners = [corner for corner in CORNERS if corner in values["offset_after_trim"]]
    highest = max(max(samples) for row in values.values() for samples in row.values())
    bins = np.arange(0, highest + 0.5, 0.5)
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(2.1 * len(corners), 2.8))
    for axis, corner in zip(np.atleast_1d(axes), corners):
        for row, label in ROWS.items():
            samples = values[row][corner]
            axis.hist(samples, bins=bins, alpha=0.6, label=f"{label} ({len(samples)})")
        axis.axvline(LIMIT_MV, color="grey", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("|offset| (mV)")
    np.atleast_1d(axes)[0].set_ylabel("samples")
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.suptitle(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=110)


if __name__ == "__main__":
    main()
