# ==============================================================================
# test_model_gain.py    Known answers for the model's gain block runs
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import characterise  # noqa: E402

HARMONICS = (1, 3, 5, 7, 9)

# Terms with a hand-computed gain: eta = 1 / (1 + 0.5e-3 * 1000) = 2/3
G_M = complex(-0.02, 0.0)
Y_OUT = 0.5e-3
Z_SWITCH = 100.0            # ohm at n = 1, scaled by n
Z_PATH = 1000.0
Z_T = complex(-1200.0, 500.0)
GAP_PS = 100.0


def rf_text(drop=()):
    figures = {"gm_re_s": G_M.real, "gm_im_s": G_M.imag, "divider_re": 0.99,
               "divider_im": -0.09, "z_path_re": Z_PATH, "z_path_im": 0.0,
               "t_rf_re_s": -0.013, "t_rf_im_s": 0.0}
    for n in HARMONICS:
        figures[f"y_out_re_{n}"] = Y_OUT
        figures[f"y_out_im_{n}"] = 0.0
        figures[f"z_switch_re_{n}"] = Z_SWITCH * n
        figures[f"z_switch_im_{n}"] = 0.0
    return "".join(f"{key} = {value!r}\n" for key, value in figures.items() if key not in drop)


def tia_text(vcm_if=0.45):
    return (f"vcm_if = {vcm_if}\nvcm_vg = 0.30\nz_t_re = {Z_T.real}\nz_t_im = {Z_T.imag}\n"
            "r_f_ohm = 1800\nloop_gain_5mhz = 17\nloop_gain_10mhz = 8.5\n")


SWEEP = ("frequency z_t z_t\n"
         "1.0e6 -1790.0 90.0\n"
         "5.0e6 -1200.0 500.0\n")


class FakeProcess:
    """Stands in for ngspice: writes a canned log (and zt.txt) into the run."""

    def __init__(self, outputs, args, cwd, stdout, stderr):
        name = Path(cwd).name
        log, sweep = outputs[name]
        stdout.write(log)
        stdout.flush()
        if sweep is not None:
            (Path(cwd) / "zt.txt").write_text(sweep)

    def wait(self):
        return 0


@pytest.fixture
def canned(monkeypatch):
    outputs = {"rf_path": (rf_text(), None), "lo_driver_tran": (f"gap_ps = {GAP_PS}\n", None),
               "tia_bb": (tia_text(), SWEEP)}

    def popen(args, cwd, stdout, stderr):
        return FakeProcess(outputs, args, cwd, stdout, stderr)

    monkeypatch.setattr(characterise.subprocess, "Popen", popen)
    return outputs


def run(tmp_path):
    return characterise.gain_runs(tmp_path, "/header.spice", "/cells.spice")


def expected_z_bb():
    # the ninth harmonic's conductance stands for every harmonic above it
    total = sum(1.0 / (Z_SWITCH * n + 1.0 / Y_OUT) / n**2 for n in HARMONICS)
    tail = math.pi**2 / 8 - sum(1.0 / n**2 for n in HARMONICS)
    total += 1.0 / (Z_SWITCH * HARMONICS[-1] + 1.0 / Y_OUT) * tail
    return 1.0 / (8.0 / math.pi**2 * total.real)


def test_gain_from_known_terms(canned, tmp_path):
    result = run(tmp_path)
    gap = math.cos(math.pi * GAP_PS * 1e-12 * 1.5e9)
    gain = 2.0 / math.pi * 0.02 * (2.0 / 3.0) * 1300.0 * gap
    assert result["gain_db"] == pytest.approx(20.0 * math.log10(gain), abs=1e-9)
    assert result["gap_s"] == pytest.approx(1e-10)
    assert result["z_t"] == pytest.approx(Z_T)
    assert result["g_m"] == pytest.approx(G_M)
    assert result["y_out"] == pytest.approx([Y_OUT] * 5)
    assert result["z_bb"] == pytest.approx(expected_z_bb(), rel=1e-9)
    frequency, z_t = result["z_t_sweep"]
    assert list(frequency) == pytest.approx([1e6, 5e6])
    assert z_t[1] == pytest.approx(Z_T)


def test_tia_deck_gets_the_computed_z_bb(canned, tmp_path):
    result = run(tmp_path)
    deck = (tmp_path / "tia_bb" / "run.sp").read_text()
    assert f".param zbb = {result['z_bb']:.9g}" in deck


def test_missing_harmonic_fails(canned, tmp_path):
    canned["rf_path"] = (rf_text(drop=("z_switch_re_7",)), None)
    with pytest.raises(characterise.RunError, match="z_switch_re_7"):
        run(tmp_path)


@pytest.mark.parametrize("failing", ["rf_path", "lo_driver_tran"])
def test_either_parallel_run_failing_fails(canned, tmp_path, failing):
    canned[failing] = ("nothing printed\n", None)
    with pytest.raises(characterise.RunError, match=failing):
        run(tmp_path)


def test_garbled_sweep_fails(canned, tmp_path):
    canned["tia_bb"] = (tia_text(), "frequency z_t z_t\n1.0e6 -1790.0\n5.0e6 x 500\n")
    with pytest.raises(characterise.RunError, match="sweep"):
        run(tmp_path)


def test_idle_point_outside_window_fails(canned, tmp_path):
    canned["tia_bb"] = (tia_text(vcm_if=1.4), SWEEP)
    with pytest.raises(characterise.RunError, match="window"):
        run(tmp_path)


def test_rf_side_with_no_conductance_fails(canned, tmp_path):
    canned["rf_path"] = (rf_text().replace(f"= {Y_OUT!r}", f"= {-2 * Y_OUT!r}"), None)
    with pytest.raises(characterise.RunError, match="conductance"):
        run(tmp_path)
