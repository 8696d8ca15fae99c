# ==============================================================================
# mixer.py    Gain, noise and linearity equations of the downconverter
# ==============================================================================
"""Equations of the current-mode downconverter.

Currents and voltages are differential peak phasors unless named otherwise.
Per side, g_m is the transconductance at the RF pins (gate coupling included),
and z_t is the TIA's differential output voltage over the differential current
(i_p - i_m) that reaches vg_p and vg_m.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
R_SOURCE = 100.0            # ohm, differential source of the bench
T_REFERENCE = 290.0         # K, source temperature of a noise figure
ODD_HARMONICS = (1, 3, 5, 7, 9)


# ==============================================================================
# Gain
# ==============================================================================

def eta(y_out, z_path):
    """Share of the transconductor's current that reaches the quad path."""
    return 1.0 / (1.0 + y_out * z_path)


def gap_factor(gap_s, f_lo):
    """Fundamental of a commutation with a dead band of gap_s at each crossing.

    An overlap (negative gap) splits the current equally between the phases,
    which is the same dead band for a differential signal. The I/Q pair's
    25 % pulses take the same factor for a gap or an overlap between adjacent
    pulses: a gap's current is held on the coupling node and passes to the
    switch that turns on next, which moves each pulse's window by half the
    gap but keeps its width.
    """
    return math.cos(math.pi * abs(gap_s) * f_lo)


def conversion_gain(g_m, share, z_t, gap):
    """Differential IF voltage over differential RF voltage at the pins."""
    return (2.0 / math.pi) * abs(g_m * share) * abs(z_t) * gap


def conversion_gain_quarter(g_m, share, z_t, width):
    """One output of the I/Q pair, whose 25 % pulses convert with sqrt(2)/pi."""
    return (math.sqrt(2.0) / math.pi) * abs(g_m * share) * abs(z_t) * width


def y_rf(y_out, z_switch):
    """Admittance seen from vg_x through a closed switch into the RF side."""
    return 1.0 / (z_switch + 1.0 / y_out)


def z_bb(harmonics, admittances):
    """Baseband impedance per side that the running quad presents to the TIA.

    Z_bb = 1 / ((8 / pi^2) * sum Re Y_RF(n f_LO) / n^2), over odd n. Above the
    last harmonic given, Re Y_RF is taken as that of the last, because the
    coupling capacitor and the output capacitance leave R_on there.
    """
    total = 0.0
    for n, admittance in zip(harmonics, admittances, strict=True):
        if n % 2 != 1:
            raise ValueError(f"harmonic {n} is even")
        total += np.real(admittance) / n**2
    if max(harmonics) != harmonics[-1]:
        raise ValueError("harmonics must end with the highest")
    tail = math.pi**2 / 8 - sum(1.0 / n**2 for n in range(1, harmonics[-1] + 1, 2))
    total += np.real(admittances[-1]) * tail
    if total <= 0:
        raise ValueError("the RF side has no conductance")
    return 1.0 / ((8.0 / math.pi**2) * total)


def z_bb_quarter(harmonics, admittances):
    """Baseband impedance per side that the running quad_iq presents to a TIA.

    A TIA input meets the RF side through one 25 % pulse in each half period,
    so its switching function has odd harmonics of (4 / (n pi)) sin(n pi / 4),
    whose squares are half those of the 50 % quad's. Z_bb doubles.
    """
    return 2.0 * z_bb(harmonics, admittances)


def db20(ratio):
    return 20.0 * math.log10(abs(ratio))


# ==============================================================================
# I/Q balance
# ==============================================================================

def pulse_timing(rises, falls, period):
    """Width of each phase's pulses and its centre's offset from its slot.

    rises and falls hold each phase's mid-rail crossings in order 0, 90, 180
    and 270 degrees, the same number of whole pulses each. The offset is the
    centre less phase 0's less k/4 of a period, within half a period,
    averaged over the pulses.
    """
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if rises.shape != falls.shape or rises.ndim != 2 or rises.shape[0] != 4:
        raise ValueError("four phases of equal pulse counts are needed")
    if np.any(falls <= rises):
        raise ValueError("a pulse falls before it rises")
    widths = (falls - rises).mean(axis=1)
    centres = (rises + falls) / 2
    # each phase's first pulse may come before or after phase 0's, so an
    # offset is taken within half a period of its slot
    offsets = [np.mean((centres[k] - centres[0] - k * period / 4 + period / 2) % period
                       - period / 2) for k in range(4)]
    return widths, np.array(offsets)


def iq_balance(widths, offsets, period, y_i, y_q, z_t_i, z_t_q):
    """I over Q gain ratio and Q's phase lead beyond 90 degrees, in degrees.

    Each path converts with sin(pi w / T) of its mean pulse width. A Q pulse
    late by d leads Q's IF by 360 d / T, for a tone above the LO. The RF
    paths' transadmittances y and the TIAs' transimpedances z_t add their
    own ratios and phases.
    """
    width_i = (widths[0] + widths[2]) / 2
    width_q = (widths[1] + widths[3]) / 2
    ratio = (math.sin(math.pi * width_i / period) / math.sin(math.pi * width_q / period)
             * abs(y_i / y_q) * abs(z_t_i / z_t_q))
    delay = (offsets[1] + offsets[3]) / 2 - (offsets[0] + offsets[2]) / 2
    phase = 360 * delay / period + math.degrees(np.angle(y_q / y_i) + np.angle(z_t_q / z_t_i))
    return ratio, (phase + 180) % 360 - 180


def image_rejection_db(ratio, phase_deg):
    """Wanted over image of I - jQ, from the gain ratio and the phase error."""
    cross = 2 * ratio * math.cos(math.radians(phase_deg))
    image = 1 + ratio**2 - cross
    if image <= 0:
        return math.inf
    return 10 * math.log10((1 + ratio**2 + cross) / image)


# ==============================================================================
# Noise
# ==============================================================================

def source_noise_out(gain, divider, temperature):
    """Output PSD from the 100 ohm source, both sidebands (DSB)."""
    return 2.0 * 4.0 * BOLTZMANN * temperature * R_SOURCE * abs(divider)**2 * gain**2


def folded_noise_out(harmonics, current_psd, z_t, gap):
    """Output PSD of the RF-side noise current folded from odd LO harmonics.

    The square wave converts harmonic n with 2 / (n pi), and both sidebands
    of every harmonic land on the IF.
    """
    total = 0.0
    for n, psd in zip(harmonics, current_psd, strict=True):
        total += 2.0 * (2.0 / (n * math.pi))**2 * psd
    return total * (abs(z_t) * gap)**2


def noise_figure_db(source_out, added_out):
    """DSB noise figure from output PSDs of the source and of the circuit."""
    if source_out <= 0 or added_out < 0:
        raise ValueError("noise densities must be positive")
    return 10.0 * math.log10(1.0 + added_out / source_out)


def running_offset_gain(r_f, z_baseband):
    """Gain from the OTA's input offset to the output with the LO running."""
    return 1.0 + r_f / z_baseband


# ==============================================================================
# Linearity
# ==============================================================================

def available_dbm(emf):
    """Available power of a tone from a differential source EMF amplitude.

    P = V^2 / (8 R_source). A pin amplitude is first divided by the source's
    divider into the pins.
    """
    return 10.0 * math.log10(emf**2 / (8.0 * R_SOURCE) / 1e-3)


def available_emf(dbm):
    """Differential source EMF amplitude of a tone at an available power."""
    return math.sqrt(8.0 * R_SOURCE * 1e-3 * 10.0 ** (dbm / 10.0))


def norton_current(g_m, pin_amplitude):
    """Short-circuit current per side of the transconductor at a pin amplitude.

    The differential current i_p - i_m is g_m times the pin voltage, so each
    side carries half of it.
    """
    return abs(g_m) * pin_amplitude / 2.0


def iip3_amplitude(amplitude, im3_ratio):
    """Input intercept amplitude from a two-tone run at one level.

    With equal tones of amplitude A, IM3 / tone = (3/4)(a3/a1) A^2, so the
    intercept is A / sqrt(IM3 / tone).
    """
    if not 0 < im3_ratio < 1:
        raise ValueError(f"IM3 ratio {im3_ratio} is not a small positive number")
    return amplitude / math.sqrt(im3_ratio)


def combine_iip3(amplitudes):
    """Cascade of third-order terms on one reference: 1/A^2 = sum 1/A_k^2."""
    inverse = sum(1.0 / a**2 for a in amplitudes if math.isfinite(a))
    if inverse <= 0:
        return math.inf
    return 1.0 / math.sqrt(inverse)
