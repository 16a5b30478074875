"""Trim search model"""

import numpy as np

CODES = 256
MID_CODE = 128
STEPS = 8


def output_level(code, offset, lsb, dnl=None):
    """Output minus trim target at a code, in volts.

    offset is the untrimmed output minus the target at the mid code, and each
    code step lowers the output by lsb plus the DAC's own step error.
    """
    level = offset - (code - MID_CODE) * lsb
    if dnl is not None:
        level = level + dnl[code]
    return level


def decision(code, offset, lsb, comparator_offset=0.0, dnl=None):
    """Comparator decision at a code: True when the output reads above the target."""
    return bool(output_level(code, offset, lsb, dnl) + comparator_offset > 0)


def search(decide):
    """Binary search as the trim logic runs it, given a decision for each trial code."""
    code = MID_CODE
    trial = MID_CODE
    for _ in range(STEPS):
        keep = decide(code)
        code = (code if keep else code & ~trial) | (trial >> 1)
        trial >>= 1
    return code


def dac_steps(lsb, step_sigma, generator):
    """Step error of each code of a binary-weighted DAC with unit mismatch.

    Bit b holds 2**b units, each with a relative error of step_sigma, so the
    error at a code is the sum of its bits' errors in volts.
    """
    bit_errors = [lsb * generator.normal(0.0, step_sigma, 2 ** bit).sum() for bit in range(STEPS)]
    codes = np.arange(CODES)
    weights = (codes[:, None] >> np.arange(STEPS)) & 1
    errors = weights @ np.asarray(bit_errors)
    return errors - errors[MID_CODE]
