# ------------------------------------------------------------------------------
# trim.py    ladder law, successive approximation and the die population
# ------------------------------------------------------------------------------

import numpy as np

from mystic_rail.model import ModelError

CODES = 32
BITS = 5
TARGET = 1.2
LIMIT = 10e-3


# ---------------------------------------------------------------- ladder
def string_from_taps(vout, taps):
    """Upper string, the 31 ladder units and the lower string, as fractions of the total.

    taps[k] is the voltage at tap k. The tree carries no DC current, so the
    taps are an unloaded resistive string from vout to vss.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.size != CODES or not np.all(np.diff(taps) < 0) or not 0 < taps[-1] < taps[0] < vout:
        raise ModelError("tap voltages do not fall from vout to vss")
    upper = (vout - taps[0]) / vout
    units = -np.diff(taps) / vout
    lower = taps[-1] / vout
    return upper, units, lower


def ratio(upper, units, lower, code):
    """vfb/vout at a code: code 0 takes tap 0, nearest vout, for the lowest output."""
    units = np.asarray(units)
    total = upper + units.sum(axis=-1) + lower
    return (lower + units[..., code:].sum(axis=-1)) / total


def output(feedback, upper, units, lower, code):
    """vout that holds vfb at `feedback` volts."""
    return feedback / ratio(upper, units, lower, code)


# ---------------------------------------------------------------- search
def search(compare):
    """The successive approximation of the trim logic.

    compare(code) is high when vout at that code lies above the threshold,
    and then the trial bit is dropped.
    """
    code = trial = 1 << (BITS - 1)
    for _ in range(BITS):
        above = compare(code)
        code = ((code & ~trial) if above else code) | (trial >> 1)
        trial >>= 1
    return code
