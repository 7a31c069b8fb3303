import math
import re
from pathlib import Path

import pytest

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


@pytest.mark.parametrize("true_mv", [80.0, -70.0, 64.1])
def test_threshold_outside_whole_window_raises_after_moving(true_mv):
    decide, _ = counting(true_mv)
    with pytest.raises(offset.OutOfWindow):
        offset.search(decide, 0.0, offset.CLOSE_MV)


@pytest.mark.parametrize("true_mv", [-1.3, -0.2, 0.07, 0.61, 1.1])
def test_uneven_window_keeps_resolution(true_mv):
    decide, _ = counting(true_mv)
    assert abs(offset.search(decide, 0.0, offset.FINE_MV) - true_mv) <= offset.RESOLUTION_MV / 2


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
    assert [line.split()[0] for line in calibration if line.startswith("x")] == ["xcol", "xslice"]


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


@pytest.mark.parametrize("clk", [0, 1])
def test_calibration_cycle_floats_the_equalized_pair_while_clk_is_high(clk):
    lines = deck(True)
    assert control_level(lines, "pcb", clk=clk, act=1) == clk
    assert control_level(lines, "eqb", clk=clk, act=1, cal=1) == 0


def test_read_cycle_releases_the_equalizer_while_clk_is_high():
    lines = deck(False)
    assert control_level(lines, "eqb", clk=1, act=1, cal=0) == 1
    assert control_level(lines, "eqb", clk=0, act=1, cal=0) == 0


def test_idle_cycle_keeps_the_precharge_on():
    assert control_level(deck(True), "pcb", clk=1, act=0) == 0


def test_draw_probes_span_column_and_slice():
    assert offset.DRAW_PROBES[0].startswith("@m.xcol.xcell0.")
    assert offset.DRAW_PROBES[1].startswith("@m.xcol.xcell15.")
    assert offset.DRAW_PROBES[-1].startswith("@m.xslice.xdb_p.")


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
.subckt column_slice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss
xpre bl blb pcb eqb vddp precharge
xsa bl blb sn snb sae qen qrst dec q vddp vss vlsa
.ends column_slice
"""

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


def test_schematic_slice_keeps_its_probes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_SLICE)
    offset.use_netlist(netlist)
    assert offset.DRAW_PROBES == offset.COLUMN_PROBES + offset.SCHEMATIC_SLICE_PROBES
    assert "xsa.dq" in offset.LATCH_STATE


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
