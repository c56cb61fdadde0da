Design notes
============

Failures met while the oscillator was designed and lo_core was drawn, each
with its cause and the change that mended it. Block figures come from the
block testbenches run while each leaf was designed (schematic, with ideal
stand-ins for the neighbouring blocks). Whole-circuit figures come from
``signoff run signoff/lo.toml``, on the schematic before lo_core was drawn and
on its extracted layout (capacitance only) after, as each entry says.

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

Frequency still moving long after the swing had settled
   Symptom: a review run of wake at ss_cold, code 0, extended to 1.5 us and
   measured over 40 ns windows, had the frequency 790 ppm below its final
   value 20 ns after enable, 117 ppm below at 100 ns and within 10 ppm only
   after about 200 ns. With the wake bench's freq_settle_ns (10-cycle spans,
   100 ppm) the first cut gave 125 ns at ss_cold and 149 ns at ss_hot, both at
   code 0 (``signoff sim signoff/lo.toml wake --corner ss_hot --at code=0
   --samples 0``), against the 100 ns that the project holds it to.

   Cause: every open bank node starts from VSS at enable and charges through
   its return resistor, and its switch's junction capacitance moves the tank
   frequency as it goes. All three bits had 21 kΩ returns, so bit 2, with four
   times the capacitance of bit 0, settled with a time constant of about 49 ns
   at ss_cold against 13 ns for bit 0.

   First attempt: return lengths scaled to each bit's capacitance (20, 10 and
   5 um, about 20, 11 and 5.8 kΩ at tt). Code 0 then settled in 56, 64, 84 and
   46 ns at tt, ss_cold, ss_hot and ff_hot (the same wake run at each corner),
   which met the row by only 16% at ss_hot. Bit 2 still settled about twice as
   slowly as bit 0. The follower, at about 10 uA, has an output resistance of
   a few kΩ, and it feeds both returns of its bit in series with them.

   Fix, the second attempt: the follower's output resistance was cut. At
   ss_hot, code 0, on top of the first attempt and on edited copies of the
   core's netlist, a sink of about four times the current alone gave 65 ns, a
   follower four times wider alone 62 ns, and both 50 ns. Both, with the
   returns shortened to 14, 7 and 3 um (about 14, 7.7 and 3.8 kΩ at tt), gave
   40 ns, and that was kept. The sinks (W 0.42 um, L 1 um) now draw about
   50 uA each while running and the followers are 8 um wide. In ``signoff run
   signoff/lo.toml`` code 0 settles in 29.6, 34.6, 39.6 and 24.2 ns and code 7
   in 26.3, 27.7, 28.9 and 23.5 ns at tt, ss_cold, ss_hot and ff_hot. The cost
   is 0.1 mA of supply (8.54 mA at tt, code 0) and under 1% of swing (906 mV
   at ss_hot and 730 mV at ff_hot, code 0). Start-up moved by 1% at most and
   sleep current not at all, and the stress peaks fell a little (at ff_hot,
   code 0, the pair's gate-bulk voltage from 1.28 to 1.24 V and the open
   switch's gate-drain voltage from 1.61 to 1.60 V). Tightening reltol tenfold
   moved freq_settle_ns by one 10-cycle span at most (34.6 to 33.7 ns at
   ss_cold, 39.6 ns unchanged at ss_hot, code 0).

Phase noise of the tail mirror
   Symptom: once the model added the tail current's noise through frequency
   pushing, the phase-noise estimate at 1 MHz was -105.4, -111.3, -109.8 and
   -104.9 dBc/Hz at tt, ss_cold, ss_hot and ff_hot, each at code 0, against
   -112 dBc/Hz (``signoff sim signoff/lo.toml model`` at the four corners,
   commit e4eb138).

   Cause: the diode Mdiode (8 by 0.35 um) set the gate of the 30 tail copies
   directly, so its flicker noise reached the tail 30 times over with nothing
   to filter it. The tail current carried 1.17 nA/rtHz at 1 MHz, and 0.20
   nA/rtHz of that is the copies' own. The open bank switches turn that noise
   into frequency, because the swing reaches their junctions and the
   amplitude follows the tail current. The pushing was -6.4 MHz/mA at tt,
   code 0, with every switch open, and -0.37 MHz/mA at code 7.

   Fix: the copies' gate, TGATE, is taken from the diode through Mfilter, a
   pfet_01v8 of 0.42 by 20 um with its gate at VSS, which sits in weak
   inversion at 56 to 370 MΩ, with 0.3 pF of MOS capacitance on TGATE. A
   pair of switches, Mbypass_p (lvt, 4 um) and Mbypass_n (1.5 um), shorts the
   filter in sleep and for about 50 to 72 ns after enable, timed from ENB through
   93 kΩ, 0.6 pF and two inverters. The tail wakes through the bypass, and
   the gate is held only after the swing and CS have settled. The core's tail
   current now lags lo_bias's ITAIL: it passes 90% of its final value 8.5
   (ff_hot) to 24.5 ns (ss_cold) after enable in the model bench's bias deck
   (``signoff run signoff/lo.toml`` at commit 8fd30eb, extracted layouts),
   while ITAIL does so in 2.3 to 4.2 ns (the bias bench, same run). The
   bypass times (SETTLEB's midpoint 50 ns at ff_hot to 72 ns at ss_cold) and
   Mfilter's 56 to 370 MΩ (the device alone at each corner's diode voltage)
   come from runs outside sign-off, the first on the extracted layout. The tail
   current's noise at 1 MHz is now 0.19 to 0.20 nA/rtHz, the copies' own. In
   ``make check`` at commit 1ab36d0 the estimate is -118.2, -120.7, -119.3
   and -117.8 dBc/Hz, still at code 0. Start-up at ss_cold, code 7 went from
   26.3 to 28.6 ns, the worst freq_settle from 61.4 to 66.5 ns (ss_hot,
   code 0), and the supply current at tt from 8.56 to 8.57 mA.

   The figures of the five entries below come from exploration runs. The old
   extraction of lo_core was run with the new devices added as schematic
   devices, in ngspice directly, on the model bench's tt header with the
   other corners' kit files substituted.

Filter resistor noisier than its resistance
   Symptom: four pfet_01v8_lvt of 0.42 by 20 um in series (10 to 26 MΩ)
   left 0.59 nA/rtHz on the tail at 1 MHz at tt, where an ideal 10 MΩ left
   0.46 nA/rtHz.

   Cause: each device's gate capacitance to VSS shunts the inner nodes at
   1 MHz, so the device next to TGATE injects its thermal noise almost alone.
   More devices in series did not help (0.59 nA/rtHz with 16).

   Fix: one regular-threshold pfet_01v8 of 0.42 by 20 um with its body at
   VDD, whose body effect puts it in weak inversion at 56 to 370 MΩ. Its
   noise is below the tail copies' own.

Bypass too weak for the wake-up
   Symptom: with Mbypass_p at 2 um and Mbypass_n at 1 um, start-up at
   ss_cold, code 7 rose from 26.3 to 31.2 ns.

   Cause: at 1.62 V the n half barely conducts at the diode's 0.93 V, and the
   p half's resistance with the tail gates' capacitance slowed TGATE behind
   the diode.

   Fix: the p half at 4 um (lvt) and the n half at 1.5 um, which gave
   27.7 ns with the filter capacitor in these runs, and 28.6 ns on the drawn
   layout (``signoff run signoff/lo.toml`` at commit 8fd30eb).

Filter capacitance slowed the wake-up
   Symptom: with 1 pF on TGATE, start-up at ss_cold, code 7 rose from 26.3 to
   38.8 ns, and with 0.5 pF to 30.8 ns.

   Cause: through the bypass, ITAIL's 200 uA must charge the filter
   capacitor to the diode's 0.93 V as well as the copies' gates.

   Fix: 0.3 pF, enough to dilute the bypass's charge injection, which costs
   about 2 ns at ss_cold.

Tail gate offset when the bypass opens
   Symptom: with a p-channel bypass alone (8 um), TGATE was held 4.4 mV above
   ITAIL at ff_hot, code 0 once the bypass had opened, about 3% of the tail
   current. A p-channel dummy of 4 um driven the other way held it 3.3 mV
   below.

   Cause: the bypass gate's rising edge couples into TGATE, which only
   Mfilter's hundreds of megaohms can discharge, with a time constant of
   50 to 330 us.

   Fix: an n-channel half, whose falling gate offsets the p half's edge, and
   0.3 pF on TGATE. The held offset is -0.3 to +0.9 mV over the corners and
   codes 0 and 7 at the end of the wake run.

Tail gate pulled down in operation by its sleep switch
   Symptom: a 1 by 0.15 um NMOS from TGATE to VSS, gated by ENB, put TGATE
   2.9 mV below ITAIL in the operating point at ff_hot.

   Cause: its subthreshold leakage at 85 C, against Mfilter's resistance.

   Fix: the switch was removed. Mbypass_n holds TGATE to ITAIL in sleep, and
   Msleep pulls ITAIL to VSS.

Tail gate left behind the diode by the bypass timing
   Symptom: ``make wake-cases`` at commit a7bc5f1 (extracted layouts) found no
   oscillation 100 ns after a supply ramp of 1 ns or 2 us with EN tied to VDD
   (at most 1.8 uV, every corner, codes 0 and 7), and none 100 ns after EN
   with the reference switched on 60 ns after it. With the reference 40 ns
   late the output reached 59.1 (ss_cold) to 90.9% (ff_hot_low) of its settled
   amplitude. After a first wake, sleeps of 25 to 29.5 ns at tt, 35.5 to
   36.5 ns at ss_cold, 35 to 45 ns at ss_hot, 22 to 26 ns at ff_hot and 27 to
   34 ns at ff_hot_low left the second wake under 90% 100 ns after its edge,
   61.5% (376 mV) at worst, at ff_hot after 22.5 ns.

   Cause: the bypass was timed from ENB alone, through 93 kΩ and 0.6 pF. At
   power-up with EN high ENB never rose, so the bypass never closed. With a
   late reference it opened before the diode conducted. A sleep that ended
   while the RC node crossed the inverter's threshold closed it only long
   enough to pull TGATE toward the sleeping diode, and the next wake opened
   it again. Each time TGATE was left below the diode, and only Mfilter, at
   56 to 370 MΩ, could bring it back, with a time constant of 50 to 330 us.

   Fix: the bypass is timed from the tail's own wake. Mcopy, a 0.42 um copy
   of the diode, and the lvt mirror Mmirror and Mcharge charge TIMER (the
   same 0.6 pF) with about 10 uA once ITAIL conducts, and Mreset, gated by
   ENB, empties it in sleep. A Schmitt trigger on TIMER closes the bypass only
   once TIMER is below its lower threshold and opens it when TIMER passes the
   upper one, so a wake after any sleep that closed the bypass gets the full
   time from an empty timer. At power-up TIMER starts empty with the bypass
   closed, and a late reference only delays the timer's start. ``make
   wake-cases`` at commit 3939f7b met all 14 rows: 99.88% after a power-up
   (ss_hot, code 7, 1 ns ramp), 98.34% with the reference 60 ns late
   (ss_cold) and 99.98% after a short sleep (ss_hot, 35 ns).

   The bypass now opens 62 to 82 ns after enable (SETTLEB's midpoint in the
   wake bench at ff_hot and ss_cold) against 50 to 72 ns before. In the
   resleep bench TIMER falls below 0.1 V 3.2 to 5.7 ns after EN falls, and the
   bypass closes 4.0 to 7.9 ns after it (both from runs outside sign-off, on
   the extracted layout). In ``signoff run signoff/lo.toml`` at commit 3939f7b
   every row holds (start-up 28.6 ns at ss_cold, code 7, swing 619 mV,
   phase noise -117.8 dBc/Hz). The supply current at tt, code 0 rose from
   8.57 to 8.60 mA, the sleep current at ff_hot from 4.3 to 10.0 nA, and the
   worst frequency settling from 66.5 to 72.6 ns (ss_hot, code 0), with tt,
   code 0 from 34.0 to 64.2 ns. There the output runs up to 140 ppm above
   its final frequency until the bypass opens, and reaches it about 15 ns
   later (10-cycle spans of the same run's wake bench).

Tail gate offset from the Schmitt trigger's sharp edge
   Symptom: with the Schmitt trigger driving the two settle inverters, the
   tail gate's held offset rose to 2.15, 2.49 and 1.14 mV at ff_hot,
   ff_hot_low and tt, against 0.00, 1.49 and 0.33 mV for the RC timing (the
   resleep bench at code 7 after a sleep of 4 ns, and of 0 ns for the RC
   timing and for the attempts below, both circuits from their schematics,
   runs outside sign-off).

   Cause: the RC node had swept the first inverter slowly, so SETTLEB rose
   over nanoseconds and the p half's injection drained through the n half,
   which was still on. The Schmitt trigger's edge turns both halves off
   within a gate delay, too fast for that.

   Fix: a long p device in the SETTLEB inverter, which slows SETTLEB's rise.
   At 0.42 by 2 um the offsets were 1.64, 2.19 and 0.95 mV, and at 0.42 by
   4 um, kept, 1.12, 1.96 and 0.90 mV. On the extracted layout the wake bench
   holds TGATE 0.36 to 1.24 mV above ITAIL at the end of the run (codes 0 and
   7, four corners, runs outside sign-off at commit 3939f7b).

Tail gate left behind the diode by a slow power-up
   Symptom: ``make ramp-cases`` at commit 6963d25 (extracted layouts; EN tied
   to VDD and the reference sinking from the ramp's start) missed 90% of the
   settled wake 100 ns after the ramp's end in 48 of its 80 cases, and 400 mV
   in 30: every ramp of 10 us or more at every corner, and 4 us at all but
   ff_hot. After ramps of 50 us or more at tt, ss_cold and ss_hot, and after
   20 us in four of those six cases, there was no oscillation at all. TGATE
   was left up to 235 mV below the diode (ss_cold, code 7, 100 us). Ramps of
   0.2 and 0.6 us left it 1.5 to 61 mV above, with 100 to 111% of the settled
   amplitude and up to 10.35 mA at tt (code 0, 0.6 us).

   Cause: TIMER charges once ITAIL conducts, and with the reference sinking
   during the ramp that is long before VDD is in range. The Schmitt trigger's
   thresholds follow VDD, so the bypass opened while the supply still rose,
   the diode's voltage went on moving with it, and only Mfilter, at 50 to
   330 us, could bring TGATE after it. With the bypass open, TGATE also
   follows the tail node, which rises with the supply, through the 30 tail
   copies' gate-drain capacitance: in a schematic run of the shadow attempt
   below (tt, code 0, 0.6 us) TGATE climbed 38 mV over a diode that no longer
   moved.

   Fix: an agreement detector. Two comparators watch TGATE against ITAIL,
   each a pair of 4.8 and 6 um by 2 um in weak inversion on a tail copied
   from the diode; HIGH rises when TGATE is above ITAIL by 11 to 16 mV and
   LOWB falls when it is below by 12 to 19 mV (the agree rows of ``signoff
   run signoff/lo.toml``, extracted). LOW is LOWB's inverse, and either
   output empties TIMER through its own device, so the bypass closes again
   and reopens after the whole time once the two agree, whatever moved the
   diode or the gate. ``make ramp-cases`` at commit cf2872c met every case:
   at least 99.58% of the settled wake (ff_hot_low, code 7, 0.2 us) and
   611.2 mV, TGATE 0.1 mV below to 19.1 mV above the diode, and at most
   9.22 mA at tt.

Phase noise let onto the tail gate by the agreement detector
   Symptom: with the detector's first cut, LOW's TGATE device on the side its
   output is taken from, the model bench gave -114.14 dBc/Hz at ff_hot, code
   0, against -117.8, and -119.41 at ss_cold, where the stretch row had been
   met at -120.7 (``signoff sim signoff/lo.toml model`` on the extracted
   layout, before the first commit of the detector). The tail current's
   noise at 1 MHz rose from 0.20 to 0.365 nA/rtHz.

   Cause: a .noise run with each device's part (ff_hot, code 0) put the LOW
   pair's ITAIL device at 0.217 nA/rtHz and its TGATE device at 0.140, the
   HIGH pair's TGATE device at 0.045; with both TGATE devices' gates moved to
   a fixed copy of TGATE's voltage the total fell back to 0.200. Their gates
   carry the noise of the pair's shared source node and of LOW's
   high-impedance output onto TGATE, which only Mfilter holds.

   Attempts: a cascode on LOW's TGATE device, gate on VDD, left -114.14 dBc/Hz.
   A shadow of the filtered gate for the comparators, its own filter twice as
   long and its own half-size bypass, brought the tail's noise back to 0.200
   nA/rtHz but missed TGATE's climb with the tail node (above). Kept: each
   TGATE device drains into its load's diode, LOW's comparator with the wider
   device there and its output inverted: -117.42 dBc/Hz at
   ff_hot, -117.86 at tt, -119.10 at ss_hot and -120.49 at ss_cold, so every
   phase-noise row keeps its status at each corner. The rest, 0.205 to 0.215
   nA/rtHz against 0.200, comes through the pairs' source nodes; four times
   the tail current gave 0.211 at ff_hot in the same .noise run and was not
   taken.

Agreement thresholds spread by the comparators' gain
   Symptom: with pairs of four and five 1 by 1 um units and lvt loads of 1 by
   2 um, the thresholds ran from 5.0 mV at ff_hot to 13.3 mV at ss_cold, and
   with units of 1 by 2 um one of eight mismatch seeds at tt put a threshold
   at 3.5 mV (a DC sweep of the two comparators alone with an ideal 10 uA
   timer charge, schematic devices, outside sign-off).

   Cause: the output has to rise to the clearing device's threshold, and the
   short pairs' low gain turned that into an input step that moved with the
   corner; the small loads' mismatch reached the input.

   Fix: pairs of L = 2 um and loads of 2 by 4 um in strong inversion, whose
   mismatch reaches the input through their lower transconductance. Three and
   four fingers of 1.5 um gave 12 to 17 mV, single fingers of 4.5 and 6 um 15
   to 20 mV, and W 4.8 against 6 um, kept, 11 to 15 mV, with 9 to 17 mV over
   eight seeds at tt (the same sweep).

Start-up slowed by the detector's gates
   Symptom: with the detector, start-up at ss_cold, code 7 rose from 28.6 to
   30.8 ns (``signoff run signoff/lo.toml`` at commits 3939f7b and 9e21172,
   extracted), and from 26.9 to 28.8 ns on the schematic (``signoff sim
   --schematic``, the wake bench, outside sign-off).

   Cause: the pairs' and tails' gates add about 22 um2 of gate to each of
   ITAIL and TGATE, which the diode charges at every enable.

   Fix: none. Smaller pairs match worse (W 3.2 against 4 um at L = 1.5 um put
   one of eight seeds at 6.5 mV in the sweep above), and start-up still meets
   its 100 ns limit and 40 ns stretch.

Bypass reopened late by LOW's slow rise from sleep
   Symptom: with LOW = LOWB nor ENB, ``signoff run signoff/lo.toml`` at
   commit 8466d57 missed freq_settle at three points, 156.6 ns at ss_hot,
   code 0, against at most 100 ns.

   Cause: ENB held LOW low in sleep, but LOWB floated, and after each enable
   it rose only with the comparator's small net pull-up, so it was still low
   when the bypass first opened; LOW emptied TIMER and the bypass reopened a
   whole timer later.

   Attempts: SETTLE in place of ENB in the nor gate and on Mquiet_high, which
   held both outputs low while the bypass was closed, released them at the
   opening edge, where the comparators caught TGATE's own step and closed the
   bypass again and again (freq_settle 300 ns, the run's length, at tt and
   ss_hot, ``signoff sim`` on the extracted layout). Kept: Mhold_lowb, its
   gate on SETTLEB, holds LOWB at VDD while the bypass is closed, in sleep
   too, so LOWB starts from agreement when the bypass opens, and an inverter
   gives LOW. In ``signoff run signoff/lo.toml`` at commit 9e21172
   freq_settle is 32.1 to 66.1 ns (the most at ff_hot, code 0), against
   72.6 ns at most at commit 3939f7b, before the detector.

lo_core layout
--------------

The layout was drawn in two regions, the pair, tail and rings below and the
bank and fixed capacitors above. Unless an entry names another run, its
errors came from ``signoff run --only drc,lvs`` on a scratch configuration
of one region while it was drawn.

Band low after extraction
   Symptom: with the layout merged and the wire-load estimates taken out of
   the schematic, ``signoff sim signoff/lo.toml tune --corner tt`` on the
   extracted core put code 4 at 0.921 GHz, against 0.950 GHz on the
   schematic, and only three codes in band.

   Cause: extraction adds about 0.40 pF to each tank node, against the 30 fF
   that the schematic had estimated. Region A adds about 110 fF (the pair's
   drain strips over the CS bus and the crossing at the axis). Most of the
   rest is metal4 over metal3 under the MIM top plates (see the next entry).

   Fix: the fixed MIM units went from 21.26 um to 20.25 um a side (four a
   side). Code 4 is now at 0.951 GHz at tt on the extracted core, with four
   codes in band at every corner.

MIM units counted twice by extraction
   Symptom: a scratch cell holding one 21.26 um MIM, extracted by Magic,
   carried 40.4 fF from top to bottom plate beside the model's 920 fF.

   Cause: the kit's Magic technology puts the MIM's top plate on a plane of
   its own that is not in the plane order, so it is not a shield. Magic then
   counts metal4 over metal3 (84 aF/um²) across the whole top plate, which the
   MIM model already holds. About 138 fF of each tank node's capacitance to
   VSS, and most of its capacitance to the bank nodes, is this term.

   Fix: none in the layout. The band is tuned to the extraction as signed
   off. By hand, without the term, code 4 would sit about 2% higher (near
   0.97 GHz at tt), and every corner would still have codes in band. The case
   is listed in signoff/pending as a tool row.

Fixed capacitor larger than the generator allows
   Symptom: the schematic's 30.15 um fixed MIM units could not be drawn, since
   the kit's generator stops at 30 um a side.

   Fix: four equal units a side in place of two, with the same total
   capacitance (21.26 um, later 20.25 um after extraction).

Generator contacts one end of each finger
   Symptom: the pair and tail units' two gate fingers were not joined inside
   the generated cell at L = 0.15 um.

   Cause: the generator contacts each finger at one end only, alternating.

   Fix: the gates are joined by straps and buses drawn by the script.

Metal1 no larger than its contacts
   Symptom: met1.4 errors on every tap, and m1.6 (minimum area) on the sleep
   switch's lone gate contact.

   Fix: mcon is drawn 0.06 um inside metal1, and the lone contact is padded.

Contacts at ring corners and tap bars near poly contacts
   Symptom: licon.7 at the tap rings' corners, and licon.9 with psdm.5a where
   the pair's tap bars sat 0.55 um from its diffusion.

   Fix: ring contacts stop 0.12 to 0.2 um short of the ends, and the tap bars
   moved to 0.6 um.

Narrow via1 with metal ending at its edge
   Symptom: via.5a and met2.5 errors.

   Fix: both metals run 0.03 um past each end of a narrow via1.

Pocket stripe without a tap
   Symptom: nwell.4 on the n-well stripe around the pair's pocket.

   Fix: the stripe has an n+ tap tied to VDD.

Via4 on a MIM top plate
   Symptom: Magic's MIM contact rule (via3.1 with via3.4) flagged every unit
   where via4 was painted straight over the generator's contact.

   Fix: each top plate reaches its metal5 strap through metal4 tabs and via4
   in a 3 um gap between columns whose top plates face each other.

Generated cells placed by their bounding box
   Symptom: the bank's devices landed off their intended centres.

   Cause: magic::gencell places a cell by its bounding-box corner, not its
   origin.

   Fix: the script centres each placed instance's box on its target, which
   holds because the kit's cells are symmetric about their origin.

Bias row shorted to a supply jumper
   Symptom: LVS left the HOLD nets unmatched and showed extra gates on VSS.

   Cause: the bias row had grown past the VSS jumper at x = -38.3 um.

   Fix: the row's spacing was tightened.

Bottom-plate load on one side only
   Symptom: a_2 had 9 fF more than b_2 in extraction.

   Cause: the lines from the bias row ran only under the TP-side capacitors.

   Fix: they run equally under both halves. a_k and b_k now differ by under
   1.3 fF.

Fixed capacitors cut off after the retune
   Symptom: LVS found two fixed MIM bottom plates off VSS after the units
   shrank.

   Cause: the VSS straps to the bottom-plate sheet ended at a fixed x that the
   smaller sheet no longer reached.

   Fix: the straps end at an x worked out from the unit size.

Delay resistor's tap on its middle node
   Symptom: in the first layout of the filter's delay, drawn on a branch of
   its own, Rdelay1's guard-tap metal touched ENB_MID, the node between the
   two delay resistors. That is as the drawing was reported; the check that
   showed it was not kept.

   Cause: Rdelay1 and Rdelay2 stand side by side with butted guard taps, and
   Rdelay1's tap metal ran next to its own top contact.

   Fix: Rdelay1 is placed mirrored, so its tap metal faces away from
   ENB_MID. DRC and LVS of lo_core are clean (``signoff run
   signoff/lo_core.toml`` in ``make check`` at commit 1ab36d0).

Metal1 notches in the bypass timing block
   Symptom: the first cut of the timing block failed DRC with three m1.2
   errors in KLayout's deck and twelve met1.2 errors in Magic's (``signoff
   run signoff/lo_core.toml --only drc,lvs``), and LVS matched.

   Cause: the vertical routes from the drains of Mschmitt_n2 and Msettleb_p,
   and the via pad beside Mschmitt_nf's drain, sat 0.085 to 0.135 um from
   their contacts' metal1, past the end of the short jog that joined them.

   Fix: each jog covers its contact's whole height.

Metal1 notch under the agreement detector's p row
   Symptom: the first cut of the detector failed DRC with one m1.2 error in
   KLayout's deck and three met1.2 errors in Magic's at (45.45, 39.76), and
   LVS, PEX and the other rules passed (``signoff run signoff/lo_core.toml
   --only drc,lvs,pex``).

   Cause: the ring bar of Mload_high_d came down to the VDD rail 0.1 um from
   the via pad by which Mschmitt_nf's drain reaches the same rail, and the pad
   stands 0.03 um above the rail's edge.

   Fix: the rail is 0.55 um tall under the detector's p row, past the pad.

Nor gate's drains too close to its gate jumpers
   Symptom: the first cut of LOW's nor gate (commit 8466d57, since replaced
   by LOWB's hold and an inverter) failed DRC with eight m1.2, four
   m2.2, one m3.2 and one m3.6 errors in KLayout's deck (and Magic's alike),
   and LVS found LOW split in three (``signoff run signoff/lo_core.toml
   --only drc,lvs,pex``).

   Cause: p2 is mirrored, and its drain was taken from the strip that is its
   source after the mirroring; the n drains' via pads sat 0.125 um from the
   metal2 that joins each column's gates.

   Fix: p2's drain from its right-hand strip, and the n drains' pads 0.1 um
   higher. DRC and LVS pass.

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

IBUF cascode short of saturation at 1.62 V
   Symptom: with each output held at its running voltage and moved 0.1 V
   toward VDD, IBUF changed by 0.62 to 0.88% at ss_cold, ss_hot and
   ff_hot_low, against the 0.5% that the mirror_compliance row allows (the
   bias bench on the schematic, before the mend).

   Cause: the cascode gate sat a fixed 0.09 V (R1) above the mirror gate, so
   the bottom devices' Vsd was the regular-threshold Vsg less the
   low-threshold cascode's. The two thresholds move by about 0.04 V and
   0.17 V between ss and ff, so no R1 served both ss_hot (which needs a low
   cascode gate for bottom margin) and ff_hot_low (which needs a high one for
   cascode margin).

   Fix: the cascode gates come from a replica branch (RTOP, the
   low-threshold diode MBIAS, RSINK1 and RSINK2, and the enable switch MSINK).
   The bottom Vsd is then a resistor ratio of VDD less a low-threshold Vsg, so
   the low threshold cancels and the resistor corner drops out. The reference
   is a cascoded diode, MREF's gate taken from MREFC's drain. Bottoms are
   80/0.4 um and cascodes 96/0.5 um. The branch draws 22 to 44 uA. On the
   extraction with the wide fingers of the layout entry below (``signoff run
   signoff/lo_bias.toml`` and a scratch configuration of the four crossings)
   the worst compliance is 0.31%, IBUF at ff_hot_low, and the IREF pin sits
   at 0.41 V at ss_cold.

   Two attempts came first. Low-threshold bottom devices gave an ITAIL/IREF
   ratio of 2.13 to 2.26 at ff and 0.3 to 1.9% of compliance, because the
   reference cascode fell into triode. Wider cascodes on R1 reached 0.49% but
   slowed the wake-up to 5 to 10 ns, since 100 uA had to slew the cascode
   gates from VDD, and a kick on that net overshot ITAIL by 70 to 350%.

Bias wake-up slower on the extraction
   Symptom: 5.1 ns from EN to ITAIL within 10% at ss_cold on the first
   extraction, against 3.1 ns on the schematic.

   Cause: ENB fell more slowly under the kick plates and routing on a 2 um
   MIN, the gate net gained about 130 fF, and the cascode net was
   under-kicked at the slow cold corners, so the bottoms sat near triode while
   the replica branch settled.

   Fix: MIN widened to 4 um, C10 to 11 um and the cascode kick capacitor C11
   to 22 um, which gave 0.9 to 4.8 ns over the corners and crossings with at
   most 5.1% overshoot on ITAIL. A larger C10 overshoots at ss_hot and
   ff_hot_rc_high.

Kick overshoot after the fingers were widened
   Symptom: with the wide fingers ITAIL overshoots by 13.4% at
   ff_hot_rc_high (a plateau of about 1.3 ns) and by 11.7% at ff_cold (a
   spike at the kick edge), against 1.9% or less elsewhere. The bias wake-up
   is now 1.3 to 4.1 ns over the corners and crossings.

   Cause: the shorter rows cut the gate net's wiring from 151 to 100 fF, so
   the same C10 kicks the gate further.

   Fix: none. C10 at 10 or 10.5 um brought ff_hot_rc_high to about 1.1% but
   raised the ff_cold spike to 21% and 16.5%, so C10 stays at 11 um. No row
   limits the overshoot, and the start-up rows hold at both crossings.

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

Tail current moved with its node
   Symptom: the tail compliance row read 13.3% at tt and 24.6% at ss_hot
   (``signoff sim signoff/lo.toml tails`` on the three extractions at commit
   dd43541): a 0.1 V step down from the tail's running 0.20 to 0.30 V cut the
   buffer's current by that much, against 1% allowed.

   Cause: the tail mirror ran in triode. The pair's gates sit at the IBUF
   pin, which lo_bias's cascoded output holds only up to about 1.1 V at
   1.62 V, and the pair's Vgs was 0.87 V at ss_cold with the body on VSS, so
   the tail had about 0.2 V against its mirror's 0.25 V of overdrive.

   Fix: three sizings were tried first, each at the four corners on
   schematic-level operating-point decks of the tail alone (the kit's
   devices, ideal chain resistors). Wider mirror units and a wider pair on a plain mirror gave 2.8
   to 4.3%, and 0.7 or 1.5 um mirror lengths gave at most 4.0 and 5.3%,
   because channel-length modulation alone costs that much for 0.1 V. A
   cascode under the same IBUF gave 9.9% at ss_hot, with no room above the
   mirror. What made room was the pair in its own p-well with the body on
   the tail, 160 um wide, with low-threshold cascodes on both sides of the
   mirror and the level shift split in two around the cascode gates. The
   larger pair divides the tank's drive more, so the coupling capacitors grew
   from 7 to 9 um and the bias resistors shortened to keep Rb (Cc + Cin)
   under 3 ns. In the CI run of commit 9136061, with the longer first strip
   of the crossing fix below, IBUF sits at 1.12 V at ss_cold, lo_bias's
   mirror compliance is at most 0.40% (ss_hot), and the buffer's tail reads
   0.45 to 0.72% over the corners. The price is start-up: the 100 uA from
   IBUF now charges about twice the gate and coupling capacitance at each
   wake-up, and code 7 at ss_cold starts in 25.7 ns in that run, where the
   CI run of commit 4ada63a gave at most 12.3 ns at ss_cold.

Tail compliance over 1% at a crossing
   Symptom: ``make crossings`` at commit a38ae45 found tail_compliance at
   1.003% at ss_cold_rc_low (slow devices at 1.62 V and -40 C with low
   passives), the buffer's part, while the CI corners read at most 0.84%.

   Cause: low poly resistance shrinks the level shift's drop, so IBUF sat at
   1.04 V and the tail at 0.34 V there, and Mcout had too little room for
   the 0.1 V step.

   Fix: R1 from 4.5 to 5 um, the same strip as R2. On a schematic copy the
   crossing then read 0.89% with IBUF's compliance at most 0.39% (ss_hot),
   and the next ``make crossings`` met every row.

lo_bias layout
--------------

Errors came from ``signoff run signoff/lo_bias.toml --only drc,lvs`` while
the block was drawn.

Layout slips
   Symptom: Magic's met1.3b on a dummy tie bar, met3.2 between two metal3
   verticals, met1.6 on lone gate contacts, and an LVS mismatch after which
   the bias bench read ITAIL at 14 times IREF.

   Cause: a sign slip ran the tie bar across the whole row, the verticals
   were 0.2 um apart, the contacts were under the minimum metal1 area, and the
   kick capacitors' lines crossed the ENB and cascode verticals.

   Fix: the bar's sign, verticals 1 um apart, padded contacts, and the
   verticals reordered so that ENB lands on C10's bottom plate.

One extracted transistor a finger
   Symptom: the first clean-clone CI run with all three blocks drawn took
   2073 s against the 30 minutes that CI aims at, and a whole-circuit wake
   run at tt, code 7, took 143 s with lo_bias extracted against 89 s with its
   schematic.

   Cause: Magic extracts one transistor for each finger. The mirror's 4 to
   4.8 um fingers made 187 PMOS in the extracted lo_bias against 16 devices in
   its schematic, and every whole-circuit transient paid for them.

   Fix: the mirror devices keep their W and L with 10 and 12 um fingers
   (nf 8) and the replica diode 9.6 um (nf 4), four units a device in the
   same common-centroid order. The extraction holds 83 PMOS and the same wake
   run takes 98.5 s, with start-up, swing and supply current unchanged to
   within 4%. The rows' vertical floorplan now follows the finger widths.

Metal1 notch at the replica diode
   Symptom: KLayout's m1.2 and Magic's met1.2 at the two MBIAS units on the
   first run with the wide fingers.

   Cause: MBIAS's 9.6 um fingers are narrower than the cascodes' 12 um, so
   gate pads were drawn up to the strap for the first time, 0.05 um from the
   diode's drain tie.

   Fix: on the diode the pads are one piece across the tie.

Metal4 strip on every MIM bottom plate
   Symptom: a metal4 sheet over the decoupling array would short its plates.

   Cause: the kit's MIM generator draws a metal4 strip over the bottom plate
   even with bconnect 0.

   Fix: the top plates are joined down each column on metal4 with via4 in
   3 um gaps to a metal5 VDD sheet, and the bottom plates by a metal3 VSS
   sheet.

IDIV starved by its stand-in load
   Symptom: on the first bias run with the fifth unit (``signoff sim
   signoff/lo_bias.toml bias`` at the four corners, extracted lo_bias, before
   commit 20964a1) IDIV read 0.24 and 0.62 of IREF at ss_cold and ss_hot, with
   its pin at 1.60 and 1.54 V.

   Cause: the bench's stand-in for the divider's input had its nfet switch
   above the diode. The switch's source then sat a diode drop above VSS and
   its threshold rose with body effect, so at ss_cold it passed 24 uA. In a
   scratch run of the load alone from an ideal 100 uA source, a 16 um switch
   in the same place could not pass it at ss_cold either.

   Fix: the switch sits between the diode's source and VSS, where it has the
   whole supply as gate drive and drops 19 mV. The IDIV pin is then 0.74 to
   0.83 V over the four corners. The fault was in the bench, not in lo_bias,
   but the divider will need the same order or a much wider switch.

Bias wake-up slower with five units
   Symptom: with C10 at 11 um the bias wake-up was 4.87, 4.84, 3.86 and
   4.40 ns at tt, ss_cold, ss_hot and ff_hot, against 3.65, 3.64, 1.29 and
   3.18 ns with four units (``signoff sim signoff/lo_bias.toml bias``,
   commit 20964a1 against 17ffdbb, extracted lo_bias). Start-up at tt, code 7,
   moved from 22.6 to 23.6 ns.

   Cause: the fifth unit adds a quarter to the gate and cascode nets'
   capacitance, so the same kick leaves the gate further from its final value
   and the reference current slews the rest.

   Fix: C10 widened to 12 um. C11 stays at 22 um, because 24.6 um moved the
   wake-up by less than 0.1 ns. Over the four corners and the four crossings
   (a scratch copy of the bias bench with a peak measure of ITAIL, on a copy
   of signoff/lo_bias.toml with the crossings' corners) the wake-up is 1.05 to
   5.01 ns and ITAIL overshoots by 2.0% at most, against 13.4% at
   ff_hot_rc_high with four units. C10 at 12.3, 12.7 and 13 um, with C11 at
   24.6 to 25.4 um, overshot ITAIL at ff_hot_rc_high by 15, 33 and 45%.
   Start-up at code 7 is now 23.2 ns at tt and 26.3 ns at ss_cold, against
   22.6 and 25.7 ns with four units (``signoff sim signoff/lo.toml wake
   --samples 0``, commit ebeab06 against 17ffdbb, the three extractions), with
   swing and supply current unchanged.

IDIV output
   With the outputs held at their running voltages, IDIV is 0.9997, 0.9960,
   0.9987 and 1.0023 times IREF at tt, ss_cold, ss_hot and ff_hot, and it
   changes by 0.084, 0.118, 0.100 and 0.072% when its pin moves 0.1 V toward
   VDD. The figures come from ``signoff run signoff/lo_bias.toml -j 2`` at
   commit 496277b (extracted lo_bias, lo_core and lo_buffer from their
   schematics), which passed. The mirror_compliance row over all three
   outputs is 0.40% at most, IBUF at ss_hot (``signoff sim signoff/lo.toml
   bias tails``, commit ebeab06, the three extractions). The five units fit
   over the decoupling as before, and the block grew from 19120 to
   19251 um² by C10's extra micron.

lo_buffer layout
----------------

Errors came from ``signoff run signoff/lo_buffer.toml --only drc,lvs`` and
capacitances from ``signoff extract`` while the block was drawn.

Pair not common centroid
   Symptom: with nf 6, each device was three units of two fingers, which
   cannot share a centroid in one row.

   Fix: nf 8, four 3 um units a device placed ABBA BAAB, in the schematic and
   the layout alike.

No room for the crossing at the axis
   Symptom: the drain and gate tracks could not trade sides at the axis.

   Cause: in ABBA BAAB the two units beside the axis belong to different
   devices.

   Fix: a third dummy unit on the axis.

MIM landing too close to the bottom plate
   Symptom: capm.11, capm.2b and m3.3cd, the top plate's metal3 landing
   0.32 um from the bottom plate.

   Fix: the coupling capacitors moved outward by 1 um.

Unequal gate nets
   Symptom: gate_n carried 17.45 fF against gate_p's 17.05 fF, with 3.2 fF
   between them.

   Cause: gate_n bridged both gate crossings.

   Fix: each gate bridges once and the far bands moved 0.3 um out, giving
   16.95 and 16.89 fF with 2.88 fF between them.

Cascode tail_drain in two halves
   Symptom: on the first draw of the cascoded tail, ``signoff run
   signoff/lo_buffer.toml --only drc,lvs`` found one nfet_01v8 and one
   nfet_01v8_lvt too many and an extra net, with Mtail and Mcout each split
   between two source or drain nets.

   Cause: the metal2 straps of both rows are split at the axis to let
   diode_drain and mirror through, and the metal3 between the rows was drawn
   as two plates, so nothing joined the left and right halves of tail_drain.

   Fix: one metal3 plate runs across the axis over the diode_drain and mirror
   lines, with its via2 kept off the centre.

Tail compliance over 1% with 5 um pair fingers
   Symptom: with the pair drawn as 16 units of 2 x 5 um a device (nf 32),
   buffer_tail_compliance_pct was 1.03% at ff_hot on the extraction and
   1.05% on the schematic (benches/tails.sp through ``signoff sim`` on a
   scratch configuration that adds it to signoff/lo.toml), against the 1%
   allowed.

   Cause: the kit bins the low-threshold model by finger width. In an
   operating-point run of the schematic's deck at ff_hot the pair's threshold
   was 0.47 V with 5 um fingers against 0.35 V with 10 um fingers, so the tail
   sat at 0.43 V with Mcout only 0.07 V above Vdsat, and the 0.1 V step put
   Mcout in triode.

   Fix: 10 um fingers, 8 units a device (nf 16) in the same ABBA BAAB order.
   The tail runs at 0.48 V at ff_hot and the compliance is 0.50 to 0.84% on
   the extraction. The buffer swing at ff_hot fell from 565 to 535 mV on the
   schematic.

Wide tail strap too close to the gate bars
   Symptom: Magic's met2.3b and KLayout's m2.3ab at both gate bars (``signoff
   run signoff/lo_buffer.toml --only drc,lvs``).

   Cause: the tail strap over the 10 um sources is wider than 3 um, so it
   needs 0.28 um to other metal2, and the via stack under the capacitor's
   landing reaches 0.1 um inside each gate bar.

   Fix: the gate bars moved 0.15 um outward.

lo_fine
-------

lo_fine is simulated from its schematic, with wire-load estimates for its
plates and routes, and the other three blocks from their joined extractions.
Block figures come from .ac decks of lo_fine alone at its bias point, with TP
and TN held at VDD and driven differentially at 0.84 GHz as in
benches/fine_q.sp.

Open units lossy with poly returns
   Symptom: a first cut on the coarse bank's scheme, each bit's nodes
   returned through about 47 kΩ of res_high_po a unit to a follower-held
   net, loaded each tank node with 720 uS at F = 0 at tt (.ac deck), against
   about 11.8 mS of tank loss. Each bit's Q from the change of admittance
   read -3.3, because closing a bit lowered the loss.

   Cause: a return resistor carries the open node's swing, about 0.7 of the
   tank's, and a 10 fF unit's node has too little capacitance for 47 kΩ to
   stand off the swing at 0.84 GHz. The open loss falls under the closed
   switch's only with several hundred kΩ a unit, millimetres of poly for the
   bank.

   Fix: the open nodes return through pass devices to RETP and RETN, two
   rails that a replica (eight units and an off copy of their switch) couples
   to the tank, so each return swings with its nodes. Only the two rail feeds
   from RET carry the swing. The open bank loads each side with 85 uS at tt
   and each bit's Q is 76 to 87 there.

Steps not binary
   Symptom: with each bit's switch as one device of many fingers, or as two
   mirrored ones, the .ac deck at tt gave unit steps growing with the bit
   (6.79 fF for bit 0 and 7.06 fF for bit 2), steps up to 7.70 fF at the
   carries against 6.8 fF elsewhere, and a Q of 0 for bits 1 and 3, whose
   admittance change showed less loss.

   Cause: a device of n fingers has n + 1 diffusion strips, so every bit
   carried one strip more than its binary share.

   Fix: each bit's switch is two mirrored one-finger unit cells repeated by
   mult, so each unit has its own strips on both nodes. Every bit's unit step
   is 7.03 fF at tt. Over all 64 codes the .ac steps run from 7.02 to
   7.04 fF up to F = 41 and rise to 7.34 fF at F = 63, where few open units
   are left on the rails. Two codes, 43 and 54, sit 0.3 to 0.4 fF off their
   neighbours in the .ac deck; the transistor sweep has not been run there.

Fine range short at ff_hot
   Symptom: with 2 um units, ``signoff sim signoff/lo.toml tune --corner
   ff_hot,ss_hot --samples 0 --at fine=0,63`` gave a fine range of 1.16
   coarse steps at ff_hot, code 7, against the 1.2 required, and 1.49 at
   ss_hot, code 0.

   Cause: a 2 um MIM moves -19% and +22% at the kit's capacitor corners,
   against -12% and +13% for the coarse bank's 12.55 um units, and a unit's
   step goes as Cu²/(Cu + Cp), about 1.3 times its capacitance's move.

   Fix: 2.08 um units. The range is 1.28 to 1.65 coarse steps over the
   corners, and the largest step run, the first at ss_cold, code 0, is 0.096%
   of f against the 0.1% allowed (the lo_iq run below).

Frequency settling slowed by the rails
   Symptom: with 20 kΩ rail feeds, ``signoff sim signoff/lo.toml wake
   --corner ff_hot --at code=0 --at fine=0 --samples 0`` gave a
   freq_settle_ns of 120, against 35 ns at ff_hot in the CI run of 9136061.

   Cause: after enable the rails charge every open unit from VSS through the
   feeds, about 1 pF a side at F = 0, and the junction capacitance on the open
   nodes moves f by about 0.15% over that charge.

   Fix: 5.5 kΩ feeds (5 um of res_high_po). The same run gives 68 ns, and the
   freq_settle row at F = 32 is 61 ns at worst (ss_hot, code 0).

F = 0 off today's curve after the first cut of the fixed MIM
   Symptom: with the core's fixed MIM cut by lo_fine's open capacitance from
   the .ac deck (212.8 fF a side at tt, units from 20.25 to 19.63 um), tune at
   F = 0 ran 0.06 to 0.08% below the 17ffdbb baseline at tt and ff_hot.

   Cause: the bank's capacitance in the oscillating tank differs from its
   .ac figure by a few fF.

   Fix: the units were set from tune runs at F = 0, 19.59 um for the final
   bank, which holds every code within 0.04% of the baseline.

Fine points under the divider's range at the slow corners
   Symptom: ``signoff run signoff/lo_iq.toml -j 2`` misses fine_points at
   ss_cold and ss_hot, code 7, F = 62 and 63, at 0.7910 to 0.7922 GHz
   against 0.80 GHz.

   Cause: code 7 at F = 0 runs at 0.824 GHz there, with a coarse step of
   2.65%, so any fine range of 1.2 coarse steps, the fine bank's own limit,
   ends under 0.798 GHz. The fine units' corner spread puts the range at
   1.56 coarse steps there when ff_hot has 1.28.

   Fix: none in lo_fine. The row stands in signoff/pending until the
   divider's lower edge or the fine range limit at the slow corners is
   decided.

Specification rows at F = 32
   Run at commit 43d0149 with ``signoff sim signoff/lo.toml`` and
   ``--samples 0 -j 2``: tune at the four corners, wake at the four corners at
   codes 0 and 7, and sleep at ff_hot, code 0. The view is lo_fine's
   schematic with lo_core, lo_bias and lo_buffer from their joined
   extractions. The mismatch rows, the model bench and the bias and tails
   benches were not run.

   .. list-table::
      :header-rows: 1

      * - Row
        - F = 32
        - CI run of 9136061
      * - codes in band, tt, ss_cold, ss_hot, ff_hot
        - 3, 4, 4, 4
        - 3, 3, 3, 4
      * - code 4 at tt
        - 0.9241 GHz
        - 0.9435 GHz
      * - start-up, worst (ss_cold, code 7)
        - 25.66 ns
        - 25.65 ns
      * - swing, worst (ff_hot, code 7)
        - 619.0 mV
        - 624.7 mV
      * - supply current at tt, worst of codes 0 and 7
        - 8.564 mA
        - 8.551 mA
      * - sleep current at ff_hot, code 0
        - 0.0043 uA
        - 0.0042 uA
      * - open switch gate-drain peak, ff_hot, code 0
        - 1.553 V
        - 1.574 V
      * - pair gate-bulk peak, worst
        - 1.182 V
        - 1.223 V
      * - frequency settling, worst
        - 61.0 ns (ss_hot, code 0)
        - 41.1 ns (ss_cold)

   At F = 0 (``signoff sim signoff/lo.toml tune --corner tt,ff_hot --samples
   0 --at fine=0 -j 2``, where the row's parameter replaces the deck's
   ``fine = 32``) every code lies within 0.04% of the same command run at
   17ffdbb: +0.038% to -0.015% at tt and +0.025% to -0.021% at ff_hot, from
   code 0 to code 7. The fine bank's open switches peak at 1.51 V gate to
   drain at ff_hot, code 0, F = 0, under the coarse bank's 1.57 V. With lo_fine
   in lo_top a whole-circuit transient takes about 75% longer: two codes of the
   tune deck at tt took 11.8 s against 6.8 s with lo_fine emptied, on the
   first cut of the bank.

   The CI run of commit f273d02, which also carries lo_bias's fifth unit and
   its wider kick capacitor, gives the same picture at F = 32: 3 codes in
   band at tt and 4 at the other corners, code 4 at 0.924 GHz at tt,
   start-up 26.3 ns at worst (ss_cold, code 7, where lo_bias's fifth unit
   added 0.6 ns and the fine bank 0.01 ns), swing 619 mV at worst, 8.56 mA at tt,
   0.0043 uA asleep and frequency settling 61.4 ns at worst. The whole
   circuit's rows took 234 s in that run against 94 s in the CI run of
   9136061.

Full transistor sweep of the fine code
   ``make fine-sweep FINE_SWEEP_JOBS=4`` at commit c1fafe5 ran the fine bench
   at every fine code, 0 to 63, at B = 0 and 7 and the four corners: 512
   whole-circuit runs on lo_fine's schematic and the three joined
   extractions, 15.1 minutes of wall time on 4 cores (59 CPU-minutes). Every
   point ran, and fine_sweep.py exited 0.

   .. list-table::
      :header-rows: 1

      * - Corner
        - B
        - f at F = 0 (GHz)
        - f at F = 63 (GHz)
        - Range (%)
        - Largest step (%)
        - Steps not lowering f
      * - tt
        - 0, 7
        - 1.0700, 0.8712
        - 1.0188, 0.8406
        - 5.02, 3.64
        - 0.081, 0.059
        - 0, 0
      * - ss_cold
        - 0, 7
        - 1.0263, 0.8248
        - 0.9684, 0.7917
        - 5.98, 4.18
        - 0.096, 0.067
        - 0, 0
      * - ss_hot
        - 0, 7
        - 1.0212, 0.8236
        - 0.9650, 0.7910
        - 5.82, 4.13
        - 0.093, 0.066
        - 0, 0
      * - ff_hot
        - 0, 7
        - 1.1154, 0.9187
        - 1.0699, 0.8913
        - 4.25, 3.08
        - 0.068, 0.049
        - 0, 0

   Every step lowers f and none exceeds 0.1% of f, in line with the model's
   tables. The sweep's failures are those of the fine_points row's range:
   at code 7, F = 47 to 63 at ss_cold and F = 46 to 63 at ss_hot (35 points)
   run under the divider's 0.80 GHz, which signoff/pending records. The
   sweep also reports band_bottom at every point, where only ff_hot, B = 7,
   F = 63 is that row's point.

Extraction
----------

One transistor a finger in every extracted transient
   Symptom: a whole-circuit wake run at tt, code 7, took 85.3 s from Magic's
   flat extraction of the three drawn blocks, where 458 transistors stand for
   the 91 devices of the schematics, and CI spent most of its time in such
   runs.

   Cause: Magic writes one transistor for each drawn finger.

   Fix: ``make layout`` extracts each block with the same settings as
   sign-off (layout/extract.tcl) and layout/join.py joins the fingers that
   share model, W, L and all four nets into one instance with ``mult=N m=N``,
   their junction areas and perimeters averaged. Every configuration names
   the joined netlist as its cells' extraction. lo_core goes from 244
   transistors to 35 instances, lo_bias from 89 to 15 and lo_buffer from 70
   to 8. The same wake run, ``signoff sim signoff/lo.toml wake --corner tt
   --at code=7 --samples 0`` at commit 03232c1, from each netlist:

   ======================  ===============  ==============
   figure                  Magic's netlist  joined netlist
   ======================  ===============  ==============
   wall time               85.3 s           16.6 s
   start-up                11.778 ns        11.777 ns
   output swing            778.98 mV        779.07 mV
   frequency               0.87689 GHz      0.87689 GHz
   frequency settling      24.881 ns        24.881 ns
   supply current          8.3914 mA        8.3920 mA
   supply ripple           4.0817 mV        4.0805 mV
   IREF pin                0.71918 V        0.71918 V
   pair gate-bulk peak     0.95003 V        0.95003 V
   pair gate-drain peak    0.79841 V        0.79839 V
   ======================  ===============  ==============

Inner nets named by position
   Symptom: with the blocks' own extraction in place of sign-off's, the wake
   and tails benches could not find lo_core's CS and bank nodes or
   lo_buffer's tail.

   Cause: sign-off's extraction names inner nets after the schematic, while
   Magic's own netlist names an unlabelled net by its position (such as
   ``a_n657_3312#``).

   Fix: the layout scripts label the probed nets (CS, TAIL, a_0 to a_2 and
   b_0 to b_2 in lo_core, tail in lo_buffer) on metal3.

Benches
-------

Bias wake-up read from lo_bias's cascodes
   Symptom: bias_wake_ns at ss_cold, code 0, fell from 4.5 ns to 2.7 ns when
   the wake bench stopped probing the core's tail diode (``signoff sim
   signoff/lo.toml wake --corner ss_cold``, on the schematic).

   Cause: an extracted core renumbers and splits its devices, so the benches
   probe lo_core by its nets only and take the tail current from the sum of
   lo_bias's two tail cascodes, which stay schematic. Their current reaches
   90% before the core's mirror gate (the ITAIL net, 31 unit gates) has
   charged, so the figure is now the mirror's own wake-up. bias_op's itail_ua
   uses the same sum (199.3 uA at ss_cold, in the CI run on the extracted
   core).

   Fix: none needed. The start-up rows, which include the core's part of the
   delay, did not move.

Probes lost with the drawn bias and buffer
   Symptom: the wake bench read the tail current from lo_bias's cascode
   devices and the buffer's current from its tail device, and the bias
   operating-point bench read each mirror device's Vds and Vdsat. None of
   these exist in an extracted netlist.

   Fix: the wake bench reads nets only. The bias bench wires the leaves
   itself with ammeters in the bench, so the bias wake-up is the current into
   lo_core's ITAIL pin (4.3 ns at tt with all three blocks extracted, ``signoff
   sim signoff/lo.toml bias --corner tt``), longer than the cascodes' own
   figure above because it includes charging the core's mirror gate. The
   mirror margins became the compliance of each output, and the buffer's mean
   current is shown on the buffer bench.

CI over its time with every block drawn
   Symptom: the first clean-clone CI run with lo_bias and lo_buffer drawn
   took 2073 s, 1131 s for the whole circuit's rows and 905 s for its faults,
   against the 30 minutes that CI aims at and 1095 s before.

   Cause: lo_bias's extraction (one transistor a finger, lo_bias layout
   above), and the planted tail fault, whose slowest codes at the hot corners
   start in about 250 ns and are rerun for 300 ns in the model bench.

   Fix: besides the wider fingers, the tune and core benches run 85 ns and
   count 20 cycles from 55 ns (they ran 125 ns from 95 ns), and the model
   bench's whole-circuit run is 70 ns long (it was 100 ns). In that first
   run's wake waveforms the frequency over 40 to 70 ns lies within 12 ppm of
   its final value, and over 55 to 85 ns within 3 ppm, at every corner and at
   codes 0 and 7. ``make check`` runs the tests and the four configurations
   side by side. The CI run of commit 4ada63a took 1546 s, 633 s for the
   whole circuit's rows and 874 s for its faults, which remain the longest
   part.

Compliance row against a misplaced cascode bias
   To show that the mirror compliance row sees a cascode out of place, a
   scratch copy of lo_bias's schematic netlist held the gate of MBC, IBUF's
   cascode, 0.2 V above the cascode bus (toward its rail, VDD), and ``signoff
   sim signoff/lo.toml bias --schematic`` ran at commit 03232c1, with the
   buffer of that commit. The row read 1.29% at ss_cold and 0.59% at ss_hot
   against its 0.5% limit (0.15% at tt, 0.09% at ff_hot), where the same
   run without the shift gives 0.20% and 0.29%. The copy was not kept, and no
   fault was made of it.

Rows that moved with the drawn bias and buffer
   Between the CI run of commit 424d927 (lo_core extracted, lo_bias and
   lo_buffer schematics) and the CI run of commit 9136061 (all three
   extracted, the buffer's tail cascoded), these rows moved by more than 5%.
   The CI run of commit 4ada63a, with the first drawn buffer, separates the
   two steps. Supply current, phase noise and the stress rows moved by 1% or
   less.

   Band. Codes in band fell from 4 to 3 at tt, ss_cold and ss_hot. Every
   code runs about 0.8% lower (code 4 at tt from 0.951 to 0.944 GHz), so
   code 6 at tt (0.894 GHz) and code 4 at the slow corners (0.895 and
   0.897 GHz) left the band's bottom, while code 2 at tt (1.002 GHz) and
   code 0 at the slow corners stay just above its top. The drawn blocks'
   wiring lowered code 4 by 0.1%, and the cascoded buffer's wider pair,
   reached through larger coupling capacitors, by the rest.

   Start-up. 10.5 to 12.9 ns became 20.2 to 25.7 ns. The drawn blocks added
   4 to 11%, and the cascoded buffer doubled it, because IBUF's 100 uA
   charges about twice the gate and coupling capacitance at each wake-up
   (lo_buffer, above). Frequency settling follows the start-up at tt,
   ss_cold and ff_hot (30.2, 36.1 and 25.8 ns became 37.6, 41.1 and
   35.1 ns), since the frequency settles a nearly fixed time after the
   amplitude.

   Swing. 714 to 873 mV became 625 to 765 mV, and 763 to 655 mV over the
   seeds. The first drawn buffer cost at most 2.2%. The rest is the cascoded
   buffer's: driven alone at a fixed 600 mV its swing at ff_hot fell from 620
   to 511 mV, because the wider pair takes a smaller part of the tank's
   swing through the coupling capacitors and adds its drain capacitance to
   the 200 fF loads.

   Sleep. 0.0029 uA became 0.0042 uA at ff_hot. In operating-point runs with
   a supply for each block (a scratch deck, ``signoff sim`` at ff_hot, at
   commits 03232c1 and 6c4d7d6), lo_bias draws 0.48 nA drawn against
   0.40 nA from its schematic, the first buffer 0.67 nA against 0.53 nA, and
   the cascoded buffer 1.46 nA from its extraction. Which of its larger
   devices leaks most was not separated.

   Model against transistors. 0.06 to 0.11% became 0.12 to 0.14%, still a
   seventh of the 1% allowed. The step came with the first drawn blocks
   (0.12 to 0.15% in the CI run of commit 4ada63a), not with the cascode, and
   no run has separated its cause further. The model manual lists where the
   model and the transistors differ.

Frequency measurement noise floor
   The 10-cycle spans come from linearly interpolated zero crossings of the
   output on ngspice's own grid (10 ps maximum step, default reltol). In wake
   runs on the schematic, lengthened for this check (``signoff sim``), after
   200 ns, where the frequency has settled, they scatter by at most 5 ppm
   (under 3 ppm rms) at every corner and at codes 0 and 7, and the last two
   40 ns means agree within 1.5 ppm. Both are far inside the 100 ppm tolerance
   and the 20 ppm that the measurement allows between those two means, so the
   deck's step was left as it was.

Open-node drift read from partial cycles
   Symptom: the wake bench reported 14 mV of drift between the last two 20 ns
   windows of the open bank nodes at ff_hot, code 0, which looked like
   pumping.

   Cause: a plain sample mean over a window holding a fraction of a cycle of a
   0.4 V swing, on the simulator's uneven time grid.

   Fix: the mean is a time integral over whole cycles of the output. The
   drift is now 0.3 mV.

Bank fault patch stopped applying
   Symptom: ``make check`` at commit 1ab36d0 failed lo.toml's faults check
   with "patch exited with 1" for bank_return_vdd.

   Cause: the patch carries context lines of lo_core.sch, and the filter's
   devices, placed before the bank in the generator, renumbered the sheet's
   labels and moved its lines.

   Fix: the patch was written again from the same edit of lo_core_sch.py,
   with the schematic regenerated from the edited generator and the layout
   hunk unchanged (commit 926f92c). Both faults were caught in the lo.toml
   run of commit 8fd30eb.

Wake-case windows too narrow for the fault they target
   Symptom: the first run of ``make wake-cases`` on the RC-timed bypass (the
   extracted layouts), with sleep windows of 25 to 33 ns at tt, 36 to 45 ns at
   the slow corners and 21.5 to 30.5 ns at the fast ones, missed 90% at the
   first sleep of the window at tt, ss_cold and ss_hot and at the last at
   ff_hot_low, so the windows did not hold the whole failing span.

   Cause: the windows were set a few nanoseconds either side of the expected
   closing of the bypass, and the failing spans proved wider, 10 ns at
   ss_hot (35 to 45 ns).

   Fix: windows of 18 to 36 ns at tt, 30 to 50 ns at the slow corners, 16 to
   32 ns at ff_hot and 18 to 38 ns at ff_hot_low. The run at commit a7bc5f1
   met 90% at both ends of every window.

Power-up ramps too long for 10 ps steps
   Symptom: the ramp bench took 741 s at tt, code 7, for a 2 us ramp in
   steps of at most 10 ps, and a 100 us ramp would take ten million steps. A
   breakpoint every 10 ps from the ramp's end (a repeating PWL source) took
   401 s for the same case (``signoff sim`` on the extracted layouts of
   commit a2e2fdf).

   Cause: ngspice's transient has one largest step for the whole run, and it
   cuts the step to a tenth after each breakpoint and then lets it only
   double, so each 10 ps took about four steps.

   Fix: the shared control block runs the ramp with nostepsizelimit, stops
   1 ns before the ramp's end, and resumes in steps of at most 10 ps; each
   resume takes the limit anew, and the 300 ns sleep is a second coarse span.
   The same case took 84 s and gave 680.45 mV (98.04%, TGATE 8.24 mV below
   the diode), against 678.12 mV (97.73%, 9.57 mV below) in 10 ps steps
   throughout.

Agreement bench looping through LOWB's hold
   Symptom: ``signoff run signoff/lo.toml`` at commit cf2872c missed both
   agree rows at ff_hot only, 20.74 mV below and -19.55 mV above, where the
   other corners gave 11 to 18 mV.

   Cause: the bench's DC sweep emptied TIMER, the bypass closed, Mhold_lowb
   lifted LOWB and TIMER refilled: a loop with no operating point between, so
   the sweep's crossing at ff_hot was where its convergence happened to land.

   Fix: the bench also holds SETTLEB at VDD and SETTLE at VSS, so the bypass
   stays open and only the comparators decide: 11.06 to 15.34 mV above and
   12.63 to 18.38 mV below over the four corners (``signoff run
   signoff/lo.toml`` at commit 9e21172, extracted).

Model and coil benches
----------------------

Noise spectrum missing after .ac runs
   Symptom: the model's block deck stopped with "no such plot named noise1"
   after the .ac runs of a code.

   Cause: ngspice gives each new plot the next free number, so after an .ac
   run the noise spectrum was noise2.

   Fix: .noise runs first after each ``destroy all``.

Model's start-up early once the tail gate was filtered
   Symptom: with the filtered tail gate, the model's start-up at ss_cold,
   code 7 was 16.4 ns against 30.3 ns on the transistors of the model bench's
   own whole-circuit run (``make check`` at commit 1ab36d0).

   Cause: the envelope switched the pair's negative conductance on when
   lo_bias's ITAIL reached 90% of its final value, and the core's tail current
   now lags ITAIL by tens of nanoseconds at the slow corners. A step at the
   core's own tail current's 90% then read 45.3 ns, late by 15 ns, because the
   oscillation grows well before the tail is full.

   Fix: the bias deck senses the core's own tank currents, and the envelope's
   rate blends the disabled tank's decay with the full tail's growth by the
   tail's share of its final current. The model's start-up is now 1.9 to
   5.9 ns late at every corner and code (``signoff run signoff/lo.toml`` at
   commit 8fd30eb).

Slow codes read as dead under the tail fault
   Symptom: with the planted tail_copies_long fault, codes 5 to 7 at ss_hot
   and ff_hot had no settled envelope within the model bench's 100 ns
   whole-circuit run and printed as dead.

   Cause: a loop gain near 1.2 gives a start-up of 96 to 103 ns.

   Fix: a code that has not settled by the end of the whole-circuit run
   (100 ns then, 70 ns now) is run again for 300 ns, the wake testbench's
   length, before it is called dead. No clean corner needs the rerun.

Tail fault caught by too little, then for the wrong reason
   Symptom: with lo_bias drawn, tail_copies_long at 0.7 um against 0.35 um
   was caught by only 1.1 dB (-110.9 dBc/Hz at ss_hot), and at 0.7 um against
   the new 0.4 um it was not caught (-113.6 dBc/Hz). On the wide-finger
   mirror, 0.84 and 0.85 um stopped code 7 at ss_hot, so the row failed on a
   dead code and not on the estimate.

   Cause: the estimate reaches -109 dBc/Hz only as the weakest code's loop
   gain falls to about 1.1, so the usable lengths lie in a narrow band, and
   the wide fingers moved that band.

   Fix: 0.83 um, stepped from 0.82 to 0.85 um at ss_hot and ff_hot
   (``signoff sim signoff/lo.toml model`` on patched copies). It is caught by
   3.4 dB at ss_hot with every code oscillating (design review, the
   model-figure fault).

Tail fault dead at code 7 after the buffer's cascode
   Symptom: in the clean-clone CI run of commit 6c4d7d6, tail_copies_long at
   0.83 um was caught with pn_1mhz_dbc = 0 at ss_hot and ff_hot, the failing
   value of a dead code, because code 7 had not started by the end of the
   300 ns rerun.

   Cause: the cascoded buffer's wider pair, behind larger coupling
   capacitors, loads the tank more, so the weakened tail no longer starts the
   weakest code in time.

   Fix: 0.82 um, stepped on patched copies at ss_hot and ff_hot (``signoff
   sim signoff/lo.toml model``, on the three extractions). The figures are the estimate at ss_hot and
   ff_hot and code 7's loop gain and start-up at ss_hot: 0.78 um, -110.4 and
   -111.1 dBc/Hz, 1.16, 123 ns. 0.80 um, -109.6 and -110.3 dBc/Hz, 1.12,
   160 ns. 0.81 um, -109.2 and -109.9 dBc/Hz, 1.10, 189 ns. 0.82 um, -108.8
   and -109.5 dBc/Hz, 1.08, 230 ns (211 ns at ff_hot). At 0.82 um ITAIL is
   55 to 56 uA at tt and ss_hot (bias bench), under a third of its 200 uA.

Tail fault dead at code 7 at F = 32
   Symptom: with lo_fine in lo_top and the specification's benches at F = 32,
   tail_copies_long at 0.82 um left code 7 dead at ss_hot and ff_hot
   (``signoff sim signoff/lo.toml model --corner tt,ss_cold,ss_hot,ff_hot``
   on a patched copy at commit c1fafe5, three extractions and lo_fine's
   schematic), so the fault was again caught by a dead code's failing value.

   Cause: F = 32 adds capacitance, every code runs about 2% lower where the
   coil's parallel resistance is lower, and code 7's loop gain at ss_hot fell
   from 1.08 to 1.04.

   Fix: 0.80 um, stepped on patched copies at ss_hot and ff_hot (the design
   review's third stepping table). It is caught at -108.8 dBc/Hz at ss_hot,
   3.2 dB past the limit, with every code running at every corner. The tail
   then carries 24 to 34% of its design current (bias bench on the patched
   copy).

Bare ngspice runs disagree with signoff
   Symptom: the same block deck gave 0.892 mA of DC per tank side at ss_hot
   when run by hand and 0.927 mA under ``signoff sim``.

   Cause: signoff's .spiceinit sets ``ngbehavior=hsa``, which the hand runs
   lacked.

   Fix: every model figure is taken from signoff runs only.

Touchstone errors without a file name
   Symptom: scikit-rf reported an empty file as "Ran out of input", a cut-short
   row as a NumPy reshape error and two-port data under a .s1p name as a
   broadcast error, none naming the file.

   Cause: scikit-rf flattens every value and reshapes them, so a bad row shows
   up only as a NumPy error.

   Fix: every data row of a .s1p file is checked for three numbers first, and
   any scikit-rf failure is raised again with the file name.

Coil Q agreement limited by wrdata digits
   Symptom: the two Q routes differed by about 1.2e-6%, not at rounding level.

   Cause: ngspice's wrdata writes 8 significant digits by default.

   Fix: ``set numdgt=15`` in the coil deck, after which the worst difference
   is 3e-13%.

Schematic drawings
------------------

Wire over a pin
   Symptom: a device pin that lay on the middle of a wire joined that net.

   Cause: xschem connects a pin that touches a wire anywhere along it, while
   two wires that only cross stay apart.

   Fix: wires end at pins, and bodies are set by the three-terminal symbols'
   body attribute instead of a label on the pin.

Supply labels over symbol text
   Symptom: VSS and VDD labels placed directly on MIM and FET pins covered the
   symbols' own MF and W/L text.

   Fix: a short wire stub is drawn first and the label is placed at its end.

Fault patches and label numbering
   Symptom: a fault patch that added a label in lo_core's generator renamed
   every later label of lo_core.sch, so the patch grew to hundreds of lines.

   Cause: labels are numbered by a running counter in ip/schematic.py.

   Fix: the bank_return_vdd patch changes wires only, joining the return
   resistors to the follower's existing VDD stub.

Headless schematic export
   Symptom: with no display, xschem's ``--png`` writes nothing and ``--svg``
   leaves out text outside the drawing's extent. ImageMagick then stops on
   xschem's SVG with "vector graphics nested too deeply", and the
   generated-by stamp fell outside the trimmed image.

   Cause: no X server (xvfb-run is not installed), an extent that ignores
   text, ImageMagick's own SVG renderer tripping on class styles (rsvg-convert
   is not installed), and ``-trim`` keeping the old page offset.

   Fix: doc/plot_schematic.py exports with ``xschem print svg`` over a box
   taken from the .sch file, writes the styles inline into each element, and
   adds ``+repage`` after the trim.
