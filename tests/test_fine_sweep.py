import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fine_sweep  # noqa: E402


def run(name, capsys, fines="0-3"):
    status = fine_sweep.main(["fine_sweep.py", "--corners", "tt,ff_hot", "--codes", "0", "--fines", fines,
                              os.path.join(CASES, name)])
    return status, capsys.readouterr()


def table(output):
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] in ("tt", "ff_hot"):
            rows[words[0]] = [float(word) for word in words[2:]]
    return rows


# 1.000, 0.999, 0.997, 0.996 GHz: range 0.4016%, the middle step largest
def test_range_step_and_count_on_a_falling_sweep(capsys):
    status, captured = run("fine_sweep_values.csv", capsys)
    assert status == 0
    range_pct, step_pct, not_lowering = table(captured.out)["tt"]
    assert range_pct == pytest.approx(0.4016, abs=1e-3)
    assert step_pct == pytest.approx(0.2002, abs=1e-3)
    assert not_lowering == 0


# 1.100, 1.0989, 1.0995, 1.0978 GHz: one step rises, the last step largest
def test_a_rising_step_is_counted(capsys):
    status, captured = run("fine_sweep_values.csv", capsys)
    assert status == 0
    range_pct, step_pct, not_lowering = table(captured.out)["ff_hot"]
    assert range_pct == pytest.approx(0.2004, abs=1e-3)
    assert step_pct == pytest.approx(0.1546, abs=1e-3)
    assert not_lowering == 1


@pytest.mark.parametrize("frequencies, largest", [([1.0, 0.997, 0.996, 0.995], 0.3),
                                                   ([1.0, 0.999, 0.998, 0.995], 0.3006)])
def test_largest_step_in_either_place(frequencies, largest):
    assert fine_sweep.summarise(frequencies)["largest_step_pct"] == pytest.approx(largest, abs=1e-3)


def test_a_level_step_does_not_lower_f():
    assert fine_sweep.summarise([1.0, 0.999, 0.999, 0.998])["not_lowering"] == 1


@pytest.mark.parametrize("name, message", [("fine_sweep_missing.csv", "tt B = 0 F = 2 did not run"),
                                           ("fine_sweep_dead.csv", "ff_hot B = 0 F = 2 did not oscillate"),
                                           ("fine_sweep_garbled.csv", "is not a number"),
                                           ("no_such_file.csv", "No such file")])
def test_a_point_that_is_missing_dead_or_unreadable_fails(name, message, capsys):
    status, captured = run(name, capsys)
    assert status == 1
    assert message in captured.err


def test_a_code_that_was_not_swept_fails(capsys):
    status, captured = run("fine_sweep_values.csv", capsys, fines="0-4")
    assert status == 1
    assert "F = 4 did not run" in captured.err
