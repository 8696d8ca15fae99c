# ==============================================================================
# test_measure_iq.py    Known answers for the I/Q measurement
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402
from test_measure import uneven_time  # noqa: E402

F_RF, F_IF = 1.505e9, 5e6
START, STOP = 0.2e-6, 0.6e-6
AMPLITUDE = 0.01


def outputs(gain_i=10.0, gain_q=10.0, phase_q_deg=90.0, points=120000):
    """RF at the pins and I and Q at the IF, Q leading I by phase_q_deg."""
    time = uneven_time(STOP, points)
    rf = AMPLITUDE * np.cos(2 * math.pi * F_RF * time)
    omega = 2 * math.pi * F_IF * time
    out_i = gain_i * AMPLITUDE * np.cos(omega)
    out_q = gain_q * AMPLITUDE * np.cos(omega + math.radians(phase_q_deg))
    return time, rf, out_i, out_q


def figures(*signals):
    time, rf, out_i, out_q = signals
    return measure.iq_figures(*measure.iq_phasors(time, rf, out_i, out_q, F_RF, F_IF, START, STOP))


def test_ideal_pair_keeps_the_wanted_side():
    result = figures(*outputs())
    assert result["gain_i_db"] == pytest.approx(20, abs=0.01)
    assert result["gain_q_db"] == pytest.approx(20, abs=0.01)
    assert result["iq_gain_error_db"] == pytest.approx(0, abs=0.01)
    assert result["iq_phase_error_deg"] == pytest.approx(0, abs=0.05)
    assert result["image_rejection_db"] > 50


def test_swapped_q_lands_on_the_wrong_side():
    # vg_q_p and vg_q_m swapped: Q lags I, the other sideband is kept
    result = figures(*outputs(phase_q_deg=-90))
    assert result["image_rejection_db"] < -50
    assert abs(result["iq_phase_error_deg"]) == pytest.approx(180, abs=0.05)


def test_swapped_i_and_q_lands_on_the_wrong_side():
    time, rf, out_i, out_q = outputs()
    result = figures(time, rf, out_q, out_i)
    assert result["image_rejection_db"] < -50


def test_gain_error_of_known_size():
    result = figures(*outputs(gain_q=10 / 10 ** (0.2 / 20)))
    assert result["iq_gain_error_db"] == pytest.approx(0.2, abs=0.005)
    ratio = 10 ** (0.2 / 20)
    expected = 20 * math.log10((1 + ratio) / (ratio - 1))
    assert result["image_rejection_db"] == pytest.approx(expected, abs=0.1)


def test_phase_error_of_known_size():
    result = figures(*outputs(phase_q_deg=92.0))
    assert result["iq_phase_error_deg"] == pytest.approx(2.0, abs=0.02)
    expected = -20 * math.log10(math.tan(math.radians(1.0)))
    assert result["image_rejection_db"] == pytest.approx(expected, abs=0.1)


def test_missing_output_fails():
    time, rf, out_i, out_q = outputs()
    with pytest.raises(measure.MeasureError, match="Q output"):
        measure.iq_phasors(time, rf, out_i, out_q[:-10], F_RF, F_IF, START, STOP)


def test_garbled_output_fails():
    time, rf, out_i, out_q = outputs()
    out_i = out_i.copy()
    out_i[500] = np.nan
    with pytest.raises(measure.MeasureError, match="I output"):
        measure.iq_phasors(time, rf, out_i, out_q, F_RF, F_IF, START, STOP)


def test_silent_output_fails():
    time, rf, out_i, _ = outputs()
    with pytest.raises(measure.MeasureError, match="no IF tone"):
        measure.iq_phasors(time, rf, out_i, np.zeros_like(time), F_RF, F_IF, START, STOP)


def test_window_of_broken_periods_fails():
    time, rf, out_i, out_q = outputs()
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        measure.iq_phasors(time, rf, out_i, out_q, F_RF, F_IF, START, STOP - 37e-9)
