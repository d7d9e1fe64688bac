# ------------------------------------------------------------------------------
# psrr.py    supply rejection from an AC output response
# ------------------------------------------------------------------------------

import numpy as np

from mystic_rail import ExtractionError
from mystic_rail.waves import sweep

EDGE_TOLERANCE = 1e-6


def rejection_db(response):
    """Rejection in dB at each point of the output response to vin ac 1."""
    with np.errstate(divide="ignore"):
        rejection = -20 * np.log10(np.abs(response))
    if not np.all(np.isfinite(rejection)):
        raise ExtractionError("output response is zero or not finite")
    return rejection


def psrr_db(frequency, response, at):
    """Rejection in dB at `at` Hz, for the output response to vin ac 1."""
    frequency, response = sweep(frequency, response, "PSRR")
    if not frequency[0] <= at <= frequency[-1]:
        raise ExtractionError(
            f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    rejection = rejection_db(response)
    return float(np.interp(np.log10(at), np.log10(frequency), rejection))


def worst_psrr_db(frequency, response, low, high):
    """Lowest rejection in dB from `low` to `high` Hz, and where it falls.

    The sweep must cover the whole band. Its ends may miss a band edge by the
    rounding of a printed frequency (one part in 10^6).
    """
    frequency, response = sweep(frequency, response, "PSRR")
    if not 0 < low < high:
        raise ExtractionError(f"band {low:g} to {high:g} Hz is empty")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise ExtractionError(
            f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    rejection = rejection_db(response)

    # band edges interpolated on log frequency, samples between them as printed
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    log_frequency = np.log10(frequency)
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([np.interp(np.log10(low), log_frequency, rejection)],
                             rejection[inside],
                             [np.interp(np.log10(high), log_frequency, rejection)]))
    index = int(np.argmin(values))
    return float(values[index]), float(band[index])
