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


# ------------------------------------------------------------------ worst over a band

def high_pass(frequency, corner=1e7):
    s = 1j * frequency / corner
    return s / (1 + s)


@pytest.mark.parametrize("response, at", [(low_pass, 1e6), (high_pass, 1e8)])
def test_worst_at_band_edge(response, at):
    expected = -20 * np.log10(np.abs(response(np.array([at]))[0]))
    worst, where = psrr.worst_psrr_db(FREQUENCY, response(FREQUENCY), 1e6, 1e8)
    assert worst == pytest.approx(expected, abs=0.01)
    assert where == pytest.approx(at, rel=1e-9)


def test_high_pass_inside_band():
    # 20 dB at 1 MHz for a corner of 10 MHz: 10 log10(1 + 10^2)
    worst, _ = psrr.worst_psrr_db(FREQUENCY, high_pass(FREQUENCY), 1e5, 1e6)
    assert worst == pytest.approx(10 * np.log10(101), abs=0.01)


def notched(dips):
    """Rejection of 30 dB with dips near 3 and 30 MHz, and 2 dB near 300 kHz."""
    frequency = np.logspace(4, 9, 101)
    decades = np.log10(frequency)
    rejection = np.interp(decades, [4, 5.3, 5.5, 5.7, 6, 6.5, 7, 7.5, 8, 9],
                          [30, 30, 2, 30, 30, dips[0], 30, dips[1], 30, 30])
    return frequency, 10 ** (-rejection / 20) * np.exp(-1j * decades)


@pytest.mark.parametrize("dips, worst, at", [
    ((8, 5), 5, 10**7.5),
    ((5, 8), 5, 10**6.5),
])
def test_deeper_of_two_dips(dips, worst, at):
    frequency, response = notched(dips)
    found, where = psrr.worst_psrr_db(frequency, response, 1e6, 1e8)
    assert found == pytest.approx(worst, abs=0.01)
    assert where == pytest.approx(at, rel=1e-6)


@pytest.mark.parametrize("low, high", [(1e6, 2e8), (5e3, 1e8), (1e6, 1e6), (1e8, 1e6)])
def test_band_not_covered(low, high):
    frequency, response = notched((8, 5))
    with pytest.raises(ExtractionError, match="cover|empty"):
        psrr.worst_psrr_db(frequency[frequency <= 1e8], response[frequency <= 1e8], low, high)


def test_printed_end_of_sweep():
    frequency = np.logspace(2, 8, 61)
    frequency[-1] = 99999999.9
    worst, _ = psrr.worst_psrr_db(frequency, low_pass(frequency), 1e6, 1e8)
    assert worst == pytest.approx(10 * np.log10(1 + 1e3**2), abs=0.01)


def test_garbled_response():
    response = low_pass(FREQUENCY)
    response[50] = np.nan
    with pytest.raises(ExtractionError, match="not finite"):
        psrr.worst_psrr_db(FREQUENCY, response, 1e6, 1e8)
    with pytest.raises(ExtractionError, match="two points"):
        psrr.worst_psrr_db(FREQUENCY, response[:-1], 1e6, 1e8)
