import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import join  # noqa: E402

PORTS = ["VDD", "VSS", "IN", "OUT"]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def joined(name="join_fingers.spice"):
    text, fingers, instances = join.join(case(name), name, "cell", PORTS)
    return text, fingers, instances


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("XJ")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


# two fingers on the same nets, one of them turned round, become one instance
def test_fingers_on_the_same_nets_join_with_m_2():
    text, _, _ = joined()
    found = [words for words in instances(text) if words[5] == "sky130_fd_pr__nfet_01v8"
             and parameters(words)["w"] == "4" and "VSS" in words[1:4:2] and "OUT" in words[1:4:2]]
    assert len(found) == 1
    values = parameters(found[0])
    assert values["m"] == "2" and values["mult"] == "2"


def test_joined_junctions_keep_the_drawn_total():
    text, _, _ = joined()
    words = [words for words in instances(text) if words[5] == "sky130_fd_pr__nfet_01v8"
             and parameters(words)["w"] == "4" and "VSS" in words[1:4:2] and "OUT" in words[1:4:2]][0]
    values = {key: float(value) for key, value in parameters(words).items()}
    drain_on_out = words[1] == "OUT"
    out_area = values["ad"] if drain_on_out else values["as"]
    vss_area = values["as"] if drain_on_out else values["ad"]
    # X0 has 0.58 on OUT and 0.87 on VSS, X1 0.58 on OUT and 0.29 on VSS
    assert 2 * out_area == pytest.approx(0.58 + 0.58)
    assert 2 * vss_area == pytest.approx(0.87 + 0.29)


def test_other_nets_or_sizes_stay_apart():
    text, fingers, count = joined()
    models = [(words[1:5], words[5], parameters(words)["w"], parameters(words)["m"]) for words in instances(text)]
    # the narrower finger and the one on another source each stay alone
    assert sum(1 for _, _, width, m in models if width == "2" and m == "1") == 1
    assert sum(1 for nets, _, _, m in models if "a_10_20#" in nets and m == "1") == 1
    assert fingers == 6 and count == 4


def test_suffixed_values_and_continuations_are_read():
    text, _, _ = joined()
    pmos = [words for words in instances(text) if words[5] == "sky130_fd_pr__pfet_01v8"]
    assert len(pmos) == 1
    values = parameters(pmos[0])
    assert values["m"] == "2"
    assert float(values["ps"]) == pytest.approx((8.58 + 1078.74) / 2)


def test_other_lines_kept_and_ports_in_the_schematic_order():
    text, _, _ = joined()
    lines = text.splitlines()
    assert ".subckt cell VDD VSS IN OUT" in lines
    assert "X6 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7" in lines
    assert "X7 a_10_20# VSS VSS sky130_fd_pr__res_high_po_0p35 l=8" in lines
    assert "C0 OUT VSS 1.5f" in lines and "C1 IN OUT 0.25f" in lines
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("name, message", [
    ("join_garbled.spice", "'as=0.8.7' is not a number"),
    ("join_truncated.spice", "expected one .subckt and one .ends"),
    ("join_port_missing.spice", "differ from the schematic's"),
])
def test_garbled_netlists_fail(name, message):
    with pytest.raises(join.NetlistError, match=message):
        joined(name)


def test_another_cells_extraction_fails():
    with pytest.raises(join.NetlistError, match="subcircuit is cell_flat, not other"):
        join.join(case("join_fingers.spice"), "join_fingers.spice", "other", PORTS)


def run(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "join.py"), *arguments],
                          capture_output=True, text=True)


def test_missing_netlist_fails_with_its_name(tmp_path):
    result = run("cell", str(tmp_path / "absent.spice"), os.path.join(CASES, "join_schematic.spice"),
                 str(tmp_path / "out.spice"))
    assert result.returncode == 1
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_wrong_schematic_cell_fails(tmp_path):
    result = run("other", os.path.join(CASES, "join_fingers.spice"), os.path.join(CASES, "join_schematic.spice"),
                 str(tmp_path / "out.spice"))
    assert result.returncode == 1
    assert "not other" in result.stderr


def test_command_writes_the_joined_netlist(tmp_path):
    result = run("cell", os.path.join(CASES, "join_fingers.spice"), os.path.join(CASES, "join_schematic.spice"),
                 str(tmp_path / "out.spice"))
    assert result.returncode == 0, result.stderr
    assert "6 transistors as 4 instances" in result.stdout
    assert (tmp_path / "out.spice").read_text().startswith("* cell, extracted by Magic")
