#!/usr/bin/env python3
# ==============================================================================
# characterise_iq.py    Block runs and whole circuit for the I/Q model
# ==============================================================================
"""Runs the I/Q pair's model at the run's corner beside the whole I/Q circuit
on transistors, and prints both sets of figures.

The RF side's terms come from the single path's rf_path deck, the TIA's from
tia_bb run on tia_iq through the running quad_iq's baseband impedance, and the
pulses' overlap from lo_quadrature's own bench. The whole circuit runs once, from
the start, because it takes most of the bench's time.
"""

import argparse
import os
import sys
from pathlib import Path

import characterise
import mixer
from characterise import TOP_STEP, Run, RunError, results, step_label

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import measure  # noqa: E402

F_LO = characterise.F_LO
STEPS = (0, 1, 2)
WHOLE_EXPECT = ("f_rf", "f_if", "t_start", "t_stop")
SUPPLY_EXPECT = ("i_tia_ma", "vcm_if", "vcm_vg")


# ==============================================================================
# Whole I/Q circuit
# ==============================================================================

def whole_iq_measures(table, stimulus):
    """Transistor figures of the whole I/Q run from its vectors.

    Gains and the I/Q figures are left out when either TIA's common modes
    are outside the planned window.
    """
    time = measure.vector(table, "time")
    start, stop = stimulus["t_start"], stimulus["t_stop"]
    figures = {}
    inside = True
    for path in ("i", "q"):
        path_table = {"time": time}
        for pin in ("if_p", "if_m", "vg_p", "vg_m"):
            side, polarity = pin.split("_")
            path_table[pin] = measure.vector(table, f"{side}_{path}_{polarity}")
        vcm_if, vcm_vg = measure.common_modes(path_table, start, stop)
        figures[f"vcm_if_{path}"], figures[f"vcm_vg_{path}"] = vcm_if, vcm_vg
        inside = inside and measure.in_window(vcm_if, vcm_vg)

    vdd = measure.vector(table, "vdd")
    supplies = {name: measure.time_mean(time, vdd * measure.vector(table, f"i_{name}"), start, stop)
                for name in ("core", "lo", "tia_i", "tia_q")}
    figures["power_mw"] = sum(supplies.values()) * 1e3
    figures["lo_power_mw"] = supplies["lo"] * 1e3
    for path in ("i", "q"):
        current = measure.time_mean(time, measure.vector(table, f"i_tia_{path}"), start, stop)
        figures[f"tia_{path}_ma"] = current * 1e3
    if not inside:
        return figures

    rf = measure.vector(table, "rf_p") - measure.vector(table, "rf_m")
    out_i = measure.vector(table, "if_i_p") - measure.vector(table, "if_i_m")
    out_q = measure.vector(table, "if_q_p") - measure.vector(table, "if_q_m")
    phasors = measure.iq_phasors(time, rf, out_i, out_q, stimulus["f_rf"], stimulus["f_if"],
                                 start, stop)
    figures.update(measure.iq_figures(*phasors))
    return figures


def whole_iq_figures(run):
    """Waits for the whole I/Q run and returns its figures."""
    stimulus = run.result(WHOLE_EXPECT)
    try:
        table = measure.read_table(run.folder / "tran.txt")
        return whole_iq_measures(table, stimulus)
    except (measure.MeasureError, ValueError) as error:
        raise RunError(f"whole_iq: {error}") from None


# ==============================================================================
# Block runs
# ==============================================================================

def iq_deck(folder, name):
    """A deck of the single path with tia_iq in place of each tia instance.

    The deck is written into the run's folder, and its path is returned
    without its suffix, as Run takes it.
    """
    source = characterise.deck_path(name)
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "tia":
            line = line[:line.rstrip().rfind("tia")] + "tia_iq"
        lines.append(line)
    target = Path(folder) / f"{name}_iq.sp"
    target.write_text("\n".join(lines) + "\n")
    return str(target.with_suffix(""))


def rf_side(folder, header, netlist):
    """RF terms of the single path, the quad_iq's Z_bb and the pulses' overlap."""
    names = characterise.rf_names()
    rf_expect = [name for pair in names.values() for name in pair]
    rf_figures, lo_figures = results(
        (Run("rf_path", folder, header, netlist, {"gain_step": TOP_STEP}), rf_expect),
        (Run("tb/lo_quadrature", folder, header, netlist), ("overlap_ps",)))
    rf = {term: characterise.complex_figure(rf_figures, *pair) for term, pair in names.items()}
    y_out = [rf[f"y_out_{n}"] for n in mixer.ODD_HARMONICS]
    z_switch = [rf[f"z_switch_{n}"] for n in mixer.ODD_HARMONICS]
    try:
        z_bb = mixer.z_bb_quarter(mixer.ODD_HARMONICS,
                                  [mixer.y_rf(y, z) for y, z in zip(y_out, z_switch)])
    except ValueError as error:
        raise RunError(f"z_bb: {error}") from None
    return {"g_m": rf["gm"], "share": mixer.eta(y_out[0], rf["z_path"]), "z_bb": z_bb,
            "divider": rf["divider"], "overlap_s": lo_figures["overlap_ps"] * 1e-12}


def tia_runs(folder, header, netlist, z_bb):
    """Z_T of tia_iq at every step, and its supply current at every step."""
    bb_deck = iq_deck(folder, "tia_bb")
    runs = []
    for step in STEPS:
        runs.append((Run(bb_deck, folder, header, netlist, {"zbb": z_bb, "gain_step": step},
                         label=step_label("tia_bb_iq", step)), characterise.TIA_EXPECT))
        runs.append((Run("tia_iq_supply", folder, header, netlist, {"gain_step": step},
                         label=step_label("tia_iq_supply", step)), SUPPLY_EXPECT))
    collected = results(*runs)
    terms = {}
    for index, step in enumerate(STEPS):
        bb, supply = collected[2 * index], collected[2 * index + 1]
        label = step_label("tia_bb_iq", step)
        if not measure.in_window(bb["vcm_if"], bb["vcm_vg"]):
            raise RunError(f"{label}: idle point outside the window")
        terms[step] = {"z_t": characterise.complex_figure(bb, "z_t_re", "z_t_im"),
                       "r_f": bb["r_f_ohm"], "i_tia": supply["i_tia_ma"] * 1e-3}
    return terms


# ==============================================================================
# Model
# ==============================================================================

def model_figures(rf, tia, transistors, vdd):
    """The model's I/Q gain at every step beside the transistor figures.

    Power at the lower steps is the whole run's at the top step with both
    TIAs' measured step in supply current added.
    """
    width = mixer.gap_factor(rf["overlap_s"], F_LO)
    figures = dict(transistors)
    figures.update({"z_bb_iq_ohm": rf["z_bb"], "overlap_iq_ps": rf["overlap_s"] * 1e12,
                    "width_factor_db": mixer.db20(width)})
    for step in STEPS:
        gain = mixer.conversion_gain_quarter(rf["g_m"], rf["share"], tia[step]["z_t"], width)
        suffix = "" if step == TOP_STEP else f"_step{step}"
        figures[f"model_gain{suffix}_db"] = mixer.db20(gain)
        figures[f"tia_supply{suffix}_ma"] = tia[step]["i_tia"] * 1e3
    if "gain_i_db" in transistors:
        for path in ("i", "q"):
            figures[f"model_error_{path}_db"] = figures["model_gain_db"] - transistors[f"gain_{path}_db"]
    if "power_mw" in transistors:
        for step in STEPS[1:]:
            extra = 2 * vdd * (tia[step]["i_tia"] - tia[TOP_STEP]["i_tia"])
            figures[f"power_step{step}_mw"] = transistors["power_mw"] + extra * 1e3
    return figures


def run_model(folder, header, netlist, vdd):
    whole = Run("whole_iq", folder, header, netlist, {"gain_step": TOP_STEP})
    try:
        rf = rf_side(folder, header, netlist)
        tia = tia_runs(folder, header, netlist, rf["z_bb"])
    except (RunError, ValueError):
        whole.stop()
        raise
    return model_figures(rf, tia, whole_iq_figures(whole), vdd)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        folder, header, netlist = characterise.environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = run_model(folder, header, netlist, vdd)
    except (RunError, ValueError, KeyError) as error:
        print(f"model_iq: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
