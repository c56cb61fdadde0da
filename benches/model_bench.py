#!/usr/bin/env python3
"""The oscillator's model from block runs, against the whole circuit's transient.

Every phase-noise figure printed here is an estimate from .noise.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import startup  # noqa: E402
from model import amplitude, compare, envelope, fine, phase_noise, tank  # noqa: E402

CODES = list(range(8))
FINE_CODES = list(range(64))
LOW, HIGH = 0.6e9, 1.4e9
SWEEP_POINTS = 161
HARMONICS = (3, 5, 7)
DRIVE_SPAN = (0.75, 1.25)
DRIVE_TIME = 12e-9
DRIVE_CYCLES = 4
STEP = 10e-12
WHOLE_TIME = 70e-9
LONG_TIME = 300e-9
FREQ_WINDOW = 30e-9
SEED = 1e-6
# the tune bench's (B, F) points
FINE_POINTS = [(code, fine_code) for code in (0, 7) for fine_code in (0, 1, 31, 32, 62, 63)]
OFFSETS_PER_DECADE = 10
OFFSETS = np.logspace(4, 7, 3 * OFFSETS_PER_DECADE + 1)
PN_OFFSET = 1e6
# 5% more reference into the core's tail mirror
PUSH = 10e-6
WAVE_POINTS = 2500
WAVE_CODE = 4

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|"
                     r"no such vector|cannot open|aborted", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


class Bench:
    def __init__(self, environment):
        try:
            self.folder = environment["SIGNOFF_DIR"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"]) + 273.15
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; run through signoff") from error
        self.corner = environment.get("SIGNOFF_CORNER", "")

    def run(self, name, title, body):
        """Write NAME.sp in the run folder, run it in ngspice and return its log."""
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"* model: {title}\n.include {self.header}\n.include {self.netlist}\n")
            handle.write(body)
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        failure = FAILURE.search(log)
        if result.returncode != 0 or failure:
            reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
            raise SimulationError(f"{name}.sp: ngspice failed ({reason}); see {name}.log")
        return log

    def path(self, name):
        return os.path.join(self.folder, name)


def echoed(log, name):
    """The value that a deck printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{name}: printed {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError as error:
        raise SimulationError(f"{name}: {found[0]!r} is not a number") from error


def read_columns(path, names):
    try:
        return startup.read_wrdata(path, names)
    except startup.WaveformError as error:
        raise SimulationError(str(error)) from error


def read_admittance(path):
    """Frequency and complex admittance from a wrdata file of its real and imaginary parts."""
    freq, columns = read_columns(path, ["real", "imag"])
    return freq, columns["real"] + 1j * columns["imag"]


def complex_interpolator(freq, value):
    def interpolate(at):
        if not freq[0] <= at <= freq[-1]:
            raise SimulationError(f"{at:.4g} Hz lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
        return complex(np.interp(at, freq, value.real), np.interp(at, freq, value.imag))
    return interpolate


def read_fine_admittance(paths):
    """The fine bank's admittance at each code, every sweep on one grid spanning the model's."""
    grid, rows = None, []
    for path in paths:
        freq, admittance = read_admittance(path)
        if grid is None:
            grid = freq
        elif not np.array_equal(freq, grid):
            raise SimulationError(f"{path}: its sweep differs from that of {paths[0]}")
        rows.append(admittance)
    if grid is None:
        raise SimulationError("no fine admittance file")
    if not (math.isclose(grid[0], LOW) and math.isclose(grid[-1], HIGH)):
        raise SimulationError(f"{paths[0]}: the sweep runs {grid[0]:.4g} to {grid[-1]:.4g} Hz, "
                              f"not {LOW:.4g} to {HIGH:.4g} Hz")
    return grid, np.array(rows)


CODE_DRIVERS = os.path.join(ROOT, "benches", "codes.spice")

# block circuit: core, bias, fine bank and the buffer's input as the core's load, tank nodes held by sources
BLOCKS = """\
.param code=4 fine=32 vdc={vdc} amp=0.5 freq=1e9 en_start={vdd} push={push}
vsup vdd 0 {{vdd}}
ven en_drv 0 pwl(0 {{en_start}} 1n {{vdd}})
ren en_drv en 500
iref iref 0 100u
rnorton iref 0 1meg
.include """ + CODE_DRIVERS + """
xcore vdd 0 tp_core tn_core itail_core en enb b2 b1 b0 lo_core
* the core's own tank currents, whose sum is its tail current
vcorep tp tp_core 0
vcoren tn tn_core 0
vitail itail itail_core 0
* extra current into the core's ITAIL for the pushing run
ipush vdd itail_core dc {{push}}
xbias vdd 0 iref en enb itail ibuf idiv lo_bias
xbuf vdd 0 tp tn ibuf en enb lop lon lo_buffer
xfine vdd 0 tp tn en enb f5 f4 f3 f2 f1 f0 lo_fine
cloadp lop 0 200f
cloadn lon 0 200f
vtp tp 0 dc {{vdc}} ac 0.5 sin({{vdc}} {{amp/2}} {{freq}} 0 0 0)
vtn tn 0 dc {{vdc}} ac 0.5 180 sin({{vdc}} {{amp/2}} {{freq}} 0 0 180)
* tank currents sensed for .noise: v(sense_p, sense_n) is the differential
* current, v(sense_p, sense_m) the tail current's
htp sense_p 0 vtp 1
htn sense_n 0 vtn 1
htail sense_m 0 vtn -1
* KLU breaks .noise
.options sparse
"""

# the fine bank alone, enabled, its tank nodes held at the tank's DC level
FINE_BANK = """\
.param code=0 fine=32
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
venb enb 0 0
.include """ + CODE_DRIVERS + """
xfine vdd 0 tp tn en enb f5 f4 f3 f2 f1 f0 lo_fine
vtp tp 0 dc {vdc} ac 0.5
vtn tn 0 dc {vdc} ac 0.5 180
"""


# DC current of one tank node
SIDE_CURRENT = """\
.control
set num_threads=1
op
let idc = -i(vtp)
echo idc_side = $&idc
"""


def bias_deck(bench):
    body = BLOCKS.format(vdc=bench.vdd, vdd=bench.vdd, push=0) + SIDE_CURRENT + """\
alterparam en_start = 0
reset
save i(vcorep) i(vcoren) v(en)
tran 10p 60n 0 10p
wrdata bias.dat i(vcorep)+i(vcoren) v(en)
.endc
.end
"""
    log = bench.run("bias", "tail bias and its wake-up", body)
    current = echoed(log, "idc_side")
    time, columns = read_columns(bench.path("bias.dat"), ["tail", "en"])
    enable = startup.crossing(time, columns["en"], bench.vdd / 2)
    if enable is None:
        raise SimulationError("bias.dat: the enable edge was not found")
    try:
        tail = envelope.sampled(time, columns["tail"])
    except ValueError as error:
        raise SimulationError(f"bias.dat: {error}") from error
    return current, enable, tail


def pushed_bias_deck(bench, push):
    """DC current of one tank node with PUSH more into the core's ITAIL."""
    body = BLOCKS.format(vdc=bench.vdd, vdd=bench.vdd, push=push) + SIDE_CURRENT + ".endc\n.end\n"
    return echoed(bench.run("push_bias", "tail bias with more current into ITAIL", body), "idc_side")


def small_signal_deck(bench, vdc, push=0.0, prefix="", noise=False):
    """Admittance at each code; with NOISE, .noise of the differential and the tail current too."""
    lines = [".control", "set num_threads=1"]
    for code in CODES:
        lines += [
            f"alterparam code = {code}",
            f"alterparam en_start = {bench.vdd}",
            "reset",
        ]
        if noise:
            lines += [
                # noise first: its spectrum plot is noise1 only in an empty plot list
                f"noise v(sense_p,sense_n) vtp lin 17 {LOW} {HIGH}",
                "setplot noise1",
                f"wrdata noise{code}.dat onoise_spectrum",
                "destroy all",
                f"noise v(sense_p,sense_m) vtp dec {OFFSETS_PER_DECADE} {OFFSETS[0]} {OFFSETS[-1]}",
                "setplot noise1",
                f"wrdata tail_noise{code}.dat onoise_spectrum",
                "destroy all",
            ]
        lines += [
            f"ac lin {SWEEP_POINTS} {LOW} {HIGH}",
            "let y = i(vtn) - i(vtp)",
            f"wrdata {prefix}on{code}.dat real(y) imag(y)",
            f"ac dec 100 {LOW} {HIGH * max(HARMONICS)}",
            "let y = i(vtn) - i(vtp)",
            f"wrdata {prefix}harmonics{code}.dat real(y) imag(y)",
            "destroy all",
            "alterparam en_start = 0",
            "reset",
            f"ac lin {SWEEP_POINTS} {LOW} {HIGH}",
            "let y = i(vtn) - i(vtp)",
            f"wrdata {prefix}off{code}.dat real(y) imag(y)",
            "destroy all",
        ]
    body = BLOCKS.format(vdc=vdc, vdd=bench.vdd, push=push) + "\n".join(lines + [".endc", ".end", ""])
    bench.run(f"{prefix}small_signal", "admittance and noise of the blocks at their bias point", body)

    results = {}
    for code in CODES:
        freq, on = read_admittance(bench.path(f"{prefix}on{code}.dat"))
        _, off = read_admittance(bench.path(f"{prefix}off{code}.dat"))
        harmonic_freq, harmonic = read_admittance(bench.path(f"{prefix}harmonics{code}.dat"))
        results[code] = {
            "on": complex_interpolator(freq, on),
            "off": complex_interpolator(freq, off),
            "harmonic": complex_interpolator(harmonic_freq, harmonic),
        }
        if noise:
            noise_freq, spectrum = read_columns(bench.path(f"noise{code}.dat"), ["onoise"])
            # the sensed voltage is i(TP) - i(TN), so its density over 4 is the differential current's
            results[code]["noise"] = (lambda at, f=noise_freq, n=spectrum["onoise"]:
                                      float(np.interp(at, f, n ** 2)) / 4)
            results[code]["tail_noise"] = read_tail_noise(bench.path(f"tail_noise{code}.dat"))
    return results


def read_tail_noise(path):
    """The tail current's noise density (A^2/Hz) at each of the model's offsets."""
    freq, columns = read_columns(path, ["onoise"])
    if not (math.isclose(freq[0], OFFSETS[0], rel_tol=1e-6) and math.isclose(freq[-1], OFFSETS[-1], rel_tol=1e-6)):
        raise SimulationError(f"{path}: the sweep runs {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                              f"not {OFFSETS[0]:.4g} to {OFFSETS[-1]:.4g} Hz")
    density = columns["onoise"] ** 2
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise SimulationError(f"{path}: the tail's noise density is not a positive number everywhere")
    return np.exp(np.interp(np.log(OFFSETS), np.log(freq), np.log(density)))


def drive_deck(bench, name, vdc, drives, push=0.0):
    """Drive the tank nodes at each (code, amplitude, frequency); return per-side admittance and currents."""
    lines = [".control", "set num_threads=1", "save v(tp) v(tn) i(vtp) i(vtn)"]
    for index, (code, amp, freq) in enumerate(drives):
        lines += [
            f"alterparam code = {code}",
            f"alterparam amp = {amp:.6g}",
            f"alterparam freq = {freq:.8g}",
            "reset",
            f"tran {STEP} {DRIVE_TIME} 0 {STEP}",
            f"wrdata {name}{index}.dat v(tp)-v(tn) i(vtn)-i(vtp)",
            "destroy all",
        ]
    body = BLOCKS.format(vdc=vdc, vdd=bench.vdd, push=push) + "\n".join(lines + [".endc", ".end", ""])
    bench.run(name, "large-signal drive of the tank nodes", body)

    results = []
    for index, (code, amp, freq) in enumerate(drives):
        time, columns = read_columns(bench.path(f"{name}{index}.dat"), ["v", "i"])
        results.append(amplitude.describing_function(time, columns["v"], columns["i"], freq,
                                                     HARMONICS, DRIVE_CYCLES))
    return results


def fine_deck(bench, vdc):
    """The fine bank's admittance at every code, less that at the centre code, as interpolators."""
    lines = [".control", "set num_threads=1"]
    for code in FINE_CODES:
        lines += [
            f"alterparam fine = {code}",
            "reset",
            f"ac lin {SWEEP_POINTS} {LOW} {HIGH}",
            "let y = i(vtn) - i(vtp)",
            f"wrdata fine{code}.dat real(y) imag(y)",
            "destroy all",
        ]
    body = FINE_BANK.format(vdc=vdc, vdd=bench.vdd) + "\n".join(lines + [".endc", ".end", ""])
    bench.run("fine", "admittance of the fine bank at every code", body)

    freq, admittance = read_fine_admittance([bench.path(f"fine{code}.dat") for code in FINE_CODES])
    return [complex_interpolator(freq, row - admittance[fine.CENTRE]) for row in admittance]


def whole_deck(bench, name, points, duration):
    """The whole circuit from enable at each (code, fine code) point."""
    lines = [".control", "set num_threads=1", "save v(xdut.tp) v(xdut.tn) v(en)"]
    for code, fine_code in points:
        lines += [
            f"alterparam code = {code}",
            f"alterparam fine = {fine_code}",
            "reset",
            f"tran {STEP} {duration} 0 {STEP}",
            f"wrdata {name}_b{code}_f{fine_code}.dat v(xdut.tp)-v(xdut.tn) v(en)",
            "destroy all",
        ]
    body = f"""\
.include {os.path.join(ROOT, 'ip', 'lo_top.spice')}
.include {os.path.join(ROOT, 'benches', 'fixture.spice')}
.param code=0
.param fine=32
ven en_drv 0 pwl(0 0 1n {{vdd}})
ren en_drv en 500
iref iref 0 100u
* 1 uV differential seed
.ic v(xdut.tp)={{vdd+0.5u}} v(xdut.tn)={{vdd-0.5u}}
""" + "\n".join(lines + [".endc", ".end", ""])
    bench.run(name, "the whole circuit at each code and fine code", body)

    results = {}
    for code, fine_code in points:
        path = bench.path(f"{name}_b{code}_f{fine_code}.dat")
        time, columns = read_columns(path, ["tank", "en"])
        enable = startup.crossing(time, columns["en"], bench.vdd / 2)
        if enable is None:
            raise SimulationError(f"{path}: the enable edge was not found")
        rise, final = startup.startup_time(time, columns["tank"], enable)
        freq = startup.frequency(time, columns["tank"], FREQ_WINDOW) if final else None
        alive = rise is not None and freq is not None
        results[code, fine_code] = {
            "freq": freq if alive else None,
            "amplitude": final if alive else None,
            "startup": rise if alive else None,
            "time": time,
            "tank": columns["tank"],
        }
    return results


def whole_circuit(bench, points):
    """Whole-circuit figures at every point; a point not settled in the short run gets the wake run's length."""
    results = whole_deck(bench, "whole", points, WHOLE_TIME)
    slow = [point for point in points if results[point]["freq"] is None]
    if slow:
        results.update(whole_deck(bench, "whole_long", slow, LONG_TIME))
    return results


class Oscillator:
    """The model of one code, solved in three steps from the block runs."""

    def __init__(self, code, block, coil, side_current):
        self.code = code
        self.block = block
        self.coil = coil
        self.side_current = side_current
        self.alive = False
        self.loop_gain = None

    def small_signal(self):
        block, coil = self.block, self.coil
        self.small_freq = tank.resonance(lambda f: (coil(f) + block["on"](f)).imag, LOW, HIGH)
        if self.small_freq is None:
            return
        freq = self.small_freq
        self.loop_gain = -block["on"](freq).real / coil(freq).real
        self.small_conductance = (coil(freq) + block["on"](freq)).real
        loaded = (coil(freq) + block["off"](freq)).real
        self.guess = amplitude.limited_amplitude(2 * self.side_current, 1 / loaded)
        self.alive = self.small_conductance < 0

    def first_drives(self):
        return [(self.code, self.guess * span, self.small_freq) for span in DRIVE_SPAN]

    def first_solution(self, measured):
        """Amplitude and frequency from two drives at the small-signal frequency."""
        freq = self.small_freq
        self.drives = [(amp, self.coil(freq).real + admittance.real, admittance.imag / (2 * math.pi * freq))
                       for (_, amp, _), (admittance, _) in zip(self.first_drives(), measured)]
        amps, conductances, capacitances = (np.array(column) for column in zip(*self.drives))
        self.alpha, self.beta = amplitude.current_limited_fit(amps, conductances)
        settled = amplitude.settled_amplitude(amps, conductances)
        if settled is None:
            self.alive = False
            return
        self.capacitance_rise = (capacitances[1] - capacitances[0]) / (amps[1] - amps[0])
        capacitance = capacitances[0] + self.capacitance_rise * (settled - amps[0])
        self.first_freq = tank.resonance(
            lambda f: self.coil(f).imag + 2 * math.pi * f * capacitance, LOW, HIGH)
        self.first_amplitude = settled
        self.alive = self.first_freq is not None

    def final_drive(self):
        return (self.code, self.first_amplitude, self.first_freq)

    def final_solution(self, measured):
        """Newton step on the amplitude, Im Y = 0 with Im Y_DF as a capacitance, then the harmonics."""
        admittance, currents = measured
        amp, freq, coil, block = self.first_amplitude, self.first_freq, self.coil, self.block
        settled = amplitude.newton_amplitude(amp, coil(freq).real + admittance.real, self.beta)
        capacitance = admittance.imag / (2 * math.pi * freq) + self.capacitance_rise * (settled - amp)

        def susceptance(f):
            return coil(f).imag + 2 * math.pi * f * capacitance

        large = tank.resonance(susceptance, LOW, HIGH)
        if large is None or settled <= 0:
            self.alive = False
            return
        steepness = self.steepness = tank.slope(susceptance, large)

        # harmonic shift; the harmonics see the coil and the blocks' linear susceptance
        def harmonic_tank(f):
            return coil(f) + 1j * block["harmonic"](f).imag

        self.shift = tank.harmonic_shift(amp / 2, currents, harmonic_tank, large, steepness)
        self.freq = large * (1 + self.shift)
        self.amplitude = settled
        self.capacitance = capacitance

    def start_up(self, enable_time, tail):
        """The envelope from the seed as the tail wakes, and its time to 90% of the amplitude."""
        small, coil, block = self.small_freq, self.coil, self.block
        rate_off = envelope.growth_rate((coil(small) + block["off"](small)).real,
                                        tank.slope(lambda f: (coil(f) + block["off"](f)).imag, small))
        curve = envelope.limited_conductance(self.small_conductance, -self.beta / self.amplitude, self.beta,
                                             min(drive[0] for drive in self.drives))
        self.envelope_time = np.linspace(0, LONG_TIME, 3001)
        self.envelope = envelope.envelope(self.envelope_time, SEED, tail, rate_off, curve, self.steepness)
        self.startup = envelope.rise_time(self.envelope_time, self.envelope, self.amplitude, enable_time)

    def leeson(self, temperature):
        """Leeson's phase noise from the tank and the blocks' noise at their bias point, differential."""
        coil_loss = self.coil(self.freq).real
        loss = (coil_loss + self.block["off"](self.freq).real) / 2
        psd = self.block["noise"](self.freq) + 4 * phase_noise.BOLTZMANN * temperature * coil_loss / 2
        self.noise_factor = phase_noise.noise_factor(psd, loss, temperature)
        self.power = phase_noise.tank_power(self.amplitude, loss)
        self.quality = phase_noise.loaded_quality(self.freq, self.steepness, 2 * loss)
        self.pn_leeson = phase_noise.leeson(OFFSETS, self.freq, self.quality, self.power, self.noise_factor,
                                            temperature)

    def add_tail(self, pushed, tail_change):
        """Leeson's flicker term from the pushing between this run and PUSHED, and the tail's noise."""
        self.pushing = None
        self.pn = None
        if not (self.alive and pushed.alive):
            return
        try:
            self.pushing = phase_noise.pushing(self.freq, pushed.freq, tail_change)
        except ValueError as error:
            raise SimulationError(f"code {self.code}: {error}") from error
        self.tail = phase_noise.tail_term(OFFSETS, self.pushing, self.block["tail_noise"])
        self.pn = phase_noise.total(self.pn_leeson, self.tail)

    def at_offset(self, curve, offset=PN_OFFSET):
        return float(np.interp(math.log(offset), np.log(OFFSETS), curve))

    def fine_frequency(self, change):
        return fine.frequency(self.coil, self.capacitance, self.shift, change, LOW, HIGH)


def solve(bench, coil, vdc, side_current, push=0.0, prefix="", noise=False):
    """Every code's model from the block runs with PUSH more current into the core's ITAIL."""
    blocks = small_signal_deck(bench, vdc, push, prefix, noise)
    model = {code: Oscillator(code, blocks[code], coil, side_current) for code in CODES}
    for oscillator in model.values():
        oscillator.small_signal()

    running = [oscillator for oscillator in model.values() if oscillator.alive]
    drives = [drive for oscillator in running for drive in oscillator.first_drives()]
    measured = drive_deck(bench, f"{prefix}drive", vdc, drives, push) if drives else []
    for index, oscillator in enumerate(running):
        oscillator.first_solution(measured[len(DRIVE_SPAN) * index:len(DRIVE_SPAN) * (index + 1)])

    running = [oscillator for oscillator in running if oscillator.alive]
    drives = [oscillator.final_drive() for oscillator in running]
    measured = drive_deck(bench, f"{prefix}redrive", vdc, drives, push) if drives else []
    for oscillator, result in zip(running, measured):
        oscillator.final_solution(result)
    return model


def main(argv):
    fine_mode = argv == ["--fine"]
    if argv and not fine_mode:
        print(f"model: unknown arguments {' '.join(argv)}; the only option is --fine", file=sys.stderr)
        return 1
    try:
        bench = Bench(os.environ)
        coil_values = tank.coil_parameters(os.path.join(ROOT, "ip", "lo_coil.spice"))
    except (SimulationError, tank.CoilError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    def coil(freq):
        return complex(tank.coil_admittance(2 * math.pi * freq, coil_values))

    try:
        side_current, enable_time, tail = bias_deck(bench)
        # tank DC level: the supply less the coil's series drop
        vdc = bench.vdd - coil_values["rs"] * side_current
        model = solve(bench, coil, vdc, side_current, noise=not fine_mode)

        if fine_mode:
            changes = fine_deck(bench, vdc)
            circuit = whole_circuit(bench, FINE_POINTS)
        else:
            for oscillator in model.values():
                if oscillator.alive:
                    oscillator.start_up(enable_time, tail)
                    oscillator.leeson(bench.temperature)
            # pushing: the same solution with a few per cent more tail current
            pushed_current = pushed_bias_deck(bench, PUSH)
            pushed = solve(bench, coil, bench.vdd - coil_values["rs"] * pushed_current, pushed_current,
                           PUSH, "push_")
            for code, oscillator in model.items():
                oscillator.add_tail(pushed[code], 2 * (pushed_current - side_current))
            circuit = whole_circuit(bench, [(code, fine.CENTRE) for code in CODES])
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if fine_mode:
        fine_report(bench, model, changes, circuit)
    else:
        report(bench, model, {code: circuit[code, fine.CENTRE] for code in CODES})
    return 0


def figure(name, number, scale=1.0, digits=6):
    """Print a figure as 'name = value'; a missing one prints 0."""
    print(f"{name} = {number * scale if number is not None else 0.0:.{digits}g}")


def report(bench, model, transistors):
    def running(code):
        return model[code].alive and transistors[code]["freq"] is not None

    def judged(code):
        return running(code) and model[code].pn is not None

    errors = [compare.frequency_error_pct(model[code].freq if model[code].alive else None,
                                          transistors[code]["freq"]) for code in CODES]
    # a code dead in the model, its pushing run or the transistors has no phase noise to judge
    for code in CODES:
        if running(code) and not judged(code):
            print(f"model: code {code} does not oscillate with the pushing run's tail current")
    noise = [model[code].at_offset(model[code].pn) if judged(code) else 0.0 for code in CODES]
    pn_code, pn_worst = compare.worst(noise)
    _, worst_error = compare.worst(errors)

    for code in CODES:
        oscillator, circuit = model[code], transistors[code]
        alive = oscillator.alive
        figure(f"model_f{code}_ghz", oscillator.freq if alive else None, 1e-9)
        figure(f"transistor_f{code}_ghz", circuit["freq"], 1e-9)
        figure(f"model_amplitude{code}_mv", oscillator.amplitude if alive else None, 1e3)
        figure(f"transistor_amplitude{code}_mv", circuit["amplitude"], 1e3)
        figure(f"model_startup{code}_ns", oscillator.startup if alive else None, 1e9)
        figure(f"transistor_startup{code}_ns", circuit["startup"], 1e9)
        figure(f"small_signal_f{code}_ghz", oscillator.small_freq if oscillator.loop_gain else None, 1e-9)
        figure(f"loop_gain{code}", oscillator.loop_gain, digits=4)
        figure(f"harmonic_shift{code}_pct", oscillator.shift if alive else None, 100, 4)
        figure(f"noise_factor{code}", oscillator.noise_factor if alive else None, digits=4)
        figure(f"pushing{code}_mhz_per_ma", oscillator.pushing if alive else None, 1e-9, 4)
        figure(f"tail_noise{code}_na", math.sqrt(oscillator.at_offset(oscillator.block["tail_noise"]))
               if alive else None, 1e9, 4)
        figure(f"pn_leeson{code}_1mhz_dbc", oscillator.at_offset(oscillator.pn_leeson) if alive else None,
               digits=5)
        figure(f"pn_tail{code}_1mhz_dbc", 10 * math.log10(oscillator.at_offset(oscillator.tail))
               if judged(code) else None, digits=5)
        figure(f"pn{code}_1mhz_dbc", noise[code], digits=5)
        figure(f"freq_error{code}_pct", errors[code], digits=4)
    print("model: every phase-noise figure is an estimate from .noise (Leeson, with the noise factor "
          "of the core and buffer at their bias point, and the tail current's noise through the pushing); "
          f"the worst is at code {pn_code}")
    figure("pn_1mhz_dbc", pn_worst, digits=5)
    figure("freq_error_pct", worst_error, digits=4)

    def listed(values, scale=1.0):
        return [value * scale if value is not None else None for value in values]

    shown = model[WAVE_CODE]
    circuit = transistors[WAVE_CODE]
    decimate = max(1, len(circuit["time"]) // WAVE_POINTS)
    shown_span = shown.envelope_time <= circuit["time"][-1] if shown.alive else None
    summary = {
        "corner": bench.corner,
        "codes": CODES,
        "f_model_ghz": listed([model[c].freq if model[c].alive else None for c in CODES], 1e-9),
        "f_transistor_ghz": listed([transistors[c]["freq"] for c in CODES], 1e-9),
        "amplitude_model_v": listed([model[c].amplitude if model[c].alive else None for c in CODES]),
        "amplitude_transistor_v": listed([transistors[c]["amplitude"] for c in CODES]),
        "startup_model_ns": listed([model[c].startup if model[c].alive else None for c in CODES], 1e9),
        "startup_transistor_ns": listed([transistors[c]["startup"] for c in CODES], 1e9),
        "pn_code": pn_code,
        "pn_offset_hz": OFFSETS.tolist(),
        "pn_dbc": model[pn_code].pn.tolist() if judged(pn_code) else [None] * len(OFFSETS),
        "pn_leeson_dbc": model[pn_code].pn_leeson.tolist() if judged(pn_code) else [None] * len(OFFSETS),
        "pn_tail_dbc": (10 * np.log10(model[pn_code].tail)).tolist() if judged(pn_code) else [None] * len(OFFSETS),
        "envelope": {
            "code": WAVE_CODE,
            "time_ns": (shown.envelope_time[shown_span] * 1e9).tolist() if shown.alive else [],
            "model_v": shown.envelope[shown_span].tolist() if shown.alive else [],
        },
        "transistor_wave": {
            "code": WAVE_CODE,
            "time_ns": (circuit["time"][::decimate] * 1e9).tolist(),
            "tank_v": circuit["tank"][::decimate].tolist(),
        },
    }
    with open(bench.path("model.json"), "w") as handle:
        json.dump(summary, handle)


def fine_table(model, changes):
    """f(B, F) of every coarse code that runs in the model; a dead one has no row."""
    table = {}
    for code in CODES:
        oscillator = model[code]
        if not oscillator.alive:
            print(f"model: code {code} does not oscillate in the model, so f({code}, F) has no row")
            continue
        table[code] = [oscillator.fine_frequency(change) for change in changes]
    return table


def fine_report(bench, model, changes, transistors):
    table = fine_table(model, changes)

    errors = []
    for code, fine_code in FINE_POINTS:
        predicted = table[code][fine_code] if code in table else None
        measured = transistors[code, fine_code]["freq"]
        errors.append(compare.frequency_error_pct(predicted, measured))
        figure(f"model_b{code}_f{fine_code}_ghz", predicted, 1e-9)
        figure(f"transistor_b{code}_f{fine_code}_ghz", measured, 1e-9)
        figure(f"fine_error_b{code}_f{fine_code}_pct", errors[-1], digits=4)

    figure("fine_range_steps", fine.range_in_steps(table, CODES), digits=4)
    figure("fine_step_max_pct", fine.largest_step_pct(table, CODES, len(FINE_CODES)), digits=4)
    figure("fine_nonlowering_steps", fine.nonlowering_steps(table, CODES, len(FINE_CODES)))
    figure("fine_error_pct", compare.worst(errors)[1], digits=4)

    with open(bench.path("fine_table.csv"), "w") as handle:
        handle.write(f"# f(B, F) of the model, generated by benches/model_bench.py --fine at corner {bench.corner}\n")
        handle.write("B,F,f_ghz\n")
        for code, row in table.items():
            for fine_code, freq in zip(FINE_CODES, row):
                handle.write(f"{code},{fine_code},{freq * 1e-9:.7f}\n" if freq else f"{code},{fine_code},\n")

    summary = {
        "corner": bench.corner,
        "codes": CODES,
        "fine_codes": FINE_CODES,
        "fine_table_ghz": {str(code): [freq * 1e-9 if freq else None for freq in row]
                           for code, row in table.items()},
        "fine_points": [list(point) for point in FINE_POINTS],
        "fine_model_ghz": [table[code][fine_code] * 1e-9 if code in table and table[code][fine_code] else None
                           for code, fine_code in FINE_POINTS],
        "fine_transistor_ghz": [transistors[point]["freq"] * 1e-9 if transistors[point]["freq"] else None
                                for point in FINE_POINTS],
    }
    with open(bench.path("model.json"), "w") as handle:
        json.dump(summary, handle)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
