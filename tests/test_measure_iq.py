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


# ==============================================================================
# I/Q TIA benches
# ==============================================================================

from test_measure import (analytic_margin, two_pole, write_params,  # noqa: E402
                          write_table, write_tian_runs)


def write_iq_tian_runs(folder, loop_i, loop_q, vcm_if_q=0.45):
    """Files as tia_iq_loop.sp writes them, from two single-TIA runs."""
    for path, loop in (("i", loop_i), ("q", loop_q)):
        write_tian_runs(folder, loop)
        for name in ("dm_v", "dm_i", "cm_v", "cm_i"):
            os.replace(os.path.join(folder, f"{name}.txt"), os.path.join(folder, f"{path}_{name}.txt"))
    write_params(os.path.join(folder, "params.txt"),
                 {"vcm_if_i": 0.45, "vcm_vg_i": 0.30, "vcm_if_q": vcm_if_q, "vcm_vg_q": 0.30})


def test_iq_loop_reads_each_tia(tmp_path):
    write_iq_tian_runs(str(tmp_path), lambda f: two_pole(f, 1000, 1e5, 2e8),
                       lambda f: two_pole(f, 300, 1e5, 5e7))
    figures = measure.tia_iq_loop(str(tmp_path))
    assert figures["pm_dm_i_deg"] == pytest.approx(analytic_margin(1000, 1e5, 2e8)[0], abs=0.5)
    assert figures["pm_dm_q_deg"] == pytest.approx(analytic_margin(300, 1e5, 5e7)[0], abs=0.5)


def test_iq_loop_prints_no_margin_for_a_latched_tia(tmp_path):
    write_iq_tian_runs(str(tmp_path), lambda f: two_pole(f, 1000, 1e5, 2e8),
                       lambda f: two_pole(f, 300, 1e5, 5e7), vcm_if_q=1.4)
    figures = measure.tia_iq_loop(str(tmp_path))
    assert "pm_dm_i_deg" in figures
    assert "pm_dm_q_deg" not in figures and "pm_cm_q_deg" not in figures


def write_offset_iq_run(folder, offset_i, offset_q, vcm_if_q=0.45):
    time = uneven_time(2e-6, 4000)
    flat = 0 * time
    write_table(os.path.join(folder, "tran.txt"), {
        "time": time,
        "if_i_p": 0.45 + offset_i / 2 + flat, "if_i_m": 0.45 - offset_i / 2 + flat,
        "if_q_p": vcm_if_q + offset_q / 2 + flat, "if_q_m": vcm_if_q - offset_q / 2 + flat,
        "vg_i_p": 0.30 + flat, "vg_i_m": 0.30 + flat, "vg_q_p": 0.30 + flat, "vg_q_m": 0.30 + flat})
    write_params(os.path.join(folder, "params.txt"), {"t_start": 1e-6, "t_stop": 2e-6})


def test_offset_iq_keeps_each_sign(tmp_path):
    write_offset_iq_run(str(tmp_path), 5e-3, -7e-3)
    figures = measure.offset_iq(str(tmp_path))
    assert figures["offset_i_mv"] == pytest.approx(5.0, rel=1e-6)
    assert figures["offset_q_mv"] == pytest.approx(-7.0, rel=1e-6)


def test_offset_iq_prints_nothing_for_a_latched_tia(tmp_path):
    write_offset_iq_run(str(tmp_path), 5e-3, -7e-3, vcm_if_q=1.5)
    figures = measure.offset_iq(str(tmp_path))
    assert "offset_q_mv" not in figures and "offset_i_mv" in figures


def write_powerup_iq_run(folder, taus, latched=()):
    time = np.linspace(0, 20e-6, 20001)
    columns = {"time": time}
    for index, tau in enumerate(taus, 1):
        settled = np.exp(-time / tau)
        for path in ("i", "q"):
            final_if = 1.5 if (index, path) in latched else 0.45
            final_vg = 1.5 if (index, path) in latched else 0.30
            columns.update({f"if_{path}_p{index}": final_if + 0.3 * settled,
                            f"if_{path}_m{index}": final_if + 0.3 * settled,
                            f"vg_{path}_p{index}": final_vg + 0 * time,
                            f"vg_{path}_m{index}": final_vg + 0 * time})
        columns.update({f"bias_gm{index}": 0.55 - 0.55 * settled,
                        f"bias_tia_i{index}": 0.8 + 0 * time, f"bias_tia_q{index}": 0.8 + 0 * time})
    write_table(os.path.join(folder, "tran.txt"), columns)
    params = {"starts": len(taus), "band": 5e-3}
    params.update({f"t_start{index}": 0 for index in range(1, len(taus) + 1)})
    write_params(os.path.join(folder, "params.txt"), params)


def test_powerup_iq_gives_each_start(tmp_path):
    write_powerup_iq_run(str(tmp_path), (1e-6, 2e-6, 0.5e-6))
    settles = measure.powerup_iq(str(tmp_path))["settle_us"]
    expected = [tau * math.log(0.55 / 5e-3) * 1e6 for tau in (1e-6, 2e-6, 0.5e-6)]
    assert settles == pytest.approx(expected, rel=0.01)


def test_powerup_iq_prints_no_time_when_one_tia_stays_latched(tmp_path):
    write_powerup_iq_run(str(tmp_path), (1e-6, 2e-6, 0.5e-6), latched={(2, "q")})
    assert "settle_us" not in measure.powerup_iq(str(tmp_path))
