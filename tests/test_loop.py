# ------------------------------------------------------------------------------
# test_loop.py    return ratio and phase margin on known loops
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mystic_rail import ExtractionError, loop

FREQUENCY = np.logspace(2, 10, 321)


def probe(frequency, driver, load, Vi, Ii):
    """Nodal model of a two-stage transconductor loop broken by a Tian probe.

    x (load side, + of Vi) drives node m through g2, m drives d through gm,
    and d returns to x through Vi. Ii is injected into x.
    Unknowns are v(x), v(d), v(m) and i(Vi), taken from x to d.
    """
    g2, r2, c2, gm = 1e-3, 100e3, 10e-12, 20e-6
    voltages, currents = [], []
    for f in frequency:
        s = 2j * np.pi * f
        matrix = np.array([
            [load(s), 0,         0,               1],
            [0,       driver(s), gm,             -1],
            [-g2,     0,         1 / r2 + s * c2, 0],
            [1,      -1,         0,               0],
        ], dtype=complex)
        x, d, m, current = np.linalg.solve(matrix, [Ii, 0, 0, Vi])
        voltages.append(x)
        currents.append(current)
    return np.array(voltages), np.array(currents)


def known_ratio(frequency, driver, load):
    s = 2j * np.pi * frequency
    return 1e-3 / (1 / 100e3 + s * 10e-12) * 20e-6 / (driver(s) + load(s))


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


# ------------------------------------------------------------------ return ratio

@pytest.mark.parametrize("driver, load", [
    (lambda s: 1 / 20e3 + s * 1e-12, lambda s: 1 / 50e3 + s * 2e-12),
    (lambda s: 1 / 200 + s * 5e-12, lambda s: 1 / 5e6 + s * 0.1e-12),
])
def test_tian_ratio_independent_of_impedances(driver, load):
    v1, i1 = probe(FREQUENCY, driver, load, 1, 0)
    v2, i2 = probe(FREQUENCY, driver, load, 0, 1)
    ratio = loop.return_ratio(v1, i1, v2, i2)
    assert np.allclose(ratio, known_ratio(FREQUENCY, driver, load), rtol=1e-6, atol=0)


# ------------------------------------------------------------------ phase margin

def test_two_pole_margin():
    # T0 100, poles at 1 kHz and 1 MHz: |T| = 1 solves a quadratic in f^2
    gain, first, second = 100.0, 1e3, 1e6
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    frequency = np.logspace(1, 9, 161)
    margin, unity = loop.phase_margin(frequency, two_pole(frequency, gain, first, second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(crossing, rel=0.01)


def test_three_pole_margin():
    # three poles at 1 MHz with T0 = 2^1.5 cross at exactly 1 MHz with 45 degrees
    frequency = np.logspace(3, 9, 121)
    ratio = 2**1.5 / (1 + 1j * frequency / 1e6) ** 3
    margin, unity = loop.phase_margin(frequency, ratio)
    assert margin == pytest.approx(45, abs=0.5)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_positive_feedback_reads_no_margin():
    frequency = np.logspace(1, 9, 161)
    margin, _ = loop.phase_margin(frequency, -two_pole(frequency, 100.0, 1e3, 1e6))
    assert margin < 1


def crossing_loop(phases):
    """|T| crosses 1 at 1, 10 and 100 kHz with the given phases in degrees."""
    frequency = np.logspace(1, 8, 141)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [1, 3, 3.5, 4, 4.5, 5, 8], [40, 0, -6, 0, 6, 0, -60])
    phase = np.interp(decades, [1, 3, 4, 5, 8], [-90, *phases, -170])
    return frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, worst, at", [
    ((-150, -135, -120), 30, 1e3),
    ((-120, -135, -150), 30, 1e5),
])
def test_worst_of_several_crossings(phases, worst, at):
    frequency, ratio = crossing_loop(phases)
    assert len(loop.crossings(frequency, ratio)) == 3
    margin, unity = loop.phase_margin(frequency, ratio)
    assert margin == pytest.approx(worst, abs=0.5)
    assert unity == pytest.approx(at, rel=0.01)


# ------------------------------------------------------------------ no crossing

def test_starts_below_unity():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(ExtractionError, match="lowest frequency"):
        loop.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_never_falls_below_unity():
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(ExtractionError, match="highest frequency"):
        loop.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 1e6))


# ------------------------------------------------------------------ lowest phase

def conditional_loop(frequency, gain=1e5):
    """Three poles at 1 kHz under a double zero at 20 kHz."""
    s = 1j * frequency
    return gain * (1 + s / 20e3) ** 2 / (1 + s / 1e3) ** 3


def test_conditionally_stable_loop():
    # phase -3 atan(f/p) + 2 atan(f/z) is lowest where f^2 = p z (3z - 2p) / (2z - 3p)
    first, zero = 1e3, 20e3
    dip = np.sqrt(first * zero * (3 * zero - 2 * first) / (2 * zero - 3 * first))
    expected = np.degrees(2 * np.arctan(dip / zero) - 3 * np.arctan(dip / first))
    frequency = np.logspace(1, 8, 141)
    ratio = conditional_loop(frequency)
    assert abs(ratio[np.argmin(np.abs(frequency - dip))]) > 100
    lowest, at = loop.lowest_phase(frequency, ratio)
    assert expected == pytest.approx(-208.34, abs=0.01)
    assert lowest == pytest.approx(expected, abs=0.1)
    assert at == pytest.approx(dip, rel=0.05)
    margin, _ = loop.phase_margin(frequency, ratio)
    assert margin > 60


def test_clean_loop_lowest_at_crossover():
    # three poles at 1 MHz with T0 = 2^1.5 cross at 1 MHz with -135 degrees
    frequency = np.logspace(3, 9, 121)
    lowest, at = loop.lowest_phase(frequency, 2**1.5 / (1 + 1j * frequency / 1e6) ** 3)
    assert lowest == pytest.approx(-135, abs=0.5)
    assert at == pytest.approx(1e6, rel=0.01)


def test_clean_two_pole_loop():
    frequency = np.logspace(1, 9, 161)
    ratio = two_pole(frequency, 100.0, 1e3, 1e6)
    margin, _ = loop.phase_margin(frequency, ratio)
    lowest, _ = loop.lowest_phase(frequency, ratio)
    assert lowest == pytest.approx(margin - 180, abs=1e-9)
    assert -180 < lowest < -90


def dipping_loop(dips):
    """|T| above 1 up to 1 MHz, phase dipping at 1 kHz and 100 kHz."""
    frequency = np.logspace(1, 8, 141)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [1, 6, 8], [80, 0, -40])
    phase = np.interp(decades, [1, 3, 4, 5, 6, 8], [-90, dips[0], -150, dips[1], -120, -170])
    return frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("dips, lowest, at", [
    ((-200, -190), -200, 1e3),
    ((-190, -200), -200, 1e5),
])
def test_deeper_of_two_dips(dips, lowest, at):
    frequency, ratio = dipping_loop(dips)
    found, where = loop.lowest_phase(frequency, ratio)
    assert found == pytest.approx(lowest, abs=1e-6)
    assert where == pytest.approx(at, rel=1e-6)


def test_dip_below_unity_not_counted():
    # |T| < 1 from 1 to 10 kHz, where the phase falls to -250 degrees
    frequency = np.logspace(1, 8, 141)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [1, 3, 3.5, 4, 5, 8], [40, 0, -6, 0, 0.5, -60])
    phase = np.interp(decades, [1, 3, 3.5, 4, 8], [-90, -150, -250, -160, -160])
    ratio = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    lowest, _ = loop.lowest_phase(frequency, ratio)
    assert lowest == pytest.approx(-160, abs=1)


def test_lowest_phase_of_truncated_sweep():
    frequency = np.logspace(1, 4.5, 71)
    with pytest.raises(ExtractionError, match="highest frequency"):
        loop.lowest_phase(frequency, conditional_loop(frequency))


def test_lowest_phase_of_garbled_sweep():
    frequency = np.logspace(1, 8, 141)
    ratio = conditional_loop(frequency)
    ratio[70] = np.nan
    with pytest.raises(ExtractionError, match="not finite"):
        loop.lowest_phase(frequency, ratio)
    with pytest.raises(ExtractionError, match="two points"):
        loop.lowest_phase(frequency, ratio[:-1])
