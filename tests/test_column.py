import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.column import CODES, MID_CODE, Column  # noqa: E402


def quiet(offset_mv, step_mv=2.0, half=0.5):
    return Column(offset_mv, step_mv, half, noise_uv=0.0)


# KNOWN ANSWERS
def test_known_decisions():
    # 3.4 + 2 * (c - 8) - 0.5 * 2 > 0 from code 7 up
    column = quiet(3.4)
    assert [column.decision(code) for code in range(CODES)] == [0] * 7 + [1] * 9
    assert column.margin_mv(7) == pytest.approx(0.4)
    assert column.margin_mv(6) == pytest.approx(-1.6)
    assert column.target_code() == 6


def test_comparison_at_zero_keeps_the_bit():
    column = quiet(1.0)
    assert column.margin_mv(MID_CODE) == pytest.approx(0.0)
    assert column.decision(MID_CODE) == 0
    assert column.target_code() == MID_CODE


# SIGN
def test_higher_code_pulls_sn_high():
    column = quiet(0.0)
    assert column.decision(CODES - 1) == 1
    assert column.decision(0) == 0
    margins = [column.margin_mv(code) for code in range(CODES)]
    assert all(np.diff(margins) > 0)


def test_positive_offset_lowers_the_code():
    assert quiet(5.0).decision(MID_CODE) == 1
    assert quiet(5.0).target_code() < MID_CODE
    assert quiet(-5.0).target_code() > MID_CODE


def test_half_unit_acts_against_sn():
    # 0.3 of a step above mid-code stays at mid-code only if the half unit is subtracted.
    assert quiet(0.6).target_code() == MID_CODE
    assert quiet(0.6).margin_mv(MID_CODE) == pytest.approx(-0.4)
    # 0.7 of a step is past the rounding point, so the search takes the code below.
    assert quiet(1.4).target_code() == MID_CODE - 1


# RESIDUAL
def test_residual_after_trim():
    column = quiet(3.4)
    assert column.residual_mv(6) == pytest.approx(-0.6)
    assert column.residual_mv(MID_CODE) == pytest.approx(3.4)
    assert column.residual_mv(column.target_code()) == pytest.approx(-0.6)


# Offsets on a 0.25 mV grid, shifted off the ties at an odd number of millivolts.
@pytest.mark.parametrize("offset_mv", (np.arange(-59, 60) + 0.37) * 0.25)
def test_half_of_a_step_rounds_to_the_nearest_code(offset_mv):
    column = quiet(offset_mv, step_mv=2.0, half=0.5)
    assert column.target_code() == column.nearest_code()
    assert abs(column.residual_mv(column.target_code())) <= 1.0 + 1e-9


def test_larger_half_unit_moves_the_rounding_point():
    # With 0.7 of a step the search keeps mid-code up to 0.7 step of residual.
    column = quiet(1.2, step_mv=2.0, half=0.7)
    assert column.target_code() == MID_CODE
    assert column.nearest_code() == MID_CODE - 1


def test_codes_saturate_at_the_ends():
    assert quiet(40.0).target_code() == 0
    assert quiet(-40.0).target_code() == CODES - 1


# UNEVEN STEPS
def test_per_code_trim():
    table = [2.5 * (code - MID_CODE) for code in range(CODES)]
    table[MID_CODE + 1] = 2.0
    column = Column(-1.5, table, half=0.5, noise_uv=0.0)
    assert column.step_mv == pytest.approx(2.0)
    assert column.residual_mv(MID_CODE + 1) == pytest.approx(0.5)
    assert column.target_code() == MID_CODE + 1


def test_per_code_trim_must_rise():
    table = [2.0 * (code - MID_CODE) for code in range(CODES)]
    table[3] = table[2]
    with pytest.raises(ValueError):
        Column(0.0, table)
    with pytest.raises(ValueError):
        Column(0.0, [1.0] * CODES)
    with pytest.raises(ValueError):
        Column(0.0, [0.0] * 10)


# NOISE
def test_noise_is_seeded():
    first = Column(1.0, 2.0, 0.5, noise_uv=500.0, seed=3)
    second = Column(1.0, 2.0, 0.5, noise_uv=500.0, seed=3)
    assert [first.decision(MID_CODE) for _ in range(50)] == [second.decision(MID_CODE) for _ in range(50)]


def test_noise_at_the_rounding_point():
    column = Column(1.0, 2.0, 0.5, noise_uv=100.0, seed=1)
    ones = sum(column.decision(MID_CODE) for _ in range(2000))
    assert 900 < ones < 1100
    far = Column(1.5, 2.0, 0.5, noise_uv=100.0, seed=1)
    assert all(far.decision(MID_CODE) == 1 for _ in range(2000))


def test_accepted_neighbours():
    assert Column(1.1, 2.0, 0.5, noise_uv=100.0).accepted_codes() == {MID_CODE - 1, MID_CODE}
    assert Column(0.9, 2.0, 0.5, noise_uv=100.0).accepted_codes() == {MID_CODE, MID_CODE - 1}
    assert Column(0.5, 2.0, 0.5, noise_uv=100.0).accepted_codes() == {MID_CODE}
    assert quiet(1.0).accepted_codes() == {MID_CODE}
