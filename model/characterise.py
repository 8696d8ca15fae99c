#!/usr/bin/env python3
# ==============================================================================
# characterise.py    Block runs for the downconverter model
# ==============================================================================
"""Runs the model's block decks at the run's corner and prints its figures.

Each deck in model/decks is simulated with the corner's header and netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), so the drawn blocks are their extracted
netlists. Every run writes only below $SIGNOFF_DIR.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import mixer

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import measure  # noqa: E402
from measure import MeasureError, in_window, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

F_LO = 1.5e9

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class RunError(Exception):
    """A block run that failed or left a figure out."""


# ==============================================================================
# One block run
# ==============================================================================

def deck_path(name):
    """A model deck by its name, or a testbench deck as tb/NAME."""
    if "/" in name:
        return ROOT / f"{name}.sp"
    return DECKS / f"{name}.sp"


def build_deck(name, header, netlist, params):
    """Deck text: title, corner header, netlist, parameters, then the body.

    Relative .include paths in the body are taken from the project's root,
    because ngspice runs in the block's own folder.
    """
    path = deck_path(name)
    if not path.is_file():
        raise RunError(f"no deck {path}")
    title, *body = path.read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key} = {value:.9g}" for key, value in params.items()]
    for line in body:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {ROOT / words[1].strip()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class Run:
    """One ngspice run of a block deck in its own folder below the bench's."""

    def __init__(self, name, folder, header, netlist, params=None, label=None):
        self.name = label or name
        self.folder = Path(folder) / (label or Path(name).name)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(build_deck(name, header, netlist, params or {}))
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def stop(self):
        """Ends the run early, when another run of the bench has failed."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def result(self, expect=()):
        """Waits for the run and returns its printed figures."""
        status = self.process.wait()
        self.log.close()
        log = self.folder / "run.log"
        text = log.read_text(errors="replace")
        if status != 0:
            raise RunError(f"{self.name}: ngspice exited with {status}, see {log}")
        for line in text.splitlines():
            if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE):
                raise RunError(f"{self.name}: {line.strip()}")
        figures = parse_figures(text)
        missing = [key for key in expect if key not in figures]
        if missing:
            raise RunError(f"{self.name}: no value for {', '.join(missing)}, see {log}")
        return figures


def simulate(name, folder, header, netlist, params=None, expect=()):
    """Runs one block deck to its end and returns its printed figures."""
    return Run(name, folder, header, netlist, params).result(expect)


# ==============================================================================
# Gain block runs
# ==============================================================================

RF_HARMONIC = ("y_out", "z_switch")


def rf_names():
    """Figures that rf_path prints, as (real, imaginary) name pairs."""
    spot = {"gm": ("gm_re_s", "gm_im_s"), "divider": ("divider_re", "divider_im"),
            "z_path": ("z_path_re", "z_path_im"), "t_rf": ("t_rf_re_s", "t_rf_im_s")}
    for term in RF_HARMONIC:
        for n in mixer.ODD_HARMONICS:
            spot[f"{term}_{n}"] = (f"{term}_re_{n}", f"{term}_im_{n}")
    return spot


def complex_figure(figures, real_name, imaginary_name):
    return complex(figures[real_name], figures[imaginary_name])


def results(*runs):
    """Waits for every run, then raises one error for all that failed."""
    collected, errors = [], []
    for run, expect in runs:
        try:
            collected.append(run.result(expect))
        except RunError as error:
            collected.append(None)
            errors.append(str(error))
    if errors:
        raise RunError("; ".join(errors))
    return collected


def zt_sweep(folder):
    """Frequency and complex Z_T of the baseband sweep that tia_bb wrote."""
    try:
        table = read_table(Path(folder) / "tia_bb" / "zt.txt")
        return np.real(table["frequency"]), table["z_t"]
    except (MeasureError, KeyError) as error:
        raise RunError(f"tia_bb sweep: {error}") from None


def gain_runs(folder, header, netlist):
    """Every term of the conversion gain at the run's corner, and the gain."""
    names = rf_names()
    rf_expect = [name for pair in names.values() for name in pair]
    rf_figures, lo_figures = results(
        (Run("rf_path", folder, header, netlist), rf_expect),
        (Run("tb/lo_driver_tran", folder, header, netlist), ("gap_ps",)))
    rf = {term: complex_figure(rf_figures, *pair) for term, pair in names.items()}
    y_out = [rf[f"y_out_{n}"] for n in mixer.ODD_HARMONICS]
    z_switch = [rf[f"z_switch_{n}"] for n in mixer.ODD_HARMONICS]

    try:
        z_baseband = mixer.z_bb(mixer.ODD_HARMONICS,
                                [mixer.y_rf(y, z) for y, z in zip(y_out, z_switch)])
    except ValueError as error:
        raise RunError(f"z_bb: {error}") from None

    tia_expect = ("z_t_re", "z_t_im", "r_f_ohm", "loop_gain_5mhz", "loop_gain_10mhz",
                  "vcm_if", "vcm_vg")
    tia = simulate("tia_bb", folder, header, netlist, {"zbb": z_baseband}, tia_expect)
    if not in_window(tia["vcm_if"], tia["vcm_vg"]):
        raise RunError(f"tia_bb: idle point vcm_if {tia['vcm_if']:.3f} V, "
                       f"vcm_vg {tia['vcm_vg']:.3f} V is outside the window")
    z_t = complex_figure(tia, "z_t_re", "z_t_im")

    gap_s = lo_figures["gap_ps"] * 1e-12
    share = mixer.eta(y_out[0], rf["z_path"])
    gain = mixer.conversion_gain(rf["gm"], share, z_t, mixer.gap_factor(gap_s, F_LO))
    return {
        "g_m": rf["gm"], "divider": rf["divider"], "y_out": y_out, "z_switch": z_switch,
        "z_path": rf["z_path"], "t_rf": rf["t_rf"], "z_bb": z_baseband, "z_t": z_t,
        "z_t_sweep": zt_sweep(folder), "r_f": tia["r_f_ohm"],
        "loop_gain_5mhz": tia["loop_gain_5mhz"], "loop_gain_10mhz": tia["loop_gain_10mhz"],
        "gap_s": gap_s, "vcm_if": tia["vcm_if"], "vcm_vg": tia["vcm_vg"],
        "gain_db": mixer.db20(gain),
    }


# ==============================================================================
# Noise block runs
# ==============================================================================

NOISE_IF = 5e6              # Hz
NOISE_BAND = (1e6, 30e6)    # Hz, IF range of the NF plot


def read_sweep(path, name):
    """Frequency and one named column of a wrdata table, as arrays."""
    try:
        table = read_table(path)
    except MeasureError as error:
        raise RunError(f"unreadable sweep: {error}") from None
    if list(table) != ["frequency", name]:
        raise RunError(f"{path} does not hold frequency and {name}")
    frequency, values = table["frequency"], table[name]
    if not (np.all(np.diff(frequency) > 0) and np.all(values >= 0)):
        raise RunError(f"{path} holds a garbled sweep")
    return frequency, values


def noise_runs(folder, header, netlist, z_bb):
    """Noise densities of the RF side and of the TIA at the run's corner.

    s_gm is the differential current PSD into vg_x at each odd LO harmonic
    (A^2/Hz), s_tia the TIA's differential output PSD (V^2/Hz) with the
    running quad's baseband impedance z_bb a side.
    """
    sweep_file = Path(folder) / "tia_noise" / "tia_noise.txt"
    sweep_file.unlink(missing_ok=True)
    rf = Run("rf_noise", folder, header, netlist)
    tia = Run("tia_noise", folder, header, netlist, {"zbb": z_bb})

    rf_keys = [f"s_gm_{n}" for n in mixer.ODD_HARMONICS]
    rf_figures, tia_figures = results((rf, rf_keys), (tia, ["s_tia_5mhz", "tia_noise_points"]))

    frequency, density = read_sweep(sweep_file, "s_tia")
    if len(frequency) != tia_figures["tia_noise_points"]:
        raise RunError(f"{sweep_file} is not the sweep of this run")
    return {
        "s_gm": [rf_figures[key] for key in rf_keys],
        "s_tia": tia_figures["s_tia_5mhz"],
        "s_tia_sweep": (frequency, density),
    }


def noise_figure(noise, gain, divider, z_t_sweep, gap, temperature):
    """DSB noise figure at 5 MHz, and against IF over the TIA's sweep.

    gain is the linear conversion gain at 5 MHz and gap the commutation
    factor (mixer.gap_factor). At another IF the gain is scaled by
    |z_t(f)| / |z_t(5 MHz)|, as the RF side is flat there. z_t_sweep is
    (frequency, z_t) and must span the TIA's sweep. temperature is the
    source's reference temperature (290 K). Returns nf_dsb_db and
    (frequency, nf_db).
    """
    if temperature <= 0 or gain <= 0:
        raise ValueError("temperature and gain must be positive")
    z_frequency = np.asarray(z_t_sweep[0], dtype=float)
    z_magnitude = np.abs(np.asarray(z_t_sweep[1]))
    order = np.argsort(z_frequency)
    z_frequency, z_magnitude = z_frequency[order], z_magnitude[order]
    frequency, density = (np.asarray(values, dtype=float) for values in noise["s_tia_sweep"])
    low, high = min(frequency[0], NOISE_IF), max(frequency[-1], NOISE_IF)
    if z_frequency[0] > low * (1 + 1e-9) or z_frequency[-1] < high * (1 - 1e-9):
        raise ValueError("the z_t sweep does not span the noise sweep")
    z_t_reference = np.interp(NOISE_IF, z_frequency, z_magnitude)

    def at(f_if, s_tia):
        z_t = np.interp(f_if, z_frequency, z_magnitude)
        gain_if = gain * z_t / z_t_reference
        source = mixer.source_noise_out(gain_if, divider, temperature)
        folded = mixer.folded_noise_out(mixer.ODD_HARMONICS, noise["s_gm"], z_t, gap)
        return mixer.noise_figure_db(source, folded + s_tia)

    nf_dsb_db = at(NOISE_IF, noise["s_tia"])
    band = (frequency >= NOISE_BAND[0] * (1 - 1e-9)) & (frequency <= NOISE_BAND[1] * (1 + 1e-9))
    nf_db = np.array([at(f, s) for f, s in zip(frequency[band], density[band])])
    return nf_dsb_db, (frequency[band], nf_db)


# ==============================================================================
# Linearity block runs
# ==============================================================================

GM_EMF = 0.055          # V, differential per tone, IM3 slope 3.00:1 against half at tt
TIA_CURRENT = 50e-6     # A a side per tone, 10.6 dB under the TIA's compression at slow_cold

# Tone plans: in band, the whole circuit's tones 2.5 MHz apart; out of band,
# two blockers 55 and 105 MHz above the LO whose lower product lands on 5 MHz.
# Each window holds whole periods of every tone and product.
GM_IN_BAND = {"f_rf1": 1.505e9, "f_rf2": 1.5075e9, "t_start": 200e-9, "t_stop": 600e-9}
GM_OUT_OF_BAND = {"f_rf1": 1.555e9, "f_rf2": 1.605e9, "t_start": 200e-9, "t_stop": 400e-9}
TIA_IN_BAND = {"f_if1": 5e6, "f_if2": 7.5e6, "t_start": 400e-9, "t_stop": 1200e-9,
               "t_step": 0.5e-9}
TIA_OUT_OF_BAND = {"f_if1": 55e6, "f_if2": 105e6, "t_start": 400e-9, "t_stop": 600e-9,
                   "t_step": 0.1e-9}
STIMULUS = ("f_lo", "f_rf1", "f_rf2", "p_rf", "t_start", "t_stop")


def tone_ratio(time, signal, tone, product, start, stop):
    """Complex phasor of a product over the phasor of its tone."""
    reference = measure.fourier(time, signal, tone, start, stop)
    if abs(reference) == 0:
        raise measure.MeasureError(f"no tone at {tone:g} Hz")
    return measure.fourier(time, signal, product, start, stop) / reference


def tone_amplitude(time, signal, f_a, f_b, start, stop):
    """Mean peak amplitude of two equal tones."""
    return (abs(measure.fourier(time, signal, f_a, start, stop))
            + abs(measure.fourier(time, signal, f_b, start, stop))) / 2


def im3_ratio(time, signal, f_a, f_b, start, stop):
    """Worst third-order product over its tone, as a plain ratio, and the tone."""
    dbc, tone = measure.intermodulation(time, signal, f_a, f_b, start, stop)
    return 10 ** (dbc / 20), tone


def quad_ratio(time, i_rf, i_if, f_lo, f_rf1, f_rf2, start, stop):
    """Third-order product that the quad adds to the current it converts.

    The RF current's product ratio R_q and the IF current's R_if hold the LO's
    phase and the window's start alike, so |R_if - R_q| is the quad's own
    share. Both tones must lie above the LO. The worse product is kept.
    """
    if min(f_rf1, f_rf2, 2 * f_rf1 - f_rf2, 2 * f_rf2 - f_rf1) <= f_lo:
        raise measure.MeasureError("tones and products must lie above the LO")
    worst = 0.0
    for tone, other in ((f_rf1, f_rf2), (f_rf2, f_rf1)):
        product = 2 * tone - other
        r_q = tone_ratio(time, i_rf, tone, product, start, stop)
        r_if = tone_ratio(time, i_if, tone - f_lo, product - f_lo, start, stop)
        worst = max(worst, abs(r_if - r_q))
    return worst


def whole_measures(table, stimulus):
    """Figures of the whole-circuit run from its vectors and tone plan.

    Gain, IIP3 and the quad's term are left out when the TIA's common modes
    are outside the planned window.
    """
    time = measure.vector(table, "time")
    f_lo, f_rf1, f_rf2 = stimulus["f_lo"], stimulus["f_rf1"], stimulus["f_rf2"]
    start, stop = stimulus["t_start"], stimulus["t_stop"]
    pin = measure.vector(table, "pin")
    out = measure.vector(table, "if_p") - measure.vector(table, "if_m")
    amplitude = tone_amplitude(time, pin, f_rf1, f_rf2, start, stop)
    if amplitude <= 0:
        raise measure.MeasureError("no RF at the transconductor pins")
    vcm_if, vcm_vg = measure.common_modes(table, start, stop)
    figures = {"vcm_if": vcm_if, "vcm_vg": vcm_vg, "amplitude": amplitude}
    if not measure.in_window(vcm_if, vcm_vg):
        return figures

    tone_if = abs(measure.fourier(time, out, f_rf1 - f_lo, start, stop))
    tone_pin = abs(measure.fourier(time, pin, f_rf1, start, stop))
    im3_dbc, _ = measure.intermodulation(time, out, f_rf1 - f_lo, f_rf2 - f_lo, start, stop)
    r_quad = quad_ratio(time, measure.vector(table, "i_rf"), measure.vector(table, "i_if"),
                        f_lo, f_rf1, f_rf2, start, stop)
    figures["gain_db"] = mixer.db20(tone_if / tone_pin)
    figures["iip3_dbm"] = stimulus["p_rf"] - im3_dbc / 2
    figures["a_quad"] = mixer.iip3_amplitude(amplitude, r_quad)
    return figures


def start_whole(folder, header, netlist):
    """Starts the whole-circuit two-tone run, the longest of the model's."""
    return Run("whole_two_tone", folder, header, netlist)


def whole_figures(run):
    """Waits for the whole-circuit run and returns its figures."""
    stimulus = run.result(STIMULUS)
    try:
        table = measure.read_table(run.folder / "tran.txt")
        return whole_measures(table, stimulus)
    except (measure.MeasureError, ValueError) as error:
        raise RunError(f"whole_two_tone: {error}") from None


def lower_product(time, signal, f_near, f_far, start, stop):
    """Product 2 f_near - f_far over the tone f_near, as a plain ratio.

    Out of band only this product of the two blockers lands on the IF.
    """
    beats = (stop - start) * abs(f_far - f_near)
    if round(beats) < 1 or abs(beats - round(beats)) > 1e-6 * max(1.0, beats):
        raise measure.MeasureError(f"window holds {beats:.6f} beat periods, not a whole number")
    tone = abs(measure.fourier(time, signal, f_near, start, stop))
    if tone <= 0:
        raise measure.MeasureError(f"no tone at {f_near:g} Hz")
    return abs(measure.fourier(time, signal, 2 * f_near - f_far, start, stop)) / tone


def gm_term(table, stimulus, out_of_band=False):
    """Intercept amplitude at the pins of the transconductor alone."""
    time = measure.vector(table, "time")
    f_a, f_b = stimulus["f_rf1"], stimulus["f_rf2"]
    start, stop = stimulus["t_start"], stimulus["t_stop"]
    current = measure.vector(table, "i_out")
    if out_of_band:
        ratio = lower_product(time, current, f_a, f_b, start, stop)
    else:
        ratio, _ = im3_ratio(time, current, f_a, f_b, start, stop)
    amplitude = tone_amplitude(time, measure.vector(table, "pin"), f_a, f_b, start, stop)
    return mixer.iip3_amplitude(amplitude, ratio)


def tia_output(table, stimulus):
    """Time, differential output and window of a TIA run inside the plan."""
    time = measure.vector(table, "time")
    start, stop = stimulus["t_start"], stimulus["t_stop"]
    vcm_if, vcm_vg = measure.common_modes(table, start, stop)
    if not measure.in_window(vcm_if, vcm_vg):
        raise measure.MeasureError(f"TIA common modes {vcm_if:.3f} V and {vcm_vg:.3f} V "
                                   "are outside the plan")
    out = measure.vector(table, "if_p") - measure.vector(table, "if_m")
    return time, out, start, stop


def tia_term(table, stimulus, gain_lin):
    """Intercept amplitude of the TIA, referred to the pins by the linear gain."""
    if not gain_lin > 0:
        raise ValueError(f"linear gain {gain_lin} is not positive")
    time, out, start, stop = tia_output(table, stimulus)
    ratio, tone = im3_ratio(time, out, stimulus["f_if1"], stimulus["f_if2"], start, stop)
    return mixer.iip3_amplitude(tone / gain_lin, ratio)


def tia_blocker_term(table, stimulus, gain_lin, z_t, current):
    """Intercept amplitude of the TIA for blockers at its IF tones, at the pins.

    The blockers' current (current a side, so 2 current differential) is
    referred to the pins by the converting transconductance gain_lin / |z_t|,
    and their product at the IF by the linear gain.
    """
    if not (gain_lin > 0 and abs(z_t) > 0 and current > 0):
        raise ValueError("gain, transimpedance and blocker current must be positive")
    time, out, start, stop = tia_output(table, stimulus)
    f_near, f_far = stimulus["f_if1"], stimulus["f_if2"]
    ratio = lower_product(time, out, f_near, f_far, start, stop)
    tone = abs(measure.fourier(time, out, f_near, start, stop))
    blocker_pin = 2 * current * abs(z_t) / gain_lin
    product_pin = ratio * tone / gain_lin
    return mixer.iip3_amplitude(blocker_pin, product_pin / blocker_pin)


def linearity_runs(folder, header, netlist, z_bb, gain_lin, z_t):
    """Intercept amplitudes at the pins of the transconductor and the TIA.

    In band the tones are the whole circuit's; out of band they are two
    blockers whose product lands on the IF.
    """
    tia_drive = {"zbb": z_bb, "ibb": TIA_CURRENT}
    runs = {
        "gm": Run("gm_two_tone", folder, header, netlist, {"emf": GM_EMF, **GM_IN_BAND}),
        "tia": Run("tia_two_tone", folder, header, netlist, {**tia_drive, **TIA_IN_BAND}),
        "gm_oob": Run("gm_two_tone", folder, header, netlist, {"emf": GM_EMF, **GM_OUT_OF_BAND},
                      label="gm_blocker"),
        "tia_oob": Run("tia_two_tone", folder, header, netlist, {**tia_drive, **TIA_OUT_OF_BAND},
                       label="tia_blocker"),
    }
    gm_keys = ("f_rf1", "f_rf2", "t_start", "t_stop")
    tia_keys = ("f_if1", "f_if2", "t_start", "t_stop")
    stimuli = dict(zip(runs, results(*[(run, gm_keys if name.startswith("gm") else tia_keys)
                                       for name, run in runs.items()])))
    try:
        tables = {name: measure.read_table(run.folder / "tran.txt") for name, run in runs.items()}
        return {
            "a_gm": gm_term(tables["gm"], stimuli["gm"]),
            "a_tia": tia_term(tables["tia"], stimuli["tia"], gain_lin),
            "a_gm_oob": gm_term(tables["gm_oob"], stimuli["gm_oob"], out_of_band=True),
            "a_tia_oob": tia_blocker_term(tables["tia_oob"], stimuli["tia_oob"], gain_lin, z_t,
                                          TIA_CURRENT),
        }
    except (measure.MeasureError, ValueError) as error:
        raise RunError(f"linearity: {error}") from None


# ==============================================================================
# Model
# ==============================================================================

NOISE_NOTE = ("note: nf_dsb_db is an estimate from .noise of the transconductor and of "
              "the TIA with the quad held in one state, with the running quad's "
              "baseband impedance applied; ngspice has no periodic noise analysis")


def run_model(folder, header, netlist):
    """Every block run at this corner, the model's figures and its curves."""
    whole = start_whole(folder, header, netlist)
    try:
        gain = gain_runs(folder, header, netlist)
        gain_lin = 10 ** (gain["gain_db"] / 20)
        noise = noise_runs(folder, header, netlist, gain["z_bb"])
        linear = linearity_runs(folder, header, netlist, gain["z_bb"], gain_lin, gain["z_t"])
        gap = mixer.gap_factor(gain["gap_s"], F_LO)
        nf_db, nf_curve = noise_figure(noise, gain_lin, gain["divider"], gain["z_t_sweep"], gap,
                                       mixer.T_REFERENCE)
    except (RunError, ValueError):
        whole.stop()
        raise
    transistors = whole_figures(whole)

    divider = abs(gain["divider"])
    terms = {"gm": linear["a_gm"], "tia": linear["a_tia"]}
    figures = {"gain_db": gain["gain_db"], "nf_dsb_db": nf_db}

    # The whole run gives nothing to compare outside the common-mode window
    if "gain_db" in transistors:
        terms["quad"] = transistors["a_quad"]
        total = mixer.combine_iip3(terms.values())
        figures.update({"gain_transistors_db": transistors["gain_db"],
                        "gain_error_db": gain["gain_db"] - transistors["gain_db"],
                        "iip3_dbm": mixer.available_dbm(total / divider),
                        "iip3_transistors_dbm": transistors["iip3_dbm"]})
    figures.update({f"iip3_{name}_dbm": mixer.available_dbm(value / divider)
                    for name, value in terms.items()})

    # Out of band the quad's own term has no block run, so it is left out
    blockers = {"gm": linear["a_gm_oob"], "tia": linear["a_tia_oob"]}
    figures["iip3_oob_dbm"] = mixer.available_dbm(mixer.combine_iip3(blockers.values()) / divider)
    figures.update({f"iip3_oob_{name}_dbm": mixer.available_dbm(value / divider)
                    for name, value in blockers.items()})
    figures.update({"z_bb_ohm": gain["z_bb"],
                    "running_offset_gain": mixer.running_offset_gain(gain["r_f"], gain["z_bb"]),
                    "loop_gain_10mhz": gain["loop_gain_10mhz"],
                    "gap_ps": gain["gap_s"] * 1e12,
                    "vcm_if": transistors["vcm_if"],
                    "vcm_vg": transistors["vcm_vg"]})

    frequency, z_t = gain["z_t_sweep"]
    curve_gain = gain["gain_db"] + 20 * np.log10(np.abs(z_t) / abs(gain["z_t"]))
    with open(Path(folder) / "curves.txt", "w") as handle:
        handle.write("# model curves against IF: frequency (Hz), gain (dB), NF (dB)\n")
        for row in zip(frequency, curve_gain, np.interp(frequency, *nf_curve)):
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    return figures


# ==============================================================================
# Command line
# ==============================================================================

def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set; run this as the model bench") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", help="run one block deck alone and print its figures")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = environment()
        if args.deck:
            params = {}
            for item in args.param:
                key, _, value = item.partition("=")
                params[key] = float(value)
            figures = simulate(args.deck, folder, header, netlist, params)
        else:
            figures = run_model(folder, header, netlist)
            print(NOISE_NOTE)
    except (RunError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
