"""Describing function of the core and its buffer load, and the settled amplitude."""

import math

import numpy as np

POINTS_PER_CYCLE = 256


def phasor(time, value, freq, harmonic=1, cycles=4, end=None):
    """Complex amplitude of one harmonic over the last whole cycles before end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    end = time[-1] if end is None else end
    start = end - cycles / freq
    if start < time[0]:
        raise ValueError(f"{cycles} cycles at {freq:.4g} Hz do not fit in the waveform")
    grid = np.linspace(start, end, cycles * POINTS_PER_CYCLE, endpoint=False)
    sampled = np.interp(grid, time, value)
    return 2 * np.mean(sampled * np.exp(-2j * math.pi * harmonic * freq * grid))


def describing_function(time, voltage, current, freq, harmonics=(3, 5, 7), cycles=4):
    """Per-side admittance at the fundamental and the per-side harmonic currents.

    voltage is v(TP) - v(TN) and current is the current into TP less that into
    TN, so their ratio at the fundamental is the admittance of one side.
    """
    fundamental = phasor(time, voltage, freq, 1, cycles)
    admittance = phasor(time, current, freq, 1, cycles) / fundamental
    currents = {n: phasor(time, current, freq, n, cycles) / 2 for n in harmonics}
    return admittance, currents


def current_limited_fit(amplitudes, conductances):
    """alpha and beta of G(A) = alpha + beta / A, by least squares.

    A current-limited pair delivers a fundamental current that hardly grows with
    the swing, so its negative conductance falls as 1/A while the losses stay.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    matrix = np.column_stack([np.ones_like(amplitudes), 1 / amplitudes])
    (alpha, beta), *_ = np.linalg.lstsq(matrix, np.asarray(conductances, dtype=float), rcond=None)
    return alpha, beta


def settled_amplitude(amplitudes, conductances):
    """Amplitude at which the net conductance G(A) = alpha + beta / A is zero."""
    alpha, beta = current_limited_fit(amplitudes, conductances)
    if alpha <= 0 or beta >= 0:
        return None
    return -beta / alpha


def newton_amplitude(amplitude, conductance, beta):
    """One Newton step on G(A) = 0 from a measured point, with dG/dA = -beta / A^2."""
    return amplitude + conductance * amplitude ** 2 / beta


def limited_amplitude(tail_current, resistance):
    """(4/pi) Itail R, the differential amplitude of a fully switched pair into R a side."""
    return 4 / math.pi * tail_current * resistance
