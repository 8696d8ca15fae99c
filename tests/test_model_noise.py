# ==============================================================================
# test_model_noise.py    Known answers for the model's noise figure
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import characterise  # noqa: E402
import mixer  # noqa: E402

TEMPERATURE = 300.0
GAIN = 15.6
DIVIDER = 0.92
Z_T = 1790.0


def source_out(gain=GAIN):
    return 2 * 4 * mixer.BOLTZMANN * TEMPERATURE * 100 * DIVIDER**2 * gain**2


def flat_z_t(value=Z_T):
    return np.array([0.5e6, 50e6]), np.array([value, value])


def noise_of(s_gm, s_tia, frequency=(1e6, 5e6, 30e6)):
    frequency = np.array(frequency)
    return {"s_gm": list(s_gm), "s_tia": s_tia,
            "s_tia_sweep": (frequency, np.full(len(frequency), s_tia))}


# ==============================================================================
# Folding
# ==============================================================================

def test_white_current_folds_to_itself_over_all_harmonics():
    harmonics = range(1, 20001, 2)
    total = mixer.folded_noise_out(harmonics, [1e-22] * len(harmonics), 1.0, 1.0)
    assert total == pytest.approx(1e-22, rel=1e-4)


def test_white_current_over_five_harmonics():
    share = (8 / math.pi**2) * (1 + 1 / 9 + 1 / 25 + 1 / 49 + 1 / 81)
    total = mixer.folded_noise_out(mixer.ODD_HARMONICS, [1e-22] * 5, Z_T, 0.5)
    assert share == pytest.approx(0.95961, abs=1e-5)
    assert total == pytest.approx(share * 1e-22 * (Z_T * 0.5)**2, rel=1e-9)


# ==============================================================================
# Noise figure
# ==============================================================================

def test_noiseless_circuit_gives_zero_db():
    nf, (frequency, nf_db) = characterise.noise_figure(
        noise_of([0] * 5, 0.0), GAIN, DIVIDER, flat_z_t(), 1.0, TEMPERATURE)
    assert nf == pytest.approx(0.0, abs=1e-12)
    assert np.allclose(nf_db, 0.0)
    assert list(frequency) == [1e6, 5e6, 30e6]


def test_tia_noise_equal_to_the_source_gives_3_db():
    nf, _ = characterise.noise_figure(
        noise_of([0] * 5, source_out()), GAIN, DIVIDER, flat_z_t(), 1.0, TEMPERATURE)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_folded_noise_equal_to_three_sources_gives_6_db():
    share = mixer.folded_noise_out(mixer.ODD_HARMONICS, [1.0] * 5, Z_T, 0.9)
    s_gm = 3 * source_out() / share
    nf, _ = characterise.noise_figure(
        noise_of([s_gm] * 5, 0.0), GAIN, DIVIDER, flat_z_t(), 0.9, TEMPERATURE)
    assert nf == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_gain_follows_z_t_at_other_ifs():
    # z_t doubles from 5 to 30 MHz, so the source's share of the output grows by 4
    frequency = np.array([1e6, 5e6, 30e6])
    z_t = (frequency, np.array([Z_T, Z_T, 2 * Z_T]))
    _, (_, nf_db) = characterise.noise_figure(
        noise_of([0] * 5, source_out()), GAIN, DIVIDER, z_t, 1.0, TEMPERATURE)
    assert nf_db[1] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nf_db[2] == pytest.approx(10 * math.log10(1.25), abs=1e-9)


def test_z_t_sweep_in_either_order():
    frequency = np.array([1e6, 5e6, 40e6])
    magnitude = np.array([1500.0, Z_T, 900.0])
    noise = noise_of([7e-22] * 5, 6e-16)
    rising = characterise.noise_figure(noise, GAIN, DIVIDER, (frequency, magnitude), 1.0,
                                       TEMPERATURE)
    falling = characterise.noise_figure(noise, GAIN, DIVIDER, (frequency[::-1], magnitude[::-1]),
                                        1.0, TEMPERATURE)
    assert rising[0] == pytest.approx(falling[0], abs=1e-12)
    assert np.allclose(rising[1][1], falling[1][1])
    assert rising[1][1][0] > rising[1][1][1]


def test_short_z_t_sweep_fails():
    z_t = (np.array([2e6, 50e6]), np.array([Z_T, Z_T]))
    with pytest.raises(ValueError):
        characterise.noise_figure(noise_of([0] * 5, 1e-16), GAIN, DIVIDER, z_t, 1.0, TEMPERATURE)


def test_missing_harmonic_fails():
    with pytest.raises(ValueError):
        characterise.noise_figure(noise_of([1e-22] * 4, 1e-16), GAIN, DIVIDER, flat_z_t(), 1.0,
                                  TEMPERATURE)


def test_negative_density_fails():
    with pytest.raises(ValueError):
        characterise.noise_figure(noise_of([0] * 5, -1e-16), GAIN, DIVIDER, flat_z_t(), 1.0,
                                  TEMPERATURE)


# ==============================================================================
# Inputs
# ==============================================================================

def test_sweep_is_read(tmp_path):
    path = tmp_path / "tia_noise.txt"
    path.write_text(" frequency  s_tia\n 1e6  8e-16\n 5e6  6.6e-16\n")
    frequency, density = characterise.read_sweep(path, "s_tia")
    assert list(frequency) == [1e6, 5e6]
    assert list(density) == [8e-16, 6.6e-16]


@pytest.mark.parametrize("text", [
    " frequency  s_tia\n 1e6  8e-16\n",
    " frequency  other\n 1e6  8e-16\n 5e6  6.6e-16\n",
    " frequency  s_tia\n 1e6  8e-16\n 5e6  nan\n",
    " frequency  s_tia\n 5e6  8e-16\n 1e6  6.6e-16\n",
    " frequency  s_tia\n 1e6  8e-16\n 5e6  garbled\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "tia_noise.txt"
    path.write_text(text)
    with pytest.raises(characterise.RunError):
        characterise.read_sweep(path, "s_tia")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(characterise.RunError):
        characterise.read_sweep(tmp_path / "none.txt", "s_tia")
