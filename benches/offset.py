#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# BENCH TIMING
PERIOD = 10e-9
FIRST_EDGE = 1.5e-9         # first rising edge of CLK
CLOCK_EDGE = 150e-12
SAE_DELAY = 0.98e-9         # rising edge to SAE in calibration, sae_cal_ns of the timing bench at tt
QEN_LAG = 0.28e-9           # QEN follows SAE's 50% point by this much in the timing block at tt, after the isolation has cut off
SAE_LEAD = 0.233e-9         # the SAE phase leads by the driver's delay at tt, which keeps SAE's 50% point
EQB_AHEAD = 0.2e-9          # the equalizer lets go of the pair this long before SAE in calibration
WLEN_DELAY = 0.5e-9
CONTROL_EDGE = 100e-12
CONTROL_DELAY = 2.65e-9     # the wrapper's clock-to-output delay of the controller, OUTPUT_DELAY of controller_cosim.sv
PGOOD_TIME = 1e-9
CAL_CYCLES = 14
SAMPLE_BEFORE_FALL = 0.2e-9  # dec is read this long before CLK falls, as the controller does

# SOURCES AND LOADS
PIN_OHMS = 500
SAE_LOAD_FF = 410           # the other 15 slices' SAE pins and the SAE wire
BITLINE_OHMS = 1000         # search sources only, the column is the bitline load
OPEN_OHMS = 1e15            # bitline sources during the replay
RELEASE_AHEAD = 0.2e-9      # the sources let go of the bitlines this long before SAE, as the wordline ends in a read
WORDLINE_OHMS = 1000        # a wordline driver's pull-down, holding its row low
ROWS = 16
DEC_LOAD_FF = 10            # wire to the controller
Q_LOAD_FF = 6               # iso gate input and 20 um of wire

# SEARCH
PRESET_MV = 100.0
SEARCH_MV = 128.0           # whole window, every threshold must lie inside; code 0 passes 64 mV at the fast corners
PROFILE_MV = 128.0          # whole window of a profile over all codes
FAR_MV = 8.0                # half windows around predicted thresholds
CLOSE_MV = 2.0
TIGHT_MV = 1.0
HYSTERESIS_MV = 1.0         # half window for the falling threshold around the rising one
RESOLUTION_MV = 0.25
FINE_RESOLUTION_MV = 0.0625  # for the half unit's shift, a fraction of a step
IDLE_RESOLUTION_MV = 0.125  # both thresholds of the idle bench, against a 1 mV limit on their difference
NOMINAL_STEP_MV = 3.5       # step from 8 to 9, 2.5 to 5.5 mV over the corners
MID_CODE = 8
TOP_CODE = 15
IDLE_CYCLES = 4
ROUNDING_ALLOWANCE_MV = 0.5

# STEP PROFILE
# The steps shrink as the code rises. These ratios were read from code_steps runs at tt, fs_cold and
# sf_hot and from offset samples at tt, ss_cold and ff_hot, on the slice with the kick dummies. They
# only center the search windows, so a poor guess costs runs and never a figure. Every ratio is taken
# over the step from 8 to 9. The step across the MSB and the mean steps to the ends vary with the
# mismatch of the weights, so their windows grow with the distance predicted.
MSB_STEP_RATIO = 1.3        # step from 7 to 8, 0.75 to 1.9
LOW_END_RATIO = 1.48        # mean step from code 0 to 8
FIRST_STEP_RATIO = 2.2      # step from 0 to 1
HIGH_END_RATIO = 0.76       # mean step from code 8 to 15
LAST_STEP_RATIO = 0.68      # step from 14 to 15
SPREAD = 0.12               # half window at the ends, as a share of the distance from mid-code
MSB_SPREAD = 0.65           # half window at code 7, as a share of the step from 8 to 9

# MISMATCH PROBES
# Instance parameters that carry the kit's mismatch draw: two cells of the column, and the first,
# middle and last transistor and the first and last MIM of the slice and its subcircuits in netlist
# order, so a device missing or moved in one deck shifts at least one probe.
COLUMN_PROBES = [
    "@m.xcol.xcell0.xpg0.msky130_fd_pr__nfet_01v8[delvto]",
    "@m.xcol.xcell15.xpu1.msky130_fd_pr__pfet_01v8[delvto]",
]
DRAW_PROBES = list(COLUMN_PROBES)
# Latch state set at the start, by the schematic's names; an extraction joins the levels with _.
SCHEMATIC_LATCH_STATE = {"xsa.dq": "0", "xsa.dqb": "{vdd}", "xsa.qx": "0", "xsa.qy": "{vdd}"}
LATCH_STATE = SCHEMATIC_LATCH_STATE
# Inner nodes of the VLSA by the schematic's names; an extraction joins the levels with _.
SCHEMATIC_KICK_NODES = {"kick": "xsa.kick_g", "tail": "xsa.tail_g"}
KICK_NODES = SCHEMATIC_KICK_NODES
KIT_PREFIX = "sky130_fd_pr__"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def netlist_lines(text):
    """The netlist's lines as words, with continuation lines joined and comments left out."""
    lines = []
    for line in text.splitlines():
        words = line.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif words[0].startswith("+") and lines:
            lines[-1] += [words[0][1:], *words[1:]]
        else:
            lines.append(words)
    return lines


def subcircuits(text):
    """The instance lines of every subcircuit in the netlist, by its name in lower case."""
    found, inside = {}, None
    for words in netlist_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            inside = None
        elif inside is not None and keyword[0] == "x":
            inside.append(words)
    return found


def slice_lines(text):
    """The instance lines of the column_slice subcircuit in a netlist, in order."""
    return subcircuits(text).get("column_slice", [])


def slice_is_extracted(text):
    """True when the netlist holds the slice as a flat extraction rather than the schematic's blocks."""
    devices = slice_lines(text)
    if not devices:
        return False
    return not any(words[0].lower() == "xsa" for words in devices)


def instance_target(words):
    """The subcircuit or kit device that an instance line names: its last word that is no parameter."""
    return next(word for word in reversed(words[1:]) if "=" not in word).lower()


def slice_devices(text):
    """The kit devices of the slice and of every subcircuit under it, in netlist order, as (path, model)."""
    definitions = subcircuits(text)
    if "column_slice" not in definitions:
        raise BenchError("the netlist holds no column_slice subcircuit")
    found = []

    def walk(name, path):
        if len(path) > 20:
            raise BenchError(f"the subcircuits under column_slice nest too deep at {'.'.join(path)}")
        for words in definitions[name]:
            target = instance_target(words)
            inside = [*path, words[0].lower()]
            if target in definitions:
                walk(target, inside)
            elif target.startswith(KIT_PREFIX):
                found.append((".".join(inside), target))

    walk("column_slice", ["xslice"])
    return found


def slice_probes(text):
    """Probes of the slice as ngspice names them: its first, middle and last transistor and its first and last MIM."""
    devices = slice_devices(text)
    fets = [(path, model) for path, model in devices if "fet" in model]
    mims = [path for path, model in devices if model == MIM_MODEL]
    if len(fets) < 3 or len(mims) < 2:
        raise BenchError("the column_slice holds too few transistors or MIM units to probe")
    picks = [fets[0], fets[len(fets) // 2], fets[-1]]
    return ([f"@m.{path}.m{model}[delvto]" for path, model in picks]
            + [f"@c.{path}.c1[capacitance]" for path in (mims[0], mims[-1])])


def use_netlist(netlist):
    """Set the probes and the latch state's node names for the slice that the netlist holds."""
    global DRAW_PROBES, LATCH_STATE, KICK_NODES
    text = Path(netlist).read_text()
    DRAW_PROBES = COLUMN_PROBES + slice_probes(text)
    if slice_is_extracted(text):
        LATCH_STATE = {node.replace(".", "_"): value for node, value in SCHEMATIC_LATCH_STATE.items()}
        KICK_NODES = {role: node.replace(".", "_") for role, node in SCHEMATIC_KICK_NODES.items()}
    else:
        LATCH_STATE = SCHEMATIC_LATCH_STATE
        KICK_NODES = SCHEMATIC_KICK_NODES


class BenchError(Exception):
    """A simulation failed, or its log cannot give a figure."""


class OutOfWindow(BenchError):
    """A threshold lies outside the window searched.

    side is +1 when every decision was 0 (the threshold lies above), -1 when every decision was 1,
    and 0 when the window was too narrow to test.
    """

    def __init__(self, message, side=0):
        super().__init__(message)
        self.side = side


# MEASUREMENT

def bitline_levels(vdd, differential):
    """Source levels (bl, blb) for a differential bl - blb, made by lowering one side as a read does."""
    return vdd - max(0.0, -differential), vdd - max(0.0, differential)


def find_threshold(decide, low, high, resolution=RESOLUTION_MV):
    """The differential where decide() turns from 0 to 1, to within resolution.

    Both ends of the window are taken on trust only if a decision moved away from
    them, so a threshold outside [low, high] raises rather than returning an end.
    """
    below, above = low, high
    while above - below > resolution:
        middle = (below + above) / 2
        if decide(middle):
            above = middle
        else:
            below = middle
    if below == low or above == high:
        side = 0 if below == low and above == high else (1 if above == high else -1)
        raise OutOfWindow(f"the threshold lies outside {low:g} to {high:g} mV", side)
    return (below + above) / 2


def search(decide, center, span, resolution=RESOLUTION_MV, limit=None):
    """find_threshold around a predicted center, within the whole window of +-limit (SEARCH_MV by default).

    A window that misses is moved past the end that its decisions ran to and doubled in
    width, so a poor prediction costs a few runs rather than a search of the whole window.
    The new window overlaps the old one by two resolution steps, so the last decision of the
    old window lies inside it and the threshold cannot fall in its first interval.
    """
    limit = SEARCH_MV if limit is None else limit
    low, high = max(center - span, -limit), min(center + span, limit)
    while True:
        try:
            return find_threshold(decide, low, high, resolution)
        except OutOfWindow as miss:
            width = 2 * (high - low)
            if miss.side > 0 and high < limit:
                low = high - 2 * resolution
                high = min(low + width, limit)
            elif miss.side < 0 and low > -limit:
                high = low + 2 * resolution
                low = max(high - width, -limit)
            else:
                raise


def measure_offset(decide_after, center=0.0, span=SEARCH_MV, resolution=RESOLUTION_MV, preset=PRESET_MV):
    """Offset and hysteresis in mV, each threshold searched with the opposite datum preset.

    decide_after(preset_mv, test_mv) returns the decision on test_mv after a decision on preset_mv.
    """
    rising = search(lambda test: decide_after(-preset, test), center, span, resolution)
    return offset_from_rising(decide_after, rising, resolution, preset)


def offset_from_rising(decide_after, rising, resolution=RESOLUTION_MV, preset=PRESET_MV):
    """Offset and hysteresis from a rising threshold already found, with the falling one searched next to it."""
    falling = search(lambda test: decide_after(preset, test), rising, HYSTERESIS_MV, resolution)
    return (rising + falling) / 2, rising - falling


def idle_thresholds(decide_after, decide_after_idle, center=0.0, resolution=IDLE_RESOLUTION_MV):
    """Rising thresholds in mV after a preset decision in the cycle before, and after one that precedes the idle cycles.

    Both functions take (preset_mv, test_mv). The idle threshold is searched next to the other one.
    """
    rising = search(lambda test: decide_after(-PRESET_MV, test), center, CLOSE_MV, resolution)
    idle = search(lambda test: decide_after_idle(-PRESET_MV, test), rising, HYSTERESIS_MV, resolution)
    return rising, idle


def interpolate(offsets, code):
    """The offset at code from a quadratic through the three measured codes nearest to it."""
    nearest = sorted(offsets, key=lambda known: (abs(known - code), known))[:3]
    total = 0.0
    for known in nearest:
        weight = 1.0
        for other in nearest:
            if other != known:
                weight *= (code - other) / (known - other)
        total += weight * offsets[known]
    return total


def sae_edge(text, cycle=0):
    """SAE's 10 to 90% rise and its 50% crossing after the clock's, in ns, from the measures of sae_edge_commands."""
    values = read_figures(text, ["sae_10", "sae_50", "sae_90"])
    if not values["sae_10"] < values["sae_50"] < values["sae_90"]:
        raise BenchError(f"SAE crossed 10, 50 and 90% at {values['sae_10']:.4g}, {values['sae_50']:.4g} "
                         f"and {values['sae_90']:.4g} s, out of order")
    clock = FIRST_EDGE + cycle * PERIOD + CLOCK_EDGE / 2
    return (values["sae_90"] - values["sae_10"]) * 1e9, (values["sae_50"] - clock) * 1e9


def sae_edge_commands(vdd):
    return [f"meas tran sae_{percent} when v(sae)={percent / 100 * vdd:.6g} rise=1" for percent in (10, 50, 90)]


def kick_order_commands(vdd):
    """Measures of SAE's 90% rise, the kick dummies' gate falling through half of VDD and the tail gate's 10% rise."""
    kick, tail = (f"v(xslice.{KICK_NODES[role]})" for role in ("kick", "tail"))
    return [f"meas tran sae_high when v(sae)={0.9 * vdd:.6g} rise=1",
            f"meas tran kick_on when {kick}={0.5 * vdd:.6g} fall=1",
            f"meas tran tail_on when {tail}={0.1 * vdd:.6g} rise=1"]


def kick_order(text):
    """How long after SAE reaches 90% the kick dummies turn on, and how long before the tail does, in ns.

    The isolation devices cut off between 60 and 80% of SAE's swing over the corners, so the dummies
    turn on after the cutoff when the first figure is positive, and before the tail when the second is.
    """
    values = read_figures(text, ["sae_high", "kick_on", "tail_on"])
    return (values["kick_on"] - values["sae_high"]) * 1e9, (values["tail_on"] - values["kick_on"]) * 1e9


def check_preset(preset_mv, decision):
    """A preset far beyond any offset must decide its own sign, or the bitlines or the decision are swapped."""
    if decision != int(preset_mv > 0):
        raise BenchError(f"a preset of {preset_mv:+g} mV decided {decision}, so BL and BLB or the decision are swapped")


def range_margin(offset_code0, offset_code15, step_code0, step_code15):
    """How far the correctable range reaches past this sample, in mV.

    Code 0 gives the highest offset and code 15 the lowest, and each end corrects
    half a step beyond itself, so the sample is inside while both terms are positive.
    """
    return min(offset_code0 + step_code0 / 2, step_code15 / 2 - offset_code15)


def smallest_step(thresholds, lower_codes):
    """The smallest of the steps from each lower code to the code above it, and the lower code where it sits.

    A step is the rising threshold at the lower code less the one at the higher code, so it is
    positive where a higher code lowers the threshold.
    """
    steps = {}
    for code in lower_codes:
        for needed in (code, code + 1):
            if needed not in thresholds:
                raise BenchError(f"no threshold at code {needed} for the step from code {code}")
        steps[code] = thresholds[code] - thresholds[code + 1]
    if not steps:
        raise BenchError("no step to judge")
    lowest = min(steps, key=lambda code: (steps[code], code))
    return steps[lowest], lowest


def rounding_excess(offsets, found):
    """How far |offset| at the found code exceeds the best of it and its neighbours, and the margin left, in mV.

    The margin is half the step between the found code and its better neighbour, plus
    ROUNDING_ALLOWANCE_MV, less the excess. A search that ends one code off the nearest one
    leaves about a whole step of excess and fails, while a half unit of up to about three
    quarters of a step still passes.
    """
    neighbours = [code for code in (found - 1, found + 1) if 0 <= code <= TOP_CODE]
    for code in [found, *neighbours]:
        if code not in offsets:
            raise BenchError(f"no offset at code {code} to judge the rounding of code {found}")
    best = min(neighbours, key=lambda code: (abs(offsets[code]), code))
    excess = max(0.0, abs(offsets[found]) - abs(offsets[best]))
    return excess, abs(offsets[found] - offsets[best]) / 2 + ROUNDING_ALLOWANCE_MV - excess


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def read_figures(text, names):
    """The values that ngspice printed as 'name = number', one for each name."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^(?:.*-> )?{re.escape(name)}\s*=\s*(\S+)", text)
        if len(hits) != 1:
            raise BenchError(f"the log has {len(hits)} values of {name}")
        try:
            value = float(hits[0])
        except ValueError:
            raise BenchError(f"{name} = {hits[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {hits[0]} is not finite")
        found[name] = value
    return found


VOIDING = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|aborted|interrupted|timestep too small|singular matrix"
                     r"|no such (vector|command)|undefined parameter|unable to open|cannot compute|not a valid .* line"
                     r"|too (few|many) parameters|^\s*\.?meas\w*\s.*failed|^\s*\w+\s*=\s*failed", re.I)


def check_log(text):
    """Raise on any line that voids a run."""
    for line in text.splitlines():
        line = re.sub(r"^ngspice \d+ -> ", "", line)
        if VOIDING.search(line):
            raise BenchError(f"ngspice: {line.strip()[:200]}")


def calibration_record(text, cycles, vdd):
    """Per cycle: cal, cal_half, the code at the slice pins and the decision, from the co-simulation log."""
    names = [f"{signal}_{cycle}" for cycle in range(cycles) for signal in ("cal", "calh", "t0", "t1", "t2", "t3", "dec", "rdy")]
    values = read_figures(text, names)
    record = []
    for cycle in range(cycles):
        level = {signal: logic_level(values[f"{signal}_{cycle}"], vdd, f"{signal}_{cycle}")
                 for signal in ("cal", "calh", "t0", "t1", "t2", "t3", "rdy")}
        level["dec"] = decision_level(values[f"dec_{cycle}"], vdd)
        level["code"] = sum(level[f"t{bit}"] << bit for bit in range(4))
        record.append(level)
    return record


def decision_level(volts, vdd):
    """dec as the controller's input bridge reads it. A latch still resolving here is at its threshold, so either answer is fair."""
    return int(volts > vdd / 2)


def logic_level(volts, vdd, name):
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise BenchError(f"{name} is {volts:.3f} V, neither low nor high")


def draw_commands():
    lets = [f"let draw_{index} = {probe}" for index, probe in enumerate(DRAW_PROBES)]
    return lets + [f"print draw_{index}" for index in range(len(DRAW_PROBES))]


def read_draws(text):
    values = read_figures(text, [f"draw_{index}" for index in range(len(DRAW_PROBES))])
    return [values[f"draw_{index}"] for index in range(len(DRAW_PROBES))]


def same_draws(first, second):
    return len(first) == len(second) and all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-21) for a, b in zip(first, second))


def search_cycles(record):
    """The SAR's decision cycles and the code that it left when it raised READY."""
    cycles = [cycle for cycle, level in enumerate(record) if level["cal"]]
    if len(cycles) != 4 or cycles != list(range(cycles[0], cycles[0] + 4)):
        raise BenchError(f"the controller calibrated in cycles {cycles}, not in four cycles in a row")
    if not all(record[cycle]["calh"] for cycle in cycles):
        raise BenchError("cal_half was low in a calibration cycle")
    after = record[cycles[-1] + 1:]
    if not after or not after[0]["rdy"] or any(level["cal"] or level["calh"] for level in after):
        raise BenchError("READY did not rise, or cal stayed high, after the fourth decision")
    return cycles, after[0]["code"]


# DECKS

def slice_deck(header, netlist, calibration):
    """The column, its slice, the loads and the clocked controls, with the same kit devices in the same order in both processes."""
    cycle_high = PERIOD / 2 - CLOCK_EDGE
    sae_high = PERIOD / 2 - SAE_DELAY - CONTROL_EDGE
    eqb_high = PERIOD / 2 - SAE_DELAY + EQB_AHEAD - CONTROL_EDGE
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [
        "* offset bench, one column slice on its column",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'column.spice'}",
        ".options reltol=1e-4",
        "",
        "* SUPPLY",
        "vvdd vdd 0 {vdd}",
        "rvddp vdd vddp 0.5",
        "",
        "* CLOCK AND PHASES",
        f"vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE} {CLOCK_EDGE} {CLOCK_EDGE} {cycle_high} {PERIOD})",
        f"vsae_phase sae_phase 0 pulse(0 {{vdd}} {FIRST_EDGE + SAE_DELAY - SAE_LEAD:.6g} {CONTROL_EDGE} {CONTROL_EDGE} "
        f"{sae_high:.6g} {PERIOD})",
        f"veqb_phase eqb_phase 0 pulse(0 {{vdd}} {FIRST_EDGE + SAE_DELAY - EQB_AHEAD:.6g} {CONTROL_EDGE} {CONTROL_EDGE} "
        f"{eqb_high:.6g} {PERIOD})",
        f"vqen_phase qen_phase 0 pulse(0 {{vdd}} {FIRST_EDGE + SAE_DELAY + QEN_LAG:.6g} {CONTROL_EDGE} {CONTROL_EDGE} "
        f"{PERIOD / 2 - SAE_DELAY - QEN_LAG - CONTROL_EDGE:.6g} {PERIOD})",
        f"vwlen_phase wlen_phase 0 pulse(0 {{vdd}} {FIRST_EDGE + WLEN_DELAY} {CONTROL_EDGE} {CONTROL_EDGE} "
        f"{SAE_DELAY - WLEN_DELAY - CONTROL_EDGE} {PERIOD})",
        "",
        "* CONTROLS",
        "* act marks the cycles that fire and cal the calibration cycles, as the timing block gates them.",
        "* The precharge is off while CLK is high in every cycle that fires. In calibration the equalizer",
        "* holds the pair together until shortly before SAE, so the decision is taken on the equalized pair",
        "* floating on its cells. SAE comes through the timing block's driver, whose input is active low.",
        "bpcb pcb_source 0 v = v(clk)*v(act)/v(vdd)",
        "beqb eqb_source 0 v = v(act)/v(vdd)*(v(clk)*(1 - v(cal)/v(vdd)) + v(eqb_phase)*v(cal)/v(vdd))",
        "bsae_n sae_n_source 0 v = v(vdd) - v(sae_phase)*v(act)/v(vdd)",
        "bqen qen_source 0 v = v(qen_phase)*v(act)/v(vdd)*(1 - v(cal)/v(vdd))",
        "bwlen wlen_source 0 v = v(wlen_phase)*v(act)/v(vdd)*(1 - v(cal)/v(vdd))",
    ]
    for pin in ("pcb", "eqb", "sae_n", "qen", "wlen"):
        lines.append(f"r{pin} {pin}_source {pin} {PIN_OHMS}")
    lines += [
        f"rwen 0 wen {PIN_OHMS}",
        f"rd 0 d {PIN_OHMS}",
        f"rqrst 0 qrst {PIN_OHMS}",
        "",
        "* COLUMN",
        "* Every cell stores 0, and every wordline is held low as its driver holds it with WLEN off.",
        f"xcol bl blb {wordlines} vdd 0 column",
        *(f"rwl{row} wl{row} 0 {WORDLINE_OHMS}" for row in range(ROWS)),
        *(f".ic v(xcol.xcell{row}.q)=0 v(xcol.xcell{row}.qb)={{vdd}}" for row in range(ROWS)),
        "",
        "* SLICE",
        "xslice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp 0 column_slice",
        f"cdec dec 0 {DEC_LOAD_FF}f",
        f"cq q 0 {Q_LOAD_FF}f",
        ".ic " + " ".join(f"v(xslice.{node})={value}" for node, value in LATCH_STATE.items()),
        "",
        "* SAE DRIVER",
        "* The load stands for the other 15 slices' SAE pins and the SAE wire. It was fitted to the 10 to 90%",
        "* rise of SAE in the timing bench, which runs this driver on 16 extracted slices: 0.267 ns at tt and",
        "* 0.373 ns at ss_cold there, 0.261 and 0.385 ns here without mismatch.",
        "xsae_driver sae_n sae_1 sae vddp 0 timing_sae_driver",
        f"csae_load sae 0 {SAE_LOAD_FF}f",
        "",
    ]
    return lines + (cosim_part() if calibration else static_part())


def cosim_part():
    return [
        "* CONTROLLER",
        f"vpgood pgood 0 pwl(0 0 {PGOOD_TIME} 0 {PGOOD_TIME + CONTROL_EDGE} {{vdd}})",
        "ain [clk pgood dec] [clk_d pgood_d dec_d] sense_bridge",
        ".model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        "actrl [clk_d pgood_d dec_d] [t3_d t2_d t1_d t0_d cal_d calh_d settled_d rdy_d] controller",
        '.model controller d_cosim simulation="ivlng" sim_args=["./offset_cosim.vvp"]',
        "aout [t3_d t2_d t1_d t0_d cal_d calh_d settled_d rdy_d] [t3_out t2_out t1_out t0_out cal calh_out settled rdy] drive_bridge",
        f".model drive_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={CONTROL_EDGE} t_fall={CONTROL_EDGE}",
        *(f"r{pin} {pin}_out {pin} {PIN_OHMS}" for pin in ("t0", "t1", "t2", "t3", "calh")),
        "ract cal act 1",
        ".end",
    ]


def static_part():
    lines = [
        "* BITLINE SOURCES",
        "* Only the search drives the bitlines. The replay opens these resistors, as the calibration run has none.",
        "* In every cycle the sources let go of the bitlines before SAE, so that the isolation devices close",
        "* on a floating pair and kick it as they do in a read and in calibration.",
        "vbl bl_source 0 pwl(0 {vdd} 1 {vdd})",
        "vblb blb_source 0 pwl(0 {vdd} 1 {vdd})",
        f"rbl bl_source bl_fed {BITLINE_OHMS}",
        f"rblb blb_source blb_fed {BITLINE_OHMS}",
        "sbl bl_fed bl release 0 bench_release",
        "sblb blb_fed blb release 0 bench_release",
        f"vrelease release 0 pulse({{vdd}} 0 {FIRST_EDGE + SAE_DELAY - RELEASE_AHEAD:.6g} {CONTROL_EDGE} {CONTROL_EDGE} "
        f"{PERIOD / 2 - SAE_DELAY + RELEASE_AHEAD:.6g} {PERIOD})",
        f".model bench_release sw vt={{vdd/2}} vh=0 ron=1 roff={OPEN_OHMS:g}",
        "",
        "* CODE AND MODE",
    ]
    for pin in ("t0", "t1", "t2", "t3", "calh"):
        lines += [f"v{pin} {pin}_source 0 pwl(0 0 1 0)", f"r{pin} {pin}_source {pin} {PIN_OHMS}"]
    return lines + ["vcal cal 0 pwl(0 0 1 0)", "vact act 0 pwl(0 0 1 0)", ".end"]


def cycle_sample_time(cycle):
    return FIRST_EDGE + cycle * PERIOD + PERIOD / 2 - SAMPLE_BEFORE_FALL


def calibration_control(cycles):
    stop = FIRST_EDGE + cycles * PERIOD
    lines = [".control", f"tran 1n {stop:.4g}"]
    for cycle in range(cycles):
        at = cycle_sample_time(cycle)
        for signal, node in (("cal", "cal"), ("calh", "calh"), ("t0", "t0"), ("t1", "t1"), ("t2", "t2"),
                             ("t3", "t3"), ("dec", "dec"), ("rdy", "rdy")):
            lines.append(f"meas tran {signal}_{cycle} find v({node}) at={at:.6g}")
    return lines + draw_commands() + ["quit", ".endc"]


def bitline_sources(vdd, differentials_mv):
    """PWL lists for the bl and blb sources, one differential a cycle, applied while CLK is high."""
    points = {"bl": [(0.0, vdd)], "blb": [(0.0, vdd)]}
    for cycle, millivolts in enumerate(differentials_mv):
        rise = FIRST_EDGE + cycle * PERIOD
        fall = rise + PERIOD / 2
        for name, level in zip(("bl", "blb"), bitline_levels(vdd, millivolts / 1000)):
            points[name] += [(rise, vdd), (rise + CLOCK_EDGE, level), (fall, level), (fall + CLOCK_EDGE, vdd)]
    return {name: " ".join(f"{time:.6g} {volts:.7g}" for time, volts in pairs) for name, pairs in points.items()}


def schedule(levels, vdd):
    """A PWL list that holds levels[k] through cycle k, switching as the controller's outputs do."""
    points = [(0.0, levels[0] * vdd)]
    for cycle in range(1, len(levels)):
        switch = FIRST_EDGE + (cycle - 1) * PERIOD + PERIOD / 2 + CONTROL_DELAY
        points += [(switch, levels[cycle - 1] * vdd), (switch + CONTROL_EDGE, levels[cycle] * vdd)]
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def bitline_resistors(ohms):
    return [f"alter rbl = {ohms:g}", f"alter rblb = {ohms:g}"]


def resistor_commands():
    return ["let rbl_ohms = @rbl[resistance]", "let rblb_ohms = @rblb[resistance]", "print rbl_ohms", "print rblb_ohms"]


def check_open(text):
    """The replay must run with the bitline sources cut off, as the calibration ran."""
    values = read_figures(text, ["rbl_ohms", "rblb_ohms"])
    if min(values.values()) < OPEN_OHMS / 2:
        raise BenchError(f"the bitline sources stayed connected in the replay ({values['rbl_ohms']:g} and {values['rblb_ohms']:g} ohms)")


# SIMULATORS

class Ngspice:
    """One ngspice process in pipe mode, so that every search step reuses the loaded models."""

    def __init__(self, deck, log, folder):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        check_log(self.command(""))

    def command(self, *lines):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise BenchError("ngspice stopped in the middle of a command")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        check_log(text)
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()


class StaticSlice:
    """The slice with its code and mode from PWL sources, for the searches and the replay."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.code = MID_CODE
        self.half = False  # the half unit on in read-mode decisions, to measure its shift
        self.runs = 0

    def run(self, stop, sources, samples, probes=()):
        commands = [f"alter @v{name}[pwl] = [ {points} ]" for name, points in sources.items()]
        commands += [f"tran 1n {stop:.6g}"]
        commands += [f"meas tran sample_{index} find v(dec) at={time:.6g}" for index, time in enumerate(samples)]
        commands += [*probes, "destroy all"]
        text = self.spice.command(*commands)
        self.runs += 1
        self.text = text
        values = read_figures(text, [f"sample_{index}" for index in range(len(samples))])
        return [decision_level(values[f"sample_{index}"], self.vdd) for index in range(len(samples))]

    def code_sources(self, code, cycles, calibrating=False, active=None):
        sources = {f"t{bit}": schedule([(code >> bit) & 1] * cycles, self.vdd) for bit in range(4)}
        sources["calh"] = schedule([int(calibrating or self.half)] * cycles, self.vdd)
        sources["cal"] = schedule([int(calibrating)] * cycles, self.vdd)
        sources["act"] = schedule(active or [1] * cycles, self.vdd)
        return sources

    def decide_after(self, preset_mv, test_mv):
        sources = self.code_sources(self.code, 2) | bitline_sources(self.vdd, (preset_mv, test_mv))
        preset, test = self.run(cycle_sample_time(1) + CONTROL_EDGE, sources, [cycle_sample_time(0), cycle_sample_time(1)])
        check_preset(preset_mv, preset)
        return test

    def decide_after_idle(self, preset_mv, test_mv, idle=IDLE_CYCLES):
        """The decision on test_mv in the first cycle that fires after idle cycles, which follow a decision on preset_mv."""
        last = idle + 1
        sources = (self.code_sources(self.code, last + 1, active=[1] + [0] * idle + [1])
                   | bitline_sources(self.vdd, (preset_mv, *[0.0] * idle, test_mv)))
        preset, test = self.run(cycle_sample_time(last) + CONTROL_EDGE, sources, [cycle_sample_time(0), cycle_sample_time(last)])
        check_preset(preset_mv, preset)
        return test

    def sae_edge(self):
        """SAE's 10 to 90% rise and its delay from the clock edge in ns, from one read at the present code."""
        sources = self.code_sources(self.code, 2) | bitline_sources(self.vdd, (PRESET_MV, -PRESET_MV))
        self.run(cycle_sample_time(0) + CONTROL_EDGE, sources, [cycle_sample_time(0)], sae_edge_commands(self.vdd))
        return sae_edge(self.text)

    def kick_order(self):
        """kick_order of one read at the present code."""
        sources = self.code_sources(self.code, 2) | bitline_sources(self.vdd, (PRESET_MV, -PRESET_MV))
        self.run(cycle_sample_time(0) + CONTROL_EDGE, sources, [cycle_sample_time(0)], kick_order_commands(self.vdd))
        return kick_order(self.text)

    def replay(self, record):
        """Run the co-simulated calibration again from PWL sources, bitlines floating.

        Returns the decisions, the mismatch probes and SAE's edge in the first calibration cycle (sae_edge).
        """
        cycles = len(record)
        first = next((cycle for cycle, level in enumerate(record) if level["cal"]), None)
        if first is None:
            raise BenchError("the calibration record holds no calibration cycle")
        sources = {f"t{bit}": schedule([level[f"t{bit}"] for level in record], self.vdd) for bit in range(4)}
        sources["calh"] = schedule([level["calh"] for level in record], self.vdd)
        sources["cal"] = schedule([level["cal"] for level in record], self.vdd)
        sources["act"] = sources["cal"]
        sources |= bitline_sources(self.vdd, [0.0] * cycles)
        self.spice.command(*bitline_resistors(OPEN_OHMS))
        decisions = self.run(FIRST_EDGE + cycles * PERIOD, sources, [cycle_sample_time(cycle) for cycle in range(cycles)],
                             draw_commands() + resistor_commands() + sae_edge_commands(self.vdd))
        check_open(self.text)
        draws = read_draws(self.text)
        edge = sae_edge(self.text, first)
        self.spice.command(*bitline_resistors(BITLINE_OHMS))
        return decisions, draws, edge


def run_calibration(folder, header, netlist, vdd):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "offset_cosim.vvp"),
                            str(ROOT / "benches" / "offset_cosim.sv"), str(ROOT / "rtl" / "controller.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog: {build.stdout}{build.stderr}".strip()[:400])
    deck = folder / "calibration.sp"
    lines = slice_deck(header, netlist, calibration=True)
    deck.write_text("\n".join(lines[:-1] + calibration_control(CAL_CYCLES) + [".end"]) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError("the co-simulated calibration did not finish in 10 minutes") from None
    (folder / "calibration.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} in the calibration run")
    return read_calibration_log(folder / "calibration.log", vdd)


def read_calibration_log(path, vdd, cycles=CAL_CYCLES):
    """The per-cycle record and the mismatch probes of a co-simulated calibration run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    check_log(text)
    return calibration_record(text, cycles, vdd), read_draws(text)


# MAIN

def characterise(folder, header, netlist, vdd, ends=True):
    """Calibrate the slice on its column with the controller, then search its offsets; the figures by name.

    Without ends, the codes 0, 1, 14 and 15 are not searched and their figures are left out.
    """
    use_netlist(netlist)
    record, draws = run_calibration(folder, header, netlist, vdd)
    cycles, code = search_cycles(record)

    spice = search_process(folder, header, netlist)
    try:
        bench = StaticSlice(spice, vdd)
        agree, (sae_rise, sae_delay) = replay_calibration(bench, record, cycles, draws)
        rising, offsets, hysteresis = {}, {}, {}

        def threshold(trial, center, span):
            if trial not in rising:
                bench.code = trial
                rising[trial] = search(lambda test: bench.decide_after(-PRESET_MV, test), center, span)
            return rising[trial]

        def measure(trial, center, span):
            if trial not in offsets:
                bench.code = trial
                threshold(trial, center, span)
                offsets[trial], hysteresis[trial] = offset_from_rising(bench.decide_after, rising[trial])
            return offsets[trial]

        # MID-CODE AND ITS STEPS
        # The controller left the trimmed offset near zero, so the code found predicts the untrimmed one.
        # Offset is bisected from both sides at mid-code and at the trimmed code. The steps and ends
        # are differences of rising thresholds, which need one side only.
        measure(MID_CODE, (code - MID_CODE) * NOMINAL_STEP_MV, FAR_MV)
        middle = rising[MID_CODE]
        upper = middle - threshold(MID_CODE + 1, middle - NOMINAL_STEP_MV, CLOSE_MV)
        threshold(MID_CODE - 1, middle + upper * MSB_STEP_RATIO, max(CLOSE_MV, MSB_SPREAD * abs(upper)))

        # ENDS
        if not ends:
            measure(code, rising[MID_CODE] + (MID_CODE - code) * upper, CLOSE_MV)
            return {"code": code, "decisions_agree": agree, "untrimmed_mv": offsets[MID_CODE],
                    "trimmed_mv": offsets[code], "step_code8_mv": upper, "search_runs": bench.runs}
        low_reach = MID_CODE * upper * LOW_END_RATIO
        high_reach = (TOP_CODE - MID_CODE) * upper * HIGH_END_RATIO
        threshold(0, middle + low_reach, max(CLOSE_MV, SPREAD * abs(low_reach)))
        threshold(1, rising[0] - upper * FIRST_STEP_RATIO, CLOSE_MV)
        threshold(TOP_CODE, middle - high_reach, max(CLOSE_MV, SPREAD * abs(high_reach)))
        threshold(TOP_CODE - 1, rising[TOP_CODE] + upper * LAST_STEP_RATIO, TIGHT_MV)

        # TRIMMED CODE AND ITS NEIGHBOURS
        # A quadratic through the nearest codes carries the bumps of the binary weights into its
        # extrapolation, so the neighbours are stepped from the trimmed code by the weight-1 step
        # there, which follows the code smoothly.
        measure(code, interpolate(rising, code), CLOSE_MV)
        unit = interpolate({0: rising[0] - rising[1], 8: upper, 14: rising[14] - rising[15]}, code)
        neighbours = [trial for trial in (code - 1, code + 1) if 0 <= trial <= TOP_CODE]
        for trial in neighbours:
            threshold(trial, rising[code] - (trial - code) * unit, CLOSE_MV)
    finally:
        spice.close()

    # STEPS
    # step_code7 crosses the MSB and step_code15 is the last step, from 14 to 15
    steps = {0: rising[0] - rising[1], 7: rising[7] - rising[8], 8: rising[8] - rising[9], 15: rising[14] - rising[15]}
    step_min, _ = smallest_step(rising, (0, 7, 8, 14))
    ends = {end: rising[end] - hysteresis[MID_CODE] / 2 for end in (0, 15)}

    # ROUNDING
    # A neighbour measured from one side only takes the hysteresis of the trimmed code.
    judged = {trial: offsets.get(trial, rising[trial] - hysteresis[code] / 2) for trial in [code, *neighbours]}
    excess, excess_margin = rounding_excess(judged, code)
    return {
        "draws_agree": len(DRAW_PROBES),
        "decisions_agree": agree,
        "code": code,
        "untrimmed_mv": offsets[MID_CODE],
        "untrimmed_abs_mv": abs(offsets[MID_CODE]),
        "trimmed_mv": offsets[code],
        "trimmed_abs_mv": abs(offsets[code]),
        "hysteresis_mv": worst(hysteresis.values()),
        "offset_code0_mv": ends[0],
        "offset_code15_mv": ends[15],
        "step_code0_mv": steps[0],
        "step_code7_mv": steps[7],
        "step_code8_mv": steps[8],
        "step_code15_mv": steps[15],
        "range_margin_mv": range_margin(ends[0], ends[15], steps[0], steps[15]),
        "step_min_mv": step_min,
        "excess_mv": excess,
        "excess_margin_mv": excess_margin,
        "sae_rise_ns": sae_rise,
        "sae_delay_ns": sae_delay,
        "search_runs": bench.runs,
    }


def characterise_idle(folder, header, netlist, vdd):
    """Calibrate the slice, then bisect its rising threshold at the found code after a preset and after idle cycles."""
    use_netlist(netlist)
    record, draws = run_calibration(folder, header, netlist, vdd)
    cycles, code = search_cycles(record)
    spice = search_process(folder, header, netlist)
    try:
        bench = StaticSlice(spice, vdd)
        agree, (sae_rise, sae_delay) = replay_calibration(bench, record, cycles, draws)
        bench.code = code
        rising, idle = idle_thresholds(bench.decide_after, bench.decide_after_idle)
    finally:
        spice.close()
    return {
        "draws_agree": len(DRAW_PROBES),
        "decisions_agree": agree,
        "code": code,
        "rising_mv": rising,
        "idle_rising_mv": idle,
        "idle_shift_mv": abs(idle - rising),
        "sae_rise_ns": sae_rise,
        "sae_delay_ns": sae_delay,
        "search_runs": bench.runs,
    }


def search_process(folder, header, netlist):
    deck = folder / "search.sp"
    deck.write_text("\n".join(slice_deck(header, netlist, calibration=False)) + "\n")
    return Ngspice(deck, folder / "search.log", folder)


def replay_calibration(bench, record, cycles, draws):
    """Replay the calibration in the search process and check that it drew the same mismatch.

    Returns how many decisions agree, and SAE's rise and delay in ns from the replay.
    """
    replayed, replayed_draws, edge = bench.replay(record[:cycles[-1] + 1])
    if not same_draws(draws, replayed_draws):
        raise BenchError("the calibration and search processes drew different mismatch, "
                         "so the code found does not belong to this sample")
    return sum(replayed[cycle] == record[cycle]["dec"] for cycle in cycles), edge


def main():
    """The whole offset bench, or with the argument idle the short bench of the idle threshold."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    mode = sys.argv[1:]
    if mode not in ([], ["idle"]):
        raise BenchError(f"unknown arguments {' '.join(mode)}, expected none or idle")
    figures = (characterise_idle if mode else characterise)(folder, header, netlist, vdd)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")

if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
