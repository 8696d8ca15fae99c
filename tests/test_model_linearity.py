# ==============================================================================
# test_model_linearity.py    Known answers for the model's linearity terms
# ==============================================================================

import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import characterise  # noqa: E402
import measure  # noqa: E402

# Scaled tone plan: LO 100 MHz, tones 5 and 7.5 MHz above it, one beat window
F_LO = 100e6
F_RF1 = 105e6
F_RF2 = 107.5e6
START = 0.1e-6
STOP = 0.5e-6
STIMULUS = {"f_lo": F_LO, "f_rf1": F_RF1, "f_rf2": F_RF2, "p_rf": -40.0,
            "t_start": START, "t_stop": STOP}


def uniform_time(stop=0.6e-6, step=0.1e-9):
    return np.arange(0.0, stop + step / 2, step)


def tones(time, phasors):
    """Real signal from a {frequency: peak phasor} map."""
    signal = np.zeros_like(time)
    for frequency, phasor in phasors.items():
        signal += np.real(phasor * np.exp(2j * math.pi * frequency * time))
    return signal


def rf_current(time):
    """RF current with both third-order products at unequal, known phases."""
    return tones(time, {F_RF1: 1e-3, F_RF2: 1e-3 * cmath.exp(0.7j),
                        2 * F_RF1 - F_RF2: 2e-6 * cmath.exp(-1.1j),
                        2 * F_RF2 - F_RF1: 3e-6 * cmath.exp(2.3j)})


def converted(time, signal, lo_phase):
    """Commutation by the LO fundamental at any phase, sum products included."""
    return signal * np.cos(2 * math.pi * F_LO * time + lo_phase)


def if_product(time, frequency, tone_phasor, ratio):
    """IF product of a given ratio to a converted tone's phasor."""
    return tones(time, {frequency: ratio * tone_phasor})


# ==============================================================================
# The quad's share
# ==============================================================================

@pytest.mark.parametrize("lo_phase", [0.0, 1.3, -2.6])
def test_quad_ratio_is_zero_for_a_linear_commutation(lo_phase):
    time = uniform_time()
    i_rf = rf_current(time)
    i_if = converted(time, i_rf, lo_phase)
    r_quad = characterise.quad_ratio(time, i_rf, i_if, F_LO, F_RF1, F_RF2, START, STOP)
    assert r_quad < 1e-5 * 2e-3


@pytest.mark.parametrize("lo_phase", [0.4, -2.0])
def test_quad_ratio_finds_its_own_product_whatever_the_lo_phase(lo_phase):
    time = uniform_time()
    i_rf = rf_current(time)
    i_if = converted(time, i_rf, lo_phase)
    # the converted tone's phasor is half the RF phasor, rotated back by the LO
    tone_if = 0.5e-3 * cmath.exp(-1j * lo_phase)
    i_if += if_product(time, 2 * F_RF1 - F_RF2 - F_LO, tone_if, 4e-3 * cmath.exp(0.9j))
    r_quad = characterise.quad_ratio(time, i_rf, i_if, F_LO, F_RF1, F_RF2, START, STOP)
    assert r_quad == pytest.approx(4e-3, rel=1e-3)


def test_quad_ratio_is_not_the_ratio_of_magnitudes():
    # the quad's product cancels the transconductor's at the lower product
    time = uniform_time()
    i_rf = rf_current(time)
    i_if = converted(time, i_rf, 0.0)
    tone_if = 0.5e-3
    ratio_rf = 2e-6 * cmath.exp(-1.1j) / 1e-3
    i_if += if_product(time, 2 * F_RF1 - F_RF2 - F_LO, tone_if, -2 * ratio_rf)
    r_quad = characterise.quad_ratio(time, i_rf, i_if, F_LO, F_RF1, F_RF2, START, STOP)
    assert r_quad == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("order", [(F_RF1, F_RF2), (F_RF2, F_RF1)])
@pytest.mark.parametrize("lower, upper", [(1e-3, 5e-3), (5e-3, 1e-3)])
def test_quad_ratio_keeps_the_worse_product_in_both_orders(order, lower, upper):
    time = uniform_time()
    i_rf = rf_current(time)
    i_if = converted(time, i_rf, 0.0)
    i_if += if_product(time, 2 * F_RF1 - F_RF2 - F_LO, 0.5e-3, lower)
    i_if += if_product(time, 2 * F_RF2 - F_RF1 - F_LO, 0.5e-3 * cmath.exp(0.7j), upper)
    r_quad = characterise.quad_ratio(time, i_rf, i_if, F_LO, *order, START, STOP)
    assert r_quad == pytest.approx(5e-3, rel=1e-3)


def test_quad_ratio_refuses_tones_under_the_lo():
    time = uniform_time()
    i_rf = rf_current(time)
    with pytest.raises(measure.MeasureError):
        characterise.quad_ratio(time, i_rf, i_rf, 106e6, F_RF1, F_RF2, START, STOP)


def test_quad_ratio_refuses_a_missing_tone():
    time = uniform_time()
    with pytest.raises(measure.MeasureError):
        characterise.quad_ratio(time, np.zeros_like(time), np.zeros_like(time),
                                F_LO, F_RF1, F_RF2, START, STOP)


# ==============================================================================
# Transconductor and TIA terms
# ==============================================================================

def cubic(x, slope, curvature):
    return slope * x - curvature * x**3


def test_gm_term_of_a_cubic():
    # equal tones of amplitude A: intercept sqrt(4 a1 / (3 a3))
    time = uniform_time(0.1e-6, 5e-12)
    stimulus = {"f_rf1": 1.50e9, "f_rf2": 1.55e9, "t_start": 20e-9, "t_stop": 60e-9}
    pin = 0.02 * (np.cos(2 * math.pi * 1.50e9 * time) + np.cos(2 * math.pi * 1.55e9 * time))
    table = {"time": time, "pin": pin, "i_out": cubic(pin, 10e-3, 4e-3)}
    assert characterise.gm_term(table, stimulus) == pytest.approx(math.sqrt(4 * 10 / 12),
                                                                  rel=2e-3)


def tia_table(amplitude, vcm_if=0.45, vcm_vg=0.30):
    time = uniform_time(1.3e-6, 0.5e-9)
    drive = amplitude * (np.cos(2 * math.pi * 5e6 * time) + np.cos(2 * math.pi * 7.5e6 * time))
    out = cubic(drive, 1.0, 0.5)
    return {"time": time, "if_p": vcm_if + out / 2, "if_m": vcm_if - out / 2,
            "vg_p": np.full_like(time, vcm_vg), "vg_m": np.full_like(time, vcm_vg)}


TIA_STIMULUS = {"f_if1": 5e6, "f_if2": 7.5e6, "t_start": 0.4e-6, "t_stop": 1.2e-6}


def test_tia_term_refers_the_output_to_the_pins():
    # output intercept sqrt(4 / 1.5), divided by the linear gain
    table = tia_table(0.02)
    intercept = math.sqrt(4 / 1.5)
    assert characterise.tia_term(table, TIA_STIMULUS, 1.0) == pytest.approx(intercept, rel=2e-3)
    assert characterise.tia_term(table, TIA_STIMULUS, 16.0) == pytest.approx(intercept / 16,
                                                                             rel=2e-3)


def test_tia_term_refuses_a_latched_tia():
    with pytest.raises(measure.MeasureError):
        characterise.tia_term(tia_table(0.02, vcm_if=0.05), TIA_STIMULUS, 15.6)


def test_tia_term_refuses_a_gain_that_is_not_positive():
    with pytest.raises(ValueError):
        characterise.tia_term(tia_table(0.02), TIA_STIMULUS, 0.0)


def test_tia_term_refuses_a_product_above_its_tone():
    table = tia_table(0.02)
    time = table["time"]
    table["if_p"] = table["if_p"] + 0.1 * np.cos(2 * math.pi * 2.5e6 * time)
    with pytest.raises(ValueError):
        characterise.tia_term(table, TIA_STIMULUS, 15.6)


# ==============================================================================
# Whole-circuit figures
# ==============================================================================

def whole_table(vcm_if=0.45):
    """Whole run of known gain 16, an output product of -80 dBc and a quad
    product of 1e-3 on the lower tone."""
    time = uniform_time()
    pin = tones(time, {F_RF1: 0.01, F_RF2: 0.01j})
    i_rf = rf_current(time)
    i_if = converted(time, i_rf, 0.5)
    i_if += if_product(time, 2 * F_RF1 - F_RF2 - F_LO, 0.5e-3 * cmath.exp(-0.5j), 1e-3)
    out = tones(time, {F_RF1 - F_LO: 0.16, F_RF2 - F_LO: 0.16,
                       2 * F_RF1 - F_RF2 - F_LO: 0.16e-4})
    return {"time": time, "pin": pin, "i_rf": i_rf, "i_if": i_if,
            "if_p": vcm_if + out / 2, "if_m": vcm_if - out / 2,
            "vg_p": np.full_like(time, 0.30), "vg_m": np.full_like(time, 0.30)}


def test_whole_measures_of_a_known_run():
    figures = characterise.whole_measures(whole_table(), STIMULUS)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(16), abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(-40 + 40, abs=1e-2)
    assert figures["amplitude"] == pytest.approx(0.01, rel=1e-4)
    assert figures["a_quad"] == pytest.approx(0.01 / math.sqrt(1e-3), rel=2e-3)
    assert figures["vcm_if"] == pytest.approx(0.45, abs=1e-6)
    assert figures["vcm_vg"] == pytest.approx(0.30, abs=1e-6)


def test_whole_measures_leave_out_figures_when_latched():
    figures = characterise.whole_measures(whole_table(vcm_if=0.05), STIMULUS)
    assert "gain_db" not in figures
    assert "iip3_dbm" not in figures
    assert "a_quad" not in figures


def test_whole_measures_refuse_a_missing_vector():
    table = whole_table()
    del table["i_if"]
    with pytest.raises(measure.MeasureError):
        characterise.whole_measures(table, STIMULUS)


class FinishedRun:
    """Stands for a finished run whose folder holds a written table."""

    def __init__(self, folder, figures):
        self.folder = folder
        self.figures = figures

    def result(self, expect=()):
        missing = [key for key in expect if key not in self.figures]
        if missing:
            raise characterise.RunError(f"no value for {', '.join(missing)}")
        return self.figures


def test_whole_figures_refuse_a_garbled_table(tmp_path):
    (tmp_path / "tran.txt").write_text("time pin i_rf\n0 1 2\n1e-9 x 3\n")
    with pytest.raises(characterise.RunError):
        characterise.whole_figures(FinishedRun(tmp_path, STIMULUS))


def test_whole_figures_refuse_a_missing_table(tmp_path):
    with pytest.raises(characterise.RunError):
        characterise.whole_figures(FinishedRun(tmp_path, STIMULUS))


def test_whole_figures_refuse_a_missing_stimulus(tmp_path):
    stimulus = dict(STIMULUS)
    del stimulus["f_lo"]
    with pytest.raises(characterise.RunError):
        characterise.whole_figures(FinishedRun(tmp_path, stimulus))


# ==============================================================================
# Out-of-band terms
# ==============================================================================

BLOCKER_STIMULUS = {"f_if1": 55e6, "f_if2": 105e6, "t_start": 0.4e-6, "t_stop": 0.6e-6}


def test_gm_term_out_of_band_reads_the_lower_product_alone():
    # a cubic with an extra upper product: only 2 f1 - f2 counts out of band
    time = uniform_time(0.5e-6, 20e-12)
    stimulus = {"f_rf1": 1.555e9, "f_rf2": 1.605e9, "t_start": 0.2e-6, "t_stop": 0.4e-6}
    pin = 0.02 * (np.cos(2 * math.pi * 1.555e9 * time) + np.cos(2 * math.pi * 1.605e9 * time))
    current = cubic(pin, 10e-3, 4e-3) + 1e-6 * np.cos(2 * math.pi * 1.655e9 * time)
    table = {"time": time, "pin": pin, "i_out": current}
    intercept = math.sqrt(4 * 10 / 12)
    assert characterise.gm_term(table, stimulus, out_of_band=True) == pytest.approx(intercept,
                                                                                    rel=2e-3)
    assert characterise.gm_term(table, stimulus) < intercept


def blocker_table(ratio, tone=0.05, vcm_if=0.45):
    """TIA output with the near blocker at tone and its product at ratio of it."""
    time = uniform_time(0.7e-6, 0.05e-9)
    out = (tone * np.cos(2 * math.pi * 55e6 * time) + 0.5 * tone * np.cos(2 * math.pi * 105e6 * time)
           + ratio * tone * np.cos(2 * math.pi * 5e6 * time + 0.4))
    return {"time": time, "if_p": vcm_if + out / 2, "if_m": vcm_if - out / 2,
            "vg_p": np.full_like(time, 0.30), "vg_m": np.full_like(time, 0.30)}


@pytest.mark.parametrize("gain, z_t", [(16.0, 1800.0), (12.0, 2400.0)])
def test_tia_blocker_term_refers_current_and_product_to_the_pins(gain, z_t):
    current = 50e-6
    ratio = 1e-3
    blocker_pin = 2 * current * z_t / gain
    product_pin = ratio * 0.05 / gain
    expected = math.sqrt(blocker_pin ** 3 / product_pin)
    term = characterise.tia_blocker_term(blocker_table(ratio), BLOCKER_STIMULUS, gain, z_t, current)
    assert term == pytest.approx(expected, rel=2e-3)


def test_tia_blocker_term_refuses_a_latched_tia_and_bad_inputs():
    with pytest.raises(measure.MeasureError):
        characterise.tia_blocker_term(blocker_table(1e-3, vcm_if=1.4), BLOCKER_STIMULUS, 16.0,
                                      1800.0, 50e-6)
    with pytest.raises(ValueError):
        characterise.tia_blocker_term(blocker_table(1e-3), BLOCKER_STIMULUS, 16.0, 0.0, 50e-6)


def test_lower_product_refuses_broken_beat_periods():
    time = uniform_time(0.7e-6, 0.05e-9)
    signal = np.cos(2 * math.pi * 55e6 * time)
    with pytest.raises(measure.MeasureError):
        characterise.lower_product(time, signal, 55e6, 105e6, 0.4e-6, 0.59e-6)


# ==============================================================================
# The quad's blocker term
# ==============================================================================

# Scaled blocker plan: LO 100 MHz, blockers 5.5 and 10.5 MHz above it, so the
# lower product lands 0.5 MHz above the LO; the window holds 5 beat periods
F_NEAR = 105.5e6
F_FAR = 110.5e6
F_LOWER = 2 * F_NEAR - F_FAR
BLOCKER_START = 2e-6
BLOCKER_STOP = 4e-6
QUAD_STIMULUS = {"f_lo": F_LO, "f_rf1": F_NEAR, "f_rf2": F_FAR, "t_start": BLOCKER_START,
                 "t_stop": BLOCKER_STOP}


def blocker_current(time):
    """RF current of two blockers with a small lower product of its own."""
    return tones(time, {F_NEAR: 1e-3, F_FAR: 1e-3 * cmath.exp(0.3j),
                        F_LOWER: 1e-7 * cmath.exp(1.9j)})


Z_BB = 480.0


def quad_table(time, lo_phase, ratio, tia_product=0.0, vcm_if=0.45):
    """Blocker run whose quad adds a lower product of the given ratio.

    tia_product is a differential phasor of the TIA's own at the IF product on
    vg_x, which drives its current back through the quad's Z_bb.
    """
    i_rf = blocker_current(time)
    i_if = converted(time, i_rf, lo_phase)
    i_if += if_product(time, F_LOWER - F_LO, 0.5e-3 * cmath.exp(-1j * lo_phase), ratio)
    v_g = tones(time, {F_LOWER - F_LO: tia_product})
    i_if -= v_g / Z_BB
    return {"time": time, "i_rf": i_rf, "i_if": i_if,
            "if_p": np.full_like(time, vcm_if), "if_m": np.full_like(time, vcm_if),
            "vg_p": 0.30 + v_g / 2, "vg_m": 0.30 - v_g / 2}


@pytest.mark.parametrize("lo_phase", [0.0, 1.3, -2.6])
def test_quad_lower_ratio_is_zero_for_a_linear_commutation(lo_phase):
    time = uniform_time(4.2e-6, 0.2e-9)
    i_rf = blocker_current(time)
    i_if = converted(time, i_rf, lo_phase)
    ratio = characterise.quad_lower_ratio(time, i_rf, i_if, F_LO, F_NEAR, F_FAR,
                                          BLOCKER_START, BLOCKER_STOP)
    assert ratio < 1e-7


@pytest.mark.parametrize("lo_phase", [0.4, -2.0])
def test_quad_lower_ratio_finds_its_own_product_whatever_the_lo_phase(lo_phase):
    time = uniform_time(4.2e-6, 0.2e-9)
    table = quad_table(time, lo_phase, 2e-3 * cmath.exp(0.9j))
    ratio = characterise.quad_lower_ratio(time, table["i_rf"], table["i_if"], F_LO, F_NEAR,
                                          F_FAR, BLOCKER_START, BLOCKER_STOP)
    assert ratio == pytest.approx(2e-3, rel=1e-3)


def test_quad_lower_ratio_refuses_broken_beat_periods():
    time = uniform_time(4.2e-6, 0.2e-9)
    table = quad_table(time, 0.0, 2e-3)
    with pytest.raises(measure.MeasureError):
        characterise.quad_lower_ratio(time, table["i_rf"], table["i_if"], F_LO, F_NEAR, F_FAR,
                                      BLOCKER_START, 3.9e-6)


def test_quad_lower_ratio_refuses_a_product_under_the_lo():
    time = uniform_time(4.2e-6, 0.2e-9)
    table = quad_table(time, 0.0, 2e-3)
    with pytest.raises(measure.MeasureError):
        characterise.quad_lower_ratio(time, table["i_rf"], table["i_if"], F_LO, F_NEAR,
                                      116.5e6, BLOCKER_START, BLOCKER_STOP)


def test_quad_lower_ratio_refuses_a_missing_blocker():
    time = uniform_time(4.2e-6, 0.2e-9)
    with pytest.raises(measure.MeasureError):
        characterise.quad_lower_ratio(time, np.zeros_like(time), np.zeros_like(time), F_LO,
                                      F_NEAR, F_FAR, BLOCKER_START, BLOCKER_STOP)


@pytest.mark.parametrize("tia_product", [0.0, 2e-4, 3e-4j])
def test_quad_blocker_term_of_a_known_run(tia_product):
    # the TIA's own product on vg_x is left to the TIA's term
    time = uniform_time(4.2e-6, 0.2e-9)
    table = quad_table(time, 0.8, 4e-3 * cmath.exp(-0.6j), tia_product)
    term = characterise.quad_blocker_term(table, QUAD_STIMULUS, 0.0276, Z_BB)
    assert term == pytest.approx(0.0276 / math.sqrt(4e-3), rel=1e-3)


def test_quad_blocker_term_refuses_a_baseband_impedance_that_is_not_positive():
    time = uniform_time(4.2e-6, 0.2e-9)
    with pytest.raises(ValueError):
        characterise.quad_blocker_term(quad_table(time, 0.8, 4e-3), QUAD_STIMULUS, 0.0276, 0.0)


def test_quad_blocker_term_refuses_a_latched_tia():
    time = uniform_time(4.2e-6, 0.2e-9)
    with pytest.raises(measure.MeasureError):
        characterise.quad_blocker_term(quad_table(time, 0.8, 4e-3, vcm_if=1.4), QUAD_STIMULUS,
                                       0.0276, Z_BB)


def test_quad_blocker_term_refuses_a_missing_current():
    time = uniform_time(4.2e-6, 0.2e-9)
    table = quad_table(time, 0.8, 4e-3)
    del table["i_rf"]
    with pytest.raises(measure.MeasureError):
        characterise.quad_blocker_term(table, QUAD_STIMULUS, 0.0276, Z_BB)


def test_quad_drive_stands_for_the_pins_at_the_blocker_level():
    gain = {"divider": complex(0.97, -0.1), "g_m": complex(-0.015, 0.0003),
            "y_out": [complex(2.2e-3, 1.1e-3)]}
    drive, pin = characterise.quad_drive(gain)
    emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (characterise.BLOCKER_DBM / 10))
    assert pin == pytest.approx(abs(gain["divider"]) * emf)
    assert drive["i_b"] == pytest.approx(abs(gain["g_m"]) * pin / 2)
    assert drive["g_out"] == pytest.approx(2.2e-3)
    assert drive["c_out"] == pytest.approx(1.1e-3 / (2 * math.pi * 1.5e9))


def test_quad_drive_refuses_an_output_admittance_that_is_no_rc():
    gain = {"divider": 0.97, "g_m": -0.015, "y_out": [complex(-2.2e-3, 1.1e-3)]}
    with pytest.raises(characterise.RunError):
        characterise.quad_drive(gain)
