#!/usr/bin/env python3

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_sweep  # noqa: E402
import offset  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    found, edge, runs = code_sweep.profile(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]))
    for name, value in code_sweep.profile_figures(found, edge, runs).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except offset.BenchError as error:
        print(f"code-step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
