# ------------------------------------------------------------------------------
# psrr.py    supply rejection from an AC output response
# ------------------------------------------------------------------------------

import numpy as np

from mystic_rail import ExtractionError
from mystic_rail.waves import sweep


def psrr_db(frequency, response, at):
    """Rejection in dB at `at` Hz, for the output response to vin ac 1."""
    frequency, response = sweep(frequency, response, "PSRR")
    if not frequency[0] <= at <= frequency[-1]:
        raise ExtractionError(
            f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    with np.errstate(divide="ignore"):
        rejection = -20 * np.log10(np.abs(response))
    if not np.all(np.isfinite(rejection)):
        raise ExtractionError("output response is zero or not finite")
    return float(np.interp(np.log10(at), np.log10(frequency), rejection))
