# ------------------------------------------------------------------------------
# test_step.py    load-step figures on synthetic settling waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mystic_rail import ExtractionError, step

RISE, FALL, END = 20e-6, 60e-6, 100e-6
LEVEL, SHIFT = 1.2, 5e-3
DIP, TAU_RISE = 50e-3, 2e-6
BUMP, TAU_FALL = 30e-3, 1.5e-6


def response(time, dip=DIP, bump=BUMP):
    """vout drops by SHIFT at RISE and recovers it at FALL, each with a u exp(-u) transient."""
    u = np.clip((time - RISE) / TAU_RISE, 0, None)
    w = np.clip((time - FALL) / TAU_FALL, 0, None)
    rise = (time > RISE) * (SHIFT * (1 - np.exp(-u)) + dip * u * np.exp(-u))
    fall = (time > FALL) * (SHIFT * (1 - np.exp(-w)) + bump * w * np.exp(-w))
    return LEVEL - rise + fall


def peak(shift, height):
    u = 1 + shift / height
    return shift * (1 - np.exp(-u)) + height * u * np.exp(-u)


def grid(end=END):
    """Fine steps after each edge and coarse ones elsewhere, as a simulator places them."""
    pieces = [np.linspace(0, RISE, 21), RISE + np.linspace(0, 20e-6, 2001),
              np.linspace(RISE + 20e-6, FALL, 21), FALL + np.linspace(0, 20e-6, 2001),
              np.linspace(FALL + 20e-6, END, 41)]
    time = np.unique(np.concatenate(pieces))
    return time[time <= end]


def test_both_edges():
    time = grid()
    figures = step.load_step(time, response(time), RISE, FALL, END)
    settle_rise = (DIP * 10e-6 / TAU_RISE - SHIFT) * np.exp(-10e-6 / TAU_RISE)
    settle_fall = (BUMP * 10e-6 / TAU_FALL - SHIFT) * np.exp(-10e-6 / TAU_FALL)
    assert figures["undershoot_mv"] == pytest.approx(1000 * peak(SHIFT, DIP), rel=0.01)
    assert figures["overshoot_mv"] == pytest.approx(1000 * peak(SHIFT, BUMP), rel=0.01)
    assert figures["settle_rise_mv"] == pytest.approx(1000 * settle_rise, rel=0.01)
    assert figures["settle_fall_mv"] == pytest.approx(1000 * settle_fall, rel=0.01)


@pytest.mark.parametrize("dip, bump", [(30e-3, 50e-3), (50e-3, 30e-3)])
def test_unequal_edges(dip, bump):
    time = grid()
    figures = step.load_step(time, response(time, dip, bump), RISE, FALL, END)
    assert figures["undershoot_mv"] == pytest.approx(1000 * peak(SHIFT, dip), rel=0.01)
    assert figures["overshoot_mv"] == pytest.approx(1000 * peak(SHIFT, bump), rel=0.01)


def test_inverted_waveform():
    # rising on the load step and falling on its release: each edge still reads its excursion
    time = grid()
    figures = step.load_step(time, 2 * LEVEL - response(time), RISE, FALL, END)
    assert figures["undershoot_mv"] == pytest.approx(1000 * peak(SHIFT, DIP), rel=0.01)
    assert figures["overshoot_mv"] == pytest.approx(1000 * peak(SHIFT, BUMP), rel=0.01)


def test_level_shift_without_transient():
    # a plain step of 5 mV on each edge, no ringing
    time = grid()
    vout = LEVEL - SHIFT * ((time > RISE) & (time <= FALL))
    figures = step.load_step(time, vout, RISE, FALL, END)
    assert figures["undershoot_mv"] == pytest.approx(1000 * SHIFT, rel=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(1000 * SHIFT, rel=1e-6)


def test_truncated():
    time = grid(end=90e-6)
    with pytest.raises(ExtractionError, match="truncated"):
        step.load_step(time, response(time), RISE, FALL, END)


def test_empty_settling_window():
    time = grid()
    with pytest.raises(ExtractionError, match="empty window"):
        step.load_step(time, response(time), RISE, RISE + 5e-6, END)


def test_edge_before_data():
    time = grid()[grid() >= 25e-6]
    with pytest.raises(ExtractionError, match="before the waveform"):
        step.load_step(time, response(time), RISE, FALL, END)
