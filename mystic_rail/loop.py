# ------------------------------------------------------------------------------
# loop.py    return ratio and phase margin from a Tian probe
# ------------------------------------------------------------------------------
#
# Probe, as placed in a deck at the break from driving node d to loading node x:
#
#     vprobe x d dc 0 ac 1
#     iprobe 0 x dc 0 ac 0
#
# Run 1 (vprobe ac 1, iprobe ac 0) gives v1 = v(x) and i1 = i(vprobe). Run 2
# (vprobe ac 0, iprobe ac 1) gives v2 and i2. ngspice gives i(vprobe) as the
# current into its + terminal (x), through the source to d.
#
# Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal
# stability", IEEE Circuits and Devices Magazine, 2001:
#
#     k = 2 (i1 v2 - v1 i2) + v1 + i2
#     T = k / (1 - k)
#
# T is the return ratio, positive at low frequency for negative feedback.

import numpy as np

from mystic_rail import ExtractionError
from mystic_rail.waves import sweep


def return_ratio(v1, i1, v2, i2):
    k = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = k / (1.0 - k)
    if not np.all(np.isfinite(ratio)):
        raise ExtractionError("return ratio is not finite (1 - k = 0)")
    return ratio


def unwrapped_phase(ratio):
    """Phase in degrees, unwrapped from the lowest frequency."""
    phase = np.unwrap(np.angle(ratio))

    # The first point is placed in (-270, 90] degrees. A loop with negative T
    # at low frequency (positive feedback) then starts near -180 and reads a
    # margin near zero or below, never near 180.
    if phase[0] > np.pi / 2:
        phase -= 2 * np.pi
    return np.degrees(phase)


def crossings(frequency, ratio):
    """Every |T| = 1 crossing as (frequency, margin in degrees)."""
    frequency, ratio = sweep(frequency, ratio, "loop gain")
    magnitude_db = 20 * np.log10(np.abs(ratio))
    if not np.all(np.isfinite(magnitude_db)):
        raise ExtractionError("loop gain is zero or not finite")
    if magnitude_db[0] <= 0:
        raise ExtractionError(f"|T| is {magnitude_db[0]:.2f} dB at the lowest frequency, not above 1")
    if magnitude_db[-1] >= 0:
        raise ExtractionError(f"|T| is {magnitude_db[-1]:.2f} dB at the highest frequency, not below 1")
    phase = unwrapped_phase(ratio)
    log_frequency = np.log10(frequency)

    # interpolate on log frequency
    found = []
    above = magnitude_db >= 0
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        crossing = log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k])
        phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
        found.append((10**crossing, 180.0 + phase_at))
    return found


def phase_margin(frequency, ratio):
    """Worst margin over all crossings, and the frequency where it falls."""
    unity, margin = min(crossings(frequency, ratio), key=lambda item: item[1])
    return margin, unity


def lowest_phase(frequency, ratio):
    """Lowest unwrapped phase in degrees where |T| > 1, and its frequency.

    The phase at each |T| = 1 crossing counts as well, so a loop whose phase
    falls steadily gives its margin less 180 degrees.
    """
    found = crossings(frequency, ratio)
    frequency, ratio = sweep(frequency, ratio, "loop gain")
    phase = unwrapped_phase(ratio)
    above = np.abs(ratio) > 1
    candidates = [(float(f), float(p)) for f, p in zip(frequency[above], phase[above])]
    candidates += [(unity, margin - 180.0) for unity, margin in found]
    at, lowest = min(candidates, key=lambda item: item[1])
    return lowest, at
