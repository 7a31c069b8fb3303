"""Rising threshold of the column slice at each trim code, on the static deck of the offset bench.

The header and netlist are those of a command bench's sample folder (header.spice and cells.spice).
Run it under the start-up file that signoff wrote for that run (SPICE_USERINIT_DIR). A netlist without
the timing block's SAE driver gets spice/timing.spice added.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import offset  # noqa: E402

# Down from mid-code, then up from it, so each window is centred on the thresholds next to it.
CODES = [8, 7, 6, 5, 4, 3, 2, 1, 0, 9, 10, 11, 12, 13, 14, 15]


def predicted(found, code):
    """The threshold at code from the two codes found next to it on the side of mid-code, in mV."""
    toward = 1 if code < offset.MID_CODE else -1
    near, far = code + toward, code + 2 * toward
    if near not in found:
        return 0.0
    if far not in found:
        return found[near] + toward * offset.NOMINAL_STEP_MV
    return 2 * found[near] - found[far]


def rising_profile(bench, window=offset.PROFILE_MV, report=None):
    """The rising threshold at every code in mV, each searched within +-window."""
    found = {}
    for code in CODES:
        bench.code = code
        span = offset.CLOSE_MV if found else offset.FAR_MV
        found[code] = offset.search(lambda test: bench.decide_after(-offset.PRESET_MV, test), predicted(found, code),
                                    span, limit=window)
        if report:
            report(code, found[code])
    return found


def profile(folder, header, netlist, vdd, window=offset.PROFILE_MV, report=None, kick=True):
    """The thresholds at every code, SAE's rise and delay and the kick dummies' timing in ns, and the count of short transients.

    Without kick the dummies' timing is left out, for slices drawn before the dummies."""
    offset.use_netlist(netlist)
    spice = offset.search_process(folder, header, netlist)
    try:
        bench = offset.StaticSlice(spice, vdd)
        edge = bench.sae_edge() + (bench.kick_order() if kick else ())
        found = rising_profile(bench, window, report)
    finally:
        spice.close()
    return found, edge, bench.runs


def half_unit_shift(bench, code=offset.MID_CODE):
    """The half unit's shift over the step from code to code + 1, after a decision and after idle cycles.

    Each is the move of the read-mode rising threshold at code when the half unit is switched on, taken
    with the decision on the preset in the cycle before and with idle cycles between the two.
    """
    def rising(decide, center):
        return offset.search(lambda test: decide(-offset.PRESET_MV, test), center, offset.CLOSE_MV, offset.FINE_RESOLUTION_MV)

    bench.code, bench.half = code + 1, False
    upper = rising(bench.decide_after, 0.0)
    bench.code = code
    shifts = {}
    for name, decide in (("decision", bench.decide_after), ("idle", bench.decide_after_idle)):
        bench.half = False
        plain = rising(decide, upper + offset.NOMINAL_STEP_MV)
        bench.half = True
        shifts[name] = rising(decide, plain + offset.NOMINAL_STEP_MV / 2) - plain
        if name == "decision":
            step = plain - upper
    bench.half = False
    return step, shifts


def profile_figures(found, edge, runs):
    """The figures of the code-step bench, by name."""
    step, lower = offset.smallest_step(found, range(offset.TOP_CODE))
    figures = {f"threshold_code{code}_mv": found[code] for code in range(offset.TOP_CODE + 1)}
    figures |= {"step_min_mv": step, "step_min_code": lower, "sae_rise_ns": edge[0], "sae_delay_ns": edge[1],
                "kick_after_sae_ns": edge[2], "tail_after_kick_ns": edge[3], "search_runs": runs}
    return figures


def with_sae_driver(netlist, folder):
    """The netlist itself if it holds timing_sae_driver, else a copy in folder with spice/timing.spice added."""
    text = netlist.read_text()
    if "timing_sae_driver" in offset.subcircuits(text):
        return netlist
    joined = folder / "cells.spice"
    joined.write_text(text + "\n" + (offset.ROOT / "spice" / "timing.spice").read_text())
    return joined


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--edge", type=float, default=offset.CONTROL_EDGE, help="control edges in s")
    parser.add_argument("--window", type=float, default=offset.PROFILE_MV, help="largest threshold searched, mV")
    parser.add_argument("--no-mismatch", action="store_true", help="switch the kit's mismatch off in the header")
    parser.add_argument("--half", action="store_true", help="measure the half unit's shift instead of the profile")
    parser.add_argument("--code", type=int, default=offset.MID_CODE, help="code at which --half measures")
    options = parser.parse_args()

    text = options.header.read_text()
    vdd = float(re.search(r"(?m)^\.param vdd=([0-9.]+)", text).group(1))
    if options.no_mismatch:
        text = text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    offset.CONTROL_EDGE = options.edge

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        header = folder / "header.spice"
        header.write_text(text)
        netlist = with_sae_driver(options.netlist.resolve(), folder)
        if options.half:
            offset.use_netlist(netlist)
            spice = offset.search_process(folder, header, netlist)
            try:
                step, shifts = half_unit_shift(offset.StaticSlice(spice, vdd), options.code)
            finally:
                spice.close()
            print(f"step {step:.3f} mV, half unit after a decision {shifts['decision']:.3f} mV "
                  f"({shifts['decision'] / step:.2f} step), after idle cycles {shifts['idle']:.3f} mV ({shifts['idle'] / step:.2f} step)")
            return
        found, edge, runs = profile(folder, header, netlist, vdd, options.window,
                                    lambda code, threshold: print(f"{code} {threshold:.3f}", flush=True), kick=False)
    step, lower = offset.smallest_step(found, range(offset.TOP_CODE))
    print(f"smallest step {step:.3f} mV from code {lower}, SAE rise {edge[0]:.3f} ns, {runs} runs")


if __name__ == "__main__":
    main()
