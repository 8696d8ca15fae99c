#!/usr/bin/env python3
# ==============================================================================
# measure.py    Post-processing of the whole-circuit benches
# ==============================================================================
"""Turns what a bench deck wrote into figures printed as "name = number".

Each bench deck writes its stimulus numbers to params.txt and its vectors with
wrdata (wr_vecnames, wr_singlescale) into its run folder ($SIGNOFF_DIR).
A figure whose operating point is outside the planned window is not printed,
so a dead or latched circuit can never pass its row.
"""

import argparse
import math
import os
import sys

# OpenBLAS would spread the mode fit over every core, where each bench has one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

# ==============================================================================
# Planned operating window
# ==============================================================================

VCM_IF_PLAN = 0.45      # V, TIA output common mode
VCM_VG_PLAN = 0.30      # V, TIA input common mode
WINDOW = 0.10           # V, allowed distance from plan


class MeasureError(Exception):
    """A bench output that is missing, garbled or cannot be measured."""


class LoopError(MeasureError):
    """A loop gain with no phase margin to read: positive feedback or no crossing."""


# ==============================================================================
# Readers
# ==============================================================================

def read_params(path):
    """Reads 'name = number' lines. Every non-blank line must parse."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, sep, text = line.partition("=")
            name = name.strip()
            if not sep or not name.isidentifier():
                raise MeasureError(f"{path}:{number}: not 'name = number': {line.strip()}")
            try:
                values[name] = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text.strip()}") from None
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def read_table(path):
    """Reads an ngspice wrdata table with vector names in its first line.

    A name that appears twice in a row holds the real and imaginary parts of
    a complex vector. The first column is the scale (time or frequency).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: garbled data: {error}") from None
    if len(header) < 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under "
                           f"{len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    vectors = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def vector(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} missing (have {', '.join(table)})")
    return table[name]


# ==============================================================================
# Time-domain measures
# ==============================================================================

def _window(time, start, stop):
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    return inside


def _clip(time, signal, start, stop):
    """Samples inside [start, stop], with the two ends interpolated."""
    inside = _window(time, start, stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return t, x


def time_mean(time, signal, start, stop):
    t, x = _clip(time, signal, start, stop)
    return np.trapezoid(x, t) / (stop - start)


def fourier(time, signal, frequency, start, stop):
    """Peak phasor of one tone over a window of whole periods.

    The samples may be unevenly spaced (the simulator's own steps), so the
    integral is taken by trapezoids on the clipped samples.
    """
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"window holds {periods:.6f} periods of {frequency:g} Hz, "
                           "not a whole number")
    t, x = _clip(time, signal, start, stop)
    phase = np.exp(-2j * math.pi * frequency * t)
    return 2 * np.trapezoid(x * phase, t) / (stop - start)


def high_level(time, signal, start, stop):
    """Settled high level of a clock: the time-weighted median of its upper half.

    Edge overshoot and the edges themselves hold little time, so they do not
    move the median the way they move the maximum or the mean.
    """
    t, x = _clip(time, signal, start, stop)
    weight = np.zeros_like(t)
    weight[:-1] += np.diff(t) / 2
    weight[1:] += np.diff(t) / 2
    upper = x > (x.min() + x.max()) / 2
    if not np.any(upper):
        raise MeasureError("clock has no high level in the window")
    order = np.argsort(x[upper])
    cumulative = np.cumsum(weight[upper][order])
    return x[upper][order][np.searchsorted(cumulative, cumulative[-1] / 2)]


def settle_time(time, signal, band, start=0.0):
    """Time after start when signal last left band around its final value."""
    final = signal[-1]
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasureError("signal never settles")
    return max(time[last + 1] - start, 0.0)


def common_modes(table, start, stop):
    """Mean output and input common modes of the TIA over a window."""
    time = vector(table, "time")
    vcm_if = (vector(table, "if_p") + vector(table, "if_m")) / 2
    vcm_vg = (vector(table, "vg_p") + vector(table, "vg_m")) / 2
    return time_mean(time, vcm_if, start, stop), time_mean(time, vcm_vg, start, stop)


def in_window(vcm_if, vcm_vg):
    return abs(vcm_if - VCM_IF_PLAN) <= WINDOW and abs(vcm_vg - VCM_VG_PLAN) <= WINDOW


# ==============================================================================
# Loop gain by Tian's injection
# ==============================================================================

def tian_loop_gain(tv, ti):
    """Loop gain from the two injections at one break point.

    tv: -V(D)/V(F) with the series voltage source driving, V(F) = V(D) + Vinj.
    ti: I_D/I_F with the shunt current source driving, where I_D and I_F are
        the currents leaving the junction into the driver and the load side.
    """
    return (tv * ti - 1) / (tv + ti + 2)


# m side sign of each injection mode
LOOP_MODES = {"dm": -1, "cm": 1}


def loop_from_runs(folder, mode, prefix=""):
    """Frequency and loop gain of one mode from a loop bench's two AC runs.

    A bench that breaks more than one TIA names each one's files with a prefix.
    """
    sign = LOOP_MODES[mode]
    driven = read_table(os.path.join(folder, f"{prefix}{mode}_v.txt"))
    shunt = read_table(os.path.join(folder, f"{prefix}{mode}_i.txt"))

    def pair(table, name):
        return vector(table, f"{name}_p") + sign * vector(table, f"{name}_m")

    tv = -pair(driven, "drv") / pair(driven, "if")
    # each side injects 1 A in the mode's own sense, so the pair carries 2 A
    current_d = pair(shunt, "i_inj")
    return np.real(vector(driven, "frequency")), tian_loop_gain(tv, current_d / (2.0 - current_d))


def phase_margin(frequency, loop):
    """Phase margin and unity-gain frequency of a loop gain T(f).

    T is positive at low frequency for negative feedback. The phase is
    unwrapped from the lowest frequency, and the first fall of |T| through 1
    is interpolated on a log scale.
    """
    magnitude = np.abs(loop)
    if np.real(loop[0]) <= 0:
        raise LoopError("loop gain is not positive at the lowest frequency: positive feedback")
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at the lowest frequency: no crossing")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls below 1 in the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, unity


# ==============================================================================
# Modes of a step response
# ==============================================================================

FIT_SAMPLES = 500       # even samples over the fitted part of a response
FIT_RANK = 1e-6         # singular values kept, against the largest
SIGNIFICANT = 0.01      # share of a response's largest deviation that a mode must reach


def matrix_pencil(records, interval):
    """Shared complex frequencies of records that hold the same exponentials.

    The records' Hankel matrices, stacked, are cut to the rank that their
    singular values hold above FIT_RANK, and the shift between columns gives
    each mode's z = exp(s * interval) (the matrix pencil method). Returns
    the poles s and the amplitude of each pole in each record.
    """
    count = records.shape[1]
    hankel = np.vstack([np.lib.stride_tricks.sliding_window_view(record, count - count // 3)
                        for record in records])
    _, values, rows = np.linalg.svd(hankel, full_matrices=False)
    rank = int(np.sum(values > values[0] * FIT_RANK))
    basis = rows[:rank].conj().T
    z = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    # a mode that dies within one sample carries nothing
    z = z[np.abs(z) > 1e-9].astype(complex)
    powers = z[np.newaxis, :] ** np.arange(count)[:, np.newaxis]
    amplitudes = np.linalg.lstsq(powers, records.T.astype(complex), rcond=None)[0]
    return np.log(z) / interval, amplitudes


def least_damped_mode(time, deviations, start, stop):
    """Damping ratio and frequency of the least damped mode of some responses.

    Each deviation from a final value, scaled to its largest magnitude, is
    fitted over start to stop with poles that all of them share. Only modes
    that reach SIGNIFICANT in some response inside that span count. A real
    pole has a damping ratio of 1, or -1 in the right half-plane. A drift
    too slow to show as a mode is left to the caller's settling check.
    """
    grid = np.linspace(start, stop, FIT_SAMPLES)
    records = np.array([np.interp(grid, time, deviation) for deviation in deviations])
    poles, amplitudes = matrix_pencil(records, grid[1] - grid[0])
    growth = np.maximum(1.0, np.exp(poles.real * (stop - start)))
    reach = np.max(np.abs(amplitudes), axis=1) * growth
    # a mode that moves by less than SIGNIFICANT over the span is the final value's own error
    moving = np.abs(poles) * (stop - start) >= SIGNIFICANT
    poles = poles[(reach >= SIGNIFICANT) & moving]
    if poles.size == 0:
        raise MeasureError("no mode of the responses reaches the floor")
    dampings = -poles.real / np.abs(poles)
    least = np.argmin(dampings)
    return float(dampings[least]), abs(poles[least].imag) / (2 * math.pi)


# ==============================================================================
# Benches
# ==============================================================================

def read_transient(folder):
    """Parameters, vectors, time and measuring window of a transient bench."""
    params = read_params(os.path.join(folder, "params.txt"))
    table = read_table(os.path.join(folder, "tran.txt"))
    return params, table, vector(table, "time"), params["t_start"], params["t_stop"]


def conversion_gain_db(table, params, start, stop):
    """Differential IF at f_if over differential RF at f_rf, in dB, over a window."""
    time = vector(table, "time")
    rf = vector(table, "rf_p") - vector(table, "rf_m")
    out = vector(table, "if_p") - vector(table, "if_m")
    amplitude_in = abs(fourier(time, rf, params["f_rf"], start, stop))
    if amplitude_in <= 0:
        raise MeasureError("no RF at the transconductor pins")
    amplitude_out = abs(fourier(time, out, params["f_if"], start, stop))
    return 20 * math.log10(amplitude_out / amplitude_in)


def mixer_tran(folder):
    """Conversion gain, supply power and common modes of the whole circuit."""
    params, table, time, start, stop = read_transient(folder)
    gain_db = conversion_gain_db(table, params, start, stop)
    supply = vector(table, "vdd")
    core = time_mean(time, supply * vector(table, "i_core"), start, stop)
    lo = time_mean(time, supply * vector(table, "i_lo"), start, stop)
    vcm_if, vcm_vg = common_modes(table, start, stop)
    # switch gate drive with its phase on, against the TIA input common mode
    lo_high = high_level(time, vector(table, "lo_p"), start, stop)
    figures = {"vcm_if": vcm_if, "vcm_vg": vcm_vg, "vgs_sw_v": lo_high - vcm_vg,
               "power_mw": (core + lo) * 1e3, "lo_power_mw": lo * 1e3}
    if in_window(vcm_if, vcm_vg):
        figures["gain_db"] = gain_db
    return figures


GAIN_STEPS = (0, 1, 2)


def mixer_steps(folder):
    """Whole-circuit gain in each gain step's window, and the step sizes.

    The step pins rise during the run, so each step has its own window and
    its own common modes. A step's gain is printed only inside the planned
    window, and its size against the top step only when both are.
    """
    params = read_params(os.path.join(folder, "params.txt"))
    table = read_table(os.path.join(folder, "tran.txt"))
    time = vector(table, "time")
    figures, gains = {}, {}
    for step in GAIN_STEPS:
        start, stop = params[f"t_start{step}"], params[f"t_stop{step}"]
        suffix = "" if step == 0 else f"_step{step}"
        vcm_if, vcm_vg = common_modes(table, start, stop)
        figures[f"vcm_if{suffix}"] = vcm_if
        figures[f"vcm_vg{suffix}"] = vcm_vg
        figures[f"power{suffix}_mw"] = params["vdd"] * time_mean(
            time, vector(table, "i_supply"), start, stop) * 1e3
        gain_db = conversion_gain_db(table, params, start, stop)
        if in_window(vcm_if, vcm_vg):
            gains[step] = gain_db
            name = "gain_db" if step == 0 else f"gain_step{step}_db"
            figures[name] = gains[step]
    for step in GAIN_STEPS[1:]:
        if step in gains and 0 in gains:
            figures[f"step{step}_db"] = gains[step] - gains[0]
    return figures


def tia_loop(folder):
    """Phase margins of the differential and the common-mode loop."""
    params = read_params(os.path.join(folder, "params.txt"))
    figures = {"vcm_if": params["vcm_if"], "vcm_vg": params["vcm_vg"],
               "vgs_sw_v": params["vgs_sw_v"]}
    for mode in LOOP_MODES:
        frequency, loop = loop_from_runs(folder, mode)
        if not in_window(params["vcm_if"], params["vcm_vg"]):
            continue
        try:
            pm, unity = phase_margin(frequency, loop)
        except LoopError as error:
            print(f"measure tia_loop: {mode}: {error}", file=sys.stderr)
            continue
        figures[f"pm_{mode}_deg"] = pm
        figures[f"fu_{mode}_mhz"] = unity / 1e6
    return figures


def tia_iq_loop(folder):
    """Phase margins of both loops of the I and the Q TIA, the LO parked."""
    params = read_params(os.path.join(folder, "params.txt"))
    figures = {}
    for path in ("i", "q"):
        vcm_if, vcm_vg = params[f"vcm_if_{path}"], params[f"vcm_vg_{path}"]
        figures.update({f"vcm_if_{path}": vcm_if, f"vcm_vg_{path}": vcm_vg})
        for mode in LOOP_MODES:
            frequency, loop = loop_from_runs(folder, mode, prefix=f"{path}_")
            if not in_window(vcm_if, vcm_vg):
                continue
            try:
                pm, unity = phase_margin(frequency, loop)
            except LoopError as error:
                print(f"measure tia_iq_loop: {path} {mode}: {error}", file=sys.stderr)
                continue
            figures[f"pm_{mode}_{path}_deg"] = pm
            figures[f"fu_{mode}_{path}_mhz"] = unity / 1e6
    return figures


def tia_cm1_loop(folder):
    """Phase margin of the first stage's local CM loop, broken at one node."""
    params = read_params(os.path.join(folder, "params.txt"))
    driven = read_table(os.path.join(folder, "loop_v.txt"))
    shunt = read_table(os.path.join(folder, "loop_i.txt"))
    tv = -vector(driven, "drv") / vector(driven, "fb")
    current_d = vector(shunt, "i_inj")
    loop = tian_loop_gain(tv, current_d / (1.0 - current_d))
    frequency = np.real(vector(driven, "frequency"))
    # The signed return ratio at the lowest frequency is printed whatever its
    # sign, because a negative one means the circuit with the fold gates held
    # has a loop of its own, and no margin can then be read from this break.
    figures = {"xc_v": params["xc_v"], "xc_error_mv": params["xc_error_mv"],
               "t_dc_cm1": float(np.real(loop[0]))}
    try:
        pm, unity = phase_margin(frequency, loop)
    except LoopError as error:
        print(f"measure tia_cm1_loop: {error}", file=sys.stderr)
        return figures
    figures["pm_cm1_deg"] = pm
    figures["fu_cm1_mhz"] = unity / 1e6
    return figures


def tia_cm_step(folder):
    """Overshoot and damping of the TIA's common modes after a common-mode step.

    A current step at t_step, done by t_step + t_rise, drives vg_p and vg_m
    together. xc (the first stage's common mode) and the common modes of if_x
    and vg_x are each read as a deviation from their mean over the last tenth
    of the run, and their shared modes are fitted from the end of the ramp
    to the end of the first fifth after the step. A response that is still
    off its final value by more than SIGNIFICANT of its largest deviation
    over the last fifth of the run has not settled, and the damping figure
    is then held at 0 or below. No stability figure is printed unless the
    idle point before the step and the level after it are both inside the
    planned window.
    """
    params = read_params(os.path.join(folder, "params.txt"))
    return cm_step_figures(params, read_table(os.path.join(folder, "tran.txt")))


def tia_iq_cm_step(folder):
    """tia_cm_step's figures for each I/Q TIA, from one step into both."""
    params = read_params(os.path.join(folder, "params.txt"))
    figures = {}
    for path in ("i", "q"):
        table = read_table(os.path.join(folder, f"tran_{path}.txt"))
        figures.update({f"{name}_{path}": value
                        for name, value in cm_step_figures(params, table).items()})
    return figures


def cm_step_figures(params, table):
    """Figures of one TIA's common-mode step, as tia_cm_step gives them."""
    time = vector(table, "time")
    start, stop = params["t_step"], params["t_stop"]
    ramp_end = start + params["t_rise"]
    span = (stop - start) / 10
    vcm_if, vcm_vg = common_modes(table, start / 2, start)
    end_if, end_vg = common_modes(table, stop - span, stop)
    responses = {"xc": vector(table, "xc"),
                 "if": (vector(table, "if_p") + vector(table, "if_m")) / 2,
                 "vg": (vector(table, "vg_p") + vector(table, "vg_m")) / 2}
    figures = {"vcm_if": vcm_if, "vcm_vg": vcm_vg, "dvg_mv": (end_vg - vcm_vg) * 1e3}
    if not (in_window(vcm_if, vcm_vg) and in_window(end_if, end_vg)):
        return figures
    if end_vg <= vcm_vg:
        raise MeasureError("vg_x common mode does not rise with the current step")

    overshoots, deviations, settled = {}, [], True
    for name, signal in responses.items():
        t, x = _clip(time, signal, start, stop)
        final = time_mean(time, signal, stop - span, stop)
        deviation = x - final
        largest = np.max(np.abs(deviation))
        if largest <= 0:
            raise MeasureError(f"{name} does not respond to the step")
        deviations.append(deviation / largest)
        if np.max(np.abs(deviation[t >= stop - 2 * span])) > SIGNIFICANT * largest:
            print(f"measure tia_cm_step: {name} has not settled by the end of the run",
                  file=sys.stderr)
            settled = False
        # overshoot against the net step, for a common mode that has one
        rise = final - x[0]
        if name != "xc" and abs(rise) > SIGNIFICANT * largest:
            overshoots[name] = max(np.max(deviation * np.sign(rise)), 0.0) / abs(rise) * 100

    if not overshoots:
        raise MeasureError("no common mode has a net step to read an overshoot against")
    for name, overshoot in overshoots.items():
        figures[f"overshoot_{name}_pct"] = overshoot
    figures["cm_overshoot_pct"] = max(overshoots.values())
    damping, frequency = least_damped_mode(t, deviations, ramp_end, start + 2 * span)
    figures["cm_damping"] = damping if settled else min(damping, 0.0)
    figures["cm_ring_mhz"] = frequency / 1e6
    return figures


def offset(folder):
    """Static differential output offset with the LO parked."""
    _, table, time, start, stop = read_transient(folder)
    out = vector(table, "if_p") - vector(table, "if_m")
    vcm_if, vcm_vg = common_modes(table, start, stop)
    figures = {"vcm_if": vcm_if, "vcm_vg": vcm_vg}
    if in_window(vcm_if, vcm_vg):
        figures["offset_mv"] = time_mean(time, out, start, stop) * 1e3
    return figures


def powerup(folder):
    """Settling time of each start, judged only where all starts agree."""
    params = read_params(os.path.join(folder, "params.txt"))
    table = read_table(os.path.join(folder, "tran.txt"))
    time = vector(table, "time")
    starts = int(params["starts"])
    band = params["band"]
    finals = []
    settles = []
    for index in range(1, starts + 1):
        watched = {name: vector(table, f"{name}{index}")
                   for name in ("if_p", "if_m", "vg_p", "vg_m", "bias_gm", "bias_tia")}
        vcm_if = (watched["if_p"] + watched["if_m"]) / 2
        vcm_vg = (watched["vg_p"] + watched["vg_m"]) / 2
        finals.append((vcm_if[-1], vcm_vg[-1], watched["bias_gm"][-1], watched["bias_tia"][-1]))
        settles.append(max(settle_time(time, signal, band, params[f"t_start{index}"])
                           for signal in watched.values()))
    figures = {}
    for index, (vcm_if, vcm_vg, _, _) in enumerate(finals, 1):
        figures[f"vcm_if{index}"] = vcm_if
    spread = np.ptp(np.array(finals), axis=0)
    agree = bool(np.all(spread <= band))
    alive = all(in_window(vcm_if, vcm_vg) for vcm_if, vcm_vg, _, _ in finals)
    if agree and alive:
        figures["settle_us"] = [settle * 1e6 for settle in settles]
    return figures


def path_table(table, path):
    """One I/Q path's if_x and vg_x under the single path's names."""
    return {"time": vector(table, "time"),
            **{f"{node}_{side}": vector(table, f"{node}_{path}_{side}")
               for node in ("if", "vg") for side in ("p", "m")}}


def offset_iq(folder):
    """Static output offset of each I/Q TIA with the LO parked."""
    _, table, time, start, stop = read_transient(folder)
    figures = {}
    for path in ("i", "q"):
        single = path_table(table, path)
        vcm_if, vcm_vg = common_modes(single, start, stop)
        figures.update({f"vcm_if_{path}": vcm_if, f"vcm_vg_{path}": vcm_vg})
        if in_window(vcm_if, vcm_vg):
            out = single["if_p"] - single["if_m"]
            figures[f"offset_{path}_mv"] = time_mean(time, out, start, stop) * 1e3
    return figures


def powerup_iq(folder):
    """Settling time of each start of the I/Q circuit, where all starts agree."""
    params = read_params(os.path.join(folder, "params.txt"))
    table = read_table(os.path.join(folder, "tran.txt"))
    time = vector(table, "time")
    band = params["band"]
    names = [f"{node}_{path}_{side}" for path in ("i", "q") for node in ("if", "vg")
             for side in ("p", "m")] + ["bias_gm", "bias_tia_i", "bias_tia_q"]
    finals, settles, alive = [], [], True
    for index in range(1, int(params["starts"]) + 1):
        watched = {name: vector(table, f"{name}{index}") for name in names}
        ends = []
        for path in ("i", "q"):
            vcm_if = (watched[f"if_{path}_p"][-1] + watched[f"if_{path}_m"][-1]) / 2
            vcm_vg = (watched[f"vg_{path}_p"][-1] + watched[f"vg_{path}_m"][-1]) / 2
            alive = alive and in_window(vcm_if, vcm_vg)
            ends += [vcm_if, vcm_vg]
        finals.append(ends + [watched[name][-1] for name in names[-3:]])
        settles.append(max(settle_time(time, signal, band, params[f"t_start{index}"])
                           for signal in watched.values()))
    figures = {f"vcm_if_i{index}": final[0] for index, final in enumerate(finals, 1)}
    figures.update({f"vcm_if_q{index}": final[2] for index, final in enumerate(finals, 1)})
    agree = bool(np.all(np.ptp(np.array(finals), axis=0) <= band))
    if agree and alive:
        figures["settle_us"] = [settle * 1e6 for settle in settles]
    return figures


def intermodulation(time, signal, f_a, f_b, start, stop):
    """Worst third-order product of a two-tone output, in dB against its tone.

    The tones may come in either order. Each product is set against the tone
    beside it (2 f_low - f_high against f_low), and the larger ratio is kept.
    """
    f_low, f_high = sorted((f_a, f_b))
    beats = (stop - start) * (f_high - f_low)
    if round(beats) < 1 or abs(beats - round(beats)) > 1e-6 * max(1.0, beats):
        raise MeasureError(f"window holds {beats:.6f} beat periods, not a whole number")
    tone_low = abs(fourier(time, signal, f_low, start, stop))
    tone_high = abs(fourier(time, signal, f_high, start, stop))
    if min(tone_low, tone_high) <= 0:
        raise MeasureError("a tone is missing from the output")
    im3_low = abs(fourier(time, signal, 2 * f_low - f_high, start, stop))
    im3_high = abs(fourier(time, signal, 2 * f_high - f_low, start, stop))
    ratios = (im3_low / tone_low, im3_high / tone_high)
    if max(ratios) <= 0:
        raise MeasureError("no third-order product to measure")
    return 20 * math.log10(max(ratios)), (tone_low + tone_high) / 2


def two_tone(folder):
    """IIP3 of the whole circuit, referred to available power per tone."""
    params, table, time, start, stop = read_transient(folder)
    f_a, f_b = params["f_if1"], params["f_if2"]
    out = vector(table, "if_p") - vector(table, "if_m")
    im3_dbc, _ = intermodulation(time, out, f_a, f_b, start, stop)
    beat = abs(f_b - f_a)
    vcm_out = (vector(table, "if_p") + vector(table, "if_m")) / 2
    vcm_in = (vector(table, "vg_p") + vector(table, "vg_m")) / 2
    vcm_if, vcm_vg = common_modes(table, start, stop)
    figures = {"vcm_if": vcm_if, "vcm_vg": vcm_vg,
               "cm_beat_mv": abs(fourier(time, vcm_out, beat, start, stop)) * 1e3,
               "vg_cm_beat_mv": abs(fourier(time, vcm_in, beat, start, stop)) * 1e3}
    if in_window(vcm_if, vcm_vg):
        figures["im3_dbc"] = im3_dbc
        figures["iip3_dbm"] = params["p_rf"] - im3_dbc / 2
    return figures


def blocker(folder):
    """IIP3 of two far blockers whose product lands on the IF, with the gain.

    The product 2 f_near - f_far of the blockers sits at the IF, and the
    wanted tone's gain refers it to the pins. The intercept is that of the
    blockers at the pins, referred to available power through the source's
    divider at the near blocker.
    """
    params, table, time, start, stop = read_transient(folder)
    f_lo, f_wt = params["f_lo"], params["f_wt"]
    f_near, f_far = sorted((params["f_b1"], params["f_b2"]))
    f_im3 = 2 * f_near - f_far
    if min(f_near, f_wt, f_im3) <= f_lo:
        raise MeasureError("blockers, wanted tone and product must lie above the LO")
    pin = vector(table, "pin")
    out = vector(table, "if_p") - vector(table, "if_m")
    wanted_pin = abs(fourier(time, pin, f_wt, start, stop))
    blocker_pin = abs(fourier(time, pin, f_near, start, stop))
    if min(wanted_pin, blocker_pin) <= 0:
        raise MeasureError("a tone is missing at the transconductor pins")
    gain = abs(fourier(time, out, f_wt - f_lo, start, stop)) / wanted_pin
    product = abs(fourier(time, out, f_im3 - f_lo, start, stop))
    if gain <= 0 or product <= 0:
        raise MeasureError("no wanted tone or no product at the IF")
    vcm_if, vcm_vg = common_modes(table, start, stop)
    vg = vector(table, "vg_p") - vector(table, "vg_m")
    figures = {"vcm_if": vcm_if, "vcm_vg": vcm_vg,
               "vg_blocker_mv": abs(fourier(time, vg, f_near - f_lo, start, stop)) * 1e3}
    if in_window(vcm_if, vcm_vg):
        product_pin = product / gain
        intercept_pin = math.sqrt(blocker_pin**3 / product_pin)
        figures["gain_db"] = 20 * math.log10(gain)
        figures["im3_in_dbc"] = 20 * math.log10(product_pin / blocker_pin)
        figures["iip3_oob_dbm"] = params["p_b"] + 20 * math.log10(intercept_pin / blocker_pin)
    return figures


# ==============================================================================
# I/Q pair
# ==============================================================================

def iq_phasors(time, rf, out_i, out_q, f_rf, f_if, start, stop):
    """Phasors of the I and Q outputs at the IF, each over the RF at the pins."""
    for name, signal in (("rf", rf), ("I", out_i), ("Q", out_q)):
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise MeasureError(f"{name} output is missing or not finite")
    amplitude_in = abs(fourier(time, rf, f_rf, start, stop))
    if amplitude_in <= 0:
        raise MeasureError("no RF at the transconductor pins")
    phasor_i = fourier(time, out_i, f_if, start, stop) / amplitude_in
    phasor_q = fourier(time, out_q, f_if, start, stop) / amplitude_in
    if min(abs(phasor_i), abs(phasor_q)) <= 0:
        raise MeasureError("no IF tone at the I or the Q output")
    return phasor_i, phasor_q


def iq_figures(phasor_i, phasor_q):
    """Gains, I/Q gain and phase error and image rejection of an RF tone above the LO.

    The Q pulse follows the I pulse by a quarter period, so the wanted tone
    stands at +f_IF of I - jQ, and Q leads I by 90 degrees. The bin at -f_IF
    of I - jQ is |phasor_i + j phasor_q| and the wanted one |phasor_i - j
    phasor_q|. Image rejection is negative when the tone lands on the wrong
    side.
    """
    wanted = abs(phasor_i - 1j * phasor_q)
    image = abs(phasor_i + 1j * phasor_q)
    phase = math.degrees(np.angle(phasor_q / phasor_i)) - 90
    figures = {"gain_i_db": 20 * math.log10(abs(phasor_i)),
               "gain_q_db": 20 * math.log10(abs(phasor_q)),
               "iq_gain_error_db": 20 * math.log10(abs(phasor_i) / abs(phasor_q)),
               "iq_phase_error_deg": (phase + 180) % 360 - 180}
    figures["image_rejection_db"] = 20 * math.log10(wanted / image) if image > 0 else math.inf
    return figures


BENCHES = {"mixer_tran": mixer_tran, "mixer_steps": mixer_steps, "tia_loop": tia_loop,
           "offset": offset, "powerup": powerup, "two_tone": two_tone,
           "tia_cm1_loop": tia_cm1_loop, "tia_cm_step": tia_cm_step,
           "blocker": blocker, "tia_iq_loop": tia_iq_loop,
           "offset_iq": offset_iq, "powerup_iq": powerup_iq, "tia_iq_cm_step": tia_iq_cm_step}


def emit(figures, stream=sys.stdout):
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.6g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        emit(BENCHES[args.bench](args.folder))
    except (MeasureError, KeyError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
