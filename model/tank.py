"""Tank admittance, resonance and the harmonic shift of the oscillation frequency."""

import math
import re

import numpy as np
from scipy.optimize import brentq

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class CoilError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number such as 4.81n, 520 or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def coil_parameters(path, name="lo_coil"):
    """Default parameters of the .subckt line of the coil, keyed by parameter name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CoilError(f"{path}: {error.strerror}") from error
    for line in lines:
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            parameters = {}
            for field in fields[2:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    parameters[key.lower()] = spice_number(value)
            missing = {"l", "rs", "ccp", "cox", "rsb", "csb"} - set(parameters)
            if missing:
                raise CoilError(f"{path}: .subckt {name} has no {', '.join(sorted(missing))}")
            return parameters
    raise CoilError(f"{path}: no .subckt {name}")


def coil_admittance(omega, coil):
    """Admittance at port 1 of one coil, with port 2 and the substrate at AC ground."""
    s = 1j * np.asarray(omega, dtype=float)

    # series branch and its interwinding capacitance
    series = 1 / (coil["rs"] + s * coil["l"]) + s * coil["ccp"]

    # oxide capacitance into the substrate network
    substrate = 1 / coil["rsb"] + s * coil["csb"]
    shunt = 1 / (1 / (s * coil["cox"]) + 1 / substrate)

    return series + shunt


def resonance(susceptance, low, high, points=400):
    """Lowest frequency in [low, high] where the susceptance crosses zero going up."""
    grid = np.linspace(low, high, points)
    values = np.array([susceptance(f) for f in grid])
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if len(rising) == 0:
        return None
    index = rising[0]
    return brentq(susceptance, grid[index], grid[index + 1], xtol=1e-3)


def slope(function, freq, step=1e-4):
    """d/domega of a function of frequency, by a central difference."""
    delta = freq * step
    return (function(freq + delta) - function(freq - delta)) / (2 * math.pi * 2 * delta)


def harmonic_shift(fundamental_voltage, harmonic_currents, tank_admittance, freq, susceptance_slope):
    """Relative frequency shift from the reactive balance of the harmonics.

    The balance sum(n |V_n|^2 B(n omega)) = 0 holds for a memoryless nonlinearity,
    with V_n = I_n / Y_tank(n omega). The fundamental's susceptance must then
    cancel the harmonics' share, which moves the frequency by that share over
    the slope dB/domega of the fundamental.
    """
    reactive = 0.0
    for harmonic, current in harmonic_currents.items():
        admittance = tank_admittance(harmonic * freq)
        voltage = abs(current) / abs(admittance)
        reactive += harmonic * voltage ** 2 * admittance.imag
    balance = reactive / abs(fundamental_voltage) ** 2
    return -balance / (susceptance_slope * 2 * math.pi * freq)


def ideal_harmonic_shift(quality, current_ratios):
    """-(1/(2Q^2)) sum(n^2/(n^2-1) (I_n/I_1)^2), the shift for an ideal parallel tank."""
    total = sum(n * n / (n * n - 1) * ratio ** 2 for n, ratio in current_ratios.items())
    return -total / (2 * quality ** 2)
