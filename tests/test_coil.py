import importlib.util
import math
import os
import shutil

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


coil = load("coil_model", "model/coil.py")
bench = load("coil_bench", "benches/coil.py")

# NPG row of Table 1, as the specification gives it
NPG = coil.Coil(l=4.81e-9, rs=6.10, ccp=37.1e-15, cox=0.377e-12, rsb=520, csb=32.5e-15)
SWEEP = np.linspace(0.5e9, 2.0e9, 151)


def write_s1p(path, freq, gamma):
    with open(path, "w") as handle:
        handle.write("# Hz S RI R 50\n")
        for f, g in zip(freq, gamma):
            handle.write(f"{f:.12e} {g.real:.17e} {g.imag:.17e}\n")
    return path


def full_network_impedance(freq, part):
    """Port 1 of Fig. 4(a) with port 2 and the substrate grounded, in complex arithmetic."""
    omega = 2 * math.pi * freq
    substrate = 1 / (1 / part.rsb + 1j * omega * part.csb)
    admittance = 1 / (part.rs + 1j * omega * part.l) + 1j * omega * part.ccp
    if part.cox:
        admittance = admittance + 1 / (1 / (1j * omega * part.cox) + substrate)
    return 1 / admittance


# bare series r-l
def test_bare_series_rl_reduced_form_is_omega_l_over_rs():
    bare = coil.Coil(l=4.81e-9, rs=6.10, ccp=0.0, cox=0.0, rsb=520, csb=32.5e-15)
    with np.errstate(all="raise"):
        q = coil.q_reduced(SWEEP, bare)
    assert q == pytest.approx(2 * math.pi * SWEEP * 4.81e-9 / 6.10, rel=1e-12)


def test_bare_series_rl_with_shorted_substrate_is_omega_l_over_rs():
    bare = coil.Coil(l=4.81e-9, rs=6.10, ccp=0.0, cox=0.0, rsb=0.0, csb=0.0)
    with np.errstate(all="raise"):
        q = coil.q_reduced(SWEEP, bare)
    assert q == pytest.approx(2 * math.pi * SWEEP * 4.81e-9 / 6.10, rel=1e-12)


def test_bare_series_rl_s11_is_omega_l_over_rs(tmp_path):
    impedance = 6.10 + 2j * math.pi * SWEEP * 4.81e-9
    path = write_s1p(tmp_path / "bare.s1p", SWEEP, (impedance - 50) / (impedance + 50))
    freq, q = coil.q_s11(path)
    assert freq == pytest.approx(SWEEP)
    assert q == pytest.approx(2 * math.pi * SWEEP * 4.81e-9 / 6.10, rel=1e-9)


# reflection to impedance
def test_known_reflections_give_known_impedance():
    freq, impedance = coil.input_impedance(os.path.join(CASES, "coil_gamma.s1p"))
    assert freq == pytest.approx([1e9, 2e9, 3e9, 4e9])
    assert impedance == pytest.approx([50, 100, 25, 50j], abs=1e-9)


def test_bench_reflection_from_port_voltage_and_current():
    gamma = bench.reflection(np.array([50, 100, 25, 50j]), np.ones(4))
    assert gamma == pytest.approx([0, 1 / 3, -1 / 3, 1j], abs=1e-12)


# npg coil
def test_npg_reduced_q():
    q = coil.q_reduced([0.95e9, 2.0e9], NPG)
    assert q == pytest.approx([3.973, 4.866], abs=5e-4)


def test_rp_cp_match_the_shunt_branch():
    omega = 2 * math.pi * SWEEP
    rp, cp = coil.shunt_rp_cp(omega, NPG.cox, NPG.rsb, NPG.csb)
    branch = 1 / (1 / (1j * omega * NPG.cox) + 1 / (1 / NPG.rsb + 1j * omega * NPG.csb))
    assert 1 / rp == pytest.approx(branch.real, rel=1e-12)
    assert cp == pytest.approx(branch.imag / omega, rel=1e-12)
    assert rp[np.argmin(abs(SWEEP - 0.95e9))] == pytest.approx(993.3, abs=0.1)


def test_reduced_form_matches_the_full_network(tmp_path):
    impedance = full_network_impedance(SWEEP, NPG)
    path = write_s1p(tmp_path / "npg.s1p", SWEEP, (impedance - 50) / (impedance + 50))
    freq, q = coil.q_s11(path)
    assert coil.q_reduced(freq, NPG) == pytest.approx(q, rel=1e-9)


def test_netlist_defaults_are_the_npg_row():
    defaults = bench.coil_parameters(os.path.join(ROOT, "ip", "lo_coil.spice"))
    assert set(defaults) == set(vars(NPG))
    for name, value in vars(NPG).items():
        assert defaults[name] == pytest.approx(value, rel=1e-12)


# worst disagreement
@pytest.mark.parametrize("order", [1, -1])
def test_worst_disagreement_in_either_order(order):
    reference = np.array([4.0, 4.0, 4.0])[::order]
    model = np.array([4.2, 4.04, 4.0])[::order]
    percent, index = coil.worst_disagreement(model, reference)
    assert percent == pytest.approx(5.0)
    assert index == (0 if order == 1 else 2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_disagreement_counts_low_and_high(order):
    reference = np.array([4.0, 5.0])[::order]
    model = np.array([3.6, 5.25])[::order]
    percent, index = coil.worst_disagreement(model, reference)
    assert percent == pytest.approx(10.0)
    assert reference[index] == 4.0


def test_worst_disagreement_refuses_bad_sweeps():
    with pytest.raises(ValueError):
        coil.worst_disagreement([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        coil.worst_disagreement([], [])
    with pytest.raises(ValueError):
        coil.worst_disagreement([1.0, math.nan], [1.0, 1.0])


# bad files
@pytest.mark.parametrize(
    "name, reason",
    [
        ("coil_empty.s1p", "empty"),
        ("coil_truncated.s1p", "cut short"),
        ("coil_non_numeric.s1p", "not a number"),
        ("coil_two_port.s2p", "2-port"),
    ],
)
def test_bad_file_fails_clearly(name, reason):
    with pytest.raises(coil.TouchstoneError, match=rf"{name}.*{reason}"):
        coil.q_s11(os.path.join(CASES, name))


def test_two_port_data_under_a_one_port_name_fails(tmp_path):
    path = tmp_path / "coil_two_port.s1p"
    shutil.copy(os.path.join(CASES, "coil_two_port.s2p"), path)
    with pytest.raises(coil.TouchstoneError, match=r"coil_two_port\.s1p.*not one-port"):
        coil.q_s11(path)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(coil.TouchstoneError, match=r"absent\.s1p: no such file"):
        coil.q_s11(tmp_path / "absent.s1p")


def test_file_without_points_fails(tmp_path):
    path = tmp_path / "header.s1p"
    path.write_text("# Hz S RI R 50\n")
    with pytest.raises(coil.TouchstoneError, match="no data points"):
        coil.q_s11(path)


# bench failures
def test_bench_fails_when_ngspice_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "no_coil.spice"
    netlist.write_text("* no lo_coil here\n")
    monkeypatch.setattr(bench, "NETLIST", str(netlist))
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.simulate(str(tmp_path))


def test_bench_refuses_a_short_sweep(tmp_path):
    path = tmp_path / "coil_ac.txt"
    path.write_text("5e8 0.17 0.22 0.016 -0.004\n")
    with pytest.raises(bench.BenchError, match="expected 151"):
        bench.read_ac(str(path))
