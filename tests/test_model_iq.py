# ==============================================================================
# test_model_iq.py    I/Q balance equations on known spreads
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import mixer  # noqa: E402

PERIOD = 1 / 1.5e9


def pulses(widths, offsets, count=4):
    """Rise and fall times of four phases over count periods."""
    rises, falls = [], []
    for k, (width, offset) in enumerate(zip(widths, offsets)):
        centre = k * PERIOD / 4 + offset + PERIOD * np.arange(count)
        rises.append(centre - width / 2)
        falls.append(centre + width / 2)
    return rises, falls


def test_timing_reads_widths_and_offsets():
    widths = [PERIOD / 4 + 1e-12, PERIOD / 4, PERIOD / 4 - 2e-12, PERIOD / 4]
    offsets = [0.0, 0.5e-12, -0.3e-12, 0.2e-12]
    read_widths, read_offsets = mixer.pulse_timing(*pulses(widths, offsets), PERIOD)
    assert read_widths == pytest.approx(widths, abs=1e-16)
    assert read_offsets == pytest.approx(offsets, abs=1e-16)


def test_timing_takes_a_phase_that_starts_a_period_early():
    widths = [PERIOD / 4] * 4
    offsets = [0.0, 0.5e-12, 0.0, -0.2e-12]
    rises, falls = pulses(widths, offsets)
    # the window caught lo_90's pulse of the period before lo_0's first one
    rises[1], falls[1] = rises[1] - PERIOD, falls[1] - PERIOD
    _, read = mixer.pulse_timing(rises, falls, PERIOD)
    assert read == pytest.approx(offsets, abs=1e-16)


def test_ideal_pair_balances():
    widths = [PERIOD / 4] * 4
    ratio, phase = mixer.iq_balance(widths, [0.0] * 4, PERIOD, 1e-2, 1e-2, 2e3, 2e3)
    assert ratio == pytest.approx(1.0)
    assert phase == pytest.approx(0.0)
    assert mixer.image_rejection_db(ratio, phase) == math.inf


def test_width_difference_gives_its_gain_error():
    # 4.8 ps of I-less-Q width is the whole 0.2 dB budget
    widths = [PERIOD / 4 + 2.4e-12, PERIOD / 4 - 2.4e-12] * 2
    ratio, _ = mixer.iq_balance(widths, [0.0] * 4, PERIOD, 1e-2, 1e-2, 2e3, 2e3)
    share = 2.4e-12 / PERIOD
    exact = math.sin(math.pi * (0.25 + share)) / math.sin(math.pi * (0.25 - share))
    assert ratio == pytest.approx(exact, rel=1e-9)
    # first order, 1 + 2 pi e / T
    assert ratio == pytest.approx(1 + 2 * math.pi * share, rel=5e-4)
    assert 20 * math.log10(ratio) == pytest.approx(0.2, abs=0.01)


def test_spreads_multiply():
    widths = [PERIOD / 4] * 4
    ratio, phase = mixer.iq_balance(widths, [0.0] * 4, PERIOD, 1.01e-2, 1e-2,
                                    2e3 * 1.02, 2e3)
    assert ratio == pytest.approx(1.01 * 1.02)
    assert phase == pytest.approx(0.0, abs=1e-9)


def test_late_q_pulse_and_path_phases_add():
    delay = 1e-12
    offsets = [0.0, delay, 0.0, delay]
    y_q = 1e-2 * np.exp(1j * math.radians(0.5))
    z_t_q = 2e3 * np.exp(-1j * math.radians(0.2))
    _, phase = mixer.iq_balance([PERIOD / 4] * 4, offsets, PERIOD, 1e-2, y_q, 2e3, z_t_q)
    assert phase == pytest.approx(360 * delay / PERIOD + 0.3, abs=1e-9)


def test_image_rejection_of_known_errors():
    # 0.2 dB and 2 degrees together give about 33.6 dB
    ratio = 10 ** (0.2 / 20)
    assert mixer.image_rejection_db(ratio, 2.0) == pytest.approx(33.6, abs=0.1)
    # the wrong sideband reads negative
    assert mixer.image_rejection_db(1.0, 178.0) < -30


def test_unequal_pulse_counts_fail():
    rises, falls = pulses([PERIOD / 4] * 4, [0.0] * 4)
    rises[2] = rises[2][:-1]
    with pytest.raises(ValueError):
        mixer.pulse_timing(rises, falls, PERIOD)


def test_garbled_pulse_fails():
    rises, falls = pulses([PERIOD / 4] * 4, [0.0] * 4)
    falls[1][2] = rises[1][2] - 1e-12
    with pytest.raises(ValueError, match="falls before"):
        mixer.pulse_timing(rises, falls, PERIOD)


def test_pulse_gap_and_overlap_cost_alike():
    f_lo = 1.5e9
    assert mixer.gap_factor(0.0, f_lo) == pytest.approx(1.0)
    assert mixer.gap_factor(20e-12, f_lo) == pytest.approx(math.cos(math.pi * 0.03))
    # a gap's current reaches the next switch, so it costs what an overlap does
    assert mixer.gap_factor(-20e-12, f_lo) == pytest.approx(mixer.gap_factor(20e-12, f_lo))


def test_quarter_gain_is_3_db_under_the_quad():
    quad = mixer.conversion_gain(10e-3, 1.0, 2e3, 1.0)
    quarter = mixer.conversion_gain_quarter(10e-3, 1.0, 2e3, 1.0)
    assert mixer.db20(quad / quarter) == pytest.approx(3.01, abs=0.01)
