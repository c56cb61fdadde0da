import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import startup  # noqa: E402

STEP = 10e-12
FREQ = 0.95e9


def closed_coarse_bank(time, supply=1.8):
    """Every coarse switch closed, every fine switch open with its nodes at 1 V."""
    wave = {name: np.zeros_like(time) for name in startup.COLUMNS}
    wave["en"] = np.clip((time - 2e-9) / 1e-9, 0, 1) * supply
    for bit in range(startup.BITS):
        wave[f"g{bit}"] = np.full_like(time, supply)
    for bit in range(startup.FINE_BITS):
        wave[f"fa{bit}"] = np.full_like(time, 1.0)
        wave[f"fb{bit}"] = np.full_like(time, 1.0)
    return wave


def test_an_open_fine_switch_sets_the_stress():
    time = np.arange(0, 50e-9, STEP)
    wave = closed_coarse_bank(time)
    wave["fb5"] = 1.0 + 0.5 * np.sin(2 * math.pi * FREQ * time) * (time > 3e-9)
    assert startup.switch_stress(time, wave, 1.8, 3e-9)[0] == pytest.approx(1.5, abs=1e-3)


def test_a_closed_fine_switch_is_left_out():
    time = np.arange(0, 50e-9, STEP)
    wave = closed_coarse_bank(time)
    wave["fg5"] = np.full_like(time, 1.8)
    wave["fa5"] = np.full_like(time, 1.9)
    assert startup.switch_stress(time, wave, 1.8, 3e-9)[0] == pytest.approx(1.0, abs=1e-3)


def test_coarse_and_fine_worst_in_both_orders():
    time = np.arange(0, 50e-9, STEP)
    for coarse, fine in ((1.7, 1.2), (1.2, 1.7)):
        wave = closed_coarse_bank(time)
        wave["g0"] = np.zeros_like(time)
        wave["a0"] = np.full_like(time, coarse)
        wave["b0"] = np.full_like(time, 1.0)
        wave["fa3"] = np.full_like(time, fine)
        assert startup.switch_stress(time, wave, 1.8, 3e-9)[0] == pytest.approx(1.7)
