# ------------------------------------------------------------------------------
# test_psrr.py    supply rejection on a first-order response
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mystic_rail import ExtractionError, psrr

FREQUENCY = np.logspace(1, 8, 71)


def low_pass(frequency, corner=1e3):
    return 1 / (1 + 1j * frequency / corner)


@pytest.mark.parametrize("at", [3e3, 47e3])
def test_first_order(at):
    expected = 10 * np.log10(1 + (at / 1e3) ** 2)
    assert psrr.psrr_db(FREQUENCY, low_pass(FREQUENCY), at) == pytest.approx(expected, abs=0.1)


def test_outside_sweep():
    frequency = np.logspace(1, 5, 41)
    with pytest.raises(ExtractionError, match="outside the sweep"):
        psrr.psrr_db(frequency, low_pass(frequency), 1e6)
