"""Q of the lumped tank coil, from its reduced form and from an S11 sweep.

The coil is the network of Fig. 4(a) of "Q-Enhancement of Spiral Inductor
with N+-Diffusion Patterned Ground Shields", with port 2 and the substrate
grounded. The reduced form follows Fig. 4(b) and Eqs. (2) to (4) of that
paper, with the capacitor loss factor holding Cp + Ccp where the printed
Eq. (4) has Cox1.
"""

import math
import os
from dataclasses import dataclass

import numpy as np
import skrf


class TouchstoneError(Exception):
    pass


@dataclass(frozen=True)
class Coil:
    l: float
    rs: float
    ccp: float
    cox: float
    rsb: float
    csb: float


def shunt_rp_cp(omega, cox, rsb, csb):
    """Parallel Rp and Cp of Cox1 in series with Rsb1 || Csb1, Eqs. (2) and (3)."""
    omega = np.asarray(omega, dtype=float)
    spread = 1 + omega**2 * (cox + csb) ** 2 * rsb**2

    # 1/Rp has no pole at Cox1 = 0 or Rsb1 = 0, where Eq. (2) divides by zero
    conductance = omega**2 * cox**2 * rsb / spread
    rp = np.divide(1.0, conductance, out=np.full_like(conductance, np.inf), where=conductance > 0)
    cp = cox * (1 + omega**2 * (cox + csb) * csb * rsb**2) / spread
    return rp, cp


def resistor_loss_factor(omega, l, rs, rp):
    return 1 / (1 + (rs**2 + omega**2 * l**2) / (rs * rp))


def capacitor_loss_factor(omega, l, rs, capacitance):
    return 1 - rs**2 * capacitance / l - omega**2 * l * capacitance


def q_reduced(freq, coil):
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    rp, cp = shunt_rp_cp(omega, coil.cox, coil.rsb, coil.csb)
    return (
        omega * coil.l / coil.rs
        * resistor_loss_factor(omega, coil.l, coil.rs, rp)
        * capacitor_loss_factor(omega, coil.l, coil.rs, cp + coil.ccp)
    )


def check_one_port_rows(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot be read as text ({error})") from error

    for number, line in enumerate(lines, start=1):
        fields = line.split("!", 1)[0].split()
        if not fields or fields[0].startswith(("#", "[")):
            continue
        if len(fields) != 3:
            raise TouchstoneError(
                f"{path}:{number}: {len(fields)} values, expected frequency and S11 (3), so the file is cut short or not one-port"
            )
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise TouchstoneError(f"{path}:{number}: {field!r} is not a number") from None


def load_one_port(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise TouchstoneError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise TouchstoneError(f"{path}: empty file")

    # skrf reports a short or garbled row as a bare numpy error, so rows are checked first
    if path.lower().endswith(".s1p"):
        check_one_port_rows(path)
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise TouchstoneError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from error

    if network.nports != 1:
        raise TouchstoneError(f"{path}: {network.nports}-port data, expected a one-port S11 file")
    freq = network.f
    if len(freq) == 0:
        raise TouchstoneError(f"{path}: no data points")
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(freq)):
        raise TouchstoneError(f"{path}: non-finite values")
    if np.any(np.diff(freq) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not increase")
    return network


def input_impedance(path):
    """Z = z0 (1 + S11) / (1 - S11), through skrf, at the file's own reference (50 ohm here)."""
    network = load_one_port(path)
    return network.f, network.z[:, 0, 0]


def q_s11(path):
    freq, impedance = input_impedance(path)
    return freq, impedance.imag / impedance.real


def worst_disagreement(q_model, q_reference):
    """Worst |q_model - q_reference| / q_reference in percent, and its index."""
    q_model = np.asarray(q_model, dtype=float)
    q_reference = np.asarray(q_reference, dtype=float)
    if q_model.shape != q_reference.shape or q_model.ndim != 1 or len(q_model) == 0:
        raise ValueError(f"Q sweeps of shapes {q_model.shape} and {q_reference.shape} cannot be compared")
    if not (np.all(np.isfinite(q_model)) and np.all(np.isfinite(q_reference))):
        raise ValueError("Q sweep holds a non-finite value")
    if np.any(q_reference == 0):
        raise ValueError("reference Q is zero at some frequency")

    error = 100 * np.abs(q_model - q_reference) / np.abs(q_reference)
    index = int(np.argmax(error))
    return float(error[index]), index
