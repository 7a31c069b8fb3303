"""Types out the whole-macro decks (march, wake, standby), whose pins, bridges and probes follow one pattern."""

from pathlib import Path

COLUMNS = range(16)
ROWS = range(16)
FOLDER = Path(__file__).resolve().parent

TITLES = {
    "march": "kimtrimsram march: wake-up, write and read of the identity pattern, idle and write-read cases, controller co-simulated",
    "wake": "kimtrimsram wake: pattern held, power-down with VDDP discharged and the clock stopped, writes held through wake-up, retention read",
    "standby": "kimtrimsram standby: supply current in power-down with the pattern held and VDDP discharged",
}
STOP_NS = {"march": 540, "wake": 530, "standby": 3000}

# Macro port order, as in spice/kimtrimsram.spice.
PINS_IN = ["clk", "cs", "we", "a0", "a1", "a2", "a3", *(f"d{column}" for column in COLUMNS)]
CONTROL_OUT = [f"t{column}_{bit}" for column in reversed(COLUMNS) for bit in (3, 2, 1, 0)] + ["cal", "calh", "settled", "rdy"]


def macro_instance():
    trims = " ".join(f"t{column}_{bit}" for column in COLUMNS for bit in range(4))
    return "\n".join([
        "xdut clk cs we a0 a1 a2 a3 " + " ".join(f"d{column}" for column in COLUMNS),
        "+ " + " ".join(f"q{column}" for column in COLUMNS) + " pd ready",
        "+ cclk pgood vddp cal calh settled rdy " + " ".join(f"dec{column}" for column in COLUMNS),
        "+ " + trims,
        "+ vdd_macro 0 kimtrimsram",
    ])


def cosim(mode):
    # Vectors run from the most significant bit down, as bench_top.sv declares them.
    sensed = [f"q{column}" for column in reversed(COLUMNS)] + [f"dec{column}" for column in reversed(COLUMNS)] + ["ready", "cclk", "pgood", "vddp"]
    host_out = ["clk", "pd", "cs", "we", "a3", "a2", "a1", "a0", *(f"d{column}" for column in reversed(COLUMNS))]
    lines = [
        "asense [" + " ".join(sensed) + "]",
        "+ [" + " ".join(f"s_{name}" for name in sensed) + "] sense",
        ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p",
        "abench [" + " ".join(f"s_{name}" for name in sensed) + "]",
        "+ [" + " ".join(f"h_{name}" for name in host_out) + " " + " ".join(f"c_{name}" for name in CONTROL_OUT) + "] bench",
        f'.model bench d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/{mode}.vvp"]',
        "",
        "* PIN DRIVERS",
        "apins [" + " ".join(f"h_{name}" for name in host_out) + "]",
        "+ [" + " ".join(f"{name}_source" for name in host_out) + "] pin_driver",
        ".model pin_driver dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p",
        *(f"rpin_{name} {name}_source {name} 500" for name in host_out),
        "",
        "* CONTROLLER OUTPUT DRIVERS",
        "actl [" + " ".join(f"c_{name}" for name in CONTROL_OUT) + "]",
        "+ [" + " ".join(f"{name}_source" for name in CONTROL_OUT) + "] controller_driver",
        ".model controller_driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        *(f"rctl_{name} {name}_source {name} 1k" for name in CONTROL_OUT),
    ]
    return "\n".join(lines)


def initial_states(mode):
    """In march the cells start holding the inverse of the pattern, so every write must flip its cells. Wake and standby start with the pattern."""
    lines = [".ic v(vddp)=0"]
    for row in ROWS:
        for column in COLUMNS:
            stored = (row == column) != (mode == "march")
            high, low = ("q", "qb") if stored else ("qb", "q")
            lines.append(f".ic v(xdut.xarray.xcol{column}.xcell{row}.{high})={{vdd}} v(xdut.xarray.xcol{column}.xcell{row}.{low})=0")
    return "\n".join(lines)


def control(mode):
    stop = STOP_NS[mode]
    if mode == "standby":
        return "\n".join([
            ".control",
            "save i(vsupply) v(vddp)",
            f"tran 1n {stop}n uic",
            f"meas tran supply_early avg i(vsupply) from={stop - 1000}n to={stop - 500}n",
            f"meas tran supply_late avg i(vsupply) from={stop - 500}n to={stop}n",
            f"meas tran vddp_end find v(vddp) at={stop}n",
            "let pd_current_ua = -supply_late * 1e6",
            "let pd_current_early_ua = -supply_early * 1e6",
            "print pd_current_ua pd_current_early_ua",
            ".endc",
        ])
    probes = ["v(clk)", "v(xdut.sae)", "v(xdut.pcb)", "v(ready)", "v(vddp)", "v(pd)", "i(vsupply)",
              *(f"v(q{column})" for column in COLUMNS),
              *(f"v(xdut.bl{column}) v(xdut.blb{column})" for column in COLUMNS),
              *(f"v(xdut.wl{row})" for row in ROWS),
              *(f"v(xdut.xslice{column}.sn) v(xdut.xslice{column}.snb)" for column in COLUMNS)]
    trims = [f"v(t{column}_{bit})" for column in COLUMNS for bit in range(4)]
    lines = [
        ".control",
        "save " + " ".join(probes),
        "save v(halfsupply) " + " ".join(trims),
        f"tran 100p {stop}n uic",
        f"write {mode}.raw " + " ".join(probes),
        "let half = v(halfsupply)[0]",
        "let codes = vector(16)",
    ]
    for column in COLUMNS:
        for bit in range(4):
            lines.append(f"meas tran trim{column}_{bit} find v(t{column}_{bit}) at={stop - 1}n")
        lines.append(f"let code_{column} = " + " + ".join(f"{1 << bit} * (trim{column}_{bit} gt half)" for bit in range(4)))
        lines.append(f"let codes[{column}] = code_{column}")
    lines += [
        "let code_min = vecmin(codes)",
        "let code_max = vecmax(codes)",
        "let code_spread = code_max - code_min",
        "print " + " ".join(f"code_{column}" for column in COLUMNS),
        "print code_min code_max code_spread",
        ".endc",
    ]
    return "\n".join(lines)


def deck(mode):
    return "\n".join([
        TITLES[mode],
        "* Generated by benches/make_decks.py",
        ".include ../spice/column.spice",
        ".include ../spice/array.spice",
        ".include ../spice/column_slice.spice",
        ".include ../spice/kimtrimsram.spice",
        "",
        "* KLU and device bypass make the run about three times faster. Every run starts from the .ic states (uic), because the",
        "* operating point of the whole macro costs minutes and settles nothing that power-up does not.",
        "* ngspice sets the truncation tolerance to 1 once XSPICE devices are present. xtrtol=3 is 23% faster",
        "* at tt and moves the access time by 2% and the bitline disturbance by 0.5 mV, both upwards.",
        ".option klu bypass=1 xtrtol=3",
        "",
        "* SUPPLY",
        "* Under ngbehavior=hsa a bare word on an X line that names a parameter becomes that",
        "* parameter, so the supply node must not be called vdd.",
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd_macro 0.5",
        "vhalf halfsupply 0 {vdd/2}",
        "",
        "* MACRO",
        macro_instance(),
        "",
        "* PIN LOADS",
        *(f"cload_q{column} q{column} 0 10f" for column in COLUMNS),
        "cload_ready ready 0 10f",
        "",
        "* HOST AND CONTROLLER",
        cosim(mode),
        "",
        "* START",
        initial_states(mode),
        "",
        control(mode),
        ".end",
        "",
    ])


if __name__ == "__main__":
    for mode in TITLES:
        (FOLDER / f"{mode}.sp").write_text(deck(mode))
