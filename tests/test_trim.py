"""Trim model tests"""

import numpy as np

from rodscope import trim

LSB = 0.6 / 255
IN_RANGE = np.linspace(-0.300, 0.298, 240)


def trimmed(offset, lsb=LSB, sense=True):
    """Level left after a search that decides with lsb, read with the nominal lsb."""
    code = trim.search(lambda trial: trim.decision(trial, offset, lsb) == sense)
    return trim.output_level(code, offset, LSB)


def within_one_lsb(levels):
    return all(0 < level <= LSB * (1 + 1e-9) for level in levels)


# search ends

def test_search_ends_at_zero():
    print("output below the target at every code")
    assert trim.search(lambda code: trim.decision(code, -0.400, LSB)) == 0
    assert trim.search(lambda code: False) == 0


def test_search_ends_at_full_scale():
    print("output above the target at every code")
    assert trim.search(lambda code: trim.decision(code, 0.400, LSB)) == trim.CODES - 1
    assert trim.search(lambda code: True) == trim.CODES - 1


# trimmed level

def test_trimmed_within_one_lsb():
    print(f"{len(IN_RANGE)} offsets from {IN_RANGE[0] * 1e3:.0f} to {IN_RANGE[-1] * 1e3:.0f} mV")
    assert within_one_lsb(trimmed(offset) for offset in IN_RANGE)


def test_boundary_lands_one_code_below():
    for boundary in (1, 77, trim.MID_CODE, 200, trim.CODES - 1):
        offset = (boundary - trim.MID_CODE) * LSB
        assert trim.search(lambda code: trim.decision(code, offset, LSB)) == boundary - 1


def test_catches_doubled_lsb():
    assert not within_one_lsb(trimmed(offset, lsb=2 * LSB) for offset in IN_RANGE)
    assert not within_one_lsb(trimmed(offset, lsb=LSB / 2) for offset in IN_RANGE)


def test_catches_swapped_sense():
    assert not within_one_lsb(trimmed(offset, sense=False) for offset in IN_RANGE)


# DAC step errors

def test_dac_steps_zero_at_mid_code():
    steps = trim.dac_steps(LSB, 0.05, np.random.default_rng(3))
    assert steps.shape == (trim.CODES,)
    assert steps[trim.MID_CODE] == 0.0
    assert np.any(steps != 0.0)


def test_dac_steps_repeat_with_seed():
    first = trim.dac_steps(LSB, 0.05, np.random.default_rng(11))
    again = trim.dac_steps(LSB, 0.05, np.random.default_rng(11))
    other = trim.dac_steps(LSB, 0.05, np.random.default_rng(12))
    np.testing.assert_array_equal(first, again)
    assert not np.array_equal(first, other)


def test_dac_steps_scale_with_lsb():
    small = trim.dac_steps(LSB, 0.05, np.random.default_rng(5))
    large = trim.dac_steps(2 * LSB, 0.05, np.random.default_rng(5))
    np.testing.assert_allclose(large, 2 * small)
