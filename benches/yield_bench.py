#!/usr/bin/env python3

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from model.bitline import CurrentTable, column_differential  # noqa: E402
from model.failure import log_column_failure, log_word_failure  # noqa: E402

# BENCH TIMING
PERIOD = 10e-9
FIRST_EDGE = 2e-9
CLOCK_EDGE = 150e-12
STEP = 5e-12
PIN_OHMS = 500
FORCE_OHMS = 1.0
OPEN_OHMS = 1e15

# READ
READ_ROW = 5                # stores the 1 among fifteen 0s, as the march pattern does
ROWS = 16
COLUMNS = 16
WORDLINE_THRESHOLD_V = 0.45  # the cells' access threshold, where the march's disturbance window starts
SENSE_LEVEL = 0.1            # of VDDP on SAE's rise, the sense onset of the march
ACCESS_TARGET = 4e-9         # the specification's read access, which times SAE for fail_per_word
Q_LOAD_FF = 10               # the march's pin load

# CHARACTERISATION
CELLS = 100                  # separate bitcells, each its own mismatch draw
WORDLINE_STEP_V = 0.05
RAMP = 20e-9                # the wordline ramp of the current sweeps, slow enough to be static
RAMP_POINTS = 400
AC_HZ = 1e6
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e11
SLICE_PINS = ("pcb", "eqb", "wlen", "wen", "sae", "qen")
PIN_WINDOW = 1e-9

# YIELD
LONG_COLUMN = 64


class BenchError(Exception):
    """A simulation failed, or its output cannot give a figure."""


# NGSPICE

def run_deck(folder, name, lines):
    """Run a batch deck and return its log text, which must hold no voiding line."""
    # The control section sees no parameters, so VDD goes in as a number there.
    start = lines.index(".control")
    vdd = os.environ["SIGNOFF_VDD"]
    lines = lines[:start] + [line.replace("{vdd}", vdd) for line in lines[start:]]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish in 15 minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} in {name}")
    try:
        offset.check_log(text)
    except offset.BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return text


def figures(text, names, where):
    try:
        return offset.read_figures(text, names)
    except offset.BenchError as error:
        raise BenchError(f"{where}: {error}") from None


def read_table(path, columns):
    """The rows of a wrdata file, each with columns pairs of (scale, value); the scale of the first pair."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if rows.shape[1] != 2 * columns or len(rows) < 2:
        raise BenchError(f"{path} holds {rows.shape[1]} columns in {len(rows)} rows, not {2 * columns} columns")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} holds a value that is not finite")
    return rows[:, 0], rows[:, 1::2]


# NETLIST

def isolation_devices(netlist):
    """Instance paths of the slice's isolation PMOS between BL and SN, every finger of it, for their operating point."""
    text = Path(netlist).read_text()
    if not offset.slice_is_extracted(text):
        return ["xslice.xsa.xiso_sn.msky130_fd_pr__pfet_01v8"]
    found = []
    for words in offset.slice_lines(text):
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__pfet")), None)
        if model and {words[1], words[3]} == {"bl", "sn"} and words[2] == "sae":
            found.append(f"xslice.{words[0].lower()}.m{model}")
    if not found:
        raise BenchError("the extracted slice has no PMOS from BL to SN gated by SAE")
    return found


def wire_estimate(file, name, node):
    """The value in F of a wire estimate capacitor 'name node vss NNf' in a file of spice/."""
    match = re.search(rf"(?m)^{name}\s+{node}\s+vss\s+([0-9.]+)f", (ROOT / "spice" / file).read_text())
    if not match:
        raise BenchError(f"{file} has no {name} wire estimate")
    return float(match.group(1)) * 1e-15


def wordline_wire():
    """The array's wordline wire estimate, which the read row carries in the macro."""
    return wire_estimate("array.spice", "cw_wl0", "wl0")


def wire_per_cell():
    """The bitline wire estimate of the column, shared out over its cells."""
    return wire_estimate("column.spice", "cw_bl", "bl") / ROWS


# DECKS

def clock_points():
    """CLK for one read: low, a rising edge at FIRST_EDGE, a falling edge half a period later."""
    high = FIRST_EDGE + PERIOD / 2
    return (f"0 0 {FIRST_EDGE:g} 0 {FIRST_EDGE + CLOCK_EDGE:g} {{vdd}} {high:g} {{vdd}} "
            f"{high + CLOCK_EDGE:g} 0 {FIRST_EDGE + 2 * PERIOD:g} 0")


def swept(path, columns, vdd):
    """Currents of a wordline ramp at the wordline voltages of the table grid, from a wrdata file whose
    first vector is the wordline."""
    _, values = read_table(path, columns + 1)
    wordline, currents = values[:, 0], values[:, 1:]
    if np.any(np.diff(wordline) < -1e-3) or wordline[0] > 0.01 or wordline[-1] < vdd - 0.01:
        raise BenchError(f"the wordline in {path} did not ramp from 0 to VDD")
    grid = np.linspace(0, vdd, int(round(vdd / WORDLINE_STEP_V)) + 1)
    return grid, np.column_stack([np.interp(grid, wordline, current) for current in currents.T])


def header_lines(title, header, netlist, extra=()):
    return [title, f".include {header}", f".include {netlist}", *extra, ".options reltol=1e-4", "",
            "* SUPPLY", "vvdd vdd 0 {vdd}", "rvddp vdd vddp 0.5", ""]


def bitcell_deck(header, netlist, folder):
    """CELLS cells storing 0, BL and BLB held at VDD, every wordline ramped together.

    The sweep is a slow transient ramp rather than a DC sweep, because a DC sweep of many bistable
    cells can land a point on another state.
    """
    lines = header_lines("* model bench, separate bitcells", header, netlist)
    lines += ["* CELLS", "* Each BL has its own ammeter. vblac carries the AC source that reads their capacitance.",
              "vblac blsupply 0 dc {vdd} ac 1", f"vwl wl 0 dc 0 pwl(0 0 {RAMP:g} {{vdd}})"]
    for cell in range(CELLS):
        lines += [f"xcell{cell} bl{cell} blb{cell} wl vdd 0 bitcell",
                  f"vbl{cell} blsupply bl{cell} 0",
                  f"vblb{cell} vdd blb{cell} 0"]
    lines.append(".nodeset " + " ".join(f"v(xcell{cell}.q)=0 v(xcell{cell}.qb)={{vdd}}" for cell in range(CELLS)))
    lines.append(".ic " + " ".join(f"v(xcell{cell}.q)=0 v(xcell{cell}.qb)={{vdd}}" for cell in range(CELLS)))
    currents = " ".join(f"i(vbl{cell})" for cell in range(CELLS))
    lines += ["", ".control", "set wr_singlescale=false", "set wr_vecnames=false",
              f"tran {RAMP / RAMP_POINTS:g} {RAMP:g}",
              f"wrdata {folder / 'cells.txt'} v(wl) {currents}",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let c_cells = imag(-i(vblac)) / (2 * pi * {AC_HZ:g})",
              "print c_cells", "quit", ".endc", ".end"]
    return lines


def node_deck(header, netlist, folder, iso_devices):
    """The column and its slice at the bias before a read, for the node capacitances, R_ISO and .noise.

    PCB and EQB are off, the wordlines low, and SAE low (isolation open) or high (closed) by
    altering its source. BL is fed from vfbl through 1 ohm and BLB from vfblb.
    """
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = header_lines("* model bench, node capacitances and noise", header, netlist,
                         [f".include {ROOT / 'spice' / 'column.spice'}"])
    lines += ["* COLUMN AND SLICE",
              f"xcol bl blb {wordlines} vdd 0 column",
              *(f"rwl{row} wl{row} 0 {PIN_OHMS}" for row in range(ROWS)),
              "xslice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp 0 column_slice",
              "cdec dec 0 10f", f"cq q 0 {Q_LOAD_FF}f",
              "vfbl bl_force 0 dc {vdd} ac 1", f"rfbl bl_force bl {FORCE_OHMS}",
              "vfblb blb_force 0 dc {vdd}", f"rfblb blb_force blb {FORCE_OHMS}",
              "* CONTROLS", "vhigh high 0 {vdd}", "vsae sae_source 0 dc 0"]
    for pin, source in (("pcb", "high"), ("eqb", "high"), ("sae", "sae_source"), ("qen", "0"), ("wlen", "0"),
                        ("wen", "0"), ("d", "0"), ("qrst", "0"), ("t3", "high"), ("t2", "0"), ("t1", "0"), ("t0", "0"),
                        ("calh", "0")):
        lines.append(f"r{pin} {source} {pin} {PIN_OHMS}")
    lines.append(".nodeset " + " ".join(f"v(xcol.xcell{row}.q)=0 v(xcol.xcell{row}.qb)={{vdd}}" for row in range(ROWS)))
    lines += ["", ".control",
              "op", "let g_iso = " + " + ".join(f"@m.{device}[gds]" for device in iso_devices), "print g_iso",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let c_open = imag(-i(vfbl)) / (2 * pi * {AC_HZ:g})", "print c_open",
              "alter vsae dc = {vdd}",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let c_closed = imag(-i(vfbl)) / (2 * pi * {AC_HZ:g})", "print c_closed",
              "alter vsae dc = 0",
              "option sparse",
              f"noise v(xslice.sn, xslice.snb) vfbl dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
              "let noise_total = onoise_total", "print noise_total",
              "quit", ".endc", ".end"]
    return lines


def pin_deck(header, netlist):
    """One slice's input charge on each timing pin over a full swing, to load the timing block as fifteen
    more slices do. Each pin rises in its own window, in the order of a read."""
    lines = header_lines("* model bench, slice pin loads", header, netlist, [f".include {ROOT / 'spice' / 'column.spice'}"])
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines += [f"xcol bl blb {wordlines} vdd 0 column", *(f"rwl{row} wl{row} 0 {PIN_OHMS}" for row in range(ROWS)),
              "xslice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp 0 column_slice",
              "cdec dec 0 10f", f"cq q 0 {Q_LOAD_FF}f", "vhigh high 0 {vdd}",
              "vbl bl 0 {vdd}", "vblb blb 0 {vdd}"]
    for index, pin in enumerate(SLICE_PINS):
        rise = (index + 1) * PIN_WINDOW
        lines.append(f"v{pin} {pin} 0 pwl(0 0 {rise:g} 0 {rise + CLOCK_EDGE:g} {{vdd}})")
    for pin, source in (("d", "0"), ("qrst", "0"), ("t3", "high"), ("t2", "0"), ("t1", "0"), ("t0", "0"), ("calh", "0")):
        lines.append(f"r{pin} {source} {pin} {PIN_OHMS}")
    lines += ["", ".control", f"tran 1p {(len(SLICE_PINS) + 1) * PIN_WINDOW:g}"]
    for index, pin in enumerate(SLICE_PINS):
        rise = (index + 1) * PIN_WINDOW
        lines += [f"meas tran q_{pin} integ i(v{pin}) from={rise - PIN_WINDOW / 4:g} to={rise + PIN_WINDOW / 2:g}",
                  f"let c_{pin} = -q_{pin} / {{vdd}}", f"print c_{pin}"]
    return lines + ["quit", ".endc", ".end"]


def column_deck(header, netlist, folder, pins):
    """One column read through the timing block and the row decoder, with the other fifteen slices as
    their measured pin loads and the read row loaded by fifteen more cells.

    The same process then holds BL, BLB and the read wordline from sources through 1 ohm and ramps
    the wordline, so the read cell's own current is measured on the draw that the read used.
    """
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    address = [(READ_ROW >> bit) & 1 for bit in range(4)]
    data = " ".join(f"d{bit}" for bit in range(COLUMNS))
    registered = " ".join(f"dr{bit}" for bit in range(COLUMNS))
    lines = header_lines("* model bench, one column read", header, netlist, [f".include {ROOT / 'spice' / 'column.spice'}"])
    lines += [
        "* CLOCK AND PINS",
        f"vclk clk_source 0 pwl({clock_points()})",
        f"rclk clk_source clk {PIN_OHMS}",
        "vhigh high 0 {vdd}",
        f"rcs high cs {PIN_OHMS}", f"rwe 0 we {PIN_OHMS}", f"rcal 0 cal {PIN_OHMS}", f"rrdy high rdy {PIN_OHMS}",
        *(f"ra{bit} {'high' if level else '0'} a{bit} {PIN_OHMS}" for bit, level in enumerate(address)),
        *(f"rd{bit} 0 d{bit} {PIN_OHMS}" for bit in range(COLUMNS)),
        f"rclamp 0 clamp {PIN_OHMS}",
        "",
        "* TIMING AND ROWS",
        f"xtiming clk cs we {data} cal rdy clki cclk pcb eqb wlen sae qen wen {registered} vddp 0 timing",
        f"xdecoder a0 a1 a2 a3 clki wlen {wordlines} vddp 0 row_decoder",
        f"xclamp {wordlines} clamp 0 wl_clamp",
        "ccclk cclk 0 20f",
        "* Fifteen more slices on the timing pins, as their measured input capacitance.",
        *(f"cload_{pin} {pin} 0 {15 * pins[pin]:.4g}" for pin in SLICE_PINS),
        "",
        "* COLUMN, SLICE AND OUTPUT",
        f"xcol bl blb {wordlines} vdd 0 column",
        *(f"xrowload{column} vdd vdd wl{READ_ROW} vdd 0 bitcell" for column in range(1, COLUMNS)),
        f"cw_wl{READ_ROW} wl{READ_ROW} 0 {wordline_wire() * 1e15:.4g}f",
        "xslice bl blb pcb eqb sae qen clamp wen wlen dr0 t0 t1 t2 t3 calh dec qi vddp 0 column_slice",
        f"rt3 high t3 {PIN_OHMS}", f"rt2 0 t2 {PIN_OHMS}", f"rt1 0 t1 {PIN_OHMS}", f"rt0 0 t0 {PIN_OHMS}",
        f"rcalh 0 calh {PIN_OHMS}", "cdec dec 0 10f",
        "xiso qi clamp q vdd 0 iso_gate",
        f"cq q 0 {Q_LOAD_FF}f",
        "",
        "* FORCING",
        "* Open through the read, 1 ohm while the read cell's current is swept.",
        "vfbl bl_force 0 {vdd}", f"rfbl bl_force bl {OPEN_OHMS:g}",
        "vfblb blb_force 0 {vdd}", f"rfblb blb_force blb {OPEN_OHMS:g}",
        f"vfwl wl_force 0 pwl(0 0 {RAMP:g} {{vdd}})", f"rfwl wl_force wl{READ_ROW} {OPEN_OHMS:g}",
        "",
        "* PATTERN",
        *(f".ic v(xcol.xcell{row}.q)={'{vdd}' if row == READ_ROW else 0} "
          f"v(xcol.xcell{row}.qb)={0 if row == READ_ROW else '{vdd}'}" for row in range(ROWS)),
        ".ic " + " ".join(f"v(xslice.{node})={value}" for node, value in offset.LATCH_STATE.items()),
        ".nodeset " + " ".join(f"v(xcol.xcell{row}.q)={'{vdd}' if row == READ_ROW else 0}" for row in range(ROWS)),
        "",
        ".control",
        "set wr_singlescale=false", "set wr_vecnames=false",
        "let r_open = @rfwl[resistance]", "print r_open",
        f"tran {STEP:g} {FIRST_EDGE + PERIOD:g}",
        f"wrdata {folder / 'read.txt'} v(clk) v(wl{READ_ROW}) v(bl) v(blb) v(xslice.sn) v(xslice.snb) v(sae) v(q) v(pcb) v(vddp)",
        "destroy all",
        "* The clock stays low through the sweep, so the precharge is on and carries no current at VDD.",
        "alter @vclk[pwl] = [ 0 0 1 0 ]",
        f"alter rfbl = {FORCE_OHMS}", f"alter rfblb = {FORCE_OHMS}", f"alter rfwl = {FORCE_OHMS}",
        f"tran {RAMP / RAMP_POINTS:g} {RAMP:g}",
        "let cell_current = -i(vfblb)", "let far_current = -i(vfbl)",
        f"wrdata {folder / 'read_cell.txt'} v(wl{READ_ROW}) cell_current far_current",
        "quit", ".endc", ".end",
    ]
    return lines


# MEASUREMENTS

def cell_tables(folder, text, vdd):
    """Mean and sigma of the cell current against the wordline over the separate cells, and each cell's
    BL capacitance."""
    voltage, currents = swept(folder / "cells.txt", CELLS, vdd)
    if np.any(np.diff(currents, axis=0) < -0.02 * currents[-1]):
        raise BenchError("a separate cell's current fell as its wordline rose, so it changed state in the sweep")
    if np.any(currents[-1] <= currents[0]):
        raise BenchError("a separate cell drew no more current with its wordline on than off, so it flipped or is swapped")
    capacitance = figures(text, ["c_cells"], "bitcell deck")["c_cells"] / CELLS
    table = CurrentTable(voltage, currents.mean(axis=1), currents.std(axis=1, ddof=1))
    off = currents[0]
    return table, off.mean(), off.std(ddof=1), capacitance


def read_record(folder):
    time, traces = read_table(folder / "read.txt", 10)
    names = ("clk", "wl", "bl", "blb", "sn", "snb", "sae", "q", "pcb", "vddp")
    return time, dict(zip(names, traces.T))


def crossing(time, trace, level, direction, start, what):
    """The first crossing of level after start, rising (+1) or falling (-1), interpolated."""
    signed = direction * (trace - level)
    after = np.nonzero((time[1:] > start) & (signed[:-1] < 0) & (signed[1:] >= 0))[0]
    if not len(after):
        raise BenchError(f"{what} never crossed {level:.3f} V")
    index = after[0]
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_crossing(time, trace, level, start, stop, what):
    inside = (time >= start) & (time <= stop)
    signed = trace - level
    moves = np.nonzero(inside[1:] & (np.sign(signed[:-1]) != np.sign(signed[1:])))[0]
    if not len(moves):
        raise BenchError(f"{what} never crossed {level:.3f} V")
    index = moves[-1]
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def stretched_wordline(time, wordline, shift):
    """The recorded wordline with its fall moved by shift (s), as a longer or shorter SAE chain would move it."""
    peak = int(np.argmax(wordline))
    rise = np.where(np.arange(len(time)) <= peak, wordline, wordline[peak])
    fall = np.interp(time - shift, time, np.where(np.arange(len(time)) >= peak, wordline, wordline[peak]))
    return np.minimum(rise, fall)


# MAIN

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset.use_netlist(netlist)

    # BLOCK FIGURES
    text = run_deck(folder, "cells", bitcell_deck(header, netlist, folder))
    cell, off_mean, off_sigma, cell_capacitance = cell_tables(folder, text, vdd)
    cell_capacitance += wire_per_cell()

    text = run_deck(folder, "nodes", node_deck(header, netlist, folder, isolation_devices(netlist)))
    nodes = figures(text, ["g_iso", "c_open", "c_closed", "noise_total"], "node deck")
    bitline_capacitance = nodes["c_closed"]
    sense_capacitance = nodes["c_open"] - nodes["c_closed"]
    if not (0 < sense_capacitance and 0 < bitline_capacitance and nodes["g_iso"] > 0):
        raise BenchError(f"node figures out of sense: C_BL {bitline_capacitance:.3g} F, C_SN {sense_capacitance:.3g} F, "
                         f"g_iso {nodes['g_iso']:.3g} S")
    isolation_resistance = 1 / nodes["g_iso"]

    text = run_deck(folder, "pins", pin_deck(header, netlist))
    pins = {pin: value for pin, value in ((pin, figures(text, [f"c_{pin}"], "pin deck")[f"c_{pin}"]) for pin in SLICE_PINS)}
    if min(pins.values()) <= 0:
        raise BenchError(f"a slice pin shows no capacitance: {pins}")

    # TRANSISTOR COLUMN
    text = run_deck(folder, "column", column_deck(header, netlist, folder, pins))
    if figures(text, ["r_open"], "column deck")["r_open"] < OPEN_OHMS / 2:
        raise BenchError("the forcing resistors stayed closed through the read")
    voltage, currents = swept(folder / "read_cell.txt", 2, vdd)
    if np.any(np.diff(currents[:, 0]) < -0.02 * currents[-1, 0]):
        raise BenchError("the read cell's current fell as its wordline rose, so it changed state in the sweep")
    read_cell = CurrentTable(voltage, currents[:, 0], np.zeros_like(voltage))
    column_leakage = currents[0, 1] / (ROWS - 1)
    time, trace = read_record(folder)
    edge = crossing(time, trace["clk"], vdd / 2, +1, FIRST_EDGE - PERIOD / 4, "CLK")
    floating = crossing(time, trace["pcb"], vdd / 2, +1, edge - 1e-9, "PCB")
    wordline_on = crossing(time, trace["wl"], WORDLINE_THRESHOLD_V, +1, edge, "the read wordline")
    onset = crossing(time, trace["sae"], SENSE_LEVEL * vdd, +1, edge, "SAE")
    access = last_crossing(time, trace["q"], vdd / 2, edge, edge + PERIOD / 2, "Q") - edge
    bl_diff = float(np.interp(onset, time, trace["bl"] - trace["blb"]))
    if bl_diff <= 0:
        raise BenchError(f"the read of 1 left BL - BLB at {bl_diff * 1e3:.1f} mV at the sense onset, so BL and BLB are swapped")

    # MODEL AGAINST THE COLUMN
    own = column_differential(read_cell, CurrentTable.constant(column_leakage, 0.0), ROWS, time, trace["wl"], onset,
                              bitline_capacitance, sense_capacitance, isolation_resistance, data=1, start_time=floating)
    error_pct = 100 * abs(own.bitline_mean - bl_diff) / bl_diff

    # TRIM OF THE OWN SLICE
    trim = offset.characterise(folder, header, netlist, vdd, ends=False)
    step = trim["step_code8_mv"] * 1e-3
    noise = float(nodes["noise_total"])
    offset_mean = trim["trimmed_mv"] * 1e-3
    offset_sigma = math.sqrt(step ** 2 / 12 + noise ** 2)

    # FAILURE WITH SAE TIMED FOR A 4 NS READ
    shift = ACCESS_TARGET - access
    wordline = stretched_wordline(time, trace["wl"], shift)
    sense = onset + shift
    leakage = CurrentTable.constant(off_mean, off_sigma)
    failure = {}
    for cells in (ROWS, LONG_COLUMN):
        capacitance = bitline_capacitance + (cells - ROWS) * cell_capacitance
        one = column_differential(cell, leakage, cells, time, wordline, sense, capacitance, sense_capacitance,
                                  isolation_resistance, data=1, start_time=floating)
        zero = column_differential(cell, leakage, cells, time, wordline, sense, capacitance, sense_capacitance,
                                   isolation_resistance, data=0, start_time=floating)
        log_column = log_column_failure(offset_mean, offset_sigma, one.sense_mean, one.sense_sigma, cells, vdd,
                                        zero.sense_mean, zero.sense_sigma)
        failure[cells] = log_word_failure(log_column, COLUMNS)

    parameters = {
        "supply": vdd, "offset": {"mean": offset_mean, "sigma": offset_sigma},
        "cell": {"voltage": cell.voltage.tolist(), "mean": cell.mean.tolist(), "sigma": cell.sigma.tolist()},
        "leakage": {"mean": off_mean, "sigma": off_sigma},
        "wordline": {"time": (time - wordline_on).tolist(), "voltage": trace["wl"].tolist()},
        "bitline_capacitance": {"per_cell": cell_capacitance, "fixed": bitline_capacitance - ROWS * cell_capacitance},
        "sense_capacitance": sense_capacitance, "isolation_resistance": isolation_resistance,
        "precharge_off": floating - wordline_on, "sense_time": onset - wordline_on, "sense_time_4ns": sense - wordline_on,
        "delay": {"start": 50e-12, "stop": 0.5e-9, "count": 46},
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters))

    print(f"i_on_ua = {cell.mean[-1] * 1e6:.3f}")
    print(f"i_on_sigma_ua = {cell.sigma[-1] * 1e6:.4f}")
    print(f"i_off_na = {off_mean * 1e9:.4f}")
    print(f"c_bl_ff = {bitline_capacitance * 1e15:.3f}")
    print(f"c_cell_ff = {cell_capacitance * 1e15:.4f}")
    print(f"c_sn_ff = {sense_capacitance * 1e15:.3f}")
    print(f"r_iso_ohm = {isolation_resistance:.1f}")
    print(f"wl_to_sense_ns = {(onset - wordline_on) * 1e9:.4f}")
    print(f"column_access_ns = {access * 1e9:.4f}")
    print(f"column_bl_diff_mv = {bl_diff * 1e3:.3f}")
    print(f"model_bl_diff_mv = {own.bitline_mean * 1e3:.3f}")
    print(f"diff_error_pct = {error_pct:.3f}")
    print(f"step_mv = {trim['step_code8_mv']:.3f}")
    print(f"trimmed_mv = {trim['trimmed_mv']:.3f}")
    print(f"noise_estimate_uv = {noise * 1e6:.2f}")
    for cells, name in ((ROWS, "fail_per_word"), (LONG_COLUMN, "fail_per_word_64")):
        print(f"{name} = {math.exp(failure[cells]):.4g}")
        print(f"{name}_log10 = {failure[cells] / math.log(10):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, offset.BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
