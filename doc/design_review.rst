Design review
=============

The plan was reviewed before any circuit was designed, against the
specification and the plan alone. Each finding below was shown by a failing
case, the plan was changed, and the table names the test or run that covers
the fix and where it stands. "CI run" means ``signoff run signoff/lo.toml``
on the schematic netlists, as ``make check`` runs it; "review run" means
``make review``. Every figure here is from the schematic with the NPG coil
model; nothing has been extracted yet.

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
     - CI run, tune at tt: f0 to f7 are 1.077, 1.041, 1.009, 0.979, 0.950, 0.924, 0.900 and 0.877 GHz, code 4 in band. Three codes in band at tt, ss_hot and ff_hot, four at ss_cold. The model's test is not built yet.
   * - 2
     - The bank's return wired to VDD leaves sleep current at leakage, so a fault aimed at sleep_current is never caught.
     - high
     - The fault fails band_centre instead.
     - The ``bank_return_vdd`` fault, a patch under tests/faults that moves the return resistors' far ends to VDD.
     - CI run: caught, code 4 runs at 1.079 GHz (code 0's frequency) against 0.90 to 1.00 GHz; the clean copy gives 0.950 GHz.
   * - 3
     - A tenfold slip of the pair's length stops the oscillator, so the model bench crashes and nothing is caught.
     - high
     - A slip that moves a model figure past its limit while the oscillator still runs, and a model bench that prints a finite failing value for a dead circuit.
     - A fault on a model row.
     - Not built yet; listed in signoff/pending.
   * - 4
     - tt, code 4: an LC-only model reads 2 to 3.4% above the transistors, and each large-signal effect uses most of the 1%.
     - high
     - The model solves Im Y = 0 with the coil network and the blocks' admittance from .ac, then applies a large-signal correction from a block run at full swing.
     - model_frequency at every corner and the model's known-answer tests.
     - Not built yet; listed in signoff/pending. The core's own transient ran about 1% above a small-signal estimate, so the correction's sign is upward here.
   * - 5
     - ss_hot, code 7: the loaded tank is about 90 Ω, so loop gain and start-up margin fall.
     - medium
     - 30 mS per pair device at ss_hot, a 6 mA tail, fast bias wake-up.
     - wake at ss_hot, code 7.
     - CI run: 14.6 ns start-up and 872 mV output at ss_hot, code 7. The pair's gm at ss_hot is 29.4 mS at 2.88 mA (core testbench). The model's figures for this case are not built yet.
   * - 6
     - tt, code 0: a mirror-biased buffer pair's mean current grows with the tank swing, and the supply reaches 9.9 to 13.3 mA.
     - high
     - The buffer's two devices share a tail mirrored from IBUF.
     - supply_current at tt, codes 0 and 7, with the buffer's mean current.
     - CI run: 8.44 mA at code 0 with the buffer at 2.02 mA, 8.35 mA at code 7 with the buffer at 1.98 mA.
   * - 7
     - ff_hot, code 0: the pair's gate-bulk voltage and an open switch's gate-drain voltage reach about 2.4 V.
     - medium
     - The pair's p-well tied to its common source; open switch nodes held near 1 V.
     - wake at ff_hot, code 0, printing the stress voltages; the rows switch_stress and pair_stress.
     - CI run, ff_hot, code 0: pair gate-bulk 1.28 V, pair gate-drain 1.22 V, open switch gate-drain 1.61 V. The fast, cold, 1.98 V crossing has not been run yet.
   * - 8
     - ss_cold: slow mirror wake-up and a slow buffer gate bias stretch the start-up.
     - medium
     - IREF of 100 uA, a small mirror with a kick capacitor from ENB, Rb (Cc + Cin) of 3 ns or less.
     - wake at ss_cold and ss_hot, code 7, with the bias wake-up time; the IREF pin at ss_cold.
     - CI run: bias wake-up 4.5 ns and start-up 13.0 ns at ss_cold, 3.8 ns and 14.6 ns at ss_hot. IREF pin 0.40 V at ss_cold. The wake bench has IREF on from t = 0, so its wake-up time is shorter than a start with IREF switched on with EN (3.9 ns at ss_cold in the bias testbench).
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
     - Not built yet; listed in signoff/pending.
   * - 11
     - A textbook cascode bias left the mirror's bottom devices in triode.
     - low
     - Bottom pfet_01v8 with pfet_01v8_lvt cascodes and a resistor between the gate nets, for Vsd of Vdsat + 0.1 V or more.
     - bias_op at every corner, printing each mirror device's Vds - Vdsat; the row mirror_margin.
     - Review run, bottom devices (reference, tail, tail, buffer): 0.218, 0.191, 0.191, 0.176 V at ss_cold and 0.298, 0.317, 0.317, 0.310 V at ff_hot; cascodes in the same order: 0.620, 0.204, 0.204, 0.065 V at ss_cold and 0.171, 0.404, 0.404, 0.316 V at ff_hot. CI run: least bottom margin 0.123 V at ss_hot. The buffer's cascode, at 0.065 V, has the least margin of any mirror device.
   * - 12
     - ff_hot: minimum-length PMOS powered in sleep leak 80 nA per um.
     - low
     - Every PMOS powered or biased in sleep is 0.35 um long.
     - sleep_current at ff_hot, codes 0 and 7.
     - CI run: 0.0027 uA at both codes.

The start-up bench's convergence was checked by a review run of wake at tt,
code 7 with reltol tightened tenfold (1e-4): start-up moved from 12.230 ns to
12.236 ns, 0.05%.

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
     - Each open node returns through about 21 kΩ of poly to a return net held near 1 V by a follower with a 10 uA sink, so the return can source and sink. In sleep the return is pulled to VSS.
     - Row switch_stress (peak over the whole run after enable) and the wake bench's switch_node_drift_mv (change of the open nodes' mean between the last two 20 ns windows, over whole cycles). CI run at ff_hot, code 0: 1.61 V peak, drift 0.3 mV. The nodes start from VSS at enable and settle within about 150 ns.
