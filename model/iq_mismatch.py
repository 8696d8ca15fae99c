#!/usr/bin/env python3
# ==============================================================================
# iq_mismatch.py    I/Q balance of one mismatch sample from block runs
# ==============================================================================
"""Runs lo_quadrature into the quad_iq gate load and the I/Q path fixtures for
one sample, and prints the sample's I/Q gain error, phase error and image
rejection from the model's balance equations.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import characterise
import mixer
from characterise import Run, RunError, results

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import measure  # noqa: E402

PERIOD = 1 / characterise.F_LO
PHASES = ("lo_0", "lo_90", "lo_180", "lo_270")
PULSES = 6                  # whole pulses of each phase read from the window
PATH_EXPECT = ("zt_i_re", "zt_i_im", "zt_q_re", "zt_q_im",
               "y_i_re", "y_i_im", "y_q_re", "y_q_im")


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one sense, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulse_edges(table, level, start):
    """Rise and fall times of PULSES whole pulses of each phase after start."""
    time = measure.vector(table, "time")
    rises, falls = [], []
    for phase in PHASES:
        signal = measure.vector(table, f"v({phase})")
        up = crossings(time, signal, level, True)
        down = crossings(time, signal, level, False)
        up = up[up >= start]
        pairs = [(rise, down[down > rise][0]) for rise in up if np.any(down > rise)]
        if len(pairs) < PULSES:
            raise measure.MeasureError(f"{phase} has {len(pairs)} whole pulses after "
                                       f"{start:g} s, not {PULSES}")
        rises.append([rise for rise, _ in pairs[:PULSES]])
        falls.append([fall for _, fall in pairs[:PULSES]])
    return rises, falls


def balance(table, paths, vdd, start):
    """Figures of one sample from its pulses and its path fixtures."""
    rises, falls = pulse_edges(table, vdd / 2, start)
    widths, offsets = mixer.pulse_timing(rises, falls, PERIOD)
    z_t_i = complex(paths["zt_i_re"], paths["zt_i_im"])
    z_t_q = complex(paths["zt_q_re"], paths["zt_q_im"])
    y_i = complex(paths["y_i_re"], paths["y_i_im"])
    y_q = complex(paths["y_q_re"], paths["y_q_im"])
    ratio, phase = mixer.iq_balance(widths, offsets, PERIOD, y_i, y_q, z_t_i, z_t_q)
    width_i = (widths[0] + widths[2]) / 2
    width_q = (widths[1] + widths[3]) / 2
    return {
        "iq_gain_error_db": mixer.db20(ratio),
        "iq_phase_error_deg": phase,
        "image_rejection_db": mixer.image_rejection_db(ratio, phase),
        "width_diff_ps": (width_i - width_q) * 1e12,
        "q_delay_ps": ((offsets[1] + offsets[3]) - (offsets[0] + offsets[2])) / 2 * 1e12,
        "path_ratio_db": mixer.db20(abs(y_i / y_q)),
        "tia_ratio_db": mixer.db20(abs(z_t_i / z_t_q)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        folder, header, netlist = characterise.environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        pulses = Run("tb/lo_quadrature", folder, header, netlist)
        paths = Run("tb/iq_paths", folder, header, netlist)
        lo_figures, path_figures = results((pulses, ("window_start",)), (paths, PATH_EXPECT))
        table = measure.read_table(pulses.folder / "pulses.txt")
        figures = balance(table, path_figures, vdd, lo_figures["window_start"])
    except (RunError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"iq_mismatch: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
