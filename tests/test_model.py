import importlib.util
import math
import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

sys.path.insert(0, ROOT)

from model import amplitude, compare, envelope, fine, phase_noise, tank  # noqa: E402

sys.path.append(os.path.join(ROOT, "benches"))
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model_bench.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

COIL = tank.coil_parameters(os.path.join(ROOT, "ip", "lo_coil.spice"))


def ideal_tank(inductance, capacitance, resistance=math.inf):
    def admittance(freq):
        omega = 2 * math.pi * freq
        return 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))
    return admittance


def with_capacitance(capacitance):
    def susceptance(freq):
        omega = 2 * math.pi * freq
        return (tank.coil_admittance(omega, COIL) + 1j * omega * capacitance).imag
    return susceptance


# tank

def test_ideal_tank_resonance():
    admittance = ideal_tank(4.81e-9, 4.7e-12)
    freq = tank.resonance(lambda f: admittance(f).imag, 0.5e9, 1.5e9)
    assert freq == pytest.approx(1.0585e9, rel=2e-4)


def test_resonance_moves_as_root_two_with_capacitance():
    single = tank.resonance(lambda f: ideal_tank(4.81e-9, 4.7e-12)(f).imag, 0.3e9, 1.5e9)
    double = tank.resonance(lambda f: ideal_tank(4.81e-9, 9.4e-12)(f).imag, 0.3e9, 1.5e9)
    assert single / double == pytest.approx(math.sqrt(2), rel=1e-4)


def test_coil_defaults_are_the_npg_row():
    assert COIL == pytest.approx({"l": 4.81e-9, "rs": 6.10, "ccp": 37.1e-15, "cox": 0.377e-12,
                                  "rsb": 520.0, "csb": 32.5e-15})


def test_npg_coil_with_4p7_pf_resonates_at_1p018_ghz():
    freq = tank.resonance(with_capacitance(4.7e-12), 0.5e9, 1.5e9)
    assert freq == pytest.approx(1.018e9, abs=1e6)
    assert abs(freq - 1.0585e9) > 30e6


def test_npg_coil_with_twice_the_capacitance():
    freq = tank.resonance(with_capacitance(9.4e-12), 0.5e9, 1.5e9)
    assert freq == pytest.approx(0.7106e9, abs=1e6)


def test_coil_is_a_series_r_l_at_low_frequency():
    omega = 2 * math.pi * 1e6
    impedance = 1 / complex(tank.coil_admittance(omega, COIL))
    assert impedance.real == pytest.approx(6.10, rel=1e-3)
    # the shunt capacitances pull the apparent inductance down by Rs^2 (Ccp + Cox)
    assert impedance.imag / omega == pytest.approx(4.81e-9 - 6.10 ** 2 * (37.1e-15 + 0.377e-12), rel=1e-4)


def test_no_resonance_in_range():
    assert tank.resonance(lambda f: ideal_tank(4.81e-9, 4.7e-12)(f).imag, 2e9, 3e9) is None


def test_slope_of_an_ideal_tank_is_twice_its_capacitance():
    admittance = ideal_tank(4.81e-9, 4.7e-12)
    freq = 1 / (2 * math.pi * math.sqrt(4.81e-9 * 4.7e-12))
    assert tank.slope(lambda f: admittance(f).imag, freq) == pytest.approx(9.4e-12, rel=1e-5)


def test_spice_numbers():
    assert tank.spice_number("4.81n") == pytest.approx(4.81e-9)
    assert tank.spice_number("1meg") == pytest.approx(1e6)
    assert tank.spice_number("520") == 520
    with pytest.raises(ValueError):
        tank.spice_number("n4")


def test_missing_coil_file_fails(tmp_path):
    with pytest.raises(tank.CoilError, match="missing.spice"):
        tank.coil_parameters(str(tmp_path / "missing.spice"))


def test_coil_without_a_value_fails(tmp_path):
    path = tmp_path / "coil.spice"
    path.write_text(".subckt lo_coil P1 P2 SUB l=4.81n rs=6.10 ccp=37.1f cox=0.377p rsb=520\n.ends\n")
    with pytest.raises(tank.CoilError, match="csb"):
        tank.coil_parameters(str(path))


# harmonic shift

def square_wave_currents(fundamental, last=2001):
    return {n: fundamental / n for n in range(3, last, 2)}


@pytest.mark.parametrize("quality", [4.0, 8.0])
def test_square_wave_shift_in_an_ideal_tank(quality):
    inductance, capacitance = 4.81e-9, 4.7e-12
    freq = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    resistance = quality / (2 * math.pi * freq * capacitance)
    admittance = ideal_tank(inductance, capacitance, resistance)
    fundamental = 4 / math.pi * 3e-3
    shift = tank.harmonic_shift(fundamental * resistance, square_wave_currents(fundamental), admittance,
                                freq, 2 * capacitance)
    # the closed form leaves out the tank's loss at the harmonics, worth a few 0.1% at Q = 4
    assert shift == pytest.approx(-0.125 / quality ** 2, rel=1e-2)


def test_square_wave_shift_at_q_4_is_0p78_pct():
    ratios = {n: 1 / n for n in range(3, 2001, 2)}
    assert tank.ideal_harmonic_shift(4.0, ratios) * 100 == pytest.approx(-0.78, abs=0.005)


def test_shift_grows_with_the_harmonic_current():
    weak = tank.ideal_harmonic_shift(4.0, {3: 0.1})
    strong = tank.ideal_harmonic_shift(4.0, {3: 0.2})
    assert strong / weak == pytest.approx(4.0)
    assert weak == pytest.approx(-9 / 8 * 0.01 / 32)


# describing function

def driven(freq=0.95e9, amp=0.8, conductance=-8e-3, capacitance=5.9e-12, third=1e-3, end=12e-9):
    time = np.arange(0, end, 10e-12)
    omega = 2 * math.pi * freq
    voltage = amp * np.sin(omega * time)
    # the current of one side is half the difference current, so the difference carries twice each term
    current = (conductance * voltage + capacitance * amp * omega * np.cos(omega * time)
               + 2 * third * np.sin(3 * omega * time + 0.3))
    return time, voltage, current


def test_describing_function_of_a_known_current():
    time, voltage, current = driven()
    admittance, currents = amplitude.describing_function(time, voltage, current, 0.95e9)
    assert admittance.real == pytest.approx(-8e-3, rel=1e-3)
    assert admittance.imag / (2 * math.pi * 0.95e9) == pytest.approx(5.9e-12, rel=1e-3)
    assert abs(currents[3]) == pytest.approx(1e-3, rel=1e-2)
    assert abs(currents[5]) < 1e-6


def test_describing_function_sign_follows_the_current():
    time, voltage, current = driven(conductance=8e-3)
    admittance, _ = amplitude.describing_function(time, voltage, current, 0.95e9)
    assert admittance.real == pytest.approx(8e-3, rel=1e-3)


def test_phasor_needs_whole_cycles_in_the_run():
    time, voltage, _ = driven(end=2e-9)
    with pytest.raises(ValueError):
        amplitude.phasor(time, voltage, 0.95e9, cycles=4)


def test_settled_amplitude_of_a_current_limited_pair():
    alpha, beta = 9e-3, -4.2e-3
    amps = [0.6, 1.0]
    conductances = [alpha + beta / a for a in amps]
    assert amplitude.settled_amplitude(amps, conductances) == pytest.approx(-beta / alpha)
    assert amplitude.current_limited_fit(amps, conductances) == pytest.approx((alpha, beta))


def test_no_amplitude_where_the_conductance_never_turns_positive():
    assert amplitude.settled_amplitude([0.6, 1.0], [-9e-3, -8e-3]) is None


def test_newton_step_lands_on_the_root():
    alpha, beta = 9e-3, -4.2e-3
    start = 0.5
    step = amplitude.newton_amplitude(start, alpha + beta / start, beta)
    assert abs(alpha + beta / step) < abs(alpha + beta / start) / 5


def test_limited_amplitude():
    assert amplitude.limited_amplitude(6e-3, 124) == pytest.approx(0.947, rel=1e-3)


# envelope

def test_envelope_grows_at_its_rate():
    time = np.linspace(0, 20e-9, 2001)
    wave = envelope.envelope(time, 1e-6, envelope.step(0.0), 0.0, lambda a: -6.5e-3, 13e-12)
    assert wave[-1] / wave[0] == pytest.approx(math.exp(6.5e-3 / 13e-12 * 20e-9), rel=1e-4)


def test_seed_decays_until_the_bias_wakes():
    time = np.linspace(0, 10e-9, 1001)
    wave = envelope.envelope(time, 1e-6, envelope.step(5e-9), -0.7e9, lambda a: -6.5e-3, 13e-12)
    assert wave[500] == pytest.approx(1e-6 * math.exp(-3.5), rel=1e-3)


def test_half_a_tail_blends_the_two_rates():
    # rate_off -0.7e9/s and full growth 0.5e9/s: at half the tail, -0.1e9/s
    time = np.linspace(0, 10e-9, 1001)
    wave = envelope.envelope(time, 1e-6, lambda t: 0.5, -0.7e9, lambda a: -6.5e-3, 13e-12)
    assert wave[-1] == pytest.approx(1e-6 * math.exp(-1.0), rel=1e-4)


def test_sampled_tail_is_its_share_of_the_final_current():
    time = np.linspace(0, 50e-9, 51)
    current = 6e-3 * np.clip(time / 20e-9, 0, 1)
    tail = envelope.sampled(time, current)
    assert tail(5e-9) == pytest.approx(0.25)
    assert tail(30e-9) == pytest.approx(1.0)
    assert tail(80e-9) == 1.0


def test_tail_with_no_final_current_fails():
    with pytest.raises(ValueError, match="no positive final value"):
        envelope.sampled(np.linspace(0, 50e-9, 51), np.zeros(51))


def test_envelope_settles_where_the_conductance_is_zero():
    alpha, beta = 9e-3, -8.1e-3
    curve = envelope.limited_conductance(-25e-3, alpha, beta, 0.6)
    time = np.linspace(0, 60e-9, 3001)
    wave = envelope.envelope(time, 1e-6, envelope.step(2e-9), -0.7e9, curve, 13e-12)
    assert wave[-1] == pytest.approx(0.9, rel=1e-3)


def test_rise_time_of_an_exponential():
    time = np.linspace(0, 30e-9, 3001)
    wave = 1e-6 * np.exp(time / 1e-9)
    final = 1e-6 * math.exp(20)
    assert envelope.rise_time(time, wave, final, 1e-9) == pytest.approx((20 + math.log(0.9)) * 1e-9 - 1e-9,
                                                                          abs=1e-12)


def test_no_rise_where_the_envelope_never_gets_there():
    time = np.linspace(0, 30e-9, 301)
    assert envelope.rise_time(time, np.full_like(time, 0.1), 1.0, 0.0) is None


# phase noise

def test_leeson_at_q_4_1_mw_f_3():
    assert phase_noise.leeson(1e6, 0.95e9, 4.0, 1e-3, 3.0, 300.0) == pytest.approx(-124.56, abs=0.02)


def test_leeson_offset_and_quality():
    base = phase_noise.leeson(1e6, 0.95e9, 4.0, 1e-3, 3.0, 300.0)
    assert phase_noise.leeson(2e6, 0.95e9, 4.0, 1e-3, 3.0, 300.0) - base == pytest.approx(-6.02, abs=0.01)
    assert phase_noise.leeson(1e6, 0.95e9, 8.0, 1e-3, 3.0, 300.0) - base == pytest.approx(-6.02, abs=0.01)
    assert phase_noise.leeson(1e6, 0.95e9, 4.0, 2e-3, 3.0, 300.0) - base == pytest.approx(-3.01, abs=0.01)


def test_leeson_floor_far_from_the_carrier():
    far = phase_noise.leeson(1e12, 0.95e9, 4.0, 1e-3, 3.0, 300.0)
    assert far == pytest.approx(10 * math.log10(2 * 3.0 * 1.380649e-23 * 300.0 / 1e-3), abs=1e-3)


def test_noise_factor_of_a_noiseless_core_is_one():
    conductance, temperature = 4.5e-3, 300.0
    psd = 4 * 1.380649e-23 * temperature * conductance
    assert phase_noise.noise_factor(psd, conductance, temperature) == pytest.approx(1.0)
    assert phase_noise.noise_factor(3 * psd, conductance, temperature) == pytest.approx(3.0)


def test_tank_power_and_quality():
    assert phase_noise.tank_power(1.0, 4e-3) == pytest.approx(2e-3)
    assert phase_noise.loaded_quality(1e9, 10e-12, 8e-3) == pytest.approx(2 * math.pi * 1e9 * 10e-12 / 16e-3)


# tail term through pushing

def test_tail_term_of_a_known_pushing_and_noise():
    # 5.5 MHz/mA and 1.16 nA/rtHz at 1 MHz: (5.5e9)^2 (1.16e-9)^2 / (2e12) = 2.035e-11
    term = phase_noise.tail_term(1e6, -5.5e9, 1.16e-9 ** 2)
    assert 10 * math.log10(term) == pytest.approx(-106.914, abs=0.005)


def test_tail_term_scales_with_each_input():
    base = phase_noise.tail_term(1e6, 5.5e9, 1.3e-18)
    assert phase_noise.tail_term(2e6, 5.5e9, 1.3e-18) / base == pytest.approx(0.25)
    assert phase_noise.tail_term(1e6, 11e9, 1.3e-18) / base == pytest.approx(4.0)
    assert phase_noise.tail_term(1e6, 5.5e9, 2.6e-18) / base == pytest.approx(2.0)
    assert phase_noise.tail_term(1e6, -5.5e9, 1.3e-18) == pytest.approx(base)


def test_total_adds_the_tail_term_as_power():
    assert phase_noise.total(-121.3, 10 ** (-110.3 / 10)) == pytest.approx(-109.968, abs=0.002)
    assert phase_noise.total(-110.0, 1e-11) == pytest.approx(-106.990, abs=0.002)
    assert phase_noise.total(-121.3) == pytest.approx(-121.3)


def test_pushing_from_two_runs_in_either_order():
    assert phase_noise.pushing(1.0e9, 1.0e9 - 1.65e6, 0.3e-3) == pytest.approx(-5.5e9)
    assert phase_noise.pushing(1.0e9 - 1.65e6, 1.0e9, -0.3e-3) == pytest.approx(-5.5e9)
    assert phase_noise.pushing(1.0e9, 1.0e9 + 1.65e6, 0.3e-3) == pytest.approx(5.5e9)


@pytest.mark.parametrize("change", [0.0, float("nan")])
def test_pushing_needs_two_different_tail_currents(change):
    with pytest.raises(ValueError, match="do not differ"):
        phase_noise.pushing(1.0e9, 0.999e9, change)


def write_tail_noise(path, freqs, text=None):
    """A wrdata file of a tail current falling as 1/sqrt(f), 1.16 nA/rtHz at 1 MHz."""
    lines = [f" {f:.8e}  {1.16e-9 * math.sqrt(1e6 / f):.8e}" for f in freqs]
    path.write_text(text if text is not None else "\n".join(lines) + "\n")
    return str(path)


def test_tail_noise_is_read_at_the_model_offsets(tmp_path):
    freqs = 10 ** (4 + np.arange(31) / 10)
    density = bench.read_tail_noise(write_tail_noise(tmp_path / "tail_noise.dat", freqs))
    assert len(density) == len(bench.OFFSETS)
    assert density[20] == pytest.approx(1.16e-9 ** 2, rel=1e-6)
    assert density[0] == pytest.approx(100 * 1.16e-9 ** 2, rel=1e-6)


def test_tail_noise_must_span_the_model_offsets(tmp_path):
    path = write_tail_noise(tmp_path / "tail_noise_short.dat", 10 ** (4 + np.arange(21) / 10))
    with pytest.raises(bench.SimulationError, match="tail_noise_short.dat: the sweep runs 1e.04 to 1e.06 Hz"):
        bench.read_tail_noise(path)


@pytest.mark.parametrize("name, text, message", [
    ("garbled.dat", " 1.0e4  1.2q-8\n 1.0e5  4e-9\n 1.0e7  4e-10\n", "could not convert"),
    ("zero.dat", " 1.0e4  1.2e-8\n 1.0e5  0.0\n 1.0e7  4e-10\n", "not a positive number"),
    ("missing.dat", None, "missing.dat"),
])
def test_bad_tail_noise_fails(tmp_path, name, text, message):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.SimulationError, match=message):
        bench.read_tail_noise(str(path))


def tail_oscillator(pn_leeson):
    density = np.full(len(bench.OFFSETS), 1.16e-9 ** 2)
    oscillator = bench.Oscillator(0, {"tail_noise": density}, None, 3e-3)
    oscillator.alive = True
    oscillator.freq = 1.0e9
    oscillator.pn_leeson = np.full(len(bench.OFFSETS), pn_leeson)
    return oscillator


def test_oscillator_adds_the_tail_term_at_1_mhz():
    oscillator = tail_oscillator(-121.3)
    oscillator.add_tail(SimpleNamespace(alive=True, freq=1.0e9 - 1.65e6), 0.3e-3)
    assert oscillator.pushing == pytest.approx(-5.5e9)
    assert oscillator.at_offset(oscillator.pn) == pytest.approx(
        10 * math.log10(10 ** -12.13 + 10 ** (-106.914 / 10)), abs=0.005)


def test_oscillator_without_a_pushing_run_has_no_phase_noise():
    oscillator = tail_oscillator(-121.3)
    oscillator.add_tail(SimpleNamespace(alive=False, freq=None), 0.3e-3)
    assert oscillator.pn is None and oscillator.pushing is None


# worst case and error

@pytest.mark.parametrize("values, index", [([0.2, 0.7], 1), ([0.7, 0.2], 0)])
def test_worst_picks_the_largest_either_way(values, index):
    assert compare.worst(values) == (index, 0.7)


@pytest.mark.parametrize("values, index", [([-121.5, -118.0], 1), ([-118.0, -121.5], 0)])
def test_worst_phase_noise_is_the_highest_either_way(values, index):
    assert compare.worst(values) == (index, -118.0)


def test_best_when_lower_is_worse():
    assert compare.worst([3.0, 1.0], higher_is_worse=False) == (1, 1.0)
    assert compare.worst([1.0, 3.0], higher_is_worse=False) == (0, 1.0)


def test_frequency_error_is_against_the_transistors():
    assert compare.frequency_error_pct(1.01, 1.00) == pytest.approx(1.0)
    assert compare.frequency_error_pct(1.00, 1.01) == pytest.approx(0.990, abs=1e-3)


def test_dead_oscillator_reads_as_a_failing_error():
    assert compare.frequency_error_pct(0.95e9, None) == 100.0
    assert compare.frequency_error_pct(None, 0.95e9) == 100.0


# fine bank

def ideal_coil(inductance):
    return lambda freq: 1 / (2j * math.pi * freq * inductance)


def added_capacitance(capacitance):
    return lambda freq: 2j * math.pi * freq * capacitance


def test_fine_code_adds_its_capacitance_to_the_coarse_solution():
    freq = fine.frequency(ideal_coil(4.81e-9), 5.5e-12, -0.005, added_capacitance(8e-15), 0.6e9, 1.4e9)
    assert freq == pytest.approx(0.995 / (2 * math.pi * math.sqrt(4.81e-9 * 5.508e-12)), rel=1e-7)


def test_centre_fine_code_keeps_the_coarse_frequency():
    freq = fine.frequency(ideal_coil(4.81e-9), 5.5e-12, -0.005, added_capacitance(0.0), 0.6e9, 1.4e9)
    assert freq == pytest.approx(0.995 / (2 * math.pi * math.sqrt(4.81e-9 * 5.5e-12)), rel=1e-7)


def test_fine_code_beyond_the_sweep_has_no_frequency():
    assert fine.frequency(ideal_coil(4.81e-9), 5.5e-12, 0.0, added_capacitance(0.0), 1.2e9, 1.4e9) is None


def fine_rows(tops, fall=0.012, length=4):
    return {code: [top * (1 - fall * step) for step in range(length)] for code, top in enumerate(tops)}


def test_fine_range_in_coarse_steps_is_the_smallest():
    table = fine_rows([1.00, 0.97, 0.95])
    # code 0 spans 0.036 against a 0.03 step, code 1 spans 0.0349 against 0.02
    assert fine.range_in_steps(table, [0, 1, 2]) == pytest.approx(1.2)


def test_coarse_step_that_does_not_lower_f_gives_no_range():
    assert fine.range_in_steps(fine_rows([1.00, 1.00]), [0, 1]) == 0.0


def test_largest_fine_step():
    table = fine_rows([1.00, 0.97])
    table[1][2] = table[1][1] * (1 - 0.02)
    assert fine.largest_step_pct(table, [0, 1], 4) == pytest.approx(2.0)


def test_nonlowering_fine_steps_are_counted():
    table = fine_rows([1.00, 0.97])
    table[0][2] = table[0][1]
    table[1][3] = table[1][2] * 1.001
    assert fine.nonlowering_steps(table, [0, 1], 4) == 2
    assert fine.nonlowering_steps(fine_rows([1.00, 0.97]), [0, 1], 4) == 0


def test_dead_coarse_code_fails_every_fine_figure():
    table = fine_rows([1.00, 0.97, 0.95])
    del table[1]
    assert fine.range_in_steps(table, [0, 1, 2]) == 0.0
    assert fine.largest_step_pct(table, [0, 1, 2], 4) == fine.DEAD_STEP_PCT
    assert fine.nonlowering_steps(table, [0, 1, 2], 4) == 3


def test_dead_fine_code_counts_as_a_failing_step():
    table = fine_rows([1.00, 0.97])
    table[0][3] = None
    assert fine.largest_step_pct(table, [0, 1], 4) == fine.DEAD_STEP_PCT
    assert fine.nonlowering_steps(table, [0, 1], 4) == 1
    assert fine.range_in_steps(table, [0, 1]) == 0.0


class FakeOscillator:
    def __init__(self, alive):
        self.alive = alive

    def fine_frequency(self, change):
        return 1e9 - change


def test_dead_coarse_code_has_no_table_row_and_is_named(capsys):
    model = {code: FakeOscillator(code != 3) for code in bench.CODES}
    table = bench.fine_table(model, [0.0, 1e6])
    assert sorted(table) == [0, 1, 2, 4, 5, 6, 7]
    assert table[0] == [1e9, 1e9 - 1e6]
    assert "code 3 does not oscillate" in capsys.readouterr().out


def test_fine_admittance_files_are_read():
    path = os.path.join(CASES, "model_fine.dat")
    freq, admittance = bench.read_fine_admittance([path, path])
    assert admittance.shape == (2, 3)
    assert admittance[1, 1] == pytest.approx(2.1e-5 + 1.508e-3j)


@pytest.mark.parametrize("name, message", [("model_fine_garbled.dat", "could not convert"),
                                           ("model_fine_truncated.dat", "3 columns, expected 4"),
                                           ("model_fine_short.dat", "sweep differs")])
def test_bad_fine_admittance_fails(name, message):
    paths = [os.path.join(CASES, "model_fine.dat"), os.path.join(CASES, name)]
    with pytest.raises(bench.SimulationError, match=f"{name}.*{message}"):
        bench.read_fine_admittance(paths)


def test_fine_sweep_must_span_the_model_grid():
    with pytest.raises(bench.SimulationError, match="model_fine_short.dat: the sweep runs 6e.08 to 1e.09 Hz"):
        bench.read_fine_admittance([os.path.join(CASES, "model_fine_short.dat")])


# simulator output

def test_admittance_file_is_read():
    freq, admittance = bench.read_admittance(os.path.join(CASES, "model_admittance.dat"))
    assert freq[1] == pytest.approx(7e8)
    assert admittance[1] == pytest.approx(8.2e-3 - 1.2e-2j)


@pytest.mark.parametrize("name", ["model_admittance_garbled.dat", "model_admittance_truncated.dat",
                                  "no_such_file.dat"])
def test_bad_simulator_output_fails(name):
    with pytest.raises(bench.SimulationError, match=name):
        bench.read_admittance(os.path.join(CASES, name))


def test_printed_value_must_be_there_once():
    assert bench.echoed("idc_side = 2.95e-03\n", "idc_side") == pytest.approx(2.95e-3)
    with pytest.raises(bench.SimulationError, match="0 times"):
        bench.echoed("other = 1\n", "idc_side")
    with pytest.raises(bench.SimulationError, match="not a number"):
        bench.echoed("idc_side = nan(x)\n", "idc_side")


def test_sweep_outside_its_range_fails():
    interpolate = bench.complex_interpolator(np.array([6e8, 7e8]), np.array([1 + 1j, 2 + 2j]))
    assert interpolate(6.5e8) == pytest.approx(1.5 + 1.5j)
    with pytest.raises(bench.SimulationError, match="outside"):
        interpolate(8e8)
