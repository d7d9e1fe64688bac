# ------------------------------------------------------------------------------
# trim.py    ladder law, successive approximation and the die population
# ------------------------------------------------------------------------------

import numpy as np

from mystic_rail.model import ModelError

CODES = 32
BITS = 5
TARGET = 1.2
DIES = 500
DIE_SEED = 20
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


# ---------------------------------------------------------------- population
def population(nominal, spread, feedback, load_drop, dies=DIES, seed=DIE_SEED):
    """Trim `dies` mismatched dies and judge each from 0 to 5 mA.

    nominal is (upper, units, lower) of the typical string. spread holds the
    relative sigma of one unit and of each string, and the covariance of the
    offset at vfb at no load and at 5 mA, as the mismatch runs give them.
    feedback is the nominal vfb at no load; load_drop the model's fall of vout
    from 0 to 5 mA.
    """
    upper, units, lower = nominal
    generator = np.random.default_rng(seed)
    die_units = units * (1 + spread["unit"] * generator.standard_normal((dies, units.size)))
    die_upper = upper * (1 + spread["upper"] * generator.standard_normal(dies))
    die_lower = lower * (1 + spread["lower"] * generator.standard_normal(dies))
    offsets = generator.multivariate_normal([0.0, 0.0], spread["offset"], size=dies)
    step = output(feedback, upper, units, lower, 17) - output(feedback, upper, units, lower, 16)
    threshold = TARGET + step / 2

    codes = np.zeros(dies, dtype=int)
    errors = np.zeros(dies)
    for die in range(dies):
        string = (die_upper[die], die_units[die], die_lower[die])
        at_rest = feedback + offsets[die, 0]
        codes[die] = search(lambda code: output(at_rest, *string, code) > threshold)
        unloaded = output(at_rest, *string, codes[die])
        loaded = output(feedback + offsets[die, 1], *string, codes[die]) - load_drop
        errors[die] = max(abs(unloaded - TARGET), abs(loaded - TARGET))
    return {
        "yield_pct": 100.0 * np.mean(errors <= LIMIT),
        "code_spread": float(np.std(codes)),
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
        "worst_error_mv": 1e3 * float(errors.max()),
        "threshold_v": threshold,
        "codes": codes,
        "errors_mv": 1e3 * errors,
    }


def spread_from_dies(vouts, taps, offsets_rest, offsets_loaded):
    """Relative sigmas of the string and the offset covariance over the dies."""
    strings = [string_from_taps(vout, tap) for vout, tap in zip(vouts, taps)]
    uppers = np.array([string[0] for string in strings])
    units = np.array([string[1] for string in strings])
    lowers = np.array([string[2] for string in strings])
    offsets = np.vstack([offsets_rest, offsets_loaded]).T
    return {
        "unit": float(np.std(units / units.mean(axis=0), ddof=1)),
        "upper": float(np.std(uppers / uppers.mean(), ddof=1)),
        "lower": float(np.std(lowers / lowers.mean(), ddof=1)),
        "offset": np.cov(offsets, rowvar=False),
    }
