#!/usr/bin/env python3
"""The coil's Q from an ngspice S11 sweep against its reduced Rp, Cp form.

One lo_coil, port 2 and SUB grounded, is driven through 50 ohm. The sweep's
S11 goes through a one-port Touchstone file, so the file route of the Q code
is the one exercised.
"""

import json
import os
import re
import subprocess
import sys

import numpy as np
import skrf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import coil  # noqa: E402
from model.tank import CoilError, coil_parameters  # noqa: E402

NETLIST = os.path.join(ROOT, "ip", "lo_coil.spice")
REFERENCE = 50.0
START = 0.5e9
STOP = 2.0e9
POINTS = 151
REPORTED = {"0p5ghz": 0.5e9, "0p95ghz": 0.95e9, "2ghz": 2.0e9}

DECK = """\
lo_coil s11 sweep through 50 ohm
.include {netlist}
vsource source 0 dc 0 ac 1
rsource source feed {reference}
vport feed port 0
xcoil port 0 0 lo_coil
.ac lin {points} {start} {stop}
.control
set num_threads=1
set wr_singlescale
* wrdata keeps 8 digits unless told
set numdgt=15
run
wrdata {data} v(port) i(vport)
.endc
.end
"""


class BenchError(Exception):
    pass


def reflection(voltage, current, reference=REFERENCE):
    impedance = voltage / current
    return (impedance - reference) / (impedance + reference)


def read_ac(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape != (POINTS, 5) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape} values, expected {POINTS} finite rows of 5")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def simulate(folder):
    deck = os.path.join(folder, "coil.sp")
    data = os.path.join(folder, "coil_ac.txt")
    if os.path.exists(data):
        os.remove(data)
    with open(deck, "w") as handle:
        handle.write(DECK.format(netlist=NETLIST, reference=REFERENCE, points=POINTS, start=START, stop=STOP, data=data))

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "coil.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed (exit {result.returncode}): {'; '.join(errors) or 'see coil.log'}")
    return read_ac(data)


def at_frequency(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise BenchError(f"no sweep point at {target / 1e9:g} GHz")
    return values[index]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    params = coil_parameters(NETLIST)
    model = coil.Coil(**params)

    # sweep to touchstone
    freq, voltage, current = simulate(folder)
    touchstone = os.path.join(folder, "coil.s1p")
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=reflection(voltage, current), z0=REFERENCE, name="coil"
    )
    network.write_touchstone(touchstone, form="ri")

    # both routes
    freq, q_s11 = coil.q_s11(touchstone)
    q_reduced = coil.q_reduced(freq, model)
    worst, _ = coil.worst_disagreement(q_reduced, q_s11)

    with open(os.path.join(folder, "coil.json"), "w") as handle:
        json.dump({"freq_hz": freq.tolist(), "q_reduced": q_reduced.tolist(), "q_s11": q_s11.tolist()}, handle)

    print(f"q_disagree_pct = {worst:.4f}")
    for label, target in REPORTED.items():
        print(f"q_s11_at_{label} = {at_frequency(freq, q_s11, target):.4f}")
        print(f"q_reduced_at_{label} = {at_frequency(freq, q_reduced, target):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CoilError, coil.TouchstoneError, ValueError, TypeError, OSError) as error:
        print(f"coil: {error}", file=sys.stderr)
        sys.exit(1)
