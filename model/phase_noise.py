"""Leeson's phase noise from the tank and a noise factor from .noise."""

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
