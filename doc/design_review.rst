Design review
=============

The plan was reviewed before any circuit was designed, against the
specification and the plan alone. Each finding below was shown by a failing
case, the plan was changed, and the table names the test or run that covers
the fix and where it stands. "CI run" means ``signoff run signoff/lo.toml``
as ``make check`` ran it at commit 424d927, with lo_core simulated from its
extracted layout (capacitance only) and lo_bias and lo_buffer from their
schematics. "CI run of commit 4ada63a" means the same run once all three
blocks were drawn, each simulated from its extraction, and "CI run of commit
9136061" the same with each drawn device's fingers joined and the buffer's
tail cascoded. "CI run of commit f273d02" means the same with lo_bias's IDIV
output and lo_fine in lo_top (from its schematic, F = 32 in the
specification's benches), together with ``signoff run signoff/lo_iq.toml``
for the fine bank's rows. "Review run" means
``make review`` and "crossings run" means ``make crossings``. Every figure
uses the NPG coil model. Figures taken before lo_core was drawn say that they
are from the schematic.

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
     - CI run, tune at tt on the extracted core: f0 to f7 are 1.080, 1.044, 1.010, 0.980, 0.951, 0.925, 0.900 and 0.878 GHz, code 4 in band. Four codes in band at every corner, three at every crossing. The fixed MIM was cut after extraction (design notes, lo_core layout). CI run of commit 4ada63a: 1.079, 1.043, 1.009, 0.979, 0.950, 0.924, 0.899 and 0.877 GHz at tt, three codes in band there and four at the other corners. tests/test_model.py resonates the NPG coil network with 4.7 pF per side at 1.018 GHz, where a bare 4.81 nH gives 1.059 GHz.
   * - 2
     - The bank's return wired to VDD leaves sleep current at leakage, so a fault aimed at sleep_current is never caught.
     - high
     - The fault fails band_centre instead.
     - The ``bank_return_vdd`` fault, a patch under tests/faults that moves the return resistors' far ends to VDD.
     - CI run on the extracted core: caught, code 4 runs at 1.081 GHz (code 0's frequency) against 0.90 to 1.00 GHz; the clean copy gives 0.951 GHz. CI run of commit 4ada63a: 1.080 GHz against 0.950 GHz clean.
   * - 3
     - A tenfold slip of the pair's length stops the oscillator, so the model bench crashes and nothing is caught.
     - high
     - A slip that moves a model figure past its limit while the oscillator still runs, and a model bench that prints a finite failing value for a dead circuit.
     - The ``tail_copies_long`` fault on phase_noise, and the model bench's dead-code handling.
     - CI run of commit f273d02: caught by 3.2 dB at F = 32, with the tail copies at L = 0.80 um (the estimate -108.8 dBc/Hz at ss_hot and -109.7 dBc/Hz at ff_hot, every code oscillating at every corner, the loop gain at code 4 at least 1.22; the third stepping below). CI run of commit 9136061: caught by 3.2 dB. With lo_bias's tail copies drawn at L = 0.82 um against the reference's 0.4 um, in its schematic and layout alike, ITAIL falls to 55 to 56 uA at tt and ss_hot (bias bench on a patched copy), every code still oscillates at every corner (loop gain at code 4 of 1.23 or more), and the estimate rises to -108.8 dBc/Hz at ss_hot and -109.5 dBc/Hz at ff_hot. The clean copy meets phase_noise at -120.8 dBc/Hz or better. (The first form of the fault, at 0.7 um against 0.35 um, was caught by only 1.1 dB, and 0.83 um, caught by 3.4 dB in the CI run of commit 4ada63a, stopped code 7 at the hot corners once the buffer's tail was cascoded.) A dead code prints freq_error_pct = 100 and pn_1mhz_dbc = 0, both failing values, and tests/test_model.py covers that path.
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
     - CI run: 8.55 mA at code 0 with the buffer at 2.02 mA, 8.36 mA at code 7 with the buffer at 1.98 mA. CI run of commit 4ada63a: 8.58 and 8.39 mA. The buffer's own current is now read on lo_buffer's bench, driven at 600 mV and 1.2 V peak differential: 1.94 to 2.01 mA and 2.02 to 2.07 mA over the corners, on its extraction.
   * - 7
     - ff_hot, code 0: the pair's gate-bulk voltage and an open switch's gate-drain voltage reach about 2.4 V.
     - medium
     - The pair's p-well tied to its common source; open switch nodes held near 1 V.
     - wake at ff_hot, code 0, printing the stress voltages; the rows switch_stress and pair_stress.
     - CI run, ff_hot, code 0: pair gate-bulk 1.24 V, pair gate-drain 1.17 V, open switch gate-drain 1.58 V (1.23, 1.17 and 1.58 V in the CI run of commit 4ada63a). Crossings run: the fast, cold, 1.98 V crossing gives 1.15 V and 1.49 V at code 0, and the highest open switch gate-drain voltage of any crossing is 1.53 V (ff_hot_rc_high).
   * - 8
     - ss_cold: slow mirror wake-up and a slow buffer gate bias stretch the start-up.
     - medium
     - IREF of 100 uA, a small mirror with a kick capacitor from ENB, Rb (Cc + Cin) of 3 ns or less.
     - wake at ss_cold and ss_hot, code 7; the bias bench's wake-up time and IREF pin at every corner.
     - CI run of commit 4ada63a: start-up 12.3 ns at ss_cold and 13.5 ns at ss_hot, code 7. The bias bench, which wires the leaves itself, reads the wake-up as the current into lo_core's ITAIL pin: 3.7, 3.7, 1.3 and 3.2 ns at tt, ss_cold, ss_hot and ff_hot, with the IREF pin at 0.41 V at ss_cold. Earlier, CI run, code 7: bias wake-up 2.5 ns and start-up 11.6 ns at ss_cold, 1.0 ns and 12.9 ns at ss_hot. IREF pin 0.40 V at ss_cold. The bias wake-up is now the current of lo_bias's two tail cascodes, which settles before the core's mirror gate has charged (the core's own tail diode gave 4.5 ns at ss_cold before the benches stopped probing core devices). The wake bench has IREF on from t = 0, so its wake-up time is shorter than a start with IREF switched on with EN (3.9 ns at ss_cold in the bias testbench).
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
     - The bias bench at every corner: each output held at its running voltage and moved 0.1 V toward VDD, with the row mirror_compliance (at most 0.5%). Device margins cannot be read from an extraction.
     - CI run of commit 4ada63a: compliance 0.11, 0.20, 0.29 and 0.09% at tt, ss_cold, ss_hot and ff_hot, IBUF the worse output. The cascode gates now come from a replica branch (design notes, lo_bias), after the buffer's cascode was found in triode at ff_hot_low (crossings below). Before that change, review run, bottom devices (reference, tail, tail, buffer): 0.218, 0.192, 0.192, 0.176 V at ss_cold and 0.298, 0.317, 0.317, 0.310 V at ff_hot; cascodes in the same order: 0.620, 0.205, 0.205, 0.065 V at ss_cold and 0.171, 0.407, 0.407, 0.316 V at ff_hot (extracted core). CI run: least bottom margin 0.123 V at ss_hot. The buffer's cascode has the least margin of any mirror device, 0.065 V at ss_cold and 0.032 V at ss_hot.
   * - 12
     - ff_hot: minimum-length PMOS powered in sleep leak 80 nA per um.
     - low
     - Every PMOS powered or biased in sleep is 0.35 um long.
     - sleep_current at ff_hot, codes 0 and 7.
     - CI run: 0.0029 uA at both codes. CI run of commit 4ada63a: 0.0034 uA.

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
     - CI run: every wake and bias_op row is measured on the extracted core, at every corner and seed (startup 12.9 ns and swing 714 mV at worst, mirror_margin 0.123 V at ss_hot, itail_ua 199.3 to 202.9 uA). Since lo_bias and lo_buffer were drawn every block is probed by nets (finding 21).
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
     - CI run of commit 4ada63a: the clean estimate is -120.8 to -121.9 dBc/Hz. Cutting the tail to under a third (tail_copies_long) raises it by 12.2 dB at ss_hot and is caught at ss_hot (-108.6 dBc/Hz) and ff_hot (-109.2 dBc/Hz), while the loop gain at code 4 stays at 1.23 or more. The fault lies close to where code 7 stops at the hot corners (section below), as any tail cut deep enough for 3 dB must.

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
     - The fll bench's accuracy row over targets every 5 MHz on every corner's table, and the fine bench's (B, F) points. CI run of commit f273d02: band_bottom (signoff/lo_iq.toml, ff_hot, B = 7, F = 63) runs at 0.891 GHz, under 0.90 GHz. Only lo_fine's open capacitance left the core's fixed MIM (units from 20.25 to 19.59 um), and tune at F = 0 lies within 0.04% of the curve before lo_fine at every code at tt and ff_hot (design notes, lo_fine). The fll bench is not built yet (calibration_accuracy, lo_fll).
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
     - The faults check and the wake rows with all three leaves extracted. CI run of commit 9136061: tail_copies_long patches ip/lo_bias_sch.py, ip/lo_bias.sch and layout/lo_bias.tcl, is built with ``make -B netlists layout``, which also rebuilds the joined extraction that the run simulates, and is caught on lo_bias's extraction. Every wake row is met at every corner and seed on the three extractions, and every probe of lo_bias and lo_buffer is a net (the buffer's tail by its label).
   * - 22
     - A transistor sweep of all 64 fine codes takes about 190 CPU-minutes for four corners, more than CI's whole budget.
     - high
     - CI runs fine codes on transistors only at F = 0, 1, 31, 32, 62 and 63 at B = 0 and 7, each its own job. Range, step and monotonicity are judged on the model's tables, and the full sweep is a make target.
     - The CI wall time, recorded in the README at each landing. CI run of commit f273d02: the fine bench runs the twelve (B, F) points at each corner, each its own job through the row's ``at`` (fine_points, band_bottom), and the fine_model bench judges range, step and monotonicity on the model's f(B, F) tables (1.30 coarse steps or more, 0.098% at most, no step that fails to lower f), held to those points within 0.26%. ``make fine-sweep`` ran all 512 points on transistors in 15.1 minutes on 4 cores at commit c1fafe5, with the same verdict on step and monotonicity (design notes, lo_fine). The CI run took 502 s. Drawing lo_bias and lo_buffer alone took CI from 1095 s to 2073 s, mostly through the extractions (one transistor a finger) and the tail fault's slow codes, and wider fingers in lo_bias, shorter runs and the configurations run side by side brought it to 1546 s at commit 4ada63a. With each drawn device's fingers joined into one instance, a whole-circuit wake run takes 16.6 s against 85.3 s from Magic's netlist with every figure unchanged (design notes, extraction), and the CI run of commit 9136061 took 245 s.

Findings of the review of the quadrature plan
---------------------------------------------

With lo_core, lo_bias and lo_buffer drawn, the plan for lo_fine, lo_div2 and
lo_prescale was reviewed where the new blocks meet the drawn ones, from the
landed netlists and results, by reading and hand calculation. The numbering
follows the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and status
   * - 23
     - A diode of the divider's own on IREF takes about a tenth of the reference whenever the divider runs, so ITAIL falls to 1.8 times IREF, the tank amplitude differs by about 10% between calibration and reception, and in sleep the diode lifts the pin and nearly uses the sleep limit in the reference's 1 MΩ.
     - high
     - lo_bias gains a third cascoded output, IDIV, 100 uA while EN is high, as a fifth unit in its common-centroid rows; nothing else takes current from IREF.
     - lo_bias's configuration, with the idiv_ratio row, and IDIV in the mirror_compliance row. CI run of commit f273d02: IDIV is 0.996 to 1.002 times IREF (signoff/lo_bias.toml, SIGNOFF PASS, DRC and LVS clean), the largest change of the three outputs for 0.1 V toward VDD is 0.40% (IBUF, ss_hot), and ITAIL over IREF is unchanged at 1.989 to 2.003. The bias bench loads IDIV with a stand-in for the divider's diode. iq's supply current at both CALEN states and lo_iq's sleep row are not built yet (lo_div2, lo_iq).
   * - 24
     - A CML divider with too weak a clock free-runs near its band with its latches 90° apart, and a symmetric divider with no seed can rest at I = Q = 0, while every amplitude and phase row passes.
     - high
     - A row in iq counting 20 rising edges of I in the last 40 cycles of LOP, with the master latch seeded, and div_range through lo_buffer's output resistance with the real loads.
     - Not built yet (lo_div2, lo_iq).
   * - 25
     - At 85 s a whole-circuit run on Magic's one-transistor-a-finger extractions, the new rows need 90 to 120 CPU-minutes and take CI past its budget.
     - high
     - Each drawn device's fingers are joined into one instance with ``mult=N m=N``; the quadrature run at a tenfold tighter step becomes a make target; each configuration gets cores by its jobs.
     - ``make layout`` builds build/joined/CELL.spice from each layout (layout/extract.tcl, layout/join.py, tests/test_join.py), and every configuration names it as ``extracted``. The wake bench at tt, code 7 took 16.6 s joined against 85.3 s from Magic's netlist with every figure within 0.02% (design notes, extraction). The Makefile gives lo.toml every core, lo_iq.toml four and the drawn blocks two each. CI run of commit f273d02: 502 s. The quadrature run is not built yet (lo_div2).
   * - 26
     - At F = 32 every code runs about 2% lower, the weakest code's loop gain falls by a few percent, and the tail_copies_long fault at 0.82 um is caught by a dead code instead of by the estimate.
     - medium
     - The fault is stepped again at F = 32 in the landing that moves the specification's benches there.
     - The faults check. At 0.82 um and F = 32, code 7 stopped at ss_hot and ff_hot (model bench on a patched copy at commit c1fafe5). Stepped to 0.80 um (the third table below). CI run of commit f273d02: caught by 3.2 dB, -108.8 dBc/Hz at ss_hot, with every code oscillating at every corner.
   * - 27
     - MOS varactors switched by logic levels rest near 0 V across, where their C-V curve is steepest, so the tank's swing sweeps them and 10 mV of logic supply moves the LO by a whole fine step.
     - medium
     - lo_fine is MIM units switched by nfet_01v8, as the coarse bank.
     - ip/lo_fine.sch, 63 MIM units a side in binary bits, each unit with its own switch cell. CI run of commit f273d02: the fine_q row gives each bit's Q at 44 or more (ss_hot), the fine bench's points and the model's tables give steps of at most 0.098% with none that fails to lower f, and fine_model_error is 0.26% at most. The fine points at code 7, F = 62 and 63, run under the divider's 0.80 GHz at the slow corners (signoff/pending, fine_points).

Findings on the built oscillator
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and status
   * - 28
     - Code 0, every corner: the tail diode's flicker, times 30, reaches the phase through pushing (-104.9 dBc/Hz at ff_hot, model, commit e4eb138).
     - high
     - Filtered tail gate, bypassed until the swing settles.
     - phase_noise, with the tail term: -117.8 dBc/Hz, commit 8fd30eb.
   * - 29
     - Power-up with EN high, a late reference or a sleep across the bypass's closing left TGATE below the diode (61.5%, extracted).
     - high
     - Bypass timed from the tail's wake, via a Schmitt trigger.
     - make wake-cases, 14 rows met, 9e21172.
   * - 30
     - EN high, reference sinking through a supply ramp: the bypass opened below the supply's range, TGATE left up to 235 mV under the diode (extracted).
     - high
     - TGATE-ITAIL comparators reclose the bypass.
     - make ramp-cases, 80 cases met, cf2872c.

The model-figure fault
----------------------

The fault tail_copies_long draws lo_bias's two tail copies, MT1 and MT2, at
L = 0.80 um while the reference MREF, the buffer copy MB and the divider copy
MDIV keep 0.4 um.
Lengthening the output devices of a mirror for output resistance, while the
reference keeps its length, is a common slip when a bias block is tuned by
hand. Every copy keeps the reference's width and still biases, and nothing on
the sheet looks asymmetric. The patch changes the generator, the schematic
and the layout script's size table alike (tests/faults/tail_copies_long.patch),
and the fault's entry in signoff/lo.toml rebuilds the netlists and layouts
and reruns phase_noise at every corner on lo_bias's extraction.

The slip was chosen from the model's own figures. The estimate goes as the
noise current at the tank over the square of the swing and of the tank's
susceptance slope, so the tank's loss cancels and only the swing, the noise
and the capacitance move it. A halved tail or a lost mirror column moves it
by only about 4.5 dB (finding 17). Loss alone would need about 70 Ω per side
of real resistance on the tank, which no single plausible slip inside a leaf
provides, since a resistance reached through a capacitor cannot load a side
below 2/(ωC). Noise injected without loss (the buffer's tail drain on TP) gave
about 4 dB. These were tried as model bench runs on copies outside signoff.
The tail length was then stepped on copies of the wide-finger mirror, each at
ss_hot and ff_hot (``signoff sim signoff/lo.toml model``):

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - L (um)
     - ss_hot (dBc/Hz)
     - ff_hot (dBc/Hz)
     - Loop gain, code 7, ss_hot
     - Code 7 start-up, ss_hot
   * - 0.82
     - -109.0
     - -109.6
     - 1.10
     - 201 ns
   * - 0.83
     - -108.6
     - -109.2
     - 1.08
     - 246 ns
   * - 0.84
     - code 7 stops
     - -108.8
     - 1.06
     - none
   * - 0.85
     - code 7 stops
     - code 7 stops
     - 1.04
     - none

The table above is from the first drawn buffer, where 0.83 um was chosen.
Once the buffer's tail was cascoded, its wider pair loads the tank more, and
at 0.83 um code 7 no longer started at ss_hot and ff_hot within the model
bench's 300 ns rerun. The length was stepped again on the cascoded buffer,
on the three extractions (``signoff sim signoff/lo.toml model`` on patched
copies):

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - L (um)
     - ss_hot (dBc/Hz)
     - ff_hot (dBc/Hz)
     - Loop gain, code 7, ss_hot
     - Code 7 start-up, ss_hot
   * - 0.78
     - -110.4
     - -111.1
     - 1.16
     - 123 ns
   * - 0.80
     - -109.6
     - -110.3
     - 1.12
     - 160 ns
   * - 0.81
     - -109.2
     - -109.9
     - 1.10
     - 189 ns
   * - 0.82
     - -108.8
     - -109.5
     - 1.08
     - 230 ns

At 0.82 um every code oscillates at every corner, the loop gain at code 4 is
at least 1.23, and the estimate is 3.2 dB past the limit at ss_hot. Any tail
cut that reaches 3 dB leaves code 7 near the edge of starting at the hot
corners, because the estimate reaches about -109 dBc/Hz only as the weakest
code's loop gain falls to about 1.1. Code 7 then starts in about 230 ns,
which the model bench covers by rerunning a slow code for 300 ns. A dead
code would still fail the row, as a finite failing value, but for the wrong
reason.

With lo_fine in lo_top and the specification's benches at F = 32, every code
runs about 2% lower, where the coil's parallel resistance is lower, and the
weakest code's loop gain falls with it (finding 26). At 0.82 um code 7 no
longer started within 300 ns at ss_hot and ff_hot, so the fault was caught by
a dead code. The length was stepped a third time, on the three extractions
and lo_fine's schematic at commit c1fafe5 (``signoff sim signoff/lo.toml
model --corner ss_hot,ff_hot`` on patched copies):

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - L (um)
     - ss_hot (dBc/Hz)
     - ff_hot (dBc/Hz)
     - Loop gain, code 7, ss_hot
     - Code 7 start-up, ss_hot
   * - 0.78
     - -109.65
     - -110.51
     - 1.12
     - 165 ns
   * - 0.80
     - -108.82
     - -109.66
     - 1.08
     - 245 ns
   * - 0.82
     - code 7 stops (-108.69 at code 6)
     - code 7 stops
     - 1.04
     - none

The fault now draws the tail copies at 0.80 um, the only length of the three
that is caught by 3 dB or more (3.18 dB at ss_hot) with every code running.
Code 7 at ss_hot starts in 245 ns, so the margin on both sides is thin, as
before. At tt and ss_cold the same copy reads -112.7 and -115.0 dBc/Hz with
every code running, and the faults check of the CI run of commit f273d02
gave the same four figures.

The tail filter in lo_core changed how the fault is caught. With the tail
copies long, the diode sits at 0.71 to 0.77 V instead of 0.87 to 0.93 V,
where Mfilter's resistance is in the gigaohms, so leakage into the filtered
gate holds it above the diode and gives back part of the lost tail current:
by 9.7 mV at tt, 7.5 mV at ff_hot and 0.8 mV at ss_hot in the operating
point of the faulty extracted netlists (a run outside sign-off at commit
1ab36d0). In
the faults check of ``signoff run signoff/lo.toml`` at commit 8fd30eb the
fault is caught at ss_hot, where code 7 no longer settles within 300 ns on
the transistors (the model puts it at -109.0 dBc/Hz), and at ff_hot by the
estimate, -111.2 dBc/Hz against -112. At tt and ss_cold it reads -114.0 and
-115.6 dBc/Hz.

Corner crossings
----------------

The corners that CI runs pair slow devices with high passives and fast devices
with low ones. The crossings below, which the specification's ranges allow and
CI leaves out, were run by ``make crossings`` (``signoff run
build/review/crossings.toml``), first on the schematic after the frequency
settling fix, again once lo_core was drawn, again at commit 4ada63a with
all three blocks drawn, and last on the circuit of commit 9136061, with the
buffer's tail cascoded and each drawn block simulated from its extraction
with its fingers joined. The figures below are from the last run. Its
configuration holds the rows band, startup and swing with the specification's
limits, and the project's own rows switch_stress, pair_stress,
mirror_compliance, tail_compliance and freq_settle, and takes its cells and
benches from signoff/lo.toml, so it runs on the same view: lo_core, lo_bias
and lo_buffer from their extracted layouts (capacitance only) with the NPG
coil model. Every row was met in the last run (SIGNOFF PASS).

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
   :widths: 16 6 10 10 10 12 10 12 10

   * - Crossing
     - Code
     - Start-up (ns)
     - Swing (mV)
     - Frequency (GHz)
     - Frequency settling (ns)
     - Pair gate-bulk (V)
     - Open switch gate-drain (V)
     - Supply (mA)
   * - ff_hot_low
     - 0
     - 21.6
     - 698
     - 1.065
     - 34.4
     - 1.12
     - 1.25
     - 8.43
   * - ff_hot_low
     - 7
     - 21.4
     - 665
     - 0.868
     - 38.3
     - 0.93
     - none open
     - 8.31
   * - ff_cold
     - 0
     - 24.2
     - 711
     - 1.068
     - 37.2
     - 1.14
     - 1.49
     - 8.86
   * - ff_cold
     - 7
     - 24.6
     - 707
     - 0.870
     - 39.4
     - 0.94
     - none open
     - 8.58
   * - ss_cold_rc_low
     - 0
     - 22.9
     - 651
     - 1.129
     - 33.9
     - 1.16
     - 1.19
     - 8.25
   * - ss_cold_rc_low
     - 7
     - 23.1
     - 631
     - 0.927
     - 35.3
     - 0.99
     - none open
     - 8.12
   * - ff_hot_rc_high
     - 0
     - 22.4
     - 780
     - 1.015
     - 36.3
     - 1.11
     - 1.52
     - 8.81
   * - ff_hot_rc_high
     - 7
     - 22.1
     - 747
     - 0.821
     - 39.7
     - 0.93
     - none open
     - 8.63

The tune bench gave these frequencies, in GHz. Every crossing has at least
three codes in the 0.90 to 1.00 GHz band, against the band row's one.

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
     - 1.065
     - 1.030
     - 0.997
     - 0.968
     - 0.940
     - 0.914
     - 0.890
     - 0.868
     - 4
   * - ff_cold
     - 1.068
     - 1.033
     - 1.000
     - 0.970
     - 0.942
     - 0.916
     - 0.892
     - 0.870
     - 4
   * - ss_cold_rc_low
     - 1.129
     - 1.094
     - 1.060
     - 1.030
     - 1.001
     - 0.975
     - 0.950
     - 0.927
     - 3
   * - ff_hot_rc_high
     - 1.015
     - 0.981
     - 0.948
     - 0.919
     - 0.891
     - 0.866
     - 0.842
     - 0.821
     - 3

The bias bench gave the compliance of lo_bias's outputs (the change of each
current when its node moves 0.1 V toward VDD from its running voltage), the
currents and the wake-up, and the tails bench the compliance of the core's
and the buffer's tails (the same for 0.1 V toward VSS).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 14

   * - Crossing
     - ITAIL compliance (%)
     - IBUF compliance (%)
     - Core tail compliance (%)
     - Buffer tail compliance (%)
     - ITAIL (uA)
     - IBUF (uA)
     - IREF pin (V)
     - Bias wake-up (ns)
   * - ff_hot_low
     - 0.14
     - 0.38
     - 0.58
     - 0.68
     - 200.9
     - 100.2
     - 0.66
     - 2.7
   * - ff_cold
     - 0.09
     - 0.10
     - 0.24
     - 0.49
     - 201.5
     - 100.6
     - 0.81
     - 4.2
   * - ss_cold_rc_low
     - 0.13
     - 0.17
     - 0.59
     - 0.88
     - 199.8
     - 99.7
     - 0.41
     - 4.2
   * - ff_hot_rc_high
     - 0.08
     - 0.10
     - 0.34
     - 0.49
     - 202.3
     - 101.0
     - 1.01
     - 1.8

In the run before lo_bias and lo_buffer were drawn, with lo_bias's first
cascode bias, the buffer's cascode sat 0.056 V inside triode at ff_hot_low
and no row covered the cascodes. That case led to the replica cascode bias
and the mirror_compliance row, which ff_hot_low now meets at 0.38%, the worst
of the crossings. The run before this one, at commit a38ae45, found the
buffer's tail at 1.003% at ss_cold_rc_low, which led to the longer first
level-shift strip (design notes, lo_buffer).
