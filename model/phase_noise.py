"""Leeson's phase noise from the tank, a noise factor from .noise, and the tail's term through pushing."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def leeson(offset, freq, quality, power, noise_factor, temperature):
    """L(offset) = 10 log10[(2FkT/P)(1 + (f0/(2 Q offset))^2)] in dBc/Hz."""
    offset = np.asarray(offset, dtype=float)
    floor = 2 * noise_factor * BOLTZMANN * temperature / power
    return 10 * np.log10(floor * (1 + (freq / (2 * quality * offset)) ** 2))


def noise_factor(current_psd, conductance, temperature):
    """Total noise current density over the thermal noise 4kTG of the tank's loss."""
    return current_psd / (4 * BOLTZMANN * temperature * conductance)


def tank_power(amplitude, conductance):
    """Power A^2 G / 2 that a differential peak amplitude A spends in a conductance G."""
    return amplitude ** 2 * conductance / 2


def loaded_quality(freq, susceptance_slope, conductance):
    """omega (dB/domega) / (2 G) of a tank whose susceptance has the given slope."""
    return 2 * math.pi * freq * susceptance_slope / (2 * conductance)


def pushing(freq, pushed_freq, current_change):
    """Frequency pushing df/dI in Hz/A from two runs whose tail currents differ by current_change."""
    if not current_change or not math.isfinite(current_change):
        raise ValueError("the two runs' tail currents do not differ")
    return (pushed_freq - freq) / current_change


def tail_term(offset, pushing, current_psd):
    """K^2 S_i / (2 fm^2), as a ratio to the carrier: the phase noise of a tail current whose
    noise density S_i (A^2/Hz) moves the frequency by K (Hz/A)."""
    offset = np.asarray(offset, dtype=float)
    return pushing ** 2 * np.asarray(current_psd, dtype=float) / (2 * offset ** 2)


def total(leeson_dbc, *terms):
    """Leeson's figure in dBc/Hz with further terms, each a ratio to the carrier, added as powers."""
    power = 10 ** (np.asarray(leeson_dbc, dtype=float) / 10)
    for term in terms:
        power = power + np.asarray(term, dtype=float)
    return 10 * np.log10(power)
