"""Frequency against the fine code, and the figures judged on its table f(B, F)."""

import math

from model import tank

CENTRE = 32
DEAD_STEP_PCT = 100.0


def frequency(coil, capacitance, shift, change, low, high):
    """f(B, F) from coarse code B's large-signal solution at the centre fine code.

    Im [Y_coil(f) + j 2 pi f C_B + Y_fine(F, f) - Y_fine(32, f)] = 0 gives the
    fundamental, which then takes code B's own harmonic shift.
    """
    def susceptance(freq):
        return coil(freq).imag + 2 * math.pi * freq * capacitance + change(freq).imag

    fundamental = tank.resonance(susceptance, low, high)
    if fundamental is None:
        return None
    return fundamental * (1 + shift)


def range_in_steps(table, coarse_codes):
    """Smallest (f(B, 0) - f(B, last)) / (f(B, 0) - f(B + 1, 0)) over every coarse step.

    A step with either end dead, or a coarse step that does not lower f, gives 0.
    """
    ratios = []
    for code, lower in zip(coarse_codes[:-1], coarse_codes[1:]):
        row, below = table.get(code), table.get(lower)
        if row is None or below is None or None in (row[0], row[-1], below[0]) or below[0] >= row[0]:
            ratios.append(0.0)
        else:
            ratios.append((row[0] - row[-1]) / (row[0] - below[0]))
    return min(ratios)


def steps(table, coarse_codes, length):
    """(f(B, F) - f(B, F + 1)) / f(B, F) of every fine step, None where either end is dead."""
    for code in coarse_codes:
        row = table.get(code)
        for fine in range(length - 1):
            if row is None or row[fine] is None or row[fine + 1] is None:
                yield None
            else:
                yield (row[fine] - row[fine + 1]) / row[fine]


def largest_step_pct(table, coarse_codes, length):
    return max(DEAD_STEP_PCT if step is None else 100 * step for step in steps(table, coarse_codes, length))


def nonlowering_steps(table, coarse_codes, length):
    """Fine steps with f(B, F + 1) >= f(B, F); a dead step counts."""
    return sum(1 for step in steps(table, coarse_codes, length) if step is None or step <= 0)
