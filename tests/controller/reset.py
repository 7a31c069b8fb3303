#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = [ROOT / "rtl" / "controller.sv", HERE / "reset_tb.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller" / "reset")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.stdout.write(build.stdout + build.stderr)
        print("reset test: iverilog failed", file=sys.stderr)
        return 1

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    figures = [FIGURE.match(line) for line in run.stdout.splitlines()]
    figures = [match for match in figures if match]
    if run.returncode != 0 or len(figures) != 1:
        sys.stdout.write(run.stdout + run.stderr)
        print("reset test: vvp failed or printed no single unknown_outputs line", file=sys.stderr)
        return 1

    sys.stdout.write(run.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
