"""Rising threshold against trim code from code_sweep.py outputs, one curve a file."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_sweep(path):
    """{code: threshold in mV} from the 'code threshold' lines that benches/code_sweep.py prints."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            found[int(words[0])] = float(words[1])
    if sorted(found) != list(range(16)):
        raise SystemExit(f"{path} holds codes {sorted(found)}, not 0 to 15")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweeps", nargs="+", help="LABEL=FILE, each the output of benches/code_sweep.py")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for entry in options.sweeps:
        label, _, path = entry.partition("=")
        found = read_sweep(path)
        style = "--" if "before" in label else "-"
        codes = sorted(found)
        axes.plot(codes, [found[code] for code in codes], style, marker="o", markersize=3, label=label)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("rising threshold (mV)")
    axes.set_xticks(range(16))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    if options.title:
        axes.set_title(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    main()
