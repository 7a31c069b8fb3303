import math
import re
from pathlib import Path

import pytest

import code_sweep
import offset

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
CASE_VDD = 1.8              # the logs in cases/ come from a tt run


# SYNTHETIC SLICES

def slice_with(offset_mv, hysteresis_mv=0.0):
    """decide_after for a slice that reads 1 above its threshold, which moves away from the preset datum."""
    def decide_after(preset_mv, test_mv):
        offset.check_preset(preset_mv, int(preset_mv > offset_mv))
        threshold = offset_mv + (hysteresis_mv / 2 if preset_mv < 0 else -hysteresis_mv / 2)
        return int(test_mv > threshold)
    return decide_after


def pins_slice(offset_mv, swapped=False, mirrored=False):
    """decide_after through the bench's own bitline levels, for a slice deciding on its pins."""
    def read(bl, blb):
        if swapped or mirrored:
            bl, blb = blb, bl
        decision = int((bl - blb) * 1000 > offset_mv)
        return 1 - decision if mirrored else decision

    def decide_after(preset_mv, test_mv):
        offset.check_preset(preset_mv, read(*offset.bitline_levels(VDD, preset_mv / 1000)))
        return read(*offset.bitline_levels(VDD, test_mv / 1000))
    return decide_after


# KNOWN ANSWERS

@pytest.mark.parametrize("true_mv", [3.7, -11.3, 0.06, 27.9])
def test_offset_known_answer(true_mv):
    measured, hysteresis = offset.measure_offset(slice_with(true_mv))
    assert abs(measured - true_mv) <= offset.RESOLUTION_MV / 2
    assert abs(hysteresis) <= offset.RESOLUTION_MV


def test_offset_and_hysteresis_from_both_sides():
    measured, hysteresis = offset.measure_offset(slice_with(-4.2, hysteresis_mv=1.5))
    assert abs(measured + 4.2) <= offset.RESOLUTION_MV / 2
    assert abs(hysteresis - 1.5) <= offset.RESOLUTION_MV


def test_offset_through_bitline_levels():
    measured, _ = offset.measure_offset(pins_slice(5.1))
    assert abs(measured - 5.1) <= offset.RESOLUTION_MV / 2


def test_predicted_window_that_misses_falls_back():
    measured, _ = offset.measure_offset(slice_with(-20.4), center=10.0, span=offset.CLOSE_MV)
    assert abs(measured + 20.4) <= offset.RESOLUTION_MV / 2


def test_threshold_outside_window_raises():
    with pytest.raises(offset.OutOfWindow):
        offset.find_threshold(lambda test: int(test > 80.0), -64.0, 64.0)
    with pytest.raises(offset.OutOfWindow):
        offset.find_threshold(lambda test: int(test > -70.0), -64.0, 64.0)


def test_miss_tells_the_side():
    with pytest.raises(offset.OutOfWindow) as above:
        offset.find_threshold(lambda test: int(test > 5.0), -1.0, 1.0)
    with pytest.raises(offset.OutOfWindow) as below:
        offset.find_threshold(lambda test: int(test > -5.0), -1.0, 1.0)
    assert (above.value.side, below.value.side) == (1, -1)


# SEARCH RUNS

def counting(threshold):
    calls = []

    def decide(test):
        calls.append(test)
        return int(test > threshold)
    return decide, calls


@pytest.mark.parametrize("span, runs", [(1.0, 3), (1.5, 4), (2.0, 4), (8.0, 6), (64.0, 9)])
def test_window_that_holds_the_threshold_costs_log2_runs(span, runs):
    decide, calls = counting(0.3)
    assert abs(offset.search(decide, 0.0, span) - 0.3) <= offset.RESOLUTION_MV / 2
    assert len(calls) == runs


@pytest.mark.parametrize("true_mv, center", [(37.3, -5.0), (-51.8, 3.0), (0.9, -0.6), (63.6, 0.0), (-63.6, 10.0)])
def test_missed_window_moves_toward_the_threshold(true_mv, center):
    decide, calls = counting(true_mv)
    assert abs(offset.search(decide, center, offset.TIGHT_MV) - true_mv) <= offset.RESOLUTION_MV / 2
    assert len(calls) < 40


@pytest.mark.parametrize("true_mv", [0.8, -0.8, 0.95, -0.95])
def test_threshold_next_to_a_missed_window_is_found(true_mv):
    decide, calls = counting(true_mv)
    assert abs(offset.search(decide, 0.0, offset.TIGHT_MV) - true_mv) <= offset.RESOLUTION_MV / 2
    assert len(calls) <= 8


@pytest.mark.parametrize("beyond_mv", [16.0, -6.0, 0.1])
def test_threshold_outside_whole_window_raises_after_moving(beyond_mv):
    true_mv = offset.SEARCH_MV + abs(beyond_mv) if beyond_mv > 0 else -offset.SEARCH_MV + beyond_mv
    decide, _ = counting(true_mv)
    with pytest.raises(offset.OutOfWindow):
        offset.search(decide, 0.0, offset.CLOSE_MV)


@pytest.mark.parametrize("true_mv", [-1.3, -0.2, 0.07, 0.61, 1.1])
def test_uneven_window_keeps_resolution(true_mv):
    decide, _ = counting(true_mv)
    assert abs(offset.search(decide, 0.0, 1.5) - true_mv) <= offset.RESOLUTION_MV / 2


def test_interpolate_follows_a_quadratic_profile():
    def profile(code):
        return 36.0 - 4.6 * code + 0.06 * code ** 2
    offsets = {code: profile(code) for code in (0, 1, 7, 8, 9, 14, 15)}
    for code in range(16):
        assert offset.interpolate(offsets, code) == pytest.approx(profile(code))


def test_bitline_levels_lower_one_side():
    assert offset.bitline_levels(VDD, 0.010) == pytest.approx((1.8, 1.79))
    assert offset.bitline_levels(VDD, -0.010) == pytest.approx((1.79, 1.8))


# SWAPPED BL AND BLB

def test_mirrored_slice_shows_opposite_sign():
    straight, _ = offset.measure_offset(pins_slice(6.4))
    mirrored, _ = offset.measure_offset(pins_slice(6.4, mirrored=True))
    assert abs(straight - 6.4) <= offset.RESOLUTION_MV / 2
    assert abs(mirrored + 6.4) <= offset.RESOLUTION_MV / 2


def test_swapped_bitlines_raise():
    with pytest.raises(offset.BenchError, match="swapped"):
        offset.measure_offset(pins_slice(6.4, swapped=True))


# WORST OF

def test_range_margin_takes_the_low_end_when_it_is_closer():
    assert offset.range_margin(4.0, -30.0, 4.0, 3.0) == pytest.approx(6.0)


def test_range_margin_takes_the_high_end_when_it_is_closer():
    assert offset.range_margin(30.0, -4.0, 4.0, 3.0) == pytest.approx(5.5)


def test_range_margin_negative_outside_the_range():
    assert offset.range_margin(-5.0, -40.0, 4.0, 3.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("values, expected", [([0.125, -0.5, 0.25], -0.5), ([-0.5, 0.125, 0.25], -0.5),
                                              ([0.75, -0.25], 0.75), ([-0.25, 0.75], 0.75)])
def test_worst_keeps_sign_of_largest_magnitude(values, expected):
    assert offset.worst(values) == expected


# DECKS

def deck(calibration):
    return offset.slice_deck("header.spice", "cells.spice", calibration)


def elements(lines):
    return [line.split() for line in lines if line and line[0].isalpha()]


def test_calibration_deck_holds_no_source_on_a_bitline():
    on_bitlines = [words[0] for words in elements(deck(True)) if {"bl", "blb"} & set(words[1:])]
    assert on_bitlines == ["xcol", "xslice"]


def test_search_deck_drives_the_bitlines_through_resistors():
    on_bitlines = [words[0] for words in elements(deck(False)) if {"bl", "blb"} & set(words[1:])]
    assert on_bitlines == ["xcol", "xslice", "sbl", "sblb"]
    fed = [words[0] for words in elements(deck(False)) if {"bl_fed", "blb_fed"} & set(words[1:])]
    assert fed == ["rbl", "rblb", "sbl", "sblb"]


def test_search_sources_let_go_before_sae():
    release = next(words for words in elements(deck(False)) if words[0] == "vrelease")
    assert release[3:5] == ["pulse({vdd}", "0"]
    assert offset.FIRST_EDGE + offset.SAE_DELAY - 0.3e-9 < float(release[5]) < offset.FIRST_EDGE + offset.SAE_DELAY


def test_both_decks_hold_the_same_devices_in_the_same_order():
    def devices(lines):
        return [line for line in lines if line.startswith((".include", "x", ".ic"))]
    calibration, search = devices(deck(True)), devices(deck(False))
    assert calibration == search
    assert [line.split()[0] for line in calibration if line.startswith("x")] == ["xcol", "xslice", "xsae_driver"]


def test_column_cells_start_stored_and_wordlines_held_low():
    lines = deck(True)
    for row in range(offset.ROWS):
        assert f".ic v(xcol.xcell{row}.q)=0 v(xcol.xcell{row}.qb)={{vdd}}" in lines
        drivers = [words for words in elements(lines) if f"wl{row}" in words[1:] and words[0] != "xcol"]
        assert drivers == [[f"rwl{row}", f"wl{row}", "0", str(offset.WORDLINE_OHMS)]]


def control_level(lines, pin, **levels):
    """A control pin's source level for node levels given in units of VDD."""
    source = next(line for line in lines if line.startswith(f"b{pin} "))
    expression = source.split("=", 1)[1].replace("/v(vdd)", "")
    return eval(re.sub(r"v\((\w+)\)", lambda node: str(levels[node.group(1)]), expression))


def pulse(lines, name):
    """Start and end of a pulse source's high level, in s."""
    words = next(line for line in lines if line.startswith(f"{name} ")).replace("(", " ").replace(")", " ").split()
    delay, rise, fall, width = (float(word) for word in words[6:10])
    return delay + rise, delay + rise + width


@pytest.mark.parametrize("calibration", [True, False])
@pytest.mark.parametrize("clk", [0, 1])
def test_calibration_cycle_holds_the_equalizer_until_shortly_before_sae(calibration, clk):
    lines = deck(calibration)
    assert control_level(lines, "pcb", clk=clk, act=1) == clk
    assert control_level(lines, "eqb", clk=clk, act=1, cal=1, eqb_phase=0) == 0
    assert control_level(lines, "eqb", clk=clk, act=1, cal=1, eqb_phase=1) == 1
    assert control_level(lines, "eqb", clk=clk, act=0, cal=1, eqb_phase=1) == 0


def test_equalizer_lets_go_before_sae_and_returns_with_the_clock():
    lines = deck(True)
    release, back = pulse(lines, "veqb_phase")
    assert release == pytest.approx(offset.FIRST_EDGE + offset.SAE_DELAY - offset.EQB_AHEAD + offset.CONTROL_EDGE)
    assert 0.1e-9 < offset.EQB_AHEAD < 0.3e-9
    assert back == pytest.approx(offset.FIRST_EDGE + offset.PERIOD / 2)


@pytest.mark.parametrize("calibration", [True, False])
def test_read_cycle_releases_the_equalizer_while_clk_is_high(calibration):
    lines = deck(calibration)
    for phase in (0, 1):
        assert control_level(lines, "eqb", clk=1, act=1, cal=0, eqb_phase=phase) == 1
        assert control_level(lines, "eqb", clk=0, act=1, cal=0, eqb_phase=phase) == 0


@pytest.mark.parametrize("calibration", [True, False])
def test_sae_comes_through_the_timing_driver_with_its_load(calibration):
    lines = deck(calibration)
    assert control_level(lines, "sae_n", vdd=1, sae_phase=1, act=1) == 0
    assert control_level(lines, "sae_n", vdd=1, sae_phase=1, act=0) == 1
    assert control_level(lines, "sae_n", vdd=1, sae_phase=0, act=1) == 1
    words = [line.split() for line in lines]
    assert ["rsae_n", "sae_n_source", "sae_n", str(offset.PIN_OHMS)] in words
    assert ["xsae_driver", "sae_n", "sae_1", "sae", "vddp", "0", "timing_sae_driver"] in words
    assert ["csae_load", "sae", "0", f"{offset.SAE_LOAD_FF}f"] in words
    assert [words[0] for words in elements(lines) if "sae" in words[1:]] == ["xslice", "xsae_driver", "csae_load"]


def test_sae_phase_leads_by_the_driver_delay():
    start, end = pulse(deck(False), "vsae_phase")
    assert start == pytest.approx(offset.FIRST_EDGE + offset.SAE_DELAY - offset.SAE_LEAD + offset.CONTROL_EDGE)
    assert 0.1e-9 < offset.SAE_LEAD < 0.4e-9
    assert end < offset.FIRST_EDGE + offset.PERIOD / 2


def test_idle_cycle_keeps_the_precharge_on():
    assert control_level(deck(True), "pcb", clk=1, act=0) == 0


def test_draw_probes_span_column_and_slice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_SLICE)
    offset.use_netlist(netlist)
    assert offset.DRAW_PROBES[0].startswith("@m.xcol.xcell0.")
    assert offset.DRAW_PROBES[1].startswith("@m.xcol.xcell15.")
    assert offset.DRAW_PROBES[2].startswith("@m.xslice.xpre.xpre_bl.")
    assert offset.DRAW_PROBES[4].startswith("@m.xslice.xdb_p.")


# CALIBRATION LOG

def test_calibration_log_gives_code_and_draws():
    record, draws = offset.read_calibration_log(CASES / "offset_calibration.log", CASE_VDD)
    cycles, code = offset.search_cycles(record)
    assert cycles == [4, 5, 6, 7]
    assert [record[cycle]["code"] for cycle in cycles] == [8, 12, 10, 11]
    assert [record[cycle]["dec"] for cycle in cycles] == [0, 1, 0, 1]
    assert code == 10
    assert len(draws) == len(offset.DRAW_PROBES)
    assert all(math.isfinite(value) for value in draws)


@pytest.mark.parametrize("name", ["offset_calibration_garbled.log", "offset_calibration_cut.log",
                                  "offset_calibration_error.log", "offset_missing.log"])
def test_bad_calibration_log_raises(name):
    with pytest.raises(offset.BenchError):
        offset.read_calibration_log(CASES / name, CASE_VDD)


def test_calibration_without_ready_raises():
    record, _ = offset.read_calibration_log(CASES / "offset_calibration_no_ready.log", CASE_VDD)
    with pytest.raises(offset.BenchError, match="READY"):
        offset.search_cycles(record)


def test_different_draws_are_caught():
    _, draws = offset.read_calibration_log(CASES / "offset_calibration.log", CASE_VDD)
    assert offset.same_draws(draws, list(draws))
    assert not offset.same_draws(draws, draws[:-1] + [draws[-1] * 1.001])
    assert not offset.same_draws(draws, draws[:-1])


# REPLAY LOG

def test_replay_with_bitlines_open_gives_draws():
    text = (CASES / "offset_replay.log").read_text()
    offset.check_log(text)
    offset.check_open(text)
    assert len(offset.read_draws(text)) == len(offset.DRAW_PROBES)


@pytest.mark.parametrize("name", ["offset_replay_connected.log", "offset_search_step.log"])
def test_replay_with_bitlines_connected_or_unknown_raises(name):
    with pytest.raises(offset.BenchError):
        offset.check_open((CASES / name).read_text())


# SEARCH LOG

def test_search_step_log_gives_decisions():
    text = (CASES / "offset_search_step.log").read_text()
    offset.check_log(text)
    values = offset.read_figures(text, ["sample_0", "sample_1"])
    assert [offset.decision_level(values[name], CASE_VDD) for name in ("sample_0", "sample_1")] == [0, 1]


def test_failed_measure_in_search_log_raises():
    with pytest.raises(offset.BenchError):
        offset.check_log((CASES / "offset_search_failed.log").read_text())


@pytest.mark.parametrize("text", ["", "sample_0 = \n", "sample_0 = nan\n", "sample_0 = 1.8\nsample_0 = 0\n", "sample_0 = 1.8e\n"])
def test_garbled_figures_raise(text):
    with pytest.raises(offset.BenchError):
        offset.read_figures(text, ["sample_0"])


def test_schedule_holds_each_level_through_its_cycle():
    levels = [0, 1, 1, 0]
    points = [float(word) for word in offset.schedule(levels, VDD).split()]
    times, volts = points[0::2], points[1::2]
    for cycle, level in enumerate(levels):
        assert abs(float(_interpolate(times, volts, offset.cycle_sample_time(cycle))) - level * VDD) < 1e-9


def _interpolate(times, volts, at):
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0) if t1 > t0 else v1
    return volts[-1]


# SLICE NETLISTS

SCHEMATIC_SLICE = """
* column_slice and some of its blocks
.subckt precharge bl blb pcb eqb vddp
xpre_bl bl pcb vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ restores a bitline
xeq bl eqb blb vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
.ends precharge
.subckt trim_bank n s0 x vddp vss
xc0_0 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs0 n s0 x vddp sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 nf=1
xc3_7 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends trim_bank
.subckt column_slice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss
xpre bl blb pcb eqb vddp precharge
xsa bl blb sn snb sae qen qrst dec q vddp vss vlsa
xtrim_sn sn t0n x_sn vddp vss trim_bank
xtrim_snb snb t0n x_snb vddp vss trim_bank
xfix snb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdb_p dw dbw vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends column_slice
.subckt vlsa bl blb sn snb sae qen qrst dec q vddp vss
xiso_sn bl sae sn vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn_sn sn snb tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3
.ends vlsa
"""

SCHEMATIC_PROBES = [
    "@m.xslice.xpre.xpre_bl.msky130_fd_pr__pfet_01v8[delvto]",
    "@m.xslice.xsa.xn_sn.msky130_fd_pr__nfet_01v8[delvto]",
    "@m.xslice.xdb_p.msky130_fd_pr__pfet_01v8[delvto]",
    "@c.xslice.xtrim_sn.xc0_0.c1[capacitance]",
    "@c.xslice.xfix.c1[capacitance]",
]


def test_schematic_slice_probes_the_devices_of_its_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_SLICE)
    offset.use_netlist(netlist)
    assert offset.DRAW_PROBES == offset.COLUMN_PROBES + SCHEMATIC_PROBES
    assert "xsa.dq" in offset.LATCH_STATE


def test_schematic_probes_follow_a_changed_slice(tmp_path):
    changed = SCHEMATIC_SLICE.replace("xtrim_snb snb t0n x_snb vddp vss trim_bank", "xtrim_snb snb t0n x_snb vddp vss trim_reference")
    changed = changed.replace("xfix snb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n", "")
    changed += ".subckt trim_reference n s0 x vddp vss\nxs0 n s0 x vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends trim_reference\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(changed)
    offset.use_netlist(netlist)
    assert offset.DRAW_PROBES[len(offset.COLUMN_PROBES):] == [
        "@m.xslice.xpre.xpre_bl.msky130_fd_pr__pfet_01v8[delvto]",
        "@m.xslice.xsa.xn_sn.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xslice.xdb_p.msky130_fd_pr__pfet_01v8[delvto]",
        "@c.xslice.xtrim_sn.xc0_0.c1[capacitance]",
        "@c.xslice.xtrim_sn.xc3_7.c1[capacitance]",
    ]


@pytest.mark.parametrize("text", ["", SCHEMATIC_SLICE.replace("column_slice", "other_slice"),
                                  SCHEMATIC_SLICE.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_generic_m1")])
def test_slice_that_cannot_be_probed_raises(text, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(offset.BenchError):
        offset.use_netlist(netlist)


EXTRACTED_SLICE = """
* column_slice, extracted by Magic
.subckt column_slice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss
X0 vss xsa_dqb xsa_dq_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 sn xtrim_sn_x0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 snb m1_buf xtrim_snb_x1 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 xtrim_sn_x0 vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 vddp xsa_q_setb xsa_qx vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 sn vss 1e-15
.ends column_slice
"""


def test_extracted_slice_probes_its_own_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_SLICE)
    try:
        offset.use_netlist(netlist)
        assert offset.DRAW_PROBES[len(offset.COLUMN_PROBES):] == [
            "@m.xslice.x0.msky130_fd_pr__nfet_01v8[delvto]",
            "@m.xslice.x2.msky130_fd_pr__pfet_01v8[delvto]",
            "@m.xslice.x4.msky130_fd_pr__pfet_01v8[delvto]",
            "@c.xslice.x1.c1[capacitance]",
            "@c.xslice.x3.c1[capacitance]",
        ]
        assert set(offset.LATCH_STATE) == {"xsa_dq", "xsa_dqb", "xsa_qx", "xsa_qy"}
        assert ".ic v(xslice.xsa_dq)=0" in "\n".join(offset.slice_deck("header", "netlist", calibration=False))
    finally:
        schematic = tmp_path / "schematic.spice"
        schematic.write_text(SCHEMATIC_SLICE)
        offset.use_netlist(schematic)


# STEPS

ENDS_AND_MIDDLE = {0: 30.0, 1: 26.5, 7: 5.0, 8: 1.5, 9: -2.25, 14: -20.0, 15: -23.1}


def test_smallest_step_known_answer():
    step, lower = offset.smallest_step(ENDS_AND_MIDDLE, (0, 7, 8, 14))
    assert step == pytest.approx(3.1)
    assert lower == 14


@pytest.mark.parametrize("lower_codes", [(0, 7, 8, 14), (14, 8, 7, 0)])
def test_smallest_step_in_either_order(lower_codes):
    thresholds = ENDS_AND_MIDDLE | {0: 28.0}
    assert offset.smallest_step(thresholds, lower_codes) == (pytest.approx(1.5), 0)
    thresholds = dict(reversed(list(ENDS_AND_MIDDLE.items())))
    assert offset.smallest_step(thresholds, lower_codes) == (pytest.approx(3.1), 14)


def test_reversed_step_is_negative_and_smallest():
    thresholds = ENDS_AND_MIDDLE | {1: 33.4}
    assert offset.smallest_step(thresholds, (0, 7, 8, 14)) == (pytest.approx(-3.4), 0)


@pytest.mark.parametrize("thresholds, lower_codes", [({0: 1.0}, (0,)), ({1: 1.0, 2: 0.0}, (0, 1)), (ENDS_AND_MIDDLE, ())])
def test_smallest_step_without_its_thresholds_raises(thresholds, lower_codes):
    with pytest.raises(offset.BenchError):
        offset.smallest_step(thresholds, lower_codes)


# ROUNDING

def test_code_one_off_the_nearest_fails():
    excess, margin = offset.rounding_excess({7: -0.1, 8: -4.69, 9: -9.3}, 8)
    assert excess == pytest.approx(4.59)
    assert margin == pytest.approx(4.59 / 2 + 0.5 - 4.59)
    assert margin < 0


@pytest.mark.parametrize("sign", [1, -1])
def test_half_unit_of_three_quarters_passes(sign):
    step = 4.6
    found = -sign * 0.73 * step
    offsets = {6: found + sign * step, 7: found, 8: found - sign * step}
    excess, margin = offset.rounding_excess(offsets, 7)
    assert excess == pytest.approx(0.46 * step)
    assert margin == pytest.approx(step / 2 + 0.5 - 0.46 * step)
    assert margin > 0


@pytest.mark.parametrize("offsets", [{4: 3.5, 5: 0.6, 6: -2.1}, {4: -2.1, 5: 0.6, 6: 3.5}])
def test_found_code_that_is_best_keeps_half_the_nearer_step(offsets):
    excess, margin = offset.rounding_excess(offsets, 5)
    assert excess == 0
    assert margin == pytest.approx(1.35 + 0.5)


@pytest.mark.parametrize("found, offsets, expected", [(0, {0: 5.0, 1: 1.0}, (4.0, 2.0 + 0.5 - 4.0)),
                                                      (15, {14: -1.0, 15: -2.5}, (1.5, 0.75 + 0.5 - 1.5))])
def test_end_code_has_one_neighbour(found, offsets, expected):
    assert offset.rounding_excess(offsets, found) == pytest.approx(expected)


@pytest.mark.parametrize("offsets", [{7: 0.1, 8: -2.0}, {8: -2.0, 9: -5.0}, {7: 0.1, 9: -5.0}, {}])
def test_rounding_without_a_neighbour_raises(offsets):
    with pytest.raises(offset.BenchError):
        offset.rounding_excess(offsets, 8)


# SAE EDGE

def test_sae_edge_from_a_run():
    rise, delay = offset.sae_edge((CASES / "offset_sae_edge.log").read_text())
    assert rise == pytest.approx(2.706094 - 2.445047)
    assert delay == pytest.approx(2.543603 - (offset.FIRST_EDGE + offset.CLOCK_EDGE / 2) * 1e9)


def test_sae_edge_commands_cross_at_their_levels():
    commands = offset.sae_edge_commands(1.62)
    assert commands == ["meas tran sae_10 when v(sae)=0.162 rise=1", "meas tran sae_50 when v(sae)=0.81 rise=1",
                        "meas tran sae_90 when v(sae)=1.458 rise=1"]


KICK_LOG = "sae_high = 2.6121e-09\nkick_on = 2.7762e-09\ntail_on = 2.8661e-09\n"


def test_kick_order_known_answer():
    after_sae, before_tail = offset.kick_order(KICK_LOG)
    assert after_sae == pytest.approx(0.1641)
    assert before_tail == pytest.approx(0.0899)


def test_kick_before_the_cutoff_is_negative():
    after_sae, before_tail = offset.kick_order("sae_high = 2.8e-09\nkick_on = 2.7e-09\ntail_on = 2.6e-09\n")
    assert after_sae == pytest.approx(-0.1)
    assert before_tail == pytest.approx(-0.1)


@pytest.mark.parametrize("edit", [lambda text: text.replace("kick_on", "kick_of"),
                                  lambda text: text.replace("2.7762e-09", "2.7x62e-09"),
                                  lambda text: text + "tail_on = 3e-09\n"])
def test_garbled_kick_order_raises(edit):
    with pytest.raises(offset.BenchError):
        offset.kick_order(edit(KICK_LOG))


def test_kick_order_probes_follow_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_SLICE)
    offset.use_netlist(netlist)
    assert "v(xslice.xsa.kick_g)=0.9 fall=1" in " ".join(offset.kick_order_commands(1.8))


@pytest.mark.parametrize("edit", [lambda text: text.replace("sae_90", "sae_91"),
                                  lambda text: text.replace("2.706094e-09", "2.406094e-09"),
                                  lambda text: text.replace("2.445047e-09", "2.4x5047e-09"),
                                  lambda text: text + "sae_50 = 2.6e-09\n"])
def test_garbled_sae_edge_raises(edit):
    with pytest.raises(offset.BenchError):
        offset.sae_edge(edit((CASES / "offset_sae_edge.log").read_text()))


# IDLE THRESHOLD

def idle_slice(rising_mv, idle_mv):
    """decide_after and decide_after_idle of a slice whose threshold moves after idle cycles."""
    def decide_after(preset_mv, test_mv):
        offset.check_preset(preset_mv, int(preset_mv > rising_mv))
        return int(test_mv > rising_mv)

    def decide_after_idle(preset_mv, test_mv):
        offset.check_preset(preset_mv, int(preset_mv > rising_mv))
        return int(test_mv > idle_mv)
    return decide_after, decide_after_idle


@pytest.mark.parametrize("rising_mv, idle_mv", [(0.6, 1.4), (1.4, 0.6), (-0.9, -0.9), (0.3, 5.7), (-1.1, -7.2)])
def test_idle_thresholds_known_answer(rising_mv, idle_mv):
    rising, idle = offset.idle_thresholds(*idle_slice(rising_mv, idle_mv))
    assert abs(rising - rising_mv) <= offset.IDLE_RESOLUTION_MV / 2
    assert abs(idle - idle_mv) <= offset.IDLE_RESOLUTION_MV / 2


class FakeSpice:
    """Stands in for ngspice: answers each run with the decisions given and keeps the commands."""

    def __init__(self, *decisions):
        self.decisions = list(decisions)
        self.commands = []

    def command(self, *lines):
        self.commands.append(lines)
        samples = [line for line in lines if line.startswith("meas tran sample_")]
        if not samples:
            return ""
        levels = self.decisions.pop(0)
        return "".join(f"sample_{index} = {level * VDD}\n" for index, level in enumerate(levels[:len(samples)]))


def pwl_level(points, at):
    values = [float(word) for word in points.split()]
    return _interpolate(values[0::2], values[1::2], at)


def test_idle_run_fires_only_the_preset_and_the_test():
    spice = FakeSpice([0, 1])
    bench = offset.StaticSlice(spice, VDD)
    assert bench.decide_after_idle(-offset.PRESET_MV, 3.0) == 1
    lines = spice.commands[0]
    act = next(line for line in lines if line.startswith("alter @vact[pwl]")).split("[ ")[1].rstrip(" ]")
    last = offset.IDLE_CYCLES + 1
    levels = [pwl_level(act, offset.cycle_sample_time(cycle)) / VDD for cycle in range(last + 1)]
    assert levels == [1] + [0] * offset.IDLE_CYCLES + [1]
    samples = [line.split()[-1] for line in lines if line.startswith("meas tran sample_")]
    assert samples == [f"at={offset.cycle_sample_time(0):.6g}", f"at={offset.cycle_sample_time(last):.6g}"]
    bl = next(line for line in lines if line.startswith("alter @vbl[pwl]")).split("[ ")[1].rstrip(" ]")
    blb = next(line for line in lines if line.startswith("alter @vblb[pwl]")).split("[ ")[1].rstrip(" ]")
    differential = [pwl_level(bl, offset.cycle_sample_time(cycle)) - pwl_level(blb, offset.cycle_sample_time(cycle))
                    for cycle in range(last + 1)]
    assert differential == pytest.approx([-0.1] + [0.0] * offset.IDLE_CYCLES + [0.003])


def test_idle_run_with_a_wrong_preset_decision_raises():
    bench = offset.StaticSlice(FakeSpice([1, 1]), VDD)
    with pytest.raises(offset.BenchError, match="swapped"):
        bench.decide_after_idle(-offset.PRESET_MV, 3.0)


# CODE PROFILE

class ProfileSlice:
    """A bench whose rising threshold follows a profile over the code."""

    def __init__(self, profile):
        self.profile = profile
        self.code = offset.MID_CODE
        self.runs = 0

    def decide_after(self, preset_mv, test_mv):
        self.runs += 1
        return int(test_mv > self.profile[self.code])


NOMINAL_PROFILE = {code: 24.0 - 3.0 * code + 0.04 * code ** 2 for code in range(16)}


def test_profile_finds_every_code():
    bench = ProfileSlice(NOMINAL_PROFILE)
    found = code_sweep.rising_profile(bench)
    assert sorted(found) == list(range(16))
    for code, threshold in found.items():
        assert abs(threshold - NOMINAL_PROFILE[code]) <= offset.RESOLUTION_MV / 2
    assert bench.runs <= 16 * 5


def test_profile_reaches_128_mv_at_the_ends():
    profile = {code: 120.0 - 16.3 * code for code in range(16)}
    found = code_sweep.rising_profile(ProfileSlice(profile))
    assert abs(found[0] - 120.0) <= offset.RESOLUTION_MV / 2
    assert abs(found[15] + 124.5) <= offset.RESOLUTION_MV / 2


def test_profile_beyond_its_window_raises():
    profile = NOMINAL_PROFILE | {0: 131.0}
    with pytest.raises(offset.OutOfWindow):
        code_sweep.rising_profile(ProfileSlice(profile))


def test_profile_with_reversed_low_codes():
    profile = NOMINAL_PROFILE | {0: 7.5, 1: 10.4, 2: 10.3, 3: 10.1}
    found = code_sweep.rising_profile(ProfileSlice(profile))
    figures = code_sweep.profile_figures(found, (0.26, 0.97, 0.12, 0.07), 70)
    assert figures["step_min_mv"] == pytest.approx(-2.9, abs=offset.RESOLUTION_MV)
    assert figures["step_min_code"] == 0


def test_profile_figures_known_answer():
    figures = code_sweep.profile_figures(NOMINAL_PROFILE, (0.261, 0.969, 0.164, 0.09), 64)
    assert figures["threshold_code0_mv"] == 24.0
    assert figures["threshold_code15_mv"] == pytest.approx(24.0 - 45.0 + 9.0)
    assert figures["step_min_mv"] == pytest.approx(3.0 - 0.04 * 29)
    assert figures["step_min_code"] == 14
    assert (figures["sae_rise_ns"], figures["sae_delay_ns"], figures["search_runs"]) == (0.261, 0.969, 64)
    assert (figures["kick_after_sae_ns"], figures["tail_after_kick_ns"]) == (0.164, 0.09)
    assert len([name for name in figures if name.startswith("threshold_code")]) == 16


def test_profile_figures_with_a_code_missing_raise():
    found = {code: threshold for code, threshold in NOMINAL_PROFILE.items() if code != 11}
    with pytest.raises(offset.BenchError):
        code_sweep.profile_figures(found, (0.26, 0.97, 0.12, 0.07), 64)


def test_netlist_without_the_sae_driver_gets_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_SLICE)
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    joined = code_sweep.with_sae_driver(netlist, scratch)
    assert joined != netlist
    assert "timing_sae_driver" in offset.subcircuits(joined.read_text())
    assert code_sweep.with_sae_driver(joined, tmp_path) == joined


def test_replay_reports_the_edge_of_the_first_calibration_cycle():
    levels = [dict(cal=0, calh=0, t0=0, t1=0, t2=0, t3=1, dec=0, rdy=0)] * 2
    levels += [dict(cal=1, calh=1, t0=0, t1=0, t2=0, t3=1, dec=1, rdy=0)] * 4
    edge = offset.FIRST_EDGE + 2 * offset.PERIOD
    extra = "".join(f"draw_{index} = {index + 1}e-3\n" for index in range(len(offset.DRAW_PROBES)))
    extra += f"rbl_ohms = {offset.OPEN_OHMS:g}\nrblb_ohms = {offset.OPEN_OHMS:g}\n"
    extra += f"sae_10 = {edge + 0.9e-9:g}\nsae_50 = {edge + 1.0e-9:g}\nsae_90 = {edge + 1.25e-9:g}\n"

    class ReplaySpice(FakeSpice):
        def command(self, *lines):
            text = super().command(*lines)
            return text + extra if any(line.startswith("tran") for line in lines) else text

    spice = ReplaySpice([1] * 6)
    decisions, draws, (rise, delay) = offset.StaticSlice(spice, VDD).replay(levels)
    assert decisions == [1] * 6
    assert len(draws) == len(offset.DRAW_PROBES)
    assert rise == pytest.approx(0.35)
    assert delay == pytest.approx(1.0 - offset.CLOCK_EDGE / 2 * 1e9)


def test_replay_without_a_calibration_cycle_raises():
    levels = [dict(cal=0, calh=0, t0=0, t1=0, t2=0, t3=1, dec=0, rdy=0)] * 3
    with pytest.raises(offset.BenchError, match="no calibration cycle"):
        offset.StaticSlice(FakeSpice([0] * 3), VDD).replay(levels)
