"""Rising threshold of the column slice at each trim code, on the static deck of the offset bench.

The header and netlist are those of a command bench's sample folder (header.spice and cells.spice).
Run it under the start-up file that signoff wrote for that run (SPICE_USERINIT_DIR).
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import offset  # noqa: E402

CODES = [8, 9, 7, 6, 5, 4, 3, 2, 1, 0, 10, 12, 15]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--edge", type=float, default=offset.CONTROL_EDGE, help="control edges in s")
    parser.add_argument("--no-mismatch", action="store_true", help="switch the kit's mismatch off in the header")
    options = parser.parse_args()

    text = options.header.read_text()
    vdd = float(re.search(r"(?m)^\.param vdd=([0-9.]+)", text).group(1))
    if options.no_mismatch:
        text = text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    offset.CONTROL_EDGE = options.edge
    offset.use_netlist(options.netlist)

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        header = folder / "header.spice"
        header.write_text(text)
        deck = folder / "search.sp"
        deck.write_text("\n".join(offset.slice_deck(header, options.netlist.resolve(), calibration=False)) + "\n")
        spice = offset.Ngspice(deck, folder / "search.log", folder)
        bench = offset.StaticSlice(spice, vdd)
        center = 0.0
        try:
            for code in CODES:
                bench.code = code
                center = offset.search(lambda test: bench.decide_after(-offset.PRESET_MV, test), center, offset.FAR_MV)
                print(f"{code} {center:.3f}", flush=True)
        finally:
            spice.close()


if __name__ == "__main__":
    main()
