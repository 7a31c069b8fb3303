from pathlib import Path

PERIOD = 10.0  # ns
EDGE = 0.15  # ns, pin edges
HOLD = 0.2  # ns after the clock's 50% point at the source
COLUMNS = range(16)

# CYCLES
# name, cs, we, cal, rdy, address, data
CYCLES = [
    ("idle", 0, 1, 0, 0, 0, 0x0000),
    ("calibration", 1, 0, 1, 0, 0, 0xFFFF),
    ("write", 1, 1, 0, 1, 3, 0xA5C3),
    ("read", 1, 0, 0, 1, 3, 0x5A3C),
    ("idle", 0, 1, 0, 1, 9, 0xFFFF),
    ("write", 1, 1, 0, 1, 9, 0x0F0F),
    ("read", 1, 0, 0, 1, 9, 0xF0F0),
    ("idle", 0, 0, 0, 1, 0, 0x0000),
]


def rising(cycle):
    return PERIOD / 2 + PERIOD * cycle


def pin_pwl(levels):
    # A pin changes HOLD after the rising edge that ends the previous cycle, so every capture is a hold test.
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = rising(cycle - 1) + EDGE / 2 + HOLD
            points += [(start, levels[cycle - 1]), (start + EDGE, levels[cycle])]
    return " ".join(f"{time:.3f}n {'{vdd}' if level else 0}" for time, level in points)


def controller_pwl(levels):
    # Controller outputs change 0.5 ns after the falling edge that starts their cycle.
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = PERIOD * cycle + 0.5
            points += [(start, levels[cycle - 1]), (start + 0.1, levels[cycle])]
    return " ".join(f"{time:.3f}n {'{vdd}' if level else 0}" for time, level in points)


def column(name):
    return [cycle[("cs", "we", "cal", "rdy").index(name) + 1] for cycle in CYCLES]


# MEASURES
# Each crossing is searched for inside its own cycle, so a missing edge fails the run instead of
# taking the next cycle's.
def crossing(name, signal, level, edge, start, stop):
    return f"meas tran {name} when v({signal})=$&{level} {edge}=1 from=$&{start} to=$&{stop} > /dev/null"


def rise_time(name, signal, start, stop):
    return [
        crossing(f"{name}_low", signal, "low", "rise", start, stop),
        crossing(f"{name}_high", signal, "high", "rise", f"{name}_low", stop),
        f"let {name}_ns = ({name}_high - {name}_low) * 1e9",
    ]


def calibration_measures(cycle):
    # EQB rises shortly before SAE and falls with PCB at the end of the cycle.
    return [
        crossing("t_eqb_cal", "eqb", "half", "rise", f"clk_rise{cycle}", f"clk_fall{cycle}"),
        crossing("t_sae_cal_edge", "sae", "half", "rise", f"clk_rise{cycle}", f"clk_fall{cycle}"),
        crossing("t_eqb_cal_on", "eqb", "half", "fall", f"clk_fall{cycle}", f"clk_rise{cycle + 1}"),
        crossing("t_pcb_cal_on", "pcb", "half", "fall", f"clk_fall{cycle}", f"clk_rise{cycle + 1}"),
        "let eqb_release_before_sae_ns = (t_sae_cal_edge - t_eqb_cal) * 1e9",
        "let eqb_on_before_pcb_cal_ns = (t_pcb_cal_on - t_eqb_cal_on) * 1e9",
    ]


# GLITCHES
# Each control that must stay low through a cycle, with the cycle that tests it.
QUIET = {
    "idle": ["pcb", "eqb", "wlen", "sae", "qen", "wen"],
    "calibration": ["wlen", "qen", "wen"],
    "write": ["sae", "qen"],
    "read": ["wen"],
}
EQB_FREE = 0.5  # ns before SAE from which EQB may rise in calibration
EQB_BACK = 1.0  # ns after the falling edge by which EQB is low again


def glitch_windows(cycle, entry):
    start = f"clk_rise{cycle}"
    stop = f"clk_rise{cycle + 1}" if cycle + 1 < len(CYCLES) else "run_end"
    setup = []
    # cclk must stop once READY is up.
    windows = [(signal, signal, start, stop) for signal in QUIET[entry[0]] + (["cclk"] if entry[4] else [])]
    if entry[0] == "calibration":
        setup += [
            crossing(f"sae_up{cycle}", "sae", "half", "rise", start, f"clk_fall{cycle}"),
            f"let eqb_free{cycle} = sae_up{cycle} - {EQB_FREE}e-9",
            f"let eqb_back{cycle} = clk_fall{cycle} + {EQB_BACK}e-9",
        ]
        windows += [("eqb_early", "eqb", start, f"eqb_free{cycle}"), ("eqb_late", "eqb", f"eqb_back{cycle}", stop)]
    if entry[0] == "read":
        # sae_early toggles under a read, so eqb_n must stay low for as long as EQB is high.
        setup.append(crossing(f"eqb_up{cycle}", "eqb", "half", "rise", start, f"clk_fall{cycle}"))
        windows.append(("eqb_n", "xdut.eqb_n", f"eqb_up{cycle}", f"clk_fall{cycle}"))
    return setup, windows


def glitch_measures():
    lines, names = [], []
    for cycle, entry in enumerate(CYCLES):
        setup, windows = glitch_windows(cycle, entry)
        lines += setup
        for label, signal, start, stop in windows:
            name = f"high_{label}{cycle}"
            lines.append(f"meas tran {name} max v({signal}) from=$&{start} to=$&{stop} > /dev/null")
            names.append(name)
    lines.append(f"let glitch_v = {names[0]}")
    lines += [f"if {name} > glitch_v\n  let glitch_v = {name}\nend" for name in names[1:]]
    return lines


def deck():
    lines = [
        "timing: clock pin to the controls in idle, calibration, write and read cycles, register capture and glitches",
        "* Generated by benches/make_timing_bench.py",
        ".include ../spice/column_slice.spice",
        ".option num_threads=1",
        "",
        "* SUPPLY",
        "vsupply supply 0 {vdd}",
        "rsupply supply vddp 0.5",
        "vhalf half 0 {vdd/2}",
        "",
        "* PINS",
        f"vclk clk_source 0 pulse(0 {{vdd}} {rising(0)}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE}n {PERIOD}n)",
        "rclk clk_source clk 500",
        f"vcs cs_source 0 pwl({pin_pwl(column('cs'))})",
        "rcs cs_source cs 500",
        f"vwe we_source 0 pwl({pin_pwl(column('we'))})",
        "rwe we_source we 500",
    ]
    for bit in range(4):
        levels = [(cycle[5] >> bit) & 1 for cycle in CYCLES]
        lines += [f"va{bit} a{bit}_source 0 pwl({pin_pwl(levels)})", f"ra{bit} a{bit}_source a{bit} 500"]
    for bit in COLUMNS:
        levels = [(cycle[6] >> bit) & 1 for cycle in CYCLES]
        lines += [f"vd{bit} d{bit}_source 0 pwl({pin_pwl(levels)})", f"rd{bit} d{bit}_source d{bit} 500"]
    lines += [
        "",
        "* CONTROLLER OUTPUTS",
        f"vcal cal_source 0 pwl({controller_pwl(column('cal'))})",
        "rcal cal_source cal 1k",
        "rcalh cal_source calh 1k",
        f"vrdy rdy_source 0 pwl({controller_pwl(column('rdy'))})",
        "rrdy rdy_source rdy 1k",
        "",
        "* TIMING",
        "xdut clk cs we " + " ".join(f"d{bit}" for bit in COLUMNS) + " cal rdy clki cclk pcb eqb wlen sae qen wen",
        "+ " + " ".join(f"dr{bit}" for bit in COLUMNS) + " vddp 0 timing",
        "",
        "* DECODER LOAD",
        "xdecoder a0 a1 a2 a3 clki wlen " + " ".join(f"wl{row}" for row in range(16)) + " vddp 0 row_decoder",
        *(f"cwl{row} wl{row} 0 60f" for row in range(16)),
        "",
        "* COLUMN LOADS",
        "* Trim code 1000 and clamp low. Each bitline carries 25 fF for its cells and wire.",
        *(f"xslice{bit} bl{bit} blb{bit} pcb eqb sae qen 0 wen wlen dr{bit} 0 0 0 vddp calh dec{bit} q{bit} vddp 0 column_slice"
          for bit in COLUMNS),
        *(f"cbl{bit} bl{bit} 0 25f" for bit in COLUMNS),
        *(f"cblb{bit} blb{bit} 0 25f" for bit in COLUMNS),
        *(f"cq{bit} q{bit} 0 2f" for bit in COLUMNS),
        "",
        "* CONTROLLER CLOCK LOAD",
        "ccclk cclk 0 10f",
        "",
        ".save v(clk) v(cs) v(we) v(cal) v(rdy) v(clki) v(cclk) v(pcb) v(eqb) v(xdut.eqb_n) v(wlen) v(sae) v(qen) v(wen) v(half) "
        "i(vsupply) " + " ".join(f"v(dr{bit})" for bit in COLUMNS),
        "",
        ".control",
        f"tran 10p {PERIOD * len(CYCLES)}n 0 50p",
        "meas tran half find v(half) at=1n > /dev/null",
        "let low = half * 0.2",
        "let high = half * 1.8",
        f"let run_end = {PERIOD * len(CYCLES)}e-9",
        "",
        "* EDGES",
        *(f"meas tran clk_rise{cycle} when v(clk)=$&half rise={cycle + 1} > /dev/null" for cycle in range(len(CYCLES))),
        *(f"meas tran clk_fall{cycle} when v(clk)=$&half fall={cycle + 1} > /dev/null" for cycle in range(len(CYCLES) - 1)),
        "",
        "* DELAYS FROM THE CLOCK PIN",
        "meas tran t_clki when v(clki)=$&half rise=1 td=$&clk_rise2 > /dev/null",
        "meas tran t_cclk when v(cclk)=$&half rise=1 td=$&clk_rise1 > /dev/null",
        "meas tran t_pcb when v(pcb)=$&half rise=1 td=$&clk_rise2 > /dev/null",
        "meas tran t_pcb_off when v(pcb)=$&half fall=1 td=$&clk_fall2 > /dev/null",
        "meas tran t_eqb when v(eqb)=$&half rise=1 td=$&clk_rise3 > /dev/null",
        "meas tran t_wlen when v(wlen)=$&half rise=1 td=$&clk_rise3 > /dev/null",
        "meas tran t_wlen_read_off when v(wlen)=$&half fall=1 td=$&clk_rise3 > /dev/null",
        "meas tran t_wlen_write when v(wlen)=$&half rise=1 td=$&clk_rise2 > /dev/null",
        "meas tran t_wlen_write_off when v(wlen)=$&half fall=1 td=$&clk_fall2 > /dev/null",
        "meas tran t_sae when v(sae)=$&half rise=1 td=$&clk_rise3 > /dev/null",
        "meas tran t_sae_off when v(sae)=$&half fall=1 td=$&clk_fall3 > /dev/null",
        "meas tran t_sae_cal when v(sae)=$&half rise=1 td=$&clk_rise1 > /dev/null",
        "meas tran t_qen when v(qen)=$&half rise=1 td=$&clk_rise3 > /dev/null",
        "meas tran t_wen when v(wen)=$&half rise=1 td=$&clk_rise2 > /dev/null",
        "meas tran t_wen_off when v(wen)=$&half fall=1 td=$&clk_fall2 > /dev/null",
        "meas tran t_dr when v(dr4)=$&half fall=1 td=$&clk_fall4 > /dev/null",
        "meas tran t_wlen_write5 when v(wlen)=$&half rise=1 td=$&clk_rise5 > /dev/null",
        "let clki_ns = (t_clki - clk_rise2) * 1e9",
        "let cclk_ns = (t_cclk - clk_rise1) * 1e9",
        "let pcb_ns = (t_pcb - clk_rise2) * 1e9",
        "let pcb_off_ns = (t_pcb_off - clk_fall2) * 1e9",
        "let eqb_ns = (t_eqb - clk_rise3) * 1e9",
        "let wlen_ns = (t_wlen - clk_rise3) * 1e9",
        "let wlen_read_off_ns = (t_wlen_read_off - clk_rise3) * 1e9",
        "let wlen_write_ns = (t_wlen_write - clk_rise2) * 1e9",
        "let wlen_write_off_ns = (t_wlen_write_off - clk_fall2) * 1e9",
        "let sae_ns = (t_sae - clk_rise3) * 1e9",
        "let sae_off_ns = (t_sae_off - clk_fall3) * 1e9",
        "let sae_cal_ns = (t_sae_cal - clk_rise1) * 1e9",
        "let qen_ns = (t_qen - clk_rise3) * 1e9",
        "let wen_ns = (t_wen - clk_rise2) * 1e9",
        "let wen_off_ns = (t_wen_off - clk_fall2) * 1e9",
        "let dr_ns = (t_dr - clk_fall4) * 1e9",
        "let dr_before_wlen_ns = (t_wlen_write5 - t_dr) * 1e9",
        "let sae_after_wlen_ns = (t_sae - t_wlen_read_off) * 1e9",
        "",
        "* CALIBRATION AND SAE EDGES",
        *calibration_measures(1),
        *rise_time("sae_rise", "sae", "clk_rise3", "clk_fall3"),
        *rise_time("sae_rise_cal", "sae", "clk_rise1", "clk_fall1"),
        "",
        "* SUPPLY CURRENT IN THE FIRST READ",
        "let isupply = -i(vsupply)",
        "meas tran read_peak_a max isupply from=$&clk_rise3 to=$&clk_rise4 > /dev/null",
        "meas tran read_charge_c integ isupply from=$&clk_rise3 to=$&clk_rise4 > /dev/null",
        "let read_peak_ma = read_peak_a * 1e3",
        "let read_charge_pc = read_charge_c * 1e12",
    ]
    lines += ["", "* GLITCHES", *glitch_measures()]
    # CAPTURE
    # Every registered bit is read 3 ns after the edge that captured it.
    lines += ["", "* CAPTURE", "let capture_errors = 0"]
    for cycle, entry in enumerate(CYCLES[1:], start=1):
        lines.append(f"let check{cycle} = clk_rise{cycle} + 3e-9")
        for bit in COLUMNS:
            expected = (entry[6] >> bit) & 1
            name = f"dr{bit}_{cycle}"
            lines.append(f"meas tran {name} find v(dr{bit}) at=$&check{cycle} > /dev/null")
            compare = "<" if expected else ">"
            lines.append(f"if {name} {compare} half\n  let capture_errors = capture_errors + 1\nend")
    lines += [
        "",
        *(f"echo {name} = $&{name}" for name in [
            "clki_ns", "cclk_ns", "pcb_ns", "pcb_off_ns", "eqb_ns", "wlen_ns", "wlen_read_off_ns", "wlen_write_ns",
            "wlen_write_off_ns", "sae_ns", "sae_off_ns", "sae_cal_ns", "qen_ns", "wen_ns", "wen_off_ns", "dr_ns",
            "dr_before_wlen_ns", "sae_after_wlen_ns", "eqb_release_before_sae_ns", "eqb_on_before_pcb_cal_ns",
            "sae_rise_ns", "sae_rise_cal_ns", "read_peak_ma", "read_charge_pc", "glitch_v", "capture_errors"]),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("timing.sp").write_text(deck())
