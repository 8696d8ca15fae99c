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
# Gain steps
# ==============================================================================

TOP_STEP = 0
LOWER_STEPS = (1, 2)


def step_label(name, step):
    """Run folder of a deck at a gain step, the deck's own name at the top step."""
    return name if step == TOP_STEP else f"{name}_step{step}"


def by_step(result):
    """A block result with lower steps under "steps", as one entry a step."""
    return {TOP_STEP: result, **result["steps"]}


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


def zt_sweep(folder, label="tia_bb"):
    """Frequency and complex Z_T of the baseband sweep that a tia_bb run wrote."""
    try:
        table = read_table(Path(folder) / label / "zt.txt")
        return np.real(table["frequency"]), table["z_t"]
    except (MeasureError, KeyError) as error:
        raise RunError(f"{label} sweep: {error}") from None


def rf_terms(folder, header, netlist):
    """Terms of the gain on the RF side, which no gain step moves."""
    names = rf_names()
    rf_expect = [name for pair in names.values() for name in pair]
    rf_figures, lo_figures = results(
        (Run("rf_path", folder, header, netlist, {"gain_step": TOP_STEP}), rf_expect),
        (Run("tb/lo_driver_tran", folder, header, netlist), ("gap_ps",)))
    rf = {term: complex_figure(rf_figures, *pair) for term, pair in names.items()}
    y_out = [rf[f"y_out_{n}"] for n in mixer.ODD_HARMONICS]
    z_switch = [rf[f"z_switch_{n}"] for n in mixer.ODD_HARMONICS]

    try:
        z_baseband = mixer.z_bb(mixer.ODD_HARMONICS,
                                [mixer.y_rf(y, z) for y, z in zip(y_out, z_switch)])
    except ValueError as error:
        raise RunError(f"z_bb: {error}") from None
    return {
        "g_m": rf["gm"], "divider": rf["divider"], "y_out": y_out, "z_switch": z_switch,
        "z_path": rf["z_path"], "t_rf": rf["t_rf"], "z_bb": z_baseband,
        "gap_s": lo_figures["gap_ps"] * 1e-12,
    }


TIA_EXPECT = ("z_t_re", "z_t_im", "r_f_ohm", "loop_gain_5mhz", "loop_gain_10mhz",
              "vcm_if", "vcm_vg")


def tia_terms(folder, label, tia):
    """Terms of one tia_bb run, whose idle point must lie in the window."""
    if not in_window(tia["vcm_if"], tia["vcm_vg"]):
        raise RunError(f"{label}: idle point vcm_if {tia['vcm_if']:.3f} V, "
                       f"vcm_vg {tia['vcm_vg']:.3f} V is outside the window")
    return {
        "z_t": complex_figure(tia, "z_t_re", "z_t_im"), "z_t_sweep": zt_sweep(folder, label),
        "r_f": tia["r_f_ohm"], "loop_gain_5mhz": tia["loop_gain_5mhz"],
        "loop_gain_10mhz": tia["loop_gain_10mhz"], "vcm_if": tia["vcm_if"],
        "vcm_vg": tia["vcm_vg"],
    }


def gain_runs(folder, header, netlist, steps=()):
    """Every term of the conversion gain at the run's corner, and the gain.

    The result is the top step's. Each lower step in steps has its own under
    "steps", from its own tia_bb run, with the RF side's terms shared.
    """
    rf = rf_terms(folder, header, netlist)
    labels = {step: step_label("tia_bb", step) for step in (TOP_STEP, *steps)}
    runs = [(Run("tia_bb", folder, header, netlist, {"zbb": rf["z_bb"], "gain_step": step},
                 label=label), TIA_EXPECT) for step, label in labels.items()]
    tia = dict(zip(labels, results(*runs)))

    share = mixer.eta(rf["y_out"][0], rf["z_path"])
    gap = mixer.gap_factor(rf["gap_s"], F_LO)
    gains = {}
    for step, label in labels.items():
        terms = {**rf, **tia_terms(folder, label, tia[step])}
        gain = mixer.conversion_gain(rf["g_m"], share, terms["z_t"], gap)
        gains[step] = {**terms, "gain_db": mixer.db20(gain)}
    top = gains.pop(TOP_STEP)
    return {**top, "steps": gains}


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


def noise_runs(folder, header, netlist, z_bb, steps=()):
    """Noise densities of the RF side and of the TIA at the run's corner.

    s_gm is the differential current PSD into vg_x at each odd LO harmonic
    (A^2/Hz), s_tia the TIA's differential output PSD (V^2/Hz) with the
    running quad's baseband impedance z_bb a side. The result is the top
    step's, and each lower step in steps has its own under "steps", with s_gm
    shared.
    """
    labels = {step: step_label("tia_noise", step) for step in (TOP_STEP, *steps)}
    sweep_files = {step: Path(folder) / label / "tia_noise.txt" for step, label in labels.items()}
    for path in sweep_files.values():
        path.unlink(missing_ok=True)
    rf = Run("rf_noise", folder, header, netlist)
    tia = [Run("tia_noise", folder, header, netlist, {"zbb": z_bb, "gain_step": step},
               label=label) for step, label in labels.items()]

    rf_keys = [f"s_gm_{n}" for n in mixer.ODD_HARMONICS]
    rf_figures, *tia_figures = results(
        (rf, rf_keys), *[(run, ["s_tia_5mhz", "tia_noise_points"]) for run in tia])

    densities = {}
    for step, figures in zip(labels, tia_figures):
        sweep_file = sweep_files[step]
        frequency, density = read_sweep(sweep_file, "s_tia")
        if len(frequency) != figures["tia_noise_points"]:
            raise RunError(f"{sweep_file} is not the sweep of this run")
        densities[step] = {
            "s_gm": [rf_figures[key] for key in rf_keys],
            "s_tia": figures["s_tia_5mhz"],
            "s_tia_sweep": (frequency, density),
        }
    top = densities.pop(TOP_STEP)
    return {**top, "steps": densities}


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
QUAD_OUT_OF_BAND = {"f_rf1": 1.555e9, "f_rf2": 1.605e9, "t_start": 100e-9, "t_stop": 300e-9,
                    "t_step": 10e-12}
BLOCKER_DBM = -30.0     # available per blocker, as the whole-circuit blocker bench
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


def quad_share(time, i_rf, i_if, f_lo, tone, product, start, stop):
    """Product over tone that the quad adds to the current it converts.

    The RF current's product ratio R_q and the IF current's R_if hold the LO's
    phase and the window's start alike, so |R_if - R_q| is the quad's own
    share. Tone and product must lie above the LO.
    """
    if min(tone, product) <= f_lo:
        raise measure.MeasureError("tones and products must lie above the LO")
    r_q = tone_ratio(time, i_rf, tone, product, start, stop)
    r_if = tone_ratio(time, i_if, tone - f_lo, product - f_lo, start, stop)
    return abs(r_if - r_q)


def quad_ratio(time, i_rf, i_if, f_lo, f_rf1, f_rf2, start, stop):
    """Worse third-order product that the quad adds, of the two in band."""
    return max(quad_share(time, i_rf, i_if, f_lo, tone, 2 * tone - other, start, stop)
               for tone, other in ((f_rf1, f_rf2), (f_rf2, f_rf1)))


def quad_lower_ratio(time, i_rf, i_if, f_lo, f_near, f_far, start, stop):
    """Product 2 f_near - f_far that the quad adds, over the tone f_near.

    Out of band only this product of the two blockers lands on the IF.
    """
    beats = (stop - start) * abs(f_far - f_near)
    if round(beats) < 1 or abs(beats - round(beats)) > 1e-6 * max(1.0, beats):
        raise measure.MeasureError(f"window holds {beats:.6f} beat periods, not a whole number")
    return quad_share(time, i_rf, i_if, f_lo, f_near, 2 * f_near - f_far, start, stop)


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
    """Starts the whole-circuit two-tone run, the longest of the model's.

    It runs at the top step alone, because it takes most of the bench's time.
    """
    return Run("whole_two_tone", folder, header, netlist, {"gain_step": TOP_STEP})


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


def quad_blocker_term(table, stimulus, pin_amplitude, z_baseband):
    """Intercept amplitude of the running quad for the blockers, at the pins.

    pin_amplitude is the amplitude per blocker at the transconductor's pins
    that the run's Norton current stands for. The IF current is taken as the
    quad's own Norton current, i_if + v_g / Z_bb with Z_bb a side, because at
    the blocker IFs the TIA's input swings, and its own product there drives
    current back through the quad that tia_blocker already counts.
    """
    if not z_baseband > 0:
        raise ValueError(f"baseband impedance {z_baseband} is not positive")
    time = measure.vector(table, "time")
    start, stop = stimulus["t_start"], stimulus["t_stop"]
    vcm_if, vcm_vg = measure.common_modes(table, start, stop)
    if not measure.in_window(vcm_if, vcm_vg):
        raise measure.MeasureError(f"TIA common modes {vcm_if:.3f} V and {vcm_vg:.3f} V "
                                   "are outside the plan")
    v_g = measure.vector(table, "vg_p") - measure.vector(table, "vg_m")
    i_quad = measure.vector(table, "i_if") + v_g / z_baseband
    ratio = quad_lower_ratio(time, measure.vector(table, "i_rf"), i_quad, stimulus["f_lo"],
                             stimulus["f_rf1"], stimulus["f_rf2"], start, stop)
    return mixer.iip3_amplitude(pin_amplitude, ratio)


def quad_drive(gain):
    """Norton source of the quad's blocker run, and the pin amplitude it stands for.

    The blockers are at the blocker bench's level, the transconductor a linear
    source with its output admittance at the LO.
    """
    pin_amplitude = abs(gain["divider"]) * mixer.available_emf(BLOCKER_DBM)
    y_out = gain["y_out"][0]
    drive = {"i_b": mixer.norton_current(gain["g_m"], pin_amplitude),
             "g_out": y_out.real, "c_out": y_out.imag / (2 * np.pi * F_LO)}
    if not (drive["g_out"] > 0 and drive["c_out"] >= 0):
        raise RunError(f"transconductor output admittance {y_out:.4g} S is not an RC")
    return drive, pin_amplitude


def gm_bias(folder, header, netlist):
    """The reference's output current (A) into the transconductor at this corner."""
    figures = simulate("gm_bias", folder, header, netlist, expect=("ibias_gm_ua",))
    return figures["ibias_gm_ua"] * 1e-6


def linearity_runs(folder, header, netlist, gain):
    """Intercept amplitudes at the pins of the transconductor, the TIA and the quad.

    In band the tones are the whole circuit's; out of band they are two
    blockers whose product lands on the IF. gain is what gain_runs returned.
    The TIA runs at each of its steps, and the result is the top step's with
    each lower step's under "steps", the transconductor's and the quad's
    blocker terms shared. The in-band quad term comes from the whole run.
    """
    gains = by_step(gain)
    gm_drive = {"emf": GM_EMF, "ibias_gm": gm_bias(folder, header, netlist)}
    tia_drive = {"zbb": gain["z_bb"], "ibb": TIA_CURRENT}
    quad_source, quad_pin = quad_drive(gain)
    runs = {
        "gm_two_tone": Run("gm_two_tone", folder, header, netlist, {**gm_drive, **GM_IN_BAND}),
        "gm_blocker": Run("gm_two_tone", folder, header, netlist,
                          {**gm_drive, **GM_OUT_OF_BAND}, label="gm_blocker"),
        "quad_blocker": Run("quad_blocker", folder, header, netlist,
                            {**quad_source, **QUAD_OUT_OF_BAND}),
    }
    for step in gains:
        for label, plan in (("tia_two_tone", TIA_IN_BAND), ("tia_blocker", TIA_OUT_OF_BAND)):
            runs[step_label(label, step)] = Run(
                "tia_two_tone", folder, header, netlist,
                {**tia_drive, "gain_step": step, **plan}, label=step_label(label, step))
    keys = {"gm": ("f_rf1", "f_rf2", "t_start", "t_stop"),
            "quad": ("f_lo", "f_rf1", "f_rf2", "t_start", "t_stop"),
            "tia": ("f_if1", "f_if2", "t_start", "t_stop")}
    stimuli = dict(zip(runs, results(*[(run, keys[label.split("_")[0]])
                                       for label, run in runs.items()])))

    def term(label, function, *args, **options):
        try:
            table = measure.read_table(runs[label].folder / "tran.txt")
            return function(table, stimuli[label], *args, **options)
        except (measure.MeasureError, ValueError) as error:
            raise RunError(f"{label}: {error}") from None

    shared = {"a_gm": term("gm_two_tone", gm_term),
              "a_gm_oob": term("gm_blocker", gm_term, out_of_band=True),
              "a_quad_oob": term("quad_blocker", quad_blocker_term, quad_pin, gain["z_bb"])}
    terms = {}
    for step, step_gain in gains.items():
        gain_lin = 10 ** (step_gain["gain_db"] / 20)
        terms[step] = {
            **shared,
            "a_tia": term(step_label("tia_two_tone", step), tia_term, gain_lin),
            "a_tia_oob": term(step_label("tia_blocker", step), tia_blocker_term, gain_lin,
                              step_gain["z_t"], TIA_CURRENT),
        }
    top = terms.pop(TOP_STEP)
    return {**top, "steps": terms}


# ==============================================================================
# Model
# ==============================================================================

NOISE_NOTE = ("note: nf_dsb_db is an estimate from .noise of the transconductor and of "
              "the TIA with the quad held in one state, with the running quad's "
              "baseband impedance applied; ngspice has no periodic noise analysis")


def step_noise_figures(gain, noise):
    """DSB noise figure and its curve against IF at every step."""
    gains, densities = by_step(gain), by_step(noise)
    if set(gains) != set(densities):
        raise RunError(f"gain steps {sorted(gains)} and noise steps {sorted(densities)} differ")
    gap = mixer.gap_factor(gain["gap_s"], F_LO)
    return {step: noise_figure(densities[step], 10 ** (step_gain["gain_db"] / 20),
                               step_gain["divider"], step_gain["z_t_sweep"], gap,
                               mixer.T_REFERENCE)
            for step, step_gain in gains.items()}


def step_figures(step, gain, linear, nf_db, top_gain_db, a_quad):
    """Figures of a lower gain step, each named with the step's number.

    a_quad is the quad's in-band term from the whole-circuit run at the top
    step, or None when that run left it out.
    """
    divider = abs(gain["divider"])
    figures = {f"gain_step{step}_db": gain["gain_db"],
               f"step{step}_db": gain["gain_db"] - top_gain_db}

    # The quad's terms are the top step's at every step, in band and for the
    # blockers. Its intercept at the pins comes from the swing at vg_x and at
    # the transconductor's output, which the step does not move to first
    # order, so it does not scale with R_F.
    if a_quad is not None:
        in_band = mixer.combine_iip3([linear["a_gm"], linear["a_tia"], a_quad])
        figures[f"iip3_step{step}_dbm"] = mixer.available_dbm(in_band / divider)
    blockers = mixer.combine_iip3([linear["a_gm_oob"], linear["a_tia_oob"],
                                   linear["a_quad_oob"]])
    figures.update({
        f"iip3_oob_step{step}_dbm": mixer.available_dbm(blockers / divider),
        f"nf_dsb_step{step}_db": nf_db,
        f"running_offset_gain_step{step}": mixer.running_offset_gain(gain["r_f"], gain["z_bb"]),
        f"loop_gain_10mhz_step{step}": gain["loop_gain_10mhz"],
        f"vcm_if_step{step}": gain["vcm_if"],
        f"vcm_vg_step{step}": gain["vcm_vg"],
    })
    return figures


def model_figures(gain, linear, noise_figures, transistors):
    """The model's figures from its block runs and the whole-circuit run.

    gain and linear hold the top step's terms and each lower step's under
    "steps"; noise_figures holds the DSB noise figure of every step.
    """
    divider = abs(gain["divider"])
    terms = {"gm": linear["a_gm"], "tia": linear["a_tia"]}
    figures = {"gain_db": gain["gain_db"], "nf_dsb_db": noise_figures[TOP_STEP]}

    # The whole run gives nothing to compare outside the common-mode window,
    # and no quad term for the in-band IIP3 of any step
    if "gain_db" in transistors:
        terms["quad"] = transistors["a_quad"]
        total = mixer.combine_iip3(terms.values())
        figures.update({"gain_transistors_db": transistors["gain_db"],
                        "gain_error_db": gain["gain_db"] - transistors["gain_db"],
                        "iip3_dbm": mixer.available_dbm(total / divider),
                        "iip3_transistors_dbm": transistors["iip3_dbm"]})
    figures.update({f"iip3_{name}_dbm": mixer.available_dbm(value / divider)
                    for name, value in terms.items()})

    # Out of band every term, the quad's too, comes from a block run
    blockers = {"gm": linear["a_gm_oob"], "tia": linear["a_tia_oob"],
                "quad": linear["a_quad_oob"]}
    figures["iip3_oob_dbm"] = mixer.available_dbm(mixer.combine_iip3(blockers.values()) / divider)
    figures.update({f"iip3_oob_{name}_dbm": mixer.available_dbm(value / divider)
                    for name, value in blockers.items()})
    figures.update({"z_bb_ohm": gain["z_bb"],
                    "running_offset_gain": mixer.running_offset_gain(gain["r_f"], gain["z_bb"]),
                    "loop_gain_10mhz": gain["loop_gain_10mhz"],
                    "gap_ps": gain["gap_s"] * 1e12,
                    "vcm_if": transistors["vcm_if"],
                    "vcm_vg": transistors["vcm_vg"]})

    if set(gain["steps"]) != set(linear["steps"]):
        raise RunError(f"gain steps {sorted(gain['steps'])} and linearity steps "
                       f"{sorted(linear['steps'])} differ")
    for step, step_gain in gain["steps"].items():
        figures.update(step_figures(step, step_gain, linear["steps"][step], noise_figures[step],
                                    gain["gain_db"], terms.get("quad")))
    return figures


def write_curves(path, gain, nf_curve):
    """Gain and NF against IF at one step, from its Z_T and noise sweeps."""
    frequency, z_t = gain["z_t_sweep"]
    curve_gain = gain["gain_db"] + 20 * np.log10(np.abs(z_t) / abs(gain["z_t"]))
    with open(path, "w") as handle:
        handle.write("# model curves against IF: frequency (Hz), gain (dB), NF (dB)\n")
        for row in zip(frequency, curve_gain, np.interp(frequency, *nf_curve)):
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def run_model(folder, header, netlist):
    """Every block run at this corner, the model's figures and its curves."""
    whole = start_whole(folder, header, netlist)
    try:
        gain = gain_runs(folder, header, netlist, LOWER_STEPS)
        noise = noise_runs(folder, header, netlist, gain["z_bb"], LOWER_STEPS)
        linear = linearity_runs(folder, header, netlist, gain)
        noise_figures = step_noise_figures(gain, noise)
    except (RunError, ValueError):
        whole.stop()
        raise
    transistors = whole_figures(whole)

    figures = model_figures(gain, linear, {step: nf for step, (nf, _) in noise_figures.items()},
                            transistors)
    for step, step_gain in by_step(gain).items():
        write_curves(Path(folder) / f"{step_label('curves', step)}.txt", step_gain,
                     noise_figures[step][1])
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
