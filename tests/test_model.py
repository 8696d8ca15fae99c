# ==============================================================================
# test_model.py    Known answers of the model's equations and runner
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
import mixer  # noqa: E402

# ==============================================================================
# Gain and baseband impedance
# ==============================================================================


def test_pure_conductance_gives_its_resistance():
    harmonics = (1, 3, 5, 7, 9)
    assert mixer.z_bb(harmonics, [1 / 820.0] * 5) == pytest.approx(820.0, rel=1e-12)
    assert mixer.z_bb((1,), [1 / 820.0]) == pytest.approx(820.0, rel=1e-12)


def test_z_bb_weights_the_fundamental_most():
    # conductance at the fundamental alone: (8/pi^2) * G of the whole sum
    low = mixer.z_bb((1, 3), [1e-3, 0.0])
    assert low == pytest.approx(1 / ((8 / math.pi**2) * 1e-3), rel=1e-12)
    # the last harmonic stands for every one above it
    high = mixer.z_bb((1, 3), [0.0, 1e-3])
    assert high == pytest.approx(1 / (1e-3 * (1 - 8 / math.pi**2)), rel=1e-12)


def test_z_bb_refuses_even_harmonics_and_no_conductance():
    with pytest.raises(ValueError):
        mixer.z_bb((1, 2), [1e-3, 1e-3])
    with pytest.raises(ValueError):
        mixer.z_bb((1, 3), [1j * 1e-3, 1j * 1e-3])


def test_conversion_gain_of_the_plan():
    # 16 mS and 1.8 kohm give 25.3 dB with nothing lost
    gain = mixer.conversion_gain(16e-3, 1.0, 1.8e3, 1.0)
    assert mixer.db20(gain) == pytest.approx(25.26, abs=0.01)


def test_eta_of_an_output_resistance_equal_to_the_path():
    assert abs(mixer.eta(1 / 100.0, 100.0)) == pytest.approx(0.5)
    assert abs(mixer.eta(1 / 100.0, 300.0)) == pytest.approx(0.25)


def test_gap_factor_is_even_in_the_gap():
    period = 1 / 1.5e9
    assert mixer.gap_factor(0.0, 1.5e9) == 1.0
    assert mixer.gap_factor(period / 3, 1.5e9) == pytest.approx(0.5)
    assert mixer.gap_factor(-30e-12, 1.5e9) == mixer.gap_factor(30e-12, 1.5e9)


# ==============================================================================
# Noise
# ==============================================================================


def test_noiseless_circuit_has_zero_noise_figure():
    source = mixer.source_noise_out(15.6, 0.92, 300.0)
    assert mixer.noise_figure_db(source, 0.0) == 0.0
    assert mixer.noise_figure_db(source, source) == pytest.approx(3.0103, abs=1e-4)


def test_source_noise_counts_both_sidebands():
    single = 4 * mixer.BOLTZMANN * 300.0 * 100.0
    assert mixer.source_noise_out(1.0, 1.0, 300.0) == pytest.approx(2 * single)


def test_white_current_folds_to_the_whole_sum():
    # 2 (2/(n pi))^2 summed over every odd n is exactly 1
    harmonics = tuple(range(1, 20001, 2))
    folded = mixer.folded_noise_out(harmonics, [1.0] * len(harmonics), 1.0, 1.0)
    assert folded == pytest.approx(1.0, rel=1e-4)
    fundamental = mixer.folded_noise_out((1,), [1.0], 2.0, 1.0)
    assert fundamental == pytest.approx(4 * 8 / math.pi**2)


def test_noise_figure_refuses_a_negative_density():
    with pytest.raises(ValueError):
        mixer.noise_figure_db(0.0, 1.0)
    with pytest.raises(ValueError):
        mixer.noise_figure_db(1.0, -1.0)


# ==============================================================================
# Linearity
# ==============================================================================


def test_available_power_of_the_plan():
    assert mixer.available_dbm(0.2828) == pytest.approx(-10.0, abs=0.01)
    assert mixer.available_dbm(0.8944) == pytest.approx(0.0, abs=0.01)


def test_cubic_with_known_a3_gives_its_intercept():
    a1, a3 = 2.0, -0.5
    f1, f2, rate = 5.0, 7.5, 400.0
    time = np.arange(0, 2.0, 1 / rate)
    amplitude = 0.05
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    y = a1 * x + a3 * x**3
    spectrum = np.abs(np.fft.rfft(y)) / len(y) * 2
    bins = np.fft.rfftfreq(len(y), 1 / rate)
    tone = spectrum[np.argmin(abs(bins - f1))]
    product = spectrum[np.argmin(abs(bins - (2 * f1 - f2)))]
    intercept = mixer.iip3_amplitude(amplitude, product / tone)
    assert intercept == pytest.approx(math.sqrt(4 * a1 / (3 * abs(a3))), rel=0.01)


def test_iip3_refuses_an_impossible_ratio():
    for ratio in (0.0, -0.1, 1.5, math.nan):
        with pytest.raises(ValueError):
            mixer.iip3_amplitude(0.1, ratio)


def test_terms_combine_alike_in_both_orders():
    a, b = 0.9, 2.7
    assert mixer.combine_iip3([a, b]) == mixer.combine_iip3([b, a])
    assert mixer.combine_iip3([a, b]) == pytest.approx(1 / math.sqrt(1 / a**2 + 1 / b**2))
    assert mixer.combine_iip3([a, a]) == pytest.approx(a / math.sqrt(2))
    assert mixer.combine_iip3([a, math.inf]) == pytest.approx(a)


# ==============================================================================
# Block runs
# ==============================================================================


@pytest.fixture
def decks(tmp_path, monkeypatch):
    folder = tmp_path / "decks"
    folder.mkdir()
    monkeypatch.setattr(characterise, "DECKS", folder)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return folder, tmp_path / "runs", header, netlist


DIVIDER = """divider
v1 a 0 dc {vdd}
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
echo "vb_v = $&vb"
.endc
.end
"""


def test_a_deck_prints_its_figures(decks):
    folder, runs, header, netlist = decks
    (folder / "divider.sp").write_text(DIVIDER)
    figures = characterise.simulate("divider", runs, header, netlist, expect=["vb_v"])
    assert figures["vb_v"] == pytest.approx(1.125)
    scaled = characterise.simulate("divider", runs, header, netlist, {"vdd": 1.0}, ["vb_v"])
    assert scaled["vb_v"] == pytest.approx(0.75)


def test_a_missing_figure_fails(decks):
    folder, runs, header, netlist = decks
    (folder / "divider.sp").write_text(DIVIDER)
    with pytest.raises(characterise.RunError, match="va_v"):
        characterise.simulate("divider", runs, header, netlist, expect=["vb_v", "va_v"])


def test_a_garbled_deck_fails(decks):
    folder, runs, header, netlist = decks
    (folder / "garbled.sp").write_text(DIVIDER.replace("r2 b 0 3k", "r2 b 0 three"))
    with pytest.raises(characterise.RunError):
        characterise.simulate("garbled", runs, header, netlist, expect=["vb_v"])


def test_a_missing_deck_or_header_fails(decks, tmp_path):
    folder, runs, header, netlist = decks
    with pytest.raises(characterise.RunError, match="no deck"):
        characterise.simulate("absent", runs, header, netlist)
    (folder / "divider.sp").write_text(DIVIDER)
    with pytest.raises(characterise.RunError):
        characterise.simulate("divider", runs, tmp_path / "none.spice", netlist, expect=["vb_v"])


def test_figures_are_read_only_from_whole_lines():
    text = "gain_db = 23.5\nnoise: gain_db = 1\nvcm = 0.45 V\nbad name = 3\nx = -1.5e-3\n"
    assert characterise.parse_figures(text) == {"gain_db": 23.5, "x": -1.5e-3}
