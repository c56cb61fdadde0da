Design review
=============

The plan was reviewed before any circuit was designed, against the
specification and the plan alone. Each finding below was shown by a failing
case, the plan was changed, and the table names the test or run that covers
the fix and where it stands. "CI run" means ``signoff run signoff/lo.toml``
as ``make check`` runs it, with lo_core simulated from its extracted layout
(capacitance only) and lo_bias and lo_buffer from their schematics; "review
run" means ``make review``; "crossings run" means ``make crossings``. Every
figure uses the NPG coil model. Figures taken before lo_core was drawn say
that they are from the schematic.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 20 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - tt, code 4: with the bank sized from 1/(2π√(LC)) and a bare 4.81 nH, the coil's Rs and capacitances pull code 4 to about 0.89 GHz, below the band.
     - high
     - 4.2 pF per side at code 0 and 0.30 pF a step, from Im Y = 0 of the whole coil network.
     - tune at tt (band_centre) and at every corner (band); the model's known-answer test.
     - CI run, tune at tt on the extracted core: f0 to f7 are 1.080, 1.044, 1.010, 0.980, 0.951, 0.925, 0.900 and 0.878 GHz, code 4 in band. Four codes in band at every corner, three at every crossing. The fixed MIM was cut after extraction (design notes, lo_core layout). tests/test_model.py resonates the NPG coil network with 4.7 pF per side at 1.018 GHz, where a bare 4.81 nH gives 1.059 GHz.
   * - 2
     - The bank's return wired to VDD leaves sleep current at leakage, so a fault aimed at sleep_current is never caught.
     - high
     - The fault fails band_centre instead.
     - The ``bank_return_vdd`` fault, a patch under tests/faults that moves the return resistors' far ends to VDD.
     - CI run on the extracted core: caught, code 4 runs at 1.081 GHz (code 0's frequency) against 0.90 to 1.00 GHz; the clean copy gives 0.951 GHz.
   * - 3
     - A tenfold slip of the pair's length stops the oscillator, so the model bench crashes and nothing is caught.
     - high
     - A slip that moves a model figure past its limit while the oscillator still runs, and a model bench that prints a finite failing value for a dead circuit.
     - The ``tail_copies_long`` fault on phase_noise, and the model bench's dead-code handling.
     - CI run: caught. With lo_bias's tail copies drawn at L = 0.7 um against the reference's 0.35 um, the tail falls from 5.8 mA to 1.65 to 2.08 mA, every code still oscillates at every corner (loop gain at code 4 of 1.34 or more), and the estimate rises to -110.9 dBc/Hz at ss_hot and -111.1 dBc/Hz at ff_hot. The clean copy meets phase_noise. A dead code prints freq_error_pct = 100 and pn_1mhz_dbc = 0, both failing values, and tests/test_model.py covers that path.
   * - 4
     - tt, code 4: an LC-only model reads 2 to 3.4% above the transistors, and each large-signal effect uses most of the 1%.
     - high
     - The model solves Im Y = 0 with the coil network and the blocks' admittance from .ac, then applies a large-signal correction from a block run at full swing.
     - model_frequency at every corner and the model's known-answer tests.
     - CI run: freq_error_pct, the worst of the eight codes, is at most 0.11% at every corner (ff_hot, code 0). The describing function puts the frequency 1.0 to 2.8% above the small-signal zero and the harmonic shift adds -0.37 to -0.50%. tests/test_model.py resonates the NPG coil with 4.7 pF per side at 1.018 GHz and checks the harmonic shift of a square-wave current in an ideal tank.
   * - 5
     - ss_hot, code 7: the loaded tank is about 90 Ω, so loop gain and start-up margin fall.
     - medium
     - 30 mS per pair device at ss_hot, a 6 mA tail, fast bias wake-up.
     - wake at ss_hot, code 7.
     - CI run: 12.9 ns start-up and 873 mV output at ss_hot, code 7. The pair's gm at ss_hot is 29.4 mS at 2.88 mA (core testbench, schematic). The model bench in the CI run gives a small-signal loop gain of 2.87 at ss_hot, code 7 (3.28 at code 4), and a start-up of 13.6 ns against the transistors' 13.7 ns.
   * - 6
     - tt, code 0: a mirror-biased buffer pair's mean current grows with the tank swing, and the supply reaches 9.9 to 13.3 mA.
     - high
     - The buffer's two devices share a tail mirrored from IBUF.
     - supply_current at tt, codes 0 and 7, with the buffer's mean current.
     - CI run: 8.55 mA at code 0 with the buffer at 2.02 mA, 8.36 mA at code 7 with the buffer at 1.98 mA.
   * - 7
     - ff_hot, code 0: the pair's gate-bulk voltage and an open switch's gate-drain voltage reach about 2.4 V.
     - medium
     - The pair's p-well tied to its common source; open switch nodes held near 1 V.
     - wake at ff_hot, code 0, printing the stress voltages; the rows switch_stress and pair_stress.
     - CI run, ff_hot, code 0: pair gate-bulk 1.24 V, pair gate-drain 1.17 V, open switch gate-drain 1.58 V. Crossings run: the fast, cold, 1.98 V crossing gives 1.15 V and 1.49 V at code 0, and the highest open switch gate-drain voltage of any crossing is 1.53 V (ff_hot_rc_high).
   * - 8
     - ss_cold: slow mirror wake-up and a slow buffer gate bias stretch the start-up.
     - medium
     - IREF of 100 uA, a small mirror with a kick capacitor from ENB, Rb (Cc + Cin) of 3 ns or less.
     - wake at ss_cold and ss_hot, code 7, with the bias wake-up time; the IREF pin at ss_cold.
     - CI run, code 7: bias wake-up 2.5 ns and start-up 11.6 ns at ss_cold, 1.0 ns and 12.9 ns at ss_hot. IREF pin 0.40 V at ss_cold. The bias wake-up is now the current of lo_bias's two tail cascodes, which settles before the core's mirror gate has charged (the core's own tail diode gave 4.5 ns at ss_cold before the benches stopped probing core devices). The wake bench has IREF on from t = 0, so its wake-up time is shorter than a start with IREF switched on with EN (3.9 ns at ss_cold in the bias testbench).
   * - 9
     - A code that does not oscillate keeps the previous code's measure and is counted in band.
     - medium
     - Each code's figure is cleared before its run, and a dead code prints 0.
     - tests/test_tune_dead.py: tune at tt on a copy with the power-down switch's gate tied to VSS.
     - Passes in CI: f0 to f7 and codes_in_band all print 0.
   * - 10
     - The sp analysis refuses a single port, and Eq. (2) gives NaN for a bare series R-L.
     - low
     - A dummy second port or an .ac sweep with a 50 Ω source, and the resistive loss factor written so that it tends to 1.
     - The coil Q code's tests and coil_q.
     - CI run: coil_q met, the two ways agree to 3e-13% from 0.5 to 2 GHz (Q of 2.383, 3.973 and 4.866 at 0.5, 0.95 and 2 GHz). S11 comes from an .ac sweep through a 50 Ω source, written as a one-port Touchstone file. tests/test_coil.py returns ωL/Rs for a bare series R-L by both ways and fails on a missing, empty, truncated, non-numeric and two-port file.
   * - 11
     - A textbook cascode bias left the mirror's bottom devices in triode.
     - low
     - Bottom pfet_01v8 with pfet_01v8_lvt cascodes and a resistor between the gate nets, for Vsd of Vdsat + 0.1 V or more.
     - bias_op at every corner, printing each mirror device's Vds - Vdsat; the row mirror_margin.
     - Review run, bottom devices (reference, tail, tail, buffer): 0.218, 0.192, 0.192, 0.176 V at ss_cold and 0.298, 0.317, 0.317, 0.310 V at ff_hot; cascodes in the same order: 0.620, 0.205, 0.205, 0.065 V at ss_cold and 0.171, 0.407, 0.407, 0.316 V at ff_hot (extracted core). CI run: least bottom margin 0.123 V at ss_hot. The buffer's cascode has the least margin of any mirror device, 0.065 V at ss_cold and 0.032 V at ss_hot.
   * - 12
     - ff_hot: minimum-length PMOS powered in sleep leak 80 nA per um.
     - low
     - Every PMOS powered or biased in sleep is 0.35 um long.
     - sleep_current at ff_hot, codes 0 and 7.
     - CI run: 0.0029 uA at both codes.

The start-up bench's convergence was checked by a review run of wake at tt,
code 7 with reltol tightened tenfold (1e-4), on the extracted core: start-up
moved from 10.669 ns to 10.676 ns (0.07%) and freq_settle_ns from 24.303 ns
to 24.306 ns. On the schematic the same run had moved start-up from 12.230 ns
to 12.236 ns.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and status
   * - 1
     - ff_hot, code 0: an open switch's node held by a pull-up with no sink is pumped by the swing, so its peak gate-drain voltage climbs over a long packet while a 300 ns run still looks safe.
     - medium
     - Each open node returns through poly (about 14, 7.7 and 3.8 kΩ for bits 0, 1 and 2) to a return net held near 1 V by a follower with a sink of about 50 uA at tt, so the return can source and sink. In sleep the return is pulled to VSS.
     - Row switch_stress (peak over the whole run after enable) and the wake bench's switch_node_drift_mv (change of the open nodes' mean between the last two 20 ns windows, over whole cycles). CI run at ff_hot, code 0: 1.58 V peak, drift 0.01 mV. The nodes start from VSS at enable and settle within about 40 ns (case 2).
   * - 2
     - ss_cold and ss_hot, code 0: every open bank node starts from VSS at enable and charges through a 21 kΩ return, bit 2 into about 1.3 pF. The frequency was 117 ppm low 100 ns after enable and within 10 ppm only after about 200 ns at ss_cold, while the swing had settled within 15 ns, so a slot could start on the wrong frequency.
     - medium
     - Returns scaled to each bit's capacitance (about 14, 7.7 and 3.8 kΩ), followers 8 um wide and sinks of about 50 uA, so that the return nets' own output resistance no longer slows bit 2.
     - Row freq_settle: enable to the end of the last 10-cycle span of the output 100 ppm or more from its final frequency, at most 100 ns, codes 0 and 7, every corner, and the crossings run. CI run: worst 42.1 ns at ss_hot, code 0 (the first cut gave 149 ns there and 125 ns at ss_cold, on the schematic). Crossings run: worst 35.5 ns at ff_hot_rc_high, code 0.

Findings of the layout and model review
---------------------------------------

The layout, extraction and model parts of the plan were reviewed against the
first cut as built, by reading and hand calculation. The numbering follows
the first table. "CI run" here is ``signoff run`` on signoff/lo.toml and
signoff/lo_core.toml with lo_core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and status
   * - 13
     - Every corner, code and seed on the extracted core: wake and bias_op probed the core's tail diode by device name, which an extracted netlist renumbers and splits, so every wake and bias_op row would have been void.
     - high
     - lo_core is probed by its nets only (TP, TN, CS and the bank nodes). The tail current is the sum of lo_bias's two tail cascodes, which stay schematic.
     - CI run: every wake and bias_op row is measured on the extracted core, at every corner and seed (startup 12.9 ns and swing 714 mV at worst, mirror_margin 0.123 V at ss_hot, itail_ua 199.3 to 202.9 uA).
   * - 14
     - A fault patched into the core's schematic alone no longer reaches a run that simulates the extracted layout, so bank_return_vdd would pass band_centre and the faults check would fail.
     - high
     - The fault changes the core's schematic, its generator and layout/lo_core.tcl alike, so LVS still matches and the extracted run sees it. Its build is ``make -B netlists layout``. The dead-tail test runs ``signoff sim --schematic``.
     - CI run: bank_return_vdd is caught on the extracted core, code 4 at 1.081 GHz against 0.951 GHz clean. tests/test_tune_dead.py passes with ``--schematic`` (f0 to f7 and codes_in_band all 0).
   * - 15
     - Magic rebuilds p-well from taps and diffusion inside the deep n-well, so a device far from a tap extracts with a floating body, and a minimum-width n-well stripe between the pockets is closed over, shorting CS to VSS.
     - medium
     - Every NMOS row has p+ taps butted or within 1 um. The stripe around the pair's pocket is 3 um wide with an n+ tap to VDD.
     - CI run, lvs on lo_core: 90 devices and 10 ports match. In the extracted netlist the pair's 64 fingers and 4 dummies have bulk CS and every other NMOS has bulk VSS.
   * - 16
     - Two named large-signal corrections span -0.6 to +0.3%, while the first cut's transient ran about 1% above its small-signal estimate, so a model built from them misses the 1% frequency row.
     - medium
     - The model measures the core's large-signal admittance directly and adds only the harmonic shift.
     - CI run: model_frequency met at every corner, freq_error_pct at most 0.11% over the eight codes. The model was compared with the whole circuit's transient at codes 0, 4 and 7 at every corner before it was frozen, and the bench now compares every code.
   * - 17
     - From .noise at the balanced bias point, the obvious slips (half the tail, a lost mirror column) move the phase-noise estimate by only about 4.5 dB and pass, and no slip inside the blocks moves freq_error_pct.
     - medium
     - The model-figure fault is chosen from the model's own figures, in a simulated view, with the loop gain at code 4 above 1 at every corner.
     - CI run: the clean estimate is -120.8 to -121.9 dBc/Hz. Cutting the tail to about a third (tail_copies_long) raises it by about 10 dB at ss_hot and is caught at ss_hot and ff_hot, while the loop gain at code 4 stays at 1.34 or more. The margin is small (1.1 dB) because any deeper cut leaves code 7 near the edge of starting.

Findings of the review of the extended plan
-------------------------------------------

The plan's extension (lo_bias and lo_buffer drawn, then the fine bank, the
quadrature divider, the prescaler and the frequency-locked loop) was reviewed
from the landed frequencies and the plan's own numbers, by reading and hand
calculation. The numbering follows the tables above. Parts that are not
built yet stand in signoff/pending under the names given.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and status
   * - 18
     - tt, a target of 0.925 GHz: with F held at 32 while B is searched, B can end a whole coarse step above the target while F reaches only half the fine range below it, so calibration ends 0.65% high with no flag. Six or seven targets a corner miss 0.1%.
     - high
     - F stays at 0 while B is searched, and only the fine bank's off capacitance is taken out of the fixed MIM.
     - The fll bench's accuracy row over targets every 5 MHz on every corner's table, and the tune bench's (B, F) points. Not built yet (calibration_accuracy, lo_fine, lo_fll).
   * - 19
     - The direct mode, DIVEN low: the divider is off, the prescaler sees no clock, and a calibration sets ERR_DEAD after its first window.
     - high
     - lo_div2 runs while EN and either DIVEN or CALEN are high.
     - The prescale bench with DIVEN low and CALEN high, the d_cosim calibration in the direct mode and the currents at each state. Not built yet (calibration_direct_mode, lo_div2, lo_prescale).
   * - 20
     - The prescaler's converter loads I alone, about 0.83 ps a femtofarad with 1.2 kΩ loads, so a 7 fF input uses the whole 1° target, and its load changes with CALEN.
     - medium
     - An identical dummy converter input on Q, gated by the same CALEN and EN, with quadrature measured at both CALEN states.
     - The quadrature row at both CALEN states, every corner and 8 seeds. Not built yet (quadrature_dummy_load).
   * - 21
     - Once lo_bias is drawn, a fault that patches its schematic alone is no longer simulated, and the wake bench's probes of lo_bias's and lo_buffer's devices return nothing, so every wake row is void.
     - high
     - A fault in a drawn block patches its schematic and its layout script together and is built with ``make -B netlists layout``. Every probe of lo_bias and lo_buffer is a net. The tail's wake-up is the current into lo_core's ITAIL pin, read by the bias bench, which wires the leaves itself with ammeters.
     - The faults check and the wake rows with all three leaves extracted. CI_RUN_21
   * - 22
     - A transistor sweep of all 64 fine codes takes about 190 CPU-minutes for four corners, more than CI's whole budget.
     - high
     - CI runs fine codes on transistors only at F = 0, 1, 31, 32, 62 and 63 at B = 0 and 7, each its own job. Range, step and monotonicity are judged on the model's tables, and the full sweep is a make target.
     - The CI wall time, recorded in the README at each landing. CI_RUN_22

The model-figure fault
----------------------

The fault tail_copies_long draws lo_bias's two tail copies, MT1 and MT2, at
L = 0.7 um while the reference MREF keeps 0.35 um. Lengthening the output
devices of a mirror for output resistance, while the reference keeps its
length, is a common slip when a bias block is tuned by hand. Every copy keeps
the reference's width and still biases, and nothing on the sheet looks
asymmetric. The patch changes the generator and the schematic alike
(tests/faults/tail_copies_long.patch), and the fault's entry in
signoff/lo.toml rebuilds the netlists and reruns phase_noise at every corner.

The slip was chosen from the model's own figures. A halved tail or a lost
mirror column moves the estimate by only about 4.5 dB (finding 17), and
narrower copies (W of 12, 9.6, 9 and 8 um) or other lengths (0.5 and 1 um),
tried on netlist copies outside signoff, either left the estimate near
-113 dBc/Hz at ss_hot or stopped code 7 or the whole oscillator (loop gain
about 0.8). At 0.7 um the tail is 1.65 to 2.08 mA, every code oscillates at
every corner, the loop gain at code 4 is at least 1.34, and the tank swing
at code 4 falls to about a quarter, so the estimate crosses -112 dBc/Hz at
the two hot corners.

Corner crossings
----------------

The corners that CI runs pair slow devices with high passives and fast devices
with low ones. The crossings below, which the specification's ranges allow and
CI leaves out, were run by ``make crossings`` (``signoff run
build/review/crossings.toml``), first on the schematic after the frequency
settling fix and again once lo_core was drawn. The figures below are from the
second run. Its configuration holds the rows band, startup and swing with the
specification's limits, and the project's own rows switch_stress, pair_stress,
mirror_margin and freq_settle, and takes its cells and benches from
signoff/lo.toml, so it runs on the same view. The view is lo_core's extracted
layout (capacitance only) with lo_bias and lo_buffer as schematics and the NPG
coil model. Every row was met in both runs (SIGNOFF PASS), so no block needed
mending.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 40

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - res and cap low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - res and cap high

The wake bench at codes 0 and 7 gave the figures below. Start-up and swing
are held to 100 ns and 400 mV, freq_settle_ns to 100 ns, and the stress
voltages to 1.98 V. Supply current is listed for reference only, since its
row holds at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 16 6 10 10 10 12 10 12 10 10

   * - Crossing
     - Code
     - Start-up (ns)
     - Swing (mV)
     - Frequency (GHz)
     - Frequency settling (ns)
     - Pair gate-bulk (V)
     - Open switch gate-drain (V)
     - Bias wake-up (ns)
     - Supply (mA)
   * - ff_hot_low
     - 0
     - 9.5
     - 825
     - 1.075
     - 32.0
     - 1.13
     - 1.26
     - 0.9
     - 8.46
   * - ff_hot_low
     - 7
     - 12.7
     - 804
     - 0.874
     - 26.4
     - 0.94
     - none open
     - 0.9
     - 8.31
   * - ff_cold
     - 0
     - 9.0
     - 808
     - 1.078
     - 26.7
     - 1.15
     - 1.49
     - 2.0
     - 8.88
   * - ff_cold
     - 7
     - 9.7
     - 792
     - 0.876
     - 22.2
     - 0.94
     - none open
     - 2.0
     - 8.56
   * - ss_cold_rc_low
     - 0
     - 9.1
     - 666
     - 1.140
     - 26.4
     - 1.17
     - 1.19
     - 3.1
     - 8.16
   * - ss_cold_rc_low
     - 7
     - 10.1
     - 648
     - 0.934
     - 23.1
     - 0.99
     - none open
     - 3.1
     - 7.99
   * - ff_hot_rc_high
     - 0
     - 9.9
     - 1013
     - 1.025
     - 35.5
     - 1.12
     - 1.53
     - 0.6
     - 9.06
   * - ff_hot_rc_high
     - 7
     - 12.7
     - 983
     - 0.826
     - 27.0
     - 0.93
     - none open
     - 0.6
     - 8.83

The tune bench gave these frequencies, in GHz. Every crossing has three codes
in the 0.90 to 1.00 GHz band, against the band row's one.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 8 8 8 8 8 16

   * - Crossing
     - Code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Codes in band
   * - ff_hot_low
     - 1.075
     - 1.039
     - 1.006
     - 0.976
     - 0.947
     - 0.921
     - 0.897
     - 0.874
     - 3
   * - ff_cold
     - 1.078
     - 1.042
     - 1.008
     - 0.978
     - 0.949
     - 0.923
     - 0.899
     - 0.876
     - 3
   * - ss_cold_rc_low
     - 1.140
     - 1.104
     - 1.070
     - 1.039
     - 1.009
     - 0.983
     - 0.957
     - 0.934
     - 3
   * - ff_hot_rc_high
     - 1.025
     - 0.989
     - 0.956
     - 0.926
     - 0.898
     - 0.872
     - 0.848
     - 0.826
     - 3

The bias operating-point bench gave the mirror's margins (|vds| - |vdsat|)
and currents below. The cascode margins are those of the reference, tail and
buffer cascodes.

.. list-table::
   :header-rows: 1
   :widths: 20 14 26 12 12 16

   * - Crossing
     - Least bottom margin (V)
     - Cascode margins (V)
     - ITAIL (uA)
     - IBUF (uA)
     - IREF pin (V)
   * - ff_hot_low
     - 0.250
     - 0.169, 0.063, -0.056
     - 200.7
     - 99.8
     - 0.65
   * - ff_cold
     - 0.354
     - 0.428, 0.443, 0.317
     - 201.7
     - 100.6
     - 0.81
   * - ss_cold_rc_low
     - 0.201
     - 0.623, 0.185, 0.098
     - 199.3
     - 99.4
     - 0.40
   * - ff_hot_rc_high
     - 0.275
     - 0.167, 0.429, 0.270
     - 203.0
     - 101.2
     - 1.00

At ff_hot_low the buffer's cascode sits 0.056 V inside triode and the tail
cascodes keep only 0.063 V of margin. The fast low-threshold cascodes need
little Vsg, so the bias leaves most of the 1.62 V headroom to the bottom
devices (0.25 V of margin). No row covers the cascodes. IBUF still reads
99.8 uA and ITAIL 200.7 uA, and the swing and start-up there are met, so the
mirror's output resistance is lower but its currents hold. The case is
recorded here and has not been mended.
