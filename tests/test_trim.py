import math

import pytest

from pixelfront.trim import (ELECTRON, Pixel, chosen_code, code_reach, ideal_code, mismatch_free,
                             range_margin, threshold_electrons)

GAIN = 0.075  # V/fC
STEP = 2e-3   # V per code


def pixel(offset=0.0, step=STEP, gain=GAIN):
    middle = 0.9 + offset
    return Pixel(gain, middle - 16 * step, middle, middle + 15 * step)


def test_threshold_in_electrons():
    # 37.5 mV over a 75 mV/fC channel is 0.5 fC, 3121 electrons
    assert threshold_electrons(0.9375, 0.9, GAIN) == pytest.approx(0.5e-15 / ELECTRON)
    assert threshold_electrons(0.9, 0.9375, GAIN) == pytest.approx(-0.5e-15 / ELECTRON)


def test_step_from_the_ends():
    assert pixel().step == pytest.approx(STEP)
    assert pixel(step=-STEP).step == pytest.approx(-STEP)


def test_ideal_code_moves_against_the_offset():
    threshold = 0.9 + 0.5 * GAIN
    assert ideal_code(pixel(), threshold, 0.5) == pytest.approx(16)
    # switching level 6 mV high needs three codes down with a positive step
    assert ideal_code(pixel(offset=6e-3), threshold, 0.5) == pytest.approx(13)
    assert ideal_code(pixel(offset=-6e-3), threshold, 0.5) == pytest.approx(19)
    # a negative step turns the direction round
    assert ideal_code(pixel(offset=6e-3, step=-STEP), threshold, 0.5) == pytest.approx(19)


def test_trimmed_threshold_lands_within_half_a_step():
    threshold = 0.9 + 0.5 * GAIN
    for offset in (-0.023, -0.0071, 0.0, 0.0049, 0.0197):
        sample = pixel(offset=offset)
        code = chosen_code(ideal_code(sample, threshold, 0.5))
        error = threshold_electrons(threshold, sample.switch_level(code), GAIN) - 0.5e-15 / ELECTRON
        assert abs(error) <= threshold_electrons(STEP / 2, 0, GAIN) + 1e-9


def test_code_is_rounded_and_clamped():
    assert chosen_code(12.49) == 12
    assert chosen_code(12.5) == 13
    assert chosen_code(-3.2) == 0
    assert chosen_code(40.0) == 31


def test_range_margin_takes_the_nearer_end():
    assert range_margin(15.5) == pytest.approx(16)
    assert range_margin(2.0) == pytest.approx(2.5)
    assert range_margin(30.0) == pytest.approx(1.5)
    assert range_margin(-1.0) == pytest.approx(-0.5)
    assert range_margin(33.0) == pytest.approx(-1.5)


@pytest.mark.parametrize("values", [
    (math.nan, 0.868, 0.9, 0.93),
    (GAIN, math.inf, 0.9, 0.93),
    (0.0, 0.868, 0.9, 0.93),
    (-GAIN, 0.868, 0.9, 0.93),
    (GAIN, 0.9, 0.9, 0.9),
])
def test_garbled_measurements_fail(values):
    with pytest.raises(ValueError):
        Pixel(*values)


def test_code_reach_makes_three_sigma_of_it_four_sigma_of_the_code():
    assert code_reach(15.5) == pytest.approx(15.5)
    assert code_reach(18.5) == pytest.approx(19.5)
    assert code_reach(12.5) == pytest.approx(11.5)
    # a spread of codes: mean 15.5, sigma 3; three sigma of the reach is 12 codes, four of the code
    codes = [15.5 - 3, 15.5 + 3]
    reach = [code_reach(code) for code in codes]
    assert (reach[1] - reach[0]) / 2 == pytest.approx(4)


HEADER = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=7 reltol=1e-4
"""


def test_mismatch_switched_off_in_the_nominal_header():
    nominal = mismatch_free(HEADER)
    assert ".param MC_MM_SWITCH=0" in nominal.splitlines()
    assert "MC_MM_SWITCH=1" not in nominal
    assert ".param MC_PR_SWITCH=0" in nominal.splitlines()
    assert ".option seed=7 reltol=1e-4" in nominal.splitlines()


@pytest.mark.parametrize("header", [
    HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"),
    HEADER.replace(".param MC_MM_SWITCH=1", ".param mc_mm_switch = {1}"),
    HEADER.replace(".param MC_MM_SWITCH=1\n", ""),
    HEADER + ".param MC_MM_SWITCH=1\n",
    "",
])
def test_header_without_one_mismatch_line_fails(header):
    with pytest.raises(ValueError):
        mismatch_free(header)
