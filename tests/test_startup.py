import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import startup  # noqa: E402

STEP = 10e-12
END = 300e-9
FREQ = 0.95e9


def growing_sine(start, tau, amplitude=0.6, end=END, freq=FREQ):
    time = np.arange(0, end, STEP)
    envelope = np.where(time > start, amplitude * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, envelope * np.sin(2 * math.pi * freq * time)


def write_wake(path, time, out, enable, **columns):
    defaults = {"tp": np.full_like(time, 1.8), "tn": np.full_like(time, 1.8)}
    wave = {name: columns.get(name, defaults.get(name, np.zeros_like(time))) for name in startup.COLUMNS}
    wave["out"], wave["en"] = out, enable
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {wave[name][index]:.12e}" for name in startup.COLUMNS) + "\n")


def enable_edge(time, supply=1.8, start=0.0, rise=1e-9):
    return np.clip((time - start) / rise, 0, 1) * supply


def test_ninety_percent_time_of_a_growing_sine():
    time, value = growing_sine(start=10e-9, tau=8e-9)
    expected = 8e-9 * math.log(10)
    measured, final = startup.startup_time(time, value, enable_time=10e-9)
    assert measured == pytest.approx(expected, abs=0.6e-9)
    assert final == pytest.approx(0.6, rel=0.01)


def test_start_up_doubles_with_the_time_constant():
    time, fast = growing_sine(start=5e-9, tau=5e-9)
    _, slow = growing_sine(start=5e-9, tau=10e-9)
    quick, _ = startup.startup_time(time, fast, 5e-9)
    late, _ = startup.startup_time(time, slow, 5e-9)
    assert late / quick == pytest.approx(2.0, rel=0.08)


def test_start_up_counts_from_the_enable_edge():
    time, value = growing_sine(start=20e-9, tau=5e-9)
    from_zero, _ = startup.startup_time(time, value, 0.0)
    from_edge, _ = startup.startup_time(time, value, 20e-9)
    assert from_zero - from_edge == pytest.approx(20e-9, abs=1e-12)


def test_decaying_output_is_not_settled():
    time = np.arange(0, END, STEP)
    value = np.exp(-time / 50e-9) * np.sin(2 * math.pi * FREQ * time)
    measured, final = startup.startup_time(time, value, 0.0)
    assert measured is None and final is None


def test_frequency_of_a_known_sine():
    time, value = growing_sine(start=0, tau=1e-9, freq=0.912e9)
    assert startup.frequency(time, value) == pytest.approx(0.912e9, rel=1e-4)


def test_frequency_needs_cycles():
    time = np.arange(0, END, STEP)
    assert startup.frequency(time, np.full_like(time, 1e-6)) is None


def test_enable_crossing_is_rising_edge():
    time = np.arange(0, 10e-9, STEP)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.8, 0.0)
    assert startup.crossing(time, pulse, 0.9, rising=True) == pytest.approx(2e-9, abs=STEP)
    assert startup.crossing(time, pulse, 0.9, rising=False) == pytest.approx(6e-9, abs=STEP)


def test_worst_peak_in_both_orders():
    time = np.arange(0, 10e-9, STEP)
    low = np.full_like(time, 1.2)
    high = np.full_like(time, -1.9)
    assert startup.worst_peak(time, {"a": low, "b": high}, 0.0) == ("b", pytest.approx(1.9))
    assert startup.worst_peak(time, {"b": high, "a": low}, 0.0) == ("b", pytest.approx(1.9))
    assert startup.worst_peak(time, {"a": high, "b": low}, 0.0) == ("a", pytest.approx(1.9))


def test_worst_peak_ignores_time_before_start():
    time = np.arange(0, 10e-9, STEP)
    early = np.where(time < 5e-9, 3.0, 1.0)
    assert startup.worst_peak(time, {"a": early}, 5e-9)[1] == pytest.approx(1.0)


def test_settle_time_of_a_ramp():
    time = np.arange(0, 50e-9, STEP)
    ramp = np.clip((time - 5e-9) / 10e-9, 0, 1) * 200e-6
    assert startup.settle_time(time, ramp, 5e-9) == pytest.approx(14e-9, abs=2 * STEP)


def test_figures_from_a_written_file(tmp_path):
    time, value = growing_sine(start=0.5e-9, tau=6e-9)
    path = tmp_path / "wake.dat"
    write_wake(path, time, value, enable_edge(time))
    result, oscillating = startup.figures(str(path), 300.0)
    assert oscillating
    assert result["startup_ns"] == pytest.approx(6 * math.log(10), abs=0.6)
    assert result["swing_mv"] == pytest.approx(600, rel=0.01)
    assert result["freq_ghz"] == pytest.approx(0.95, rel=1e-3)


def test_dead_output_prints_failing_values(tmp_path):
    time = np.arange(0, END, STEP)
    path = tmp_path / "wake.dat"
    write_wake(path, time, np.zeros_like(time), enable_edge(time))
    result, oscillating = startup.figures(str(path), 300.0)
    assert not oscillating
    assert result["startup_ns"] == 300.0
    assert result["swing_mv"] == 0.0
    assert result["freq_ghz"] == 0.0


def switch_wave(time, supply=1.8):
    wave = {name: np.zeros_like(time) for name in startup.COLUMNS}
    wave["en"] = enable_edge(time, supply, start=2e-9)
    wave["g2"] = np.full_like(time, supply)
    for side in ("a", "b"):
        wave[f"{side}0"] = np.full_like(time, 1.0)
        wave[f"{side}1"] = np.full_like(time, 1.0)
    return wave


def test_switch_stress_takes_open_switches_only():
    time = np.arange(0, 50e-9, STEP)
    wave = switch_wave(time)
    wave["a1"] = 1.0 + 0.4 * np.sin(2 * math.pi * FREQ * time) * (time > 3e-9)
    stress, drift = startup.switch_stress(time, wave, 1.8, 3e-9)
    assert stress == pytest.approx(1.4, abs=1e-3)
    assert drift == pytest.approx(0.0, abs=5e-3)


def test_switch_stress_worst_in_both_orders():
    time = np.arange(0, 50e-9, STEP)
    for high, low in (("a0", "b1"), ("b1", "a0")):
        wave = switch_wave(time)
        wave[high] = np.full_like(time, 1.7)
        wave[low] = np.full_like(time, 1.2)
        assert startup.switch_stress(time, wave, 1.8, 3e-9)[0] == pytest.approx(1.7)


def test_pumped_open_node_shows_its_drift():
    time = np.arange(0, 300e-9, STEP)
    wave = switch_wave(time)
    wave["b0"] = 1.0 + 0.3 * time / 300e-9
    stress, drift = startup.switch_stress(time, wave, 1.8, 3e-9)
    assert drift == pytest.approx(0.3 * 20 / 300, rel=0.01)
    assert stress == pytest.approx(1.3, abs=1e-3)


def test_settled_node_after_a_wake_step_has_no_drift():
    time = np.arange(0, 300e-9, STEP)
    wave = switch_wave(time)
    wave["a0"] = 1.0 * (1 - np.exp(-time / 20e-9))
    assert startup.switch_stress(time, wave, 1.8, 3e-9)[1] == pytest.approx(0.0, abs=1e-4)


def test_every_switch_closed_reads_zero():
    time = np.arange(0, 50e-9, STEP)
    wave = switch_wave(time)
    for bit in range(startup.BITS):
        wave[f"g{bit}"] = np.full_like(time, 1.8)
    assert startup.switch_stress(time, wave, 1.8, 3e-9) == (0.0, 0.0)


def test_pair_gate_bulk_from_a_written_file(tmp_path):
    time, value = growing_sine(start=0.5e-9, tau=6e-9)
    swing = 0.4 * np.sin(2 * math.pi * FREQ * time)
    path = tmp_path / "wake.dat"
    write_wake(path, time, value, enable_edge(time), tp=1.8 + swing, tn=1.8 - swing, cs=np.full_like(time, 0.9))
    result, _ = startup.figures(str(path), 300.0)
    assert result["pair_vgb_peak_v"] == pytest.approx(1.3, abs=2e-3)
    assert result["pair_vgd_peak_v"] == pytest.approx(0.8, abs=2e-3)


def test_missing_file_fails(tmp_path):
    assert startup.main(["startup", str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("0.0 1.0 0.0\n1e-12 nonsense 1e-12\n")
    assert startup.main(["startup", str(path)]) == 1


def test_truncated_row_fails(tmp_path):
    time, value = growing_sine(start=0.5e-9, tau=6e-9, end=50e-9)
    path = tmp_path / "wake.dat"
    write_wake(path, time, value, enable_edge(time))
    with open(path) as handle:
        lines = handle.readlines()
    lines[100] = " ".join(lines[100].split()[:5]) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(startup.WaveformError):
        startup.figures(str(path), 300.0)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("")
    assert startup.main(["startup", str(path)]) == 1


def test_cycle_mean_of_an_offset_sine_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(2e-12, 18e-12, 4000))
    swing = 0.4 * np.sin(2 * math.pi * FREQ * time)
    crossings = startup.zero_crossings(time, swing)
    mean = startup.cycle_mean(time, 1.0 + swing, crossings, time[0], time[-1])
    assert mean == pytest.approx(1.0, abs=1e-3)


def test_cycle_mean_of_an_empty_span_fails():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(startup.WaveformError):
        startup.cycle_mean(time, np.ones_like(time), np.array([]), 20e-9, 30e-9)


def chirp_phase(time, start, tau, offset_ppm, freq=FREQ):
    """Phase of a sine whose frequency settles exponentially to freq from offset_ppm away."""
    age = np.clip(time - start, 0, None)
    return 2 * math.pi * freq * (time + offset_ppm * 1e-6 * tau * (1 - np.exp(-age / tau)))


def chirp(start, tau, offset_ppm, end=END, freq=FREQ):
    time = np.arange(0, end, STEP)
    return time, np.sin(chirp_phase(time, start, tau, offset_ppm, freq))


def span_settle(tau, offset_ppm, cycles=10, freq=FREQ, tolerance_ppm=100):
    """End of the last 10-cycle span whose mean is off by the tolerance, for the chirp above."""
    span = cycles / freq
    return tau * math.log(abs(offset_ppm) * tau * (math.exp(span / tau) - 1) / (span * tolerance_ppm))


def test_frequency_settling_of_a_known_chirp():
    time, value = chirp(start=5e-9, tau=10e-9, offset_ppm=-2000)
    measured = startup.frequency_settle_time(time, value, 5e-9)
    assert measured == pytest.approx(span_settle(10e-9, -2000), abs=1.2e-9)


def test_frequency_settling_doubles_with_the_time_constant():
    time, fast = chirp(start=5e-9, tau=10e-9, offset_ppm=-2000)
    _, slow = chirp(start=5e-9, tau=20e-9, offset_ppm=-2000)
    quick = startup.frequency_settle_time(time, fast, 5e-9)
    late = startup.frequency_settle_time(time, slow, 5e-9)
    assert late / quick == pytest.approx(span_settle(20e-9, -2000) / span_settle(10e-9, -2000), rel=0.05)
    assert late / quick > 1.8


def test_frequency_settling_from_above_and_below():
    time, low = chirp(start=5e-9, tau=10e-9, offset_ppm=-2000)
    _, high = chirp(start=5e-9, tau=10e-9, offset_ppm=2000)
    assert startup.frequency_settle_time(time, high, 5e-9) == pytest.approx(
        startup.frequency_settle_time(time, low, 5e-9), abs=0.3e-9)


def test_frequency_settling_takes_the_last_excursion():
    time = np.arange(0, END, STEP)
    # 300 ppm high from 150 to 160 ns, long after the chirp has settled
    ramp = np.clip((time - 150e-9) / 10e-9, 0, 1) * 10e-9 * 300e-6
    value = np.sin(chirp_phase(time, 5e-9, 5e-9, -5000) + 2 * math.pi * FREQ * ramp)
    span = 10 / FREQ
    expected = 160e-9 + span - span / 3 - 5e-9
    assert startup.frequency_settle_time(time, value, 5e-9) == pytest.approx(expected, abs=1.2e-9)


def test_frequency_settling_counts_from_the_enable_edge():
    time, value = chirp(start=20e-9, tau=10e-9, offset_ppm=-2000)
    from_zero = startup.frequency_settle_time(time, value, 0.0)
    from_edge = startup.frequency_settle_time(time, value, 20e-9)
    assert from_zero - from_edge == pytest.approx(20e-9, abs=1e-12)


def test_frequency_that_never_settles_is_none():
    time = np.arange(0, END, STEP)
    # 1 ppm a nanosecond of drift, 40 ppm between the last two windows
    value = np.sin(2 * math.pi * FREQ * (time + 0.5e-6 / 1e-9 * time ** 2))
    assert startup.frequency_settle_time(time, value, 0.0) is None


def test_slow_chirp_in_a_short_run_is_not_settled():
    time, value = chirp(start=0, tau=100e-9, offset_ppm=-2000)
    assert startup.frequency_settle_time(time, value, 0.0) is None


def test_frequency_settling_needs_cycles():
    time = np.arange(0, END, STEP)
    assert startup.frequency_settle_time(time, np.full_like(time, 1e-6), 0.0) is None


def test_frequency_settling_refuses_garbled_input():
    time, value = chirp(start=5e-9, tau=10e-9, offset_ppm=-2000)
    value[1000] = np.nan
    with pytest.raises(startup.WaveformError):
        startup.frequency_settle_time(time, value, 5e-9)
    with pytest.raises(startup.WaveformError):
        startup.frequency_settle_time(time[:-1], value, 5e-9)


def test_frequency_settling_from_a_written_file(tmp_path):
    time, value = chirp(start=0.5e-9, tau=10e-9, offset_ppm=-2000)
    path = tmp_path / "wake.dat"
    write_wake(path, time, 0.6 * value, enable_edge(time))
    result, _ = startup.figures(str(path), 300.0)
    assert result["freq_settle_ns"] == pytest.approx(span_settle(10e-9, -2000) * 1e9, abs=1.2)


def test_unsettled_frequency_prints_the_run_length(tmp_path):
    time = np.arange(0, END, STEP)
    value = 0.6 * np.sin(2 * math.pi * FREQ * (time + 0.5e-6 / 1e-9 * time ** 2))
    path = tmp_path / "wake.dat"
    write_wake(path, time, value, enable_edge(time))
    result, oscillating = startup.figures(str(path), 300.0)
    assert oscillating
    assert result["freq_settle_ns"] == 300.0


def test_dead_output_prints_unsettled_frequency(tmp_path):
    time = np.arange(0, END, STEP)
    path = tmp_path / "wake.dat"
    write_wake(path, time, np.zeros_like(time), enable_edge(time))
    result, _ = startup.figures(str(path), 300.0)
    assert result["freq_settle_ns"] == 300.0


def test_file_without_its_last_column_fails(tmp_path):
    time, value = chirp(start=0.5e-9, tau=10e-9, offset_ppm=-2000, end=100e-9)
    path = tmp_path / "wake.dat"
    write_wake(path, time, value, enable_edge(time))
    lines = [" ".join(line.split()[:-2]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert startup.main(["startup", str(path)]) == 1
