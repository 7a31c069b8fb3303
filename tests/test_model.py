import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bitline, failure, logs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# TABLE I INPUTS
# Patel, Wright and Sachdev, Sense Amplifier Offset Characterisation and Test Implications for
# Low-Voltage SRAMs in 65 nm, section IV.A, Table I: corner TT, 200 nm access device, 0.4 V, 80 C.
SUPPLY = 0.4                # V
CELL_CAPACITANCE = 0.209e-15  # F per bitcell
ON_MEAN, ON_SIGMA = 6.78e-6, 1.78e-6  # A
OFF_MEAN, OFF_SIGMA = 3.52e-9, 1.56e-9  # A
CELLS = 256
DELAY = 1e-9                # s, the discharge time of these cases
OFFSET_SIGMA = 0.010        # V, an assumed sense amplifier offset, not from Table I

BITLINE_CAPACITANCE = CELLS * CELL_CAPACITANCE  # 53.504 fF


# EQUATIONS (1) AND (7) TO (10)

def test_constant_current_drop():
    drop = bitline.constant_current_drop(ON_MEAN, DELAY, BITLINE_CAPACITANCE)
    assert drop == pytest.approx(6.78e-15 / 53.504e-15, rel=1e-12)
    assert drop == pytest.approx(0.126719, rel=1e-5)


def test_leakage_drop_counts_the_unselected_cells():
    drop = bitline.leakage_drop(OFF_MEAN, CELLS, CELL_CAPACITANCE, DELAY)
    assert drop == pytest.approx(255 * 3.52e-18 / 53.504e-15, rel=1e-12)
    assert drop == pytest.approx(0.0167763, rel=1e-5)


def test_bitline_differential_with_leakage():
    differential = bitline.bitline_differential(ON_MEAN, OFF_MEAN, CELLS, CELL_CAPACITANCE, DELAY)
    assert differential == pytest.approx((6.78e-15 - 255 * 3.52e-18) / 53.504e-15, rel=1e-12)
    assert differential == pytest.approx(0.109943, rel=1e-5)


def test_differential_statistics():
    mean, sigma = bitline.differential_statistics(ON_MEAN, ON_SIGMA, OFF_MEAN, OFF_SIGMA, CELLS,
                                                  CELL_CAPACITANCE, DELAY)
    assert mean == pytest.approx(0.109943, rel=1e-5)
    assert sigma == pytest.approx(1e-9 * math.sqrt(1.78e-6**2 + (255 * 1.56e-9) ** 2) / 53.504e-15, rel=1e-12)
    assert sigma == pytest.approx(0.0340892, rel=1e-5)


def test_differential_statistics_with_independent_leakage():
    _, sigma = bitline.differential_statistics(ON_MEAN, ON_SIGMA, OFF_MEAN, OFF_SIGMA, CELLS, CELL_CAPACITANCE,
                                               DELAY, independent_leakage=True)
    assert sigma == pytest.approx(1e-9 * math.sqrt(1.78e-6**2 + 255 * 1.56e-9**2) / 53.504e-15, rel=1e-12)


# WAVEFORM INTEGRATION

def ramp(rise, stop, level=SUPPLY):
    return np.array([0.0, rise, stop]), np.array([0.0, level, level])


def table_i_cells():
    cell = bitline.CurrentTable([0.0, SUPPLY], [0.0, ON_MEAN], [0.0, ON_SIGMA])
    return cell, bitline.CurrentTable.constant(OFF_MEAN, OFF_SIGMA)


def test_fast_edge_gives_equations_9_and_10():
    time, wordline = ramp(1e-15, 2e-9)
    cell, leakage = table_i_cells()
    result = bitline.column_differential(cell, leakage, CELLS, time, wordline, DELAY, BITLINE_CAPACITANCE)
    assert result.bitline_mean == pytest.approx(0.109943, rel=1e-5)
    assert result.bitline_sigma == pytest.approx(0.0340892, rel=1e-5)
    assert result.sense_mean == pytest.approx(result.bitline_mean, rel=1e-12)


def test_slow_edge_against_its_area():
    rise, sense = 0.6e-9, 1e-9
    time, wordline = ramp(rise, 2e-9)
    cell, leakage = table_i_cells()
    result = bitline.column_differential(cell, leakage, CELLS, time, wordline, sense, BITLINE_CAPACITANCE)

    # the current follows the wordline, so the charge is the current times the area under the ramp
    seconds_on = rise / 2 + (sense - rise)
    expected_mean = (ON_MEAN * seconds_on - 255 * OFF_MEAN * sense) / 53.504e-15
    expected_sigma = math.hypot(ON_SIGMA * seconds_on, 255 * OFF_SIGMA * sense) / 53.504e-15
    assert result.bitline_mean == pytest.approx(expected_mean, rel=1e-6)
    assert result.bitline_sigma == pytest.approx(expected_sigma, rel=1e-6)


def test_wordline_outside_table_raises():
    time, wordline = ramp(0.2e-9, 2e-9, level=0.5)
    cell, leakage = table_i_cells()
    with pytest.raises(ValueError, match="leaves the table"):
        bitline.column_differential(cell, leakage, CELLS, time, wordline, DELAY, BITLINE_CAPACITANCE)


def test_sense_instant_outside_record_raises():
    time, wordline = ramp(0.2e-9, 2e-9)
    cell, leakage = table_i_cells()
    with pytest.raises(ValueError, match="not inside the record"):
        bitline.column_differential(cell, leakage, CELLS, time, wordline, 3e-9, BITLINE_CAPACITANCE)


def test_crossing_time():
    time, wordline = ramp(0.6e-9, 2e-9)
    assert bitline.crossing_time(time, wordline, SUPPLY / 2) == pytest.approx(0.3e-9, rel=1e-9)
    with pytest.raises(ValueError):
        bitline.crossing_time(time, wordline, 2 * SUPPLY)


# TWO-NODE NETWORK

SENSE_CAPACITANCE = 20e-15  # F
ISOLATION = 5e3             # Ohm


def test_network_against_closed_form():
    time = np.linspace(0.0, DELAY, 301)
    current = np.full(time.size, ON_MEAN)
    bitline_drop, sense_drop = bitline.network_drops(time, current, BITLINE_CAPACITANCE, SENSE_CAPACITANCE,
                                                     ISOLATION)

    # constant current from the bitline node: the total charge I t shares over both nodes, and the
    # bitline leads the sense node by I tau / C_BL (1 - exp(-t / tau)), tau = R C_BL C_SN / (C_BL + C_SN)
    tau = ISOLATION * BITLINE_CAPACITANCE * SENSE_CAPACITANCE / (BITLINE_CAPACITANCE + SENSE_CAPACITANCE)
    lead = ON_MEAN * tau / BITLINE_CAPACITANCE * (1 - math.exp(-DELAY / tau))
    expected_sense = (ON_MEAN * DELAY - BITLINE_CAPACITANCE * lead) / (BITLINE_CAPACITANCE + SENSE_CAPACITANCE)
    assert sense_drop == pytest.approx(expected_sense, rel=1e-9)
    assert bitline_drop == pytest.approx(expected_sense + lead, rel=1e-9)
    assert 0 < sense_drop < bitline_drop


def test_network_against_small_steps():
    time = np.linspace(0.0, DELAY, 201)
    current = ON_MEAN * np.minimum(time / 0.4e-9, 1.0) * (1 + 0.3 * np.sin(time / 0.1e-9))
    bitline_drop, sense_drop = bitline.network_drops(time, current, BITLINE_CAPACITANCE, SENSE_CAPACITANCE,
                                                     ISOLATION)

    fine = np.linspace(0.0, DELAY, 200001)
    step = fine[1] - fine[0]
    drive = np.interp(fine, time, current)
    line = node = 0.0
    for amps in drive[:-1]:
        through = (line - node) / ISOLATION
        line, node = line + step * (amps - through) / BITLINE_CAPACITANCE, node + step * through / SENSE_CAPACITANCE
    assert bitline_drop == pytest.approx(line, rel=1e-4)
    assert sense_drop == pytest.approx(node, rel=1e-4)


def test_network_with_one_node():
    time = np.linspace(0.0, DELAY, 11)
    current = np.full(time.size, ON_MEAN)
    assert bitline.network_drops(time, current, BITLINE_CAPACITANCE, SENSE_CAPACITANCE, 0.0) == pytest.approx(
        (ON_MEAN * DELAY / (BITLINE_CAPACITANCE + SENSE_CAPACITANCE),) * 2, rel=1e-12)
    assert bitline.network_drops(time, current, BITLINE_CAPACITANCE, 0.0, ISOLATION) == pytest.approx(
        (ON_MEAN * DELAY / BITLINE_CAPACITANCE,) * 2, rel=1e-12)


# BL AND BLB

def test_data_sets_the_sign():
    time, wordline = ramp(1e-15, 2e-9)
    cell, leakage = table_i_cells()
    one, zero = (bitline.column_differential(cell, leakage, CELLS, time, wordline, DELAY, BITLINE_CAPACITANCE,
                                             SENSE_CAPACITANCE, ISOLATION, data=data) for data in (1, 0))
    assert one.bitline_mean > 0 and one.sense_mean > 0
    assert zero.bitline_mean < 0 and zero.sense_mean < 0
    assert zero.sense_mean == pytest.approx(-one.sense_mean, rel=1e-12)
    assert one.sense_mean < one.bitline_mean


def test_swapped_pair_is_negative():
    time = np.linspace(0.0, DELAY, 101)
    cell = np.full(time.size, ON_MEAN)
    far = np.full(time.size, 255 * OFF_MEAN)
    right = bitline.pair_differential(time, far, cell, far * 0, cell * 0, BITLINE_CAPACITANCE)
    swapped = bitline.pair_differential(time, cell, far, cell * 0, far * 0, BITLINE_CAPACITANCE)
    assert right.bitline_mean == pytest.approx(0.109943, rel=1e-5)
    assert swapped.bitline_mean == pytest.approx(-0.109943, rel=1e-5)


def test_data_must_be_a_bit():
    time, wordline = ramp(1e-15, 2e-9)
    cell, leakage = table_i_cells()
    with pytest.raises(ValueError):
        bitline.column_differential(cell, leakage, CELLS, time, wordline, DELAY, BITLINE_CAPACITANCE, data=-1)


# GAUSSIAN TAILS

def test_log_normal_cdf_near_1e_minus_30():
    x = -11.46402          # Phi(x) is close to 1e-30
    assert failure.log_normal_cdf(x) == pytest.approx(math.log(0.5 * math.erfc(-x / math.sqrt(2))), rel=1e-13)
    assert failure.log_normal_cdf(x) == pytest.approx(math.log(1e-30), rel=1e-5)


def test_log_normal_cdf_in_the_asymptotic_range():
    assert failure.log_normal_cdf(-35.0) == pytest.approx(math.log(0.5 * math.erfc(35 / math.sqrt(2))), rel=1e-13)
    for x in (-40.0, -100.0, -1e4):
        expected = -x * x / 2 - math.log(-x * math.sqrt(2 * math.pi)) + math.log(1 - 1 / x**2 + 3 / x**4 - 15 / x**6)
        assert failure.log_normal_cdf(x) == pytest.approx(expected, abs=1e-9)
        assert math.isfinite(failure.log_normal_cdf(x))


def test_log_any():
    assert failure.log_any(math.log(1e-3), 16) == pytest.approx(math.log(1 - (1 - 1e-3) ** 16), rel=1e-12)
    assert failure.log_any(math.log(1e-40), 256) == pytest.approx(math.log(256e-40), rel=1e-12)
    assert failure.log_any(0.0, 16) == 0.0


# EQUATION (6)

def table_i_statistics():
    return bitline.differential_statistics(ON_MEAN, ON_SIGMA, OFF_MEAN, OFF_SIGMA, CELLS, CELL_CAPACITANCE, DELAY)


def test_equation_6_doubled_by_hand():
    mean, sigma = table_i_statistics()
    level = np.linspace(0.0, SUPPLY, 400001)
    erf = np.vectorize(math.erf)
    density = np.exp(-level**2 / (2 * OFFSET_SIGMA**2)) / (math.sqrt(2 * math.pi) * OFFSET_SIGMA)

    # (5) printed with erfc, read as erf: P(dV >= v) = erf((mu - v) / (sqrt(2) sigma)) / 2 + 1/2
    weakest = 1 - (0.5 * erf((mean - level) / (math.sqrt(2) * sigma)) + 0.5) ** CELLS
    integrand = density * weakest
    by_hand = 2 * float(np.sum((integrand[1:] + integrand[:-1]) / 2) * (level[1] - level[0]))

    model = failure.log_column_failure(0.0, OFFSET_SIGMA, mean, sigma, CELLS, SUPPLY, paper_limits=True)
    assert math.exp(model) == pytest.approx(by_hand, rel=1e-5)
    one = failure.log_data_failure(0.0, OFFSET_SIGMA, mean, sigma, CELLS, SUPPLY, paper_limits=True)
    assert model - one == pytest.approx(math.log(2), abs=1e-12)


def test_full_limits_add_the_wrong_sign_cells():
    mean, sigma = table_i_statistics()
    paper = failure.log_column_failure(0.0, OFFSET_SIGMA, mean, sigma, CELLS, SUPPLY, paper_limits=True)
    full = failure.log_column_failure(0.0, OFFSET_SIGMA, mean, sigma, CELLS, SUPPLY)
    assert full > paper


def test_mean_offset_works_against_ones():
    mean, sigma = table_i_statistics()
    against = failure.log_data_failure(0.005, OFFSET_SIGMA, mean, sigma, CELLS, SUPPLY)
    helping = failure.log_data_failure(-0.005, OFFSET_SIGMA, mean, sigma, CELLS, SUPPLY)
    assert against > helping


@pytest.mark.parametrize("case, samples, low, high", [
    ((0.002, 0.050, 0.008, -0.052, 0.009, 16), 2_000_000, 5e-4, 5e-3),
    ((0.002, 0.020, 0.010, -0.020, 0.010, 16), 250_000, 0.3, 0.9),
])
def test_against_monte_carlo(case, samples, low, high):
    offset_mean, one_mean, one_sigma, zero_mean, zero_sigma, cells = case
    model = math.exp(failure.log_column_failure(offset_mean, OFFSET_SIGMA, one_mean, one_sigma, cells, 1.8,
                                                zero_mean, zero_sigma))
    assert low < model < high

    # a column fails when its weakest 1 falls below the offset or its strongest 0 rises above it
    generator = np.random.default_rng(20240611)
    chunk, failed = 250_000, 0
    for _ in range(samples // chunk):
        offset = generator.normal(offset_mean, OFFSET_SIGMA, chunk)
        ones = generator.normal(one_mean, one_sigma, (chunk, cells)).min(axis=1)
        zeros = generator.normal(zero_mean, zero_sigma, (chunk, cells)).max(axis=1)
        failed += int(np.count_nonzero((ones < offset) | (zeros > offset)))
    estimate = failed / samples
    spread = math.sqrt(model * (1 - model) / samples)
    assert estimate == pytest.approx(model, abs=4 * spread)


def test_tiny_probability_stays_finite():
    mean, sigma, offset_sigma, cells = 0.100, 0.005, 0.005, 16
    model = failure.log_column_failure(0.0, offset_sigma, mean, sigma, cells, 1.8)
    assert math.isfinite(model) and model < math.log(1e-30)

    # far in the tail the weakest of cells is cells times one cell, and the offset adds in quadrature
    spread = math.hypot(sigma, offset_sigma)
    expected = math.log(2 * cells * 0.5 * math.erfc(mean / spread / math.sqrt(2)))
    assert model == pytest.approx(expected, abs=1e-4)


def test_probability_below_double_range():
    mean, sigma, offset_sigma, cells = 0.500, 0.005, 0.005, 16
    model = failure.log_column_failure(0.0, offset_sigma, mean, sigma, cells, 1.8)
    x = mean / math.hypot(sigma, offset_sigma)
    expected = math.log(2 * cells) - x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(1 - 1 / x**2)
    assert math.isfinite(model) and model < -2000
    assert model == pytest.approx(expected, abs=1e-3)
    assert math.exp(model) == 0.0


@pytest.mark.parametrize("case", [
    (0.0, OFFSET_SIGMA, *bitline.differential_statistics(ON_MEAN, ON_SIGMA, OFF_MEAN, OFF_SIGMA, CELLS,
                                                         CELL_CAPACITANCE, DELAY), CELLS, SUPPLY),
    (0.002, OFFSET_SIGMA, 0.050, 0.008, 16, 1.8),
    (0.0, 0.005, 0.100, 0.005, 16, 1.8),
    (0.0005, 0.0015, 0.080, 0.0004, 64, 1.8),
])
def test_doubling_the_grid(case):
    coarse = failure.log_column_failure(*case, points=801)
    fine = failure.log_column_failure(*case, points=1602)
    assert abs(math.expm1(fine - coarse)) < 0.01


def test_word_failure():
    assert math.exp(failure.log_word_failure(math.log(1e-3))) == pytest.approx(1 - (1 - 1e-3) ** 16, rel=1e-12)
    assert failure.log_word_failure(math.log(1e-40)) == pytest.approx(math.log(16e-40), rel=1e-12)
    assert failure.log_word_failure(-1e4) == pytest.approx(math.log(16) - 1e4, rel=1e-12)


# NGSPICE LOGS

def test_figures_with_spacing_and_trailers():
    text = "\n".join([
        "No. of Data Rows : 3011",
        "tcross              =  1.234472e-09",
        "delay               =  7.344721e-10 targ=  1.234472e-09 trig=  5.000000e-10",
        "ngspice 3 -> vavg = 3.661718e-01",
        "half = 5.000000e-01",
        "tcross = 1.234472e-09",
    ])
    figures = logs.parse_figures(text, ["tcross", "delay", "vavg", "HALF"])
    assert figures == {"tcross": 1.234472e-09, "delay": 7.344721e-10, "vavg": 0.3661718, "HALF": 0.5}


def test_figures_from_a_run():
    figures = logs.read_figures(CASES / "offset_calibration.log", ["dec_6", "rdy_13"])
    assert figures == {"dec_6": 6.628445e-07, "rdy_13": 1.8}


def test_missing_log_fails():
    with pytest.raises(logs.LogError, match="cannot read"):
        logs.read_figures(CASES / "no_such_run.log", ["dec_6"])


def test_empty_log_fails():
    with pytest.raises(logs.LogError, match="empty"):
        logs.read_figures("/dev/null", ["dec_6"])


def test_garbled_log_fails():
    with pytest.raises(logs.LogError, match="not a number"):
        logs.read_figures(CASES / "offset_calibration_garbled.log", ["dec_6"])


def test_cut_log_fails():
    with pytest.raises(logs.LogError, match="no value of dec_13"):
        logs.read_figures(CASES / "offset_calibration_cut.log", ["dec_6", "dec_13"])


@pytest.mark.parametrize("case", ["offset_calibration_error.log", "offset_search_failed.log"])
def test_error_lines_fail(case):
    with pytest.raises(logs.LogError):
        logs.read_figures(CASES / case, ["dec_6"])


def test_figure_printed_twice_fails():
    with pytest.raises(logs.LogError, match="after"):
        logs.parse_figures("delay = 1.0e-09\ndelay = 1.1e-09\n", ["delay"])


@pytest.mark.parametrize("line", ["delay = 1.0e-09 junk", "delay = nan", "delay =", "delay = failed"])
def test_bad_values_fail(line):
    with pytest.raises(logs.LogError):
        logs.parse_figures(line + "\n", ["delay"])


# WORST OF

@pytest.mark.parametrize("values", [{"tt": 3.1, "ss_cold": 4.2, "ff_hot": 2.0},
                                    {"ff_hot": 2.0, "ss_cold": 4.2, "tt": 3.1}])
def test_worst_of_both_orders(values):
    assert logs.worst_of(values, "max") == ("ss_cold", 4.2)
    assert logs.worst_of(values, "min") == ("ff_hot", 2.0)


def test_worst_of_a_sequence():
    assert logs.worst_of([0.7, -1.5, 0.2], "min") == (1, -1.5)
    assert logs.worst_of([0.2, -1.5, 0.7], "max") == (2, 0.7)


def test_worst_of_refuses_bad_input():
    with pytest.raises(ValueError):
        logs.worst_of({}, "max")
    with pytest.raises(ValueError):
        logs.worst_of({"tt": float("nan")}, "max")
    with pytest.raises(ValueError):
        logs.worst_of({"tt": 1.0}, "largest")
