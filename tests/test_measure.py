# ==============================================================================
# test_measure.py    Known answers for the bench post-processing
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402


def uneven_time(stop, points, seed=1):
    """Sorted sample times with simulator-like uneven steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * stop


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        header = []
        for name in names:
            header += [name, name] if np.iscomplexobj(columns[name]) else [name]
        handle.write(" ".join(header) + "\n")
        rows = len(columns[names[0]])
        for row in range(rows):
            values = []
            for name in names:
                value = columns[name][row]
                values += [value.real, value.imag] if np.iscomplexobj(columns[name]) else [value]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def write_params(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value}\n")


# ==============================================================================
# Fourier and means
# ==============================================================================

def test_fourier_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(2e-6, 40000)
    signal = 0.3 + 0.02 * np.sin(2 * math.pi * 5e6 * time) + 0.5 * np.sin(2 * math.pi * 1.5e9 * time)
    phasor = measure.fourier(time, signal, 5e6, 0.4e-6, 0.8e-6)
    assert abs(phasor) == pytest.approx(0.02, rel=2e-3)
    # a sine is a cosine delayed by a quarter period
    assert np.degrees(np.angle(phasor)) == pytest.approx(-90, abs=0.5)


def test_fourier_tells_twice_the_amplitude():
    time = uneven_time(1e-6, 20000)
    one = measure.fourier(time, np.cos(2 * math.pi * 5e6 * time), 5e6, 0.2e-6, 1e-6)
    two = measure.fourier(time, 2 * np.cos(2 * math.pi * 5e6 * time), 5e6, 0.2e-6, 1e-6)
    assert abs(one) == pytest.approx(1, rel=1e-3)
    assert abs(two) / abs(one) == pytest.approx(2, rel=1e-6)


def test_fourier_refuses_a_window_of_broken_periods():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.fourier(time, np.sin(time), 5e6, 0.1e-6, 0.35e-6)


def test_fourier_takes_one_period_short_by_rounding():
    # 20 ns at 50 MHz works out to 0.9999999999999997 periods
    start, stop, frequency = 0.1e-6, 0.12e-6, 50e6
    assert (stop - start) * frequency < 1
    time = np.linspace(0, 0.2e-6, 20001)
    phasor = measure.fourier(time, np.cos(2 * math.pi * frequency * time), frequency, start, stop)
    assert abs(phasor) == pytest.approx(1, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.fourier(time, np.cos(time), frequency, start, start + 0.4 / frequency)


def test_fourier_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.fourier(time, np.sin(time), 5e6, 0.6e-6, 1.4e-6)


def test_time_mean_of_a_ramp():
    time = uneven_time(1.0, 5000)
    assert measure.time_mean(time, 3 * time, 0.2, 0.6) == pytest.approx(1.2, rel=1e-9)


def test_high_level_ignores_overshoot():
    time = np.linspace(0, 20e-9, 200001)
    phase = (time * 1.5e9) % 1
    clock = np.clip((0.5 - np.abs(phase - 0.5)) * 12 - 1.5, 0, 1) * 1.35
    # a 0.2 V spike after each rising edge, 20 ps long
    clock = clock + 0.2 * ((phase > 0.21) & (phase < 0.24))
    assert clock.max() > 1.5
    assert measure.high_level(time, clock, 2e-9, 18e-9) == pytest.approx(1.35, abs=1e-3)
    assert measure.high_level(time, 0.5 * clock, 2e-9, 18e-9) == pytest.approx(0.675, abs=1e-3)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    signal = 0.45 + 0.5 * np.exp(-time / 1e-6)
    # 0.5 exp(-t/tau) falls under 5 mV at t = tau ln(100)
    assert measure.settle_time(time, signal, 5e-3) == pytest.approx(1e-6 * math.log(100), rel=1e-3)


# ==============================================================================
# Loop gain
# ==============================================================================

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain, first, second):
    frequency = np.logspace(3, 11, 400001)
    loop = two_pole(frequency, gain, first, second)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k])), frequency[k]


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 281)
    pm, unity = measure.phase_margin(frequency, two_pole(frequency, 1000, 1e5, 2e8))
    expected_pm, expected_unity = analytic_margin(1000, 1e5, 2e8)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.02)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(measure.LoopError):
        measure.phase_margin(frequency, -two_pole(frequency, 1000, 1e5, 2e8))


def test_phase_margin_refuses_a_loop_without_crossing():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(measure.LoopError):
        measure.phase_margin(frequency, two_pole(frequency, 1000, 1e5, 2e8))


def tian_pair(frequency, g_out, g_m, g_in):
    """Both injections into a transconductor loop, solved by hand.

    The driver side sinks g_out*V_D + g_m*V_F and the load side g_in*V_F,
    so the loop gain is g_m/(g_out + g_in).
    """
    tv = (g_m + g_in) / g_out
    ti = (g_out + g_m) / g_in
    return tv, ti


def test_tian_combination_gives_the_loop_gain():
    frequency = np.logspace(3, 10, 281)
    s = 2j * math.pi * frequency
    g_m = 10e-3 / (1 + s / (2 * math.pi * 3e8))
    g_out = 1e-5 + s * 0.2e-12
    g_in = 2e-5 + s * 4e-12
    tv, ti = tian_pair(frequency, g_out, g_m, g_in)
    assert np.allclose(measure.tian_loop_gain(tv, ti), g_m / (g_out + g_in), rtol=1e-9)


def write_tian_runs(folder, loop, common=None, vcm_if=0.45, vcm_vg=0.30):
    """Files as tia_loop.sp writes them, for two symmetric half circuits.

    Each half is the transconductor loop of tian_pair with equal output and
    load conductances, its g_m chosen so that the loop gain is the target.
    The p side is injected with +1, the m side with the mode's sign.
    """
    frequency = np.logspace(3, 10, 281)
    write_params(os.path.join(folder, "params.txt"),
                 {"vcm_if": vcm_if, "vcm_vg": vcm_vg, "vgs_sw_v": 1.5 - vcm_vg})
    for mode, target in (("dm", loop), ("cm", loop if common is None else common)):
        g_out = g_in = 1e-4
        tv, ti = tian_pair(frequency, g_out, target(frequency) * (g_out + g_in), g_in)
        sign = -1 if mode == "dm" else 1
        v_if = 1 / (1 + tv)
        v_drv = -tv * v_if
        i_inj = ti / (1 + ti)
        write_table(os.path.join(folder, f"{mode}_v.txt"),
                    {"frequency": frequency, "drv_p": v_drv, "drv_m": sign * v_drv,
                     "if_p": v_if, "if_m": sign * v_if})
        write_table(os.path.join(folder, f"{mode}_i.txt"),
                    {"frequency": frequency, "i_inj_p": i_inj, "i_inj_m": sign * i_inj})


def test_tia_loop_reads_both_modes(tmp_path):
    differential = lambda f: two_pole(f, 1000, 1e5, 2e8)
    common = lambda f: two_pole(f, 300, 1e5, 5e7)
    write_tian_runs(str(tmp_path), differential, common)
    figures = measure.tia_loop(str(tmp_path))
    assert figures["pm_dm_deg"] == pytest.approx(analytic_margin(1000, 1e5, 2e8)[0], abs=0.5)
    assert figures["pm_cm_deg"] == pytest.approx(analytic_margin(300, 1e5, 5e7)[0], abs=0.5)
    # the same loops the other way round
    write_tian_runs(str(tmp_path), common, differential)
    swapped = measure.tia_loop(str(tmp_path))
    assert swapped["pm_dm_deg"] == pytest.approx(figures["pm_cm_deg"], abs=1e-6)
    assert swapped["pm_cm_deg"] == pytest.approx(figures["pm_dm_deg"], abs=1e-6)


def write_single_loop_run(folder, loop):
    """Files as tia_cm1_loop.sp writes them, for one transconductor loop."""
    frequency = np.logspace(3, 10, 281)
    write_params(os.path.join(folder, "params.txt"), {"xc_v": 0.63, "xc_error_mv": 0.0})
    g_out = g_in = 1e-4
    tv, ti = tian_pair(frequency, g_out, loop(frequency) * (g_out + g_in), g_in)
    v_fb = 1 / (1 + tv)
    write_table(os.path.join(folder, "loop_v.txt"),
                {"frequency": frequency, "drv": -tv * v_fb, "fb": v_fb})
    write_table(os.path.join(folder, "loop_i.txt"),
                {"frequency": frequency, "i_inj": ti / (1 + ti)})


def test_tia_cm1_loop_reads_one_loop(tmp_path):
    for gain, second in ((1000, 2e8), (200, 3e7)):
        write_single_loop_run(str(tmp_path), lambda f: two_pole(f, gain, 1e5, second))
        figures = measure.tia_cm1_loop(str(tmp_path))
        assert figures["pm_cm1_deg"] == pytest.approx(analytic_margin(gain, 1e5, second)[0], abs=0.5)
        assert figures["t_dc_cm1"] == pytest.approx(gain, rel=1e-3)


def test_tia_cm1_loop_keeps_the_sign_of_a_positive_loop(tmp_path):
    write_single_loop_run(str(tmp_path), lambda f: -two_pole(f, 90, 1e5, 2e8))
    figures = measure.tia_cm1_loop(str(tmp_path))
    assert figures["t_dc_cm1"] == pytest.approx(-90, rel=1e-3)
    assert "pm_cm1_deg" not in figures


def test_tia_cm1_loop_missing_file_fails(tmp_path):
    write_single_loop_run(str(tmp_path), lambda f: two_pole(f, 1000, 1e5, 2e8))
    os.remove(os.path.join(str(tmp_path), "loop_i.txt"))
    assert measure.main(["tia_cm1_loop", str(tmp_path)]) == 1

def test_tia_loop_prints_no_margin_outside_the_window(tmp_path):
    write_tian_runs(str(tmp_path), lambda f: two_pole(f, 1000, 1e5, 2e8), vcm_if=1.4, vcm_vg=1.4)
    figures = measure.tia_loop(str(tmp_path))
    assert "pm_dm_deg" not in figures and "pm_cm_deg" not in figures
    assert figures["vcm_if"] == pytest.approx(1.4)


def test_tia_loop_prints_no_margin_for_a_positive_loop(tmp_path):
    write_tian_runs(str(tmp_path), lambda f: two_pole(f, 1000, 1e5, 2e8),
                    lambda f: -two_pole(f, 300, 1e5, 5e7))
    figures = measure.tia_loop(str(tmp_path))
    assert "pm_cm_deg" not in figures
    assert figures["pm_dm_deg"] == pytest.approx(analytic_margin(1000, 1e5, 2e8)[0], abs=0.5)


# ==============================================================================
# Whole-circuit benches
# ==============================================================================

def write_mixer_run(folder, gain, vcm_if=0.45, vcm_vg=0.30, core_ma=5.0, lo_ma=3.0):
    time = uneven_time(0.8e-6, 160000)
    amplitude = 8.94e-3
    rf = amplitude / 2 * np.sin(2 * math.pi * 1.505e9 * time)
    out = gain * amplitude / 2 * np.sin(2 * math.pi * 5e6 * time)
    lo_leak = 0.01 * np.sin(2 * math.pi * 1.5e9 * time)
    write_table(os.path.join(folder, "tran.txt"), {
        "time": time, "rf_p": rf, "rf_m": -rf,
        "if_p": vcm_if + out + lo_leak, "if_m": vcm_if - out + lo_leak,
        "vg_p": vcm_vg + lo_leak, "vg_m": vcm_vg - lo_leak,
        "lo_p": 0.75 + 0.75 * np.tanh(20 * np.sin(2 * math.pi * 1.5e9 * time)),
        "vdd": np.full_like(time, 1.5),
        "i_core": np.full_like(time, core_ma * 1e-3), "i_lo": np.full_like(time, lo_ma * 1e-3)})
    write_params(os.path.join(folder, "params.txt"),
                 {"f_rf": 1.505e9, "f_if": 5e6, "t_start": 4e-7, "t_stop": 8e-7})


def test_mixer_tran_gain_and_power(tmp_path):
    write_mixer_run(str(tmp_path), gain=10.0)
    figures = measure.mixer_tran(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-6)
    assert figures["lo_power_mw"] == pytest.approx(4.5, rel=1e-6)
    assert figures["vcm_if"] == pytest.approx(0.45, abs=1e-4)
    assert figures["vgs_sw_v"] == pytest.approx(1.5 - 0.30, abs=1e-3)
    write_mixer_run(str(tmp_path), gain=20.0)
    assert measure.mixer_tran(str(tmp_path))["gain_db"] == pytest.approx(26.02, abs=0.02)


def test_mixer_tran_prints_no_gain_when_latched(tmp_path):
    write_mixer_run(str(tmp_path), gain=10.0, vcm_if=1.5, vcm_vg=1.5)
    figures = measure.mixer_tran(str(tmp_path))
    assert "gain_db" not in figures
    assert figures["vcm_if"] == pytest.approx(1.5, abs=1e-4)


def write_offset_run(folder, offset_v, vcm_if=0.45):
    time = uneven_time(5e-6, 5000)
    write_table(os.path.join(folder, "tran.txt"), {
        "time": time, "if_p": vcm_if + offset_v / 2 + 0 * time, "if_m": vcm_if - offset_v / 2 + 0 * time,
        "vg_p": 0.30 + 0 * time, "vg_m": 0.30 + 0 * time})
    write_params(os.path.join(folder, "params.txt"), {"t_start": 4e-6, "t_stop": 5e-6})


def test_offset_keeps_its_sign(tmp_path):
    write_offset_run(str(tmp_path), 5e-3)
    assert measure.offset(str(tmp_path))["offset_mv"] == pytest.approx(5.0, rel=1e-6)
    write_offset_run(str(tmp_path), -12e-3)
    assert measure.offset(str(tmp_path))["offset_mv"] == pytest.approx(-12.0, rel=1e-6)


def test_offset_prints_nothing_when_latched(tmp_path):
    write_offset_run(str(tmp_path), 0.0, vcm_if=1.5)
    assert "offset_mv" not in measure.offset(str(tmp_path))


def write_powerup_run(folder, taus, latched=()):
    time = np.linspace(0, 20e-6, 20001)
    columns = {"time": time}
    for index, tau in enumerate(taus, 1):
        settled = np.exp(-time / tau)
        final_if = 1.5 if index in latched else 0.45
        final_vg = 1.5 if index in latched else 0.30
        columns.update({
            f"if_p{index}": final_if + 0.3 * settled, f"if_m{index}": final_if + 0.3 * settled,
            f"vg_p{index}": final_vg + 0 * time, f"vg_m{index}": final_vg + 0 * time,
            f"bias_gm{index}": 0.55 - 0.55 * settled, f"bias_tia{index}": 0.8 + 0 * time})
    write_table(os.path.join(folder, "tran.txt"), columns)
    params = {"starts": len(taus), "band": 5e-3}
    params.update({f"t_start{index}": 0 for index in range(1, len(taus) + 1)})
    write_params(os.path.join(folder, "params.txt"), params)


def test_powerup_takes_the_slowest_signal_of_each_start(tmp_path):
    write_powerup_run(str(tmp_path), [1e-6, 2e-6])
    settle = measure.powerup(str(tmp_path))["settle_us"]
    # bias_gm starts 0.55 away, so it is the last to enter the 5 mV band
    # around its value at 20 us
    def expected(tau):
        return tau * 1e6 * -math.log(5e-3 / 0.55 + math.exp(-20e-6 / tau))
    assert settle[0] == pytest.approx(expected(1e-6), abs=2e-3)
    assert settle[1] == pytest.approx(expected(2e-6), abs=2e-3)
    write_powerup_run(str(tmp_path), [2e-6, 1e-6])
    assert measure.powerup(str(tmp_path))["settle_us"] == pytest.approx(settle[::-1], rel=1e-6)


def test_powerup_prints_no_settling_when_a_start_latches(tmp_path):
    write_powerup_run(str(tmp_path), [1e-6, 1e-6, 1e-6], latched=(2,))
    assert "settle_us" not in measure.powerup(str(tmp_path))


# ==============================================================================
# Two-tone intermodulation
# ==============================================================================

def emf_for_dbm(dbm):
    """Differential EMF amplitude of a 100 ohm source with dbm available."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))


def write_two_tone_run(folder, out, time, p_rf=-40.0, f_if=(5e6, 7.5e6), stop=1.2e-6,
                       vcm_if=0.45, vcm_vg=0.30, cm=None):
    cm = np.zeros_like(time) if cm is None else cm
    write_table(os.path.join(folder, "tran.txt"), {
        "time": time, "if_p": vcm_if + cm + out / 2, "if_m": vcm_if + cm - out / 2,
        "vg_p": vcm_vg + cm + 0 * time, "vg_m": vcm_vg + cm + 0 * time})
    write_params(os.path.join(folder, "params.txt"),
                 {"f_if1": f_if[0], "f_if2": f_if[1], "p_rf": p_rf, "t_start": 4e-7, "t_stop": stop})


def cosine(time, frequency, amplitude):
    return amplitude * np.cos(2 * math.pi * frequency * time)


def test_intermodulation_keeps_the_larger_product_in_both_orders():
    time = uneven_time(1.2e-6, 120000)
    tones = cosine(time, 5e6, 0.1) + cosine(time, 7.5e6, 0.1)
    low_heavy = tones + cosine(time, 2.5e6, 1e-3) + cosine(time, 10e6, 1e-4)
    high_heavy = tones + cosine(time, 2.5e6, 1e-4) + cosine(time, 10e6, 1e-3)
    for signal in (low_heavy, high_heavy):
        for order in ((5e6, 7.5e6), (7.5e6, 5e6)):
            dbc, tone = measure.intermodulation(time, signal, *order, 4e-7, 1.2e-6)
            assert dbc == pytest.approx(-40.0, abs=0.05)
            assert tone == pytest.approx(0.1, rel=2e-3)


def test_two_tone_gives_the_iip3_of_a_cubic(tmp_path):
    # y = a1 x + a3 x^3 has IIP3 at an input amplitude of sqrt(4/3 |a1/a3|)
    time = uneven_time(1.2e-6, 120000)
    a1 = 10.0
    for iip3_dbm in (0.0, -12.0):
        a3 = -4 / 3 * a1 / emf_for_dbm(iip3_dbm) ** 2
        x = cosine(time, 5e6, emf_for_dbm(-40)) + cosine(time, 7.5e6, emf_for_dbm(-40))
        write_two_tone_run(str(tmp_path), a1 * x + a3 * x ** 3, time)
        figures = measure.two_tone(str(tmp_path))
        assert figures["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.05)
        assert figures["im3_dbc"] == pytest.approx(2 * (-40 - iip3_dbm), abs=0.1)


def test_two_tone_reads_the_common_mode_at_the_beat(tmp_path):
    time = uneven_time(1.2e-6, 120000)
    out = cosine(time, 5e6, 0.1) + cosine(time, 7.5e6, 0.1) + cosine(time, 10e6, 1e-3)
    write_two_tone_run(str(tmp_path), out, time, cm=cosine(time, 2.5e6, 4e-3))
    figures = measure.two_tone(str(tmp_path))
    assert figures["cm_beat_mv"] == pytest.approx(4.0, rel=2e-3)
    assert figures["vg_cm_beat_mv"] == pytest.approx(4.0, rel=2e-3)
    assert figures["iip3_dbm"] == pytest.approx(-40 + 20, abs=0.05)


def test_two_tone_refuses_broken_beat_periods(tmp_path):
    time = uneven_time(1.1e-6, 100000)
    out = cosine(time, 5e6, 0.1) + cosine(time, 7.5e6, 0.1) + cosine(time, 10e6, 1e-3)
    write_two_tone_run(str(tmp_path), out, time, stop=1.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.two_tone(str(tmp_path))


def test_two_tone_prints_no_iip3_when_latched(tmp_path):
    time = uneven_time(1.2e-6, 120000)
    out = cosine(time, 5e6, 0.1) + cosine(time, 7.5e6, 0.1) + cosine(time, 10e6, 1e-3)
    write_two_tone_run(str(tmp_path), out, time, vcm_if=1.5, vcm_vg=1.5)
    figures = measure.two_tone(str(tmp_path))
    assert "iip3_dbm" not in figures and "im3_dbc" not in figures


def test_two_tone_missing_file_fails(tmp_path):
    write_params(os.path.join(str(tmp_path), "params.txt"),
                 {"f_if1": 5e6, "f_if2": 7.5e6, "p_rf": -40, "t_start": 4e-7, "t_stop": 1.2e-6})
    with pytest.raises(measure.MeasureError):
        measure.two_tone(str(tmp_path))
    assert measure.main(["two_tone", str(tmp_path)]) == 1


# ==============================================================================
# Missing and garbled input
# ==============================================================================

def test_missing_run_files_fail(tmp_path):
    for bench in measure.BENCHES:
        assert measure.main([bench, str(tmp_path)]) == 1


def test_garbled_params_fail(tmp_path):
    write_mixer_run(str(tmp_path), gain=10.0)
    with open(os.path.join(str(tmp_path), "params.txt"), "a") as handle:
        handle.write("t_stop 8e-7\n")
    assert measure.main(["mixer_tran", str(tmp_path)]) == 1


def edit_offset_table(folder, edit):
    write_offset_run(folder, 5e-3)
    path = os.path.join(folder, "tran.txt")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(edit(lines))


def test_garbled_table_fails(tmp_path):
    edit_offset_table(str(tmp_path), lambda lines: lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:])
    assert measure.main(["offset", str(tmp_path)]) == 1


def test_truncated_table_fails(tmp_path):
    edit_offset_table(str(tmp_path), lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:2]) + "\n"])
    assert measure.main(["offset", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path):
    write_mixer_run(str(tmp_path), gain=10.0)
    path = os.path.join(str(tmp_path), "tran.txt")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("i_lo", "i_xx", 1))
    assert measure.main(["mixer_tran", str(tmp_path)]) == 1


# ==============================================================================
# Far blockers
# ==============================================================================

BLOCKER_PLAN = {"f_lo": 1.5e9, "f_b1": 1.555e9, "f_b2": 1.605e9, "f_wt": 1.5075e9,
                "p_b": -30.0, "t_start": 4e-7, "t_stop": 8e-7}


def write_blocker_run(folder, iip3_dbm, gain=16.0, divider=0.9, plan=BLOCKER_PLAN, stop=8e-7,
                      vcm_if=0.45):
    """A run whose blockers of p_b dBm make a product of a known intercept.

    The pins see the source EMF times divider; the IF carries the wanted tone
    at the gain, the blockers filtered and the product at 5 MHz.
    """
    time = uneven_time(stop, 200000)
    blocker = emf_for_dbm(plan["p_b"]) * divider
    intercept = emf_for_dbm(iip3_dbm) * divider
    wanted = emf_for_dbm(-50) * divider
    f_lo, f_b1, f_b2, f_wt = plan["f_lo"], plan["f_b1"], plan["f_b2"], plan["f_wt"]
    f_near, f_far = sorted((f_b1, f_b2))
    pin = cosine(time, f_b1, blocker) + cosine(time, f_b2, blocker) + cosine(time, f_wt, wanted)
    product = blocker ** 3 / intercept ** 2
    out = (gain * cosine(time, f_wt - f_lo, wanted) + 0.3 * gain * cosine(time, f_near - f_lo, blocker)
           + 0.1 * gain * cosine(time, f_far - f_lo, blocker)
           + gain * cosine(time, 2 * f_near - f_far - f_lo, product))
    write_table(os.path.join(folder, "tran.txt"), {
        "time": time, "pin": pin, "if_p": vcm_if + out / 2, "if_m": vcm_if - out / 2,
        "vg_p": 0.30 + 0.01 * out, "vg_m": 0.30 - 0.01 * out})
    write_params(os.path.join(folder, "params.txt"), dict(plan, t_stop=stop))


@pytest.mark.parametrize("iip3_dbm", [0.0, -6.0])
def test_blocker_gives_the_intercept_and_gain(tmp_path, iip3_dbm):
    write_blocker_run(str(tmp_path), iip3_dbm)
    figures = measure.blocker(str(tmp_path))
    assert figures["iip3_oob_dbm"] == pytest.approx(iip3_dbm, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(16), abs=0.01)
    assert figures["im3_in_dbc"] == pytest.approx(2 * (-30 - iip3_dbm), abs=0.1)


def test_blocker_takes_the_near_blocker_in_either_order(tmp_path):
    swapped = dict(BLOCKER_PLAN, f_b1=BLOCKER_PLAN["f_b2"], f_b2=BLOCKER_PLAN["f_b1"])
    write_blocker_run(str(tmp_path), -4.0, plan=swapped)
    assert measure.blocker(str(tmp_path))["iip3_oob_dbm"] == pytest.approx(-4.0, abs=0.05)


def test_blocker_refuses_broken_periods(tmp_path):
    write_blocker_run(str(tmp_path), -4.0, stop=7.9e-7)
    with pytest.raises(measure.MeasureError):
        measure.blocker(str(tmp_path))


def test_blocker_prints_no_intercept_when_latched(tmp_path):
    write_blocker_run(str(tmp_path), -4.0, vcm_if=1.5)
    figures = measure.blocker(str(tmp_path))
    assert "iip3_oob_dbm" not in figures and "gain_db" not in figures


def test_blocker_missing_file_fails(tmp_path):
    write_params(os.path.join(str(tmp_path), "params.txt"), BLOCKER_PLAN)
    assert measure.main(["blocker", str(tmp_path)]) == 1


# ==============================================================================
# Common-mode step
# ==============================================================================

STEP_PLAN = {"i_step": 10e-6, "t_step": 20e-9, "t_rise": 0.2e-9, "t_stop": 520e-9}


def second_order(time, zeta, natural, start):
    """Unit step response and scaled impulse response of a pole pair."""
    elapsed = np.maximum(time - start, 0.0)
    omega = 2 * math.pi * natural
    ringing = omega * math.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * omega * elapsed)
    step = 1 - envelope * (np.cos(ringing * elapsed) + zeta * omega / ringing * np.sin(ringing * elapsed))
    return step, envelope * np.sin(ringing * elapsed)


def write_cm_step_run(folder, zeta, natural=30e6, vcm_if=0.45, vcm_vg=0.30, vg_step=10e-3):
    """A run whose xc, if_x and vg_x common modes ring with one pole pair.

    vg_x rises by vg_step and if_x by a tenth of it, both as the pair's step
    response, and xc takes the pair's impulse response.
    """
    time = uneven_time(STEP_PLAN["t_stop"], 20000)
    step, impulse = second_order(time, zeta, natural, STEP_PLAN["t_step"])
    vg = vcm_vg + vg_step * step
    out = vcm_if + 0.1 * vg_step * step
    write_table(os.path.join(folder, "tran.txt"), {
        "time": time, "if_p": out, "if_m": out, "vg_p": vg, "vg_m": vg,
        "xc": 0.63 + 0.2e-3 * impulse})
    write_params(os.path.join(folder, "params.txt"), STEP_PLAN)


@pytest.mark.parametrize("zeta", [0.3, 0.7])
def test_tia_cm_step_reads_a_pole_pair(tmp_path, zeta):
    write_cm_step_run(str(tmp_path), zeta)
    figures = measure.tia_cm_step(str(tmp_path))
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert figures["cm_damping"] == pytest.approx(zeta, abs=0.01)
    assert figures["cm_ring_mhz"] == pytest.approx(30 * math.sqrt(1 - zeta ** 2), rel=0.01)
    assert figures["cm_overshoot_pct"] == pytest.approx(overshoot, abs=0.3)
    assert figures["overshoot_vg_pct"] == pytest.approx(overshoot, abs=0.3)
    assert figures["dvg_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vcm_vg"] == pytest.approx(0.30, abs=1e-9)


@pytest.mark.parametrize("zeta", [0.0, -0.01])
def test_tia_cm_step_fails_steady_and_growing_ringing(tmp_path, zeta):
    write_cm_step_run(str(tmp_path), zeta)
    figures = measure.tia_cm_step(str(tmp_path))
    assert figures["cm_damping"] <= 0.0
    assert figures["cm_ring_mhz"] == pytest.approx(30, rel=0.01)


def test_tia_cm_step_fails_a_slow_drift(tmp_path):
    # a real pole just inside the right half-plane, far too slow to ring
    write_cm_step_run(str(tmp_path), 0.7)
    path = os.path.join(str(tmp_path), "tran.txt")
    table = measure.read_table(path)
    drift = 2e-3 * np.exp((table["time"] - STEP_PLAN["t_stop"]) / 100e-9)
    table["vg_p"] = table["vg_p"] + drift
    table["vg_m"] = table["vg_m"] + drift
    write_table(path, table)
    assert measure.tia_cm_step(str(tmp_path))["cm_damping"] <= 0.0


def test_tia_cm_step_prints_no_damping_outside_the_window(tmp_path):
    write_cm_step_run(str(tmp_path), 0.3, vcm_if=1.4, vcm_vg=1.3)
    figures = measure.tia_cm_step(str(tmp_path))
    assert "cm_damping" not in figures and "cm_overshoot_pct" not in figures
    assert figures["vcm_if"] == pytest.approx(1.4, abs=1e-9)


def test_tia_cm_step_missing_or_garbled_input_fails(tmp_path):
    folder = str(tmp_path)
    write_cm_step_run(folder, 0.3)
    os.remove(os.path.join(folder, "tran.txt"))
    assert measure.main(["tia_cm_step", folder]) == 1

    write_cm_step_run(folder, 0.3)
    path = os.path.join(folder, "tran.txt")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("xc", "xx", 1))
    assert measure.main(["tia_cm_step", folder]) == 1

    write_cm_step_run(folder, 0.3)
    with open(os.path.join(folder, "params.txt"), "a") as handle:
        handle.write("t_rise 0.2e-9\n")
    assert measure.main(["tia_cm_step", folder]) == 1
