Design notes
============

Failures met while the first transistor cut was designed, each with its cause
and the change that mended it. Block figures come from the block testbenches
run while each leaf was designed (schematic, with ideal stand-ins for the
neighbouring blocks); whole-circuit figures come from ``signoff run
signoff/lo.toml`` on the schematic.

lo_core
-------

Open bank switch overstressed while waking
   Symptom: at ff_hot, code 0, the gate-drain voltage of the bit 2 switch
   reached 2.11 V in the first 40 ns after enable.

   Cause: in sleep the return follower had no load, so its source (the return
   net RET2) crept up to 1.59 V through subthreshold current. The open nodes
   then started high and were pulled down only slowly by the weak sink.

   Fix: the follower's gate is driven by Bk NOR ENB, and an ENB switch pulls
   each return net to VSS in sleep, so the open nodes settle from below. The
   follower was widened to 2 um, the sink raised to about 10 uA and the return
   resistors cut from 30 kΩ to 21 kΩ. The peak is now 1.61 V.

Large drop across the power-down switch
   Symptom: 0.37 V across the power-down switch (W = 96 um) at ss_hot.

   Cause: with its gate at VDD above the tail, the switch works as a source
   follower that cascodes the tail.

   Fix: W = 192 um brings the drop to 0.16 to 0.18 V, leaving the tail 0.33 V
   or more above Vdsat. The cascoding was kept, because it holds the tail's
   Vds steady.

Closed switches too lossy
   Symptom: the bit 2 switch had 25 Ω on resistance at ss_hot, a Q of about 12
   against the 30 that the loaded-tank budget assumes.

   Fix: all three switches widened 2.5 times (bit 2 is now 120 um), with the
   fixed and bank capacitors re-tuned.

First cut 2% high in frequency
   Symptom: code 4 ran at 0.965 GHz at tt.

   Cause: the bank had been sized from a small-signal estimate, and the
   transient runs about 1% above it.

   Fix: the fixed MIM was reduced until code 4 ran at 0.949 GHz in the core's
   own transient bench.

lo_bias
-------

IREF pin pulled up in sleep
   Symptom: a sleep-current estimate near 2 uA with the reference off, against
   the 2 uA limit for the whole IP.

   Cause: the bench's reference sink keeps its 1 MΩ Norton resistance in sleep.
   A pull-up on any node with a DC path to the IREF pin drives 1.8 to 2 uA
   through it.

   Fix: an NMOS switch gated by EN (MSW) sits between the mirror's gate net and
   the pin, and only nodes on the mirror's side of it are pulled up. With MSW
   shorted the block draws 1.98 uA in sleep at ff_hot; with it, 1.5 nA.

Low-threshold bottom devices could not be biased at ff_hot
   Symptom: no cascode resistor gave both 0.1 V of bottom margin and a
   saturated reference cascode at ff_hot.

   Cause: in the reference branch the mirror's Vsg equals the bottom Vsd plus
   the cascode Vsd, and a pfet_01v8_lvt there has only 0.44 V of Vsg against
   0.32 V of Vdsat.

   Fix: pfet_01v8 bottom devices with pfet_01v8_lvt cascodes, the resistor
   turned round so that the cascode gate sits above the mirror gate.

First sizing left the cascodes in triode
   Symptom: output cascodes in triode at tt and the slow corners, 0.03 V of
   bottom margin at ss_hot and the IREF pin at 0.29 V at ss_cold.

   Cause: 16 um bottom devices needed 1.32 V of Vsg at ss_cold.

   Fix: 48 um bottom devices and 32 um cascodes.

Slow wake-up and kick overshoot
   Symptom: 4.6 ns from EN to 90% of ITAIL at ss_cold without help, because
   the mirror gate slews down from VDD. A 13.5 um kick capacitor from ENB to
   the gate overshot ITAIL by 54% at ff_hot.

   Fix: an 11 um kick capacitor gives 3.9 ns at ss_cold with under 1%
   overshoot.

lo_buffer
---------

Tail starved
   Symptom: 1.75 mA of tail current with the tail node at 0.2 V.

   Cause: the gate bias sat only 0.1 V above the tail's gate.

   Fix: a larger level-shift resistor between IBUF and the tail's gate.

Slow gate-bias wake-up
   Symptom: the output took 10 to 13 ns to reach 90% of its amplitude with the
   input already running.

   Cause: the 100 uA from IBUF must charge both coupling capacitors, the gates
   and the tail's gate, about 0.8 pC.

   Fix: a smaller pair (40 to 24 um) and smaller coupling capacitors (9 to
   7 um), which gave 6 to 9 ns.

Tail 5 to 12% below twenty times IBUF
   Cause: the diode ran at about 0.9 V of Vds against the tail's 0.3 V.

   Fix: a poly resistor in the diode's drain brings its Vds close to the
   tail's.

IBUF above the bias mirror's compliance
   Symptom: the IBUF pin sat at 1.27 V at ss_cold and ss_hot, while lo_bias's
   cascoded output holds its current only up to about 1.0 V at 1.62 V.

   Cause: the pair's Vgs (about 0.98 V with body effect at ss_cold) plus the
   tail's Vds set the gate bias, and the gate bias is the IBUF pin.

   Fix: a low-threshold pair (nfet_01v8_lvt), tail units of 8 um for a lower
   gate voltage and Vdsat, a smaller level shift, and the diode's drain
   resistor re-tuned. The pin is now 1.07 V at ss_cold, where the bias
   operating-point bench shows IBUF at 99.2 uA with its cascode 0.065 V above
   Vdsat.

Benches
-------

Open-node drift read from partial cycles
   Symptom: the wake bench reported 14 mV of drift between the last two 20 ns
   windows of the open bank nodes at ff_hot, code 0, which looked like
   pumping.

   Cause: a plain sample mean over a window holding a fraction of a cycle of a
   0.4 V swing, on the simulator's uneven time grid.

   Fix: the mean is a time integral over whole cycles of the output. The
   drift is now 0.3 mV.
