# ==============================================================================
# test_model_steps.py    Model figures at the TIA's lower gain steps
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import characterise  # noqa: E402
import mixer  # noqa: E402

HARMONICS = (1, 3, 5, 7, 9)
STEPS = (1, 2)

# ==============================================================================
# Canned block runs
# ==============================================================================

# One TIA a step, every value unequal. |Z_T| is 1300, 650 and 325 ohm, so
# steps 1 and 2 sit exactly 20 log10(1/2) and 20 log10(1/4) dB below the top.
TIA = {
    0: {"z_t": complex(-1200.0, 500.0), "r_f": 1800.0, "loop_5": 15.0, "loop_10": 8.4,
        "vcm_if": 0.447, "vcm_vg": 0.303, "s_tia": 6.0e-16},
    1: {"z_t": complex(-600.0, 250.0), "r_f": 900.0, "loop_5": 15.6, "loop_10": 8.6,
        "vcm_if": 0.452, "vcm_vg": 0.298, "s_tia": 9.0e-16},
    2: {"z_t": complex(-312.0, 91.0), "r_f": 450.0, "loop_5": 16.0, "loop_10": 8.7,
        "vcm_if": 0.461, "vcm_vg": 0.291, "s_tia": 1.4e-15},
}
NOISE_FREQUENCY = (1e6, 5e6, 30e6)


def rf_text():
    figures = {"gm_re_s": -0.02, "gm_im_s": 0.0, "divider_re": 0.99, "divider_im": -0.09,
               "z_path_re": 1000.0, "z_path_im": 0.0, "t_rf_re_s": -0.013, "t_rf_im_s": 0.0}
    for n in HARMONICS:
        figures.update({f"y_out_re_{n}": 0.5e-3, f"y_out_im_{n}": 0.0,
                        f"z_switch_re_{n}": 100.0 * n, f"z_switch_im_{n}": 0.0})
    return "".join(f"{key} = {value!r}\n" for key, value in figures.items())


def tia_bb_output(tia, drop=()):
    figures = {"vcm_if": tia["vcm_if"], "vcm_vg": tia["vcm_vg"], "z_t_re": tia["z_t"].real,
               "z_t_im": tia["z_t"].imag, "r_f_ohm": tia["r_f"],
               "loop_gain_5mhz": tia["loop_5"], "loop_gain_10mhz": tia["loop_10"]}
    log = "".join(f"{key} = {value!r}\n" for key, value in figures.items() if key not in drop)
    z_t = tia["z_t"]
    sweep = f"frequency z_t z_t\n1.0e6 {2 * z_t.real} {z_t.imag}\n5.0e6 {z_t.real} {z_t.imag}\n"
    return log, {"zt.txt": sweep}


def tia_noise_output(tia):
    rows = "".join(f"{f} {tia['s_tia']}\n" for f in NOISE_FREQUENCY)
    log = f"s_tia_5mhz = {tia['s_tia']!r}\ntia_noise_points = {len(NOISE_FREQUENCY)}\n"
    return log, {"tia_noise.txt": "frequency s_tia\n" + rows}


class FakeProcess:
    """Stands in for ngspice: writes a canned log and files into the run."""

    def __init__(self, outputs, cwd, stdout):
        log, files = outputs[Path(cwd).name]
        stdout.write(log)
        stdout.flush()
        for name, text in files.items():
            (Path(cwd) / name).write_text(text)

    def wait(self):
        return 0


def label(name, step):
    return name if step == 0 else f"{name}_step{step}"


@pytest.fixture
def canned(monkeypatch):
    outputs = {"rf_path": (rf_text(), {}), "lo_driver_tran": ("gap_ps = 100.0\n", {}),
               "rf_noise": ("".join(f"s_gm_{n} = {n}e-23\n" for n in HARMONICS), {})}
    for step, tia in TIA.items():
        outputs[label("tia_bb", step)] = tia_bb_output(tia)
        outputs[label("tia_noise", step)] = tia_noise_output(tia)

    def popen(args, cwd, stdout, stderr):
        return FakeProcess(outputs, cwd, stdout)

    monkeypatch.setattr(characterise.subprocess, "Popen", popen)
    return outputs


def step_sources(outputs, swapped, *names):
    """Which canned step each step's runs come from, swapping 1 and 2 if asked."""
    if not swapped:
        return {0: 0, 1: 1, 2: 2}
    for name in names:
        first, second = label(name, 1), label(name, 2)
        outputs[first], outputs[second] = outputs[second], outputs[first]
    return {0: 0, 1: 2, 2: 1}


def gain_runs(tmp_path):
    return characterise.gain_runs(tmp_path, "/header.spice", "/cells.spice", STEPS)


# ==============================================================================
# Each step from its own runs
# ==============================================================================

@pytest.mark.parametrize("swapped", [False, True])
def test_each_step_takes_its_own_tia_bb_run(canned, tmp_path, swapped):
    source = step_sources(canned, swapped, "tia_bb")
    gain = gain_runs(tmp_path)
    for step, terms in characterise.by_step(gain).items():
        tia = TIA[source[step]]
        assert terms["z_t"] == pytest.approx(tia["z_t"])
        assert terms["r_f"] == tia["r_f"]
        assert terms["loop_gain_10mhz"] == tia["loop_10"]
        assert (terms["vcm_if"], terms["vcm_vg"]) == (tia["vcm_if"], tia["vcm_vg"])
        assert terms["z_t_sweep"][1][0] == pytest.approx(complex(2 * tia["z_t"].real,
                                                                 tia["z_t"].imag))
        assert terms["g_m"] == gain["g_m"]
        assert terms["z_bb"] == gain["z_bb"]


def test_each_tia_bb_deck_gets_its_step(canned, tmp_path):
    gain_runs(tmp_path)
    for step in (0, *STEPS):
        deck = (tmp_path / label("tia_bb", step) / "run.sp").read_text()
        assert f".param gain_step = {step}\n" in deck
    assert ".param gain_step = 0\n" in (tmp_path / "rf_path" / "run.sp").read_text()


@pytest.mark.parametrize("swapped", [False, True])
def test_each_step_takes_its_own_noise_run(canned, tmp_path, swapped):
    source = step_sources(canned, swapped, "tia_noise")
    noise = characterise.noise_runs(tmp_path, "/header.spice", "/cells.spice", 480.0, STEPS)
    for step, densities in characterise.by_step(noise).items():
        assert densities["s_tia"] == TIA[source[step]]["s_tia"]
        assert list(densities["s_tia_sweep"][1]) == [TIA[source[step]]["s_tia"]] * 3
        assert densities["s_gm"] == pytest.approx([n * 1e-23 for n in HARMONICS])
        deck = (tmp_path / label("tia_noise", step) / "run.sp").read_text()
        assert f".param gain_step = {step}\n" in deck


@pytest.mark.parametrize("swapped", [False, True])
def test_each_step_takes_its_own_two_tone_runs(canned, tmp_path, monkeypatch, swapped):
    # Each table holds one number naming its run; the terms read it back with
    # the gain and Z_T they were handed.
    marks = {"gm_two_tone": 1.0, "gm_blocker": 2.0, "quad_blocker": 3.0}
    for step in (0, *STEPS):
        marks[label("tia_two_tone", step)] = 10.0 + step
        marks[label("tia_blocker", step)] = 20.0 + step
    tia_keys = "f_if1 = 5e6\nf_if2 = 7.5e6\nt_start = 4e-7\nt_stop = 1.2e-6\n"
    gm_keys = "f_rf1 = 1.505e9\nf_rf2 = 1.5075e9\nt_start = 2e-7\nt_stop = 6e-7\n"
    quad_keys = "f_lo = 1.5e9\nf_rf1 = 1.555e9\nf_rf2 = 1.605e9\nt_start = 1e-7\nt_stop = 3e-7\n"
    keys = {"gm": gm_keys, "quad": quad_keys, "tia": tia_keys}
    for name, mark in marks.items():
        table = f"time mark\n0 {mark}\n1e-9 {mark}\n"
        canned[name] = (keys[name.split("_")[0]], {"tran.txt": table})
    canned["gm_bias"] = ("ibias_gm_ua = 50.44\n", {})
    source = step_sources(canned, swapped, "tia_two_tone", "tia_blocker")

    def mark(table):
        return float(table["mark"][0])

    monkeypatch.setattr(characterise, "gm_term",
                        lambda table, stimulus, out_of_band=False: (mark(table), out_of_band))
    monkeypatch.setattr(characterise, "tia_term",
                        lambda table, stimulus, gain_lin: (mark(table), gain_lin))
    monkeypatch.setattr(characterise, "tia_blocker_term",
                        lambda table, stimulus, gain_lin, z_t, current: (mark(table), z_t))
    monkeypatch.setattr(characterise, "quad_blocker_term",
                        lambda table, stimulus, pin_amplitude, z_bb: (mark(table), pin_amplitude,
                                                                      z_bb))

    gain = gain_runs(tmp_path)
    linear = characterise.linearity_runs(tmp_path, "/header.spice", "/cells.spice", gain)
    for step, terms in characterise.by_step(linear).items():
        step_gain = characterise.by_step(gain)[step]
        assert terms["a_gm"] == (1.0, False)
        assert terms["a_gm_oob"] == (2.0, True)
        assert terms["a_quad_oob"] == (3.0, pytest.approx(
            abs(gain["divider"]) * mixer.available_emf(characterise.BLOCKER_DBM)), gain["z_bb"])
        assert terms["a_tia"] == (10.0 + source[step],
                                  pytest.approx(10 ** (step_gain["gain_db"] / 20)))
        assert terms["a_tia_oob"] == (20.0 + source[step], step_gain["z_t"])
    deck = (tmp_path / "tia_blocker_step2" / "run.sp").read_text()
    assert ".param gain_step = 2\n" in deck
    for name in ("gm_two_tone", "gm_blocker"):
        assert ".param ibias_gm = 5.044e-05\n" in (tmp_path / name / "run.sp").read_text()


def test_a_reference_stuck_at_zero_current_fails(canned, tmp_path):
    canned["gm_bias"] = ("nothing printed\n", {})
    with pytest.raises(characterise.RunError, match="gm_bias: no value for ibias_gm_ua"):
        characterise.gm_bias(tmp_path, "/header.spice", "/cells.spice")


# ==============================================================================
# Step figures
# ==============================================================================

def test_step_size_of_a_known_pair_of_z_t(canned, tmp_path):
    gain = gain_runs(tmp_path)
    step1 = characterise.step_figures(1, gain["steps"][1], LINEAR, 8.0, gain["gain_db"], None)
    step2 = characterise.step_figures(2, gain["steps"][2], LINEAR, 8.0, gain["gain_db"], None)
    assert step1["step1_db"] == pytest.approx(20 * math.log10(650 / 1300), abs=1e-9)
    assert step2["step2_db"] == pytest.approx(20 * math.log10(325 / 1300), abs=1e-9)
    assert step1["gain_step1_db"] == pytest.approx(gain["gain_db"] - 6.0206, abs=1e-4)


LINEAR = {"a_gm": 1.8, "a_gm_oob": 1.4, "a_tia": 0.9, "a_tia_oob": 1.1, "a_quad_oob": 1.3}


def synthetic(order):
    """Gain, linearity and NF of three steps; order names the lower steps' sources."""
    def gain_of(step):
        return {"gain_db": 23.0 - 6.0 * step, "divider": 0.9, "r_f": 1800.0 / 2**step,
                "z_bb": 480.0, "loop_gain_10mhz": 8.4 + 0.1 * step, "gap_s": 6e-12,
                "vcm_if": 0.447 + 0.005 * step, "vcm_vg": 0.303 - 0.004 * step}

    def linear_of(step):
        return {**LINEAR, "a_tia": 0.9 + 0.5 * step, "a_tia_oob": 1.1 + 0.3 * step}

    gain = {**gain_of(0), "steps": {step: gain_of(source) for step, source in order.items()}}
    linear = {**linear_of(0), "steps": {step: linear_of(source) for step, source in order.items()}}
    noise_figures = {0: 7.5, **{step: 7.5 + source for step, source in order.items()}}
    return gain, linear, noise_figures


TRANSISTORS = {"gain_db": 23.1, "iip3_dbm": 2.0, "a_quad": 1.2, "vcm_if": 0.447,
               "vcm_vg": 0.303}


@pytest.mark.parametrize("order", [{1: 1, 2: 2}, {1: 2, 2: 1}])
def test_each_step_figure_comes_from_its_own_step(order):
    gain, linear, noise_figures = synthetic(order)
    figures = characterise.model_figures(gain, linear, noise_figures, TRANSISTORS)
    for step, source in order.items():
        in_band = 1 / math.sqrt(1 / 1.8**2 + 1 / (0.9 + 0.5 * source)**2 + 1 / 1.2**2)
        blockers = 1 / math.sqrt(1 / 1.4**2 + 1 / (1.1 + 0.3 * source)**2 + 1 / 1.3**2)
        assert figures[f"gain_step{step}_db"] == 23.0 - 6.0 * source
        assert figures[f"step{step}_db"] == pytest.approx(-6.0 * source)
        assert figures[f"iip3_step{step}_dbm"] == pytest.approx(mixer.available_dbm(in_band / 0.9))
        assert figures[f"iip3_oob_step{step}_dbm"] == pytest.approx(
            mixer.available_dbm(blockers / 0.9))
        assert figures[f"nf_dsb_step{step}_db"] == 7.5 + source
        assert figures[f"running_offset_gain_step{step}"] == pytest.approx(
            1 + 1800.0 / 2**source / 480.0)
        assert figures[f"loop_gain_10mhz_step{step}"] == pytest.approx(8.4 + 0.1 * source)
        assert figures[f"vcm_if_step{step}"] == pytest.approx(0.447 + 0.005 * source)
        assert figures[f"vcm_vg_step{step}"] == pytest.approx(0.303 - 0.004 * source)
    # the top step's figures keep their names and values
    blockers = 1 / math.sqrt(1 / 1.4**2 + 1 / 1.1**2 + 1 / 1.3**2)
    assert figures["iip3_oob_dbm"] == pytest.approx(mixer.available_dbm(blockers / 0.9))
    assert figures["iip3_oob_quad_dbm"] == pytest.approx(mixer.available_dbm(1.3 / 0.9))
    assert figures["gain_db"] == 23.0
    assert figures["nf_dsb_db"] == 7.5
    assert figures["running_offset_gain"] == pytest.approx(1 + 1800.0 / 480.0)


def test_step_iip3_needs_the_whole_runs_quad_term():
    gain, linear, noise_figures = synthetic({1: 1, 2: 2})
    figures = characterise.model_figures(gain, linear, noise_figures,
                                         {"vcm_if": 0.05, "vcm_vg": 0.30})
    assert "iip3_dbm" not in figures
    assert "iip3_step1_dbm" not in figures and "iip3_step2_dbm" not in figures
    assert "iip3_oob_step2_dbm" in figures


# ==============================================================================
# Missing step figures
# ==============================================================================

def test_missing_figure_at_a_step_fails(canned, tmp_path):
    canned["tia_bb_step2"] = tia_bb_output(TIA[2], drop=("loop_gain_10mhz",))
    with pytest.raises(characterise.RunError, match="tia_bb_step2: no value for loop_gain_10mhz"):
        gain_runs(tmp_path)


def test_idle_point_outside_window_at_a_step_fails(canned, tmp_path):
    canned["tia_bb_step1"] = tia_bb_output({**TIA[1], "vcm_if": 0.05})
    with pytest.raises(characterise.RunError, match="tia_bb_step1: idle point"):
        gain_runs(tmp_path)


def test_missing_noise_sweep_at_a_step_fails(canned, tmp_path):
    log, _ = tia_noise_output(TIA[1])
    canned["tia_noise_step1"] = (log, {})
    with pytest.raises(characterise.RunError, match="tia_noise_step1"):
        characterise.noise_runs(tmp_path, "/header.spice", "/cells.spice", 480.0, STEPS)


def test_a_step_missing_from_the_linearity_runs_fails():
    gain, linear, noise_figures = synthetic({1: 1, 2: 2})
    del linear["steps"][2]
    with pytest.raises(characterise.RunError, match="steps"):
        characterise.model_figures(gain, linear, noise_figures, TRANSISTORS)


def test_a_step_missing_from_the_noise_runs_fails():
    gain = {"gain_db": 23.0, "steps": {1: {}, 2: {}}, "gap_s": 0.0}
    noise = {"s_tia": 1e-16, "steps": {1: {}}}
    with pytest.raises(characterise.RunError, match="steps"):
        characterise.step_noise_figures(gain, noise)


def test_a_failed_step_run_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "/none")

    def run_model(folder, header, netlist):
        raise characterise.RunError("tia_noise_step2: no value for s_tia_5mhz")

    monkeypatch.setattr(characterise, "run_model", run_model)
    assert characterise.main([]) == 1
    assert "tia_noise_step2" in capsys.readouterr().err


def test_curves_of_a_step_follow_its_own_z_t(tmp_path):
    frequency = np.array([1e6, 5e6, 30e6])
    gain = {"gain_db": 17.0, "z_t": complex(650.0, 0.0),
            "z_t_sweep": (frequency, np.array([1300.0, 650.0, 325.0]))}
    characterise.write_curves(tmp_path / "curves_step1.txt", gain, (frequency, np.full(3, 8.0)))
    rows = np.loadtxt(tmp_path / "curves_step1.txt")
    assert rows[:, 1] == pytest.approx([17.0 + 6.0206, 17.0, 17.0 - 6.0206], abs=1e-3)
    assert rows[:, 2] == pytest.approx([8.0] * 3)
