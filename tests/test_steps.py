# ==============================================================================
# test_steps.py    Whole-circuit gain at each gain step
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402
from test_measure import uneven_time, write_params, write_table  # noqa: E402

WINDOWS = {"t_start0": 4e-7, "t_stop0": 8e-7, "t_start1": 9e-7, "t_stop1": 1.3e-6,
           "t_start2": 1.4e-6, "t_stop2": 1.8e-6}


def write_steps_run(folder, gains, vcm_vg=(0.30, 0.30, 0.30), supply_ma=(8.0, 8.5, 9.0)):
    """A run as mixer_steps.sp writes it, with one gain and idle point a window."""
    time = uneven_time(1.8e-6, 360000)
    amplitude = 8.94e-3
    rf = amplitude / 2 * np.sin(2 * math.pi * 1.505e9 * time)
    edges = (0.0, WINDOWS["t_stop0"], WINDOWS["t_stop1"], np.inf)
    gain = np.zeros_like(time)
    vg = np.zeros_like(time)
    current = np.zeros_like(time)
    for step in range(3):
        inside = (time >= edges[step]) & (time < edges[step + 1])
        gain[inside] = gains[step]
        vg[inside] = vcm_vg[step]
        current[inside] = supply_ma[step] * 1e-3
    out = gain * amplitude / 2 * np.sin(2 * math.pi * 5e6 * time)
    write_table(os.path.join(folder, "tran.txt"), {
        "time": time, "rf_p": rf, "rf_m": -rf,
        "if_p": 0.45 + out, "if_m": 0.45 - out,
        "vg_p": vg, "vg_m": vg, "i_supply": current})
    write_params(os.path.join(folder, "params.txt"),
                 {"f_rf": 1.505e9, "f_if": 5e6, "vdd": 1.5, **WINDOWS})


def test_mixer_steps_gains_and_sizes(tmp_path):
    write_steps_run(str(tmp_path), (10.0, 5.0, 2.5))
    figures = measure.mixer_steps(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["gain_step1_db"] == pytest.approx(13.98, abs=0.02)
    assert figures["step1_db"] == pytest.approx(-6.02, abs=0.02)
    assert figures["step2_db"] == pytest.approx(-12.04, abs=0.02)
    assert figures["power_step2_mw"] == pytest.approx(13.5, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_mixer_steps_keeps_the_sign_of_each_step(tmp_path):
    write_steps_run(str(tmp_path), (2.5, 5.0, 10.0))
    figures = measure.mixer_steps(str(tmp_path))
    assert figures["step1_db"] == pytest.approx(6.02, abs=0.02)
    assert figures["step2_db"] == pytest.approx(12.04, abs=0.02)


def test_mixer_steps_prints_no_size_for_a_step_outside_the_window(tmp_path):
    write_steps_run(str(tmp_path), (10.0, 5.0, 2.5), vcm_vg=(0.30, 0.30, 0.45))
    figures = measure.mixer_steps(str(tmp_path))
    assert "gain_step2_db" not in figures and "step2_db" not in figures
    assert figures["vcm_vg_step2"] == pytest.approx(0.45, abs=1e-3)
    assert figures["step1_db"] == pytest.approx(-6.02, abs=0.02)


def test_mixer_steps_missing_window_fails(tmp_path):
    write_steps_run(str(tmp_path), (10.0, 5.0, 2.5))
    write_params(os.path.join(str(tmp_path), "params.txt"),
                 {"f_rf": 1.505e9, "f_if": 5e6, "vdd": 1.5, "t_start0": 4e-7, "t_stop0": 8e-7})
    assert measure.main(["mixer_steps", str(tmp_path)]) == 1
