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

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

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

    def __init__(self, name, folder, header, netlist, params=None):
        self.name = name
        self.folder = Path(folder) / Path(name).name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(build_deck(name, header, netlist, params or {}))
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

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
# Linearity block runs
# ==============================================================================

for _folder in (ROOT / "model", ROOT / "tb"):
    if str(_folder) not in sys.path:
        sys.path.insert(0, str(_folder))
import measure  # noqa: E402
import mixer  # noqa: E402

GM_EMF = 0.055          # V, differential per tone, IM3 slope 3.00:1 against half at tt
TIA_CURRENT = 50e-6     # A a side per tone, 10.6 dB under the TIA's compression at slow_cold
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


def gm_term(table, stimulus):
    """Intercept amplitude at the pins of the transconductor alone."""
    time = measure.vector(table, "time")
    f_a, f_b = stimulus["f_rf1"], stimulus["f_rf2"]
    start, stop = stimulus["t_start"], stimulus["t_stop"]
    ratio, _ = im3_ratio(time, measure.vector(table, "i_out"), f_a, f_b, start, stop)
    amplitude = tone_amplitude(time, measure.vector(table, "pin"), f_a, f_b, start, stop)
    return mixer.iip3_amplitude(amplitude, ratio)


def tia_term(table, stimulus, gain_lin):
    """Intercept amplitude of the TIA, referred to the pins by the linear gain."""
    time = measure.vector(table, "time")
    start, stop = stimulus["t_start"], stimulus["t_stop"]
    vcm_if, vcm_vg = measure.common_modes(table, start, stop)
    if not measure.in_window(vcm_if, vcm_vg):
        raise measure.MeasureError(f"TIA common modes {vcm_if:.3f} V and {vcm_vg:.3f} V "
                                   "are outside the plan")
    if not gain_lin > 0:
        raise ValueError(f"linear gain {gain_lin} is not positive")
    out = measure.vector(table, "if_p") - measure.vector(table, "if_m")
    ratio, tone = im3_ratio(time, out, stimulus["f_if1"], stimulus["f_if2"], start, stop)
    return mixer.iip3_amplitude(tone / gain_lin, ratio)


def linearity_runs(folder, header, netlist, z_bb, gain_lin):
    """Intercept amplitudes at the pins of the transconductor and the TIA."""
    gm = Run("gm_two_tone", folder, header, netlist, {"emf": GM_EMF})
    tia = Run("tia_two_tone", folder, header, netlist, {"zbb": z_bb, "ibb": TIA_CURRENT})
    gm_stimulus = gm.result(("f_rf1", "f_rf2", "t_start", "t_stop"))
    tia_stimulus = tia.result(("f_if1", "f_if2", "t_start", "t_stop"))
    try:
        a_gm = gm_term(measure.read_table(gm.folder / "tran.txt"), gm_stimulus)
        a_tia = tia_term(measure.read_table(tia.folder / "tran.txt"), tia_stimulus, gain_lin)
    except (measure.MeasureError, ValueError) as error:
        raise RunError(f"linearity: {error}") from None
    return {"a_gm": a_gm, "a_tia": a_tia}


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
            raise RunError("the whole model is not wired yet")
    except RunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
