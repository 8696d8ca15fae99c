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
# Gain block runs
# ==============================================================================

for _folder in (ROOT / "model", ROOT / "tb"):
    if str(_folder) not in sys.path:
        sys.path.insert(0, str(_folder))

import numpy as np                                        # noqa: E402

import mixer                                              # noqa: E402
from measure import MeasureError, in_window, read_table   # noqa: E402

F_LO = 1.5e9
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
