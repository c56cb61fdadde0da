Oscillator model
================

The Python model in model/ predicts the oscillation frequency at every bank
code, the settled tank amplitude, the start-up envelope and the phase noise.
It takes every parameter from block simulations at the corner being signed
off, so it is rebuilt at each corner rather than fitted once. The model bench
(benches/model_bench.py, bench ``model`` in signoff/lo.toml) runs those block
simulations, solves the model and then runs the whole circuit's transient at
every code to compare the two. The figures of the rows model_frequency and
phase_noise come from this bench. Every phase-noise figure is an estimate
from .noise.

The tank is treated as two identical halves in differential operation.
The current of one side is half of i(TP) - i(TN), where each is the current
into the node, and the admittance of one side is
(i(TP) - i(TN)) / (v(TP) - v(TN)). Amplitudes are the peak of
v(TP) - v(TN).

Block runs
----------

Every block run contains lo_core as extracted, lo_bias feeding its ITAIL
through a 0 V sense source, lo_fine at fine code 32 on the tank nodes, and
lo_buffer with its 200 fF loads as the core's load. The supply is ideal at
the corner's VDD. The bias reference and the code pins (B2 to B0, F5 to F0)
are driven as in the whole-circuit testbench (100 uA sunk with 1 MΩ across
it, 500 Ω code sources). TP and TN are held by voltage sources
at the tank's DC level, VDD less the DC drop of the coil's Rs, so the
current into each node is measured directly. The coil itself is never
simulated in the block runs. Its admittance is computed from the .subckt
lo_coil defaults in ip/lo_coil.spice, with its far port and its substrate
terminal at AC ground.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Deck
     - Analysis
     - Gives
   * - bias
     - operating point at code 4, then a 60 ns transient from the enable edge
       (0 to VDD in 1 ns through 500 Ω)
     - DC current of each tank node, the enable's 50% time and the core's
       tail current against time, the sum of its currents from TP and TN
       through two 0 V sources
   * - small_signal
     - at each code: .noise of i(TP) - i(TN) from 0.6 to 1.4 GHz and of
       i(TP) + i(TN) from 10 kHz to 10 MHz, sensed by CCVSs, .ac from
       0.6 to 1.4 GHz and to 9.8 GHz with the blocks enabled, and .ac with
       EN low
     - Y_on(f), Y_on at the harmonics, the noise current densities S_i(f)
       and S_tail(Δf), and Y_off(f)
   * - drive
     - at each code, a differential sinusoid at the small-signal frequency
       and at 0.75 and 1.25 times the first amplitude estimate, 12 ns
     - describing-function admittance Y_DF(A) at two amplitudes
   * - redrive
     - at each code, the same drive at the solved amplitude and frequency
     - Y_DF and the harmonic currents I_3, I_5 and I_7 at that point
   * - push_bias, push_small_signal, push_drive, push_redrive
     - the operating point, the .ac runs, the drives and the redrive again,
       with 10 uA more sourced into the core's ITAIL
     - the model's frequency at 5% more tail current, for the pushing
   * - whole
     - lo_top with the supply, loads, code sources and enable edge of the
       wake testbench, 1 uV differential seed, 70 ns at each code with
       F = 32 and 300 ns for a code not settled by then
     - the transistors' frequency (rising zero crossings over the last
       30 ns), settled amplitude and start-up of v(TP) - v(TN)

The Sparse solver is selected in the block runs, because KLU breaks .noise.
The describing function is taken over the last four cycles of each 12 ns
drive. In a check run at code 4 (ss models at 27 C and 1.8 V) it moved by
less than 0.01% between windows ending at 8 ns and at 19 ns, so the buffer's
gate bias and the common-source node have settled by then.

Frequency
---------

The small-signal frequency f_ss is the zero of the susceptance of the coil
and the enabled blocks:

.. math::

   \mathrm{Im}\,[Y_{coil}(f_{ss}) + Y_{on}(f_{ss})] = 0

The large-signal frequency replaces Y_on by the describing-function
admittance, measured at the settled amplitude A. Its imaginary part is
scaled as a capacitance, C_DF = Im Y_DF / ω, so the drive need not sit
exactly at the final frequency:

.. math::

   \mathrm{Im}\,Y_{coil}(f_1) + 2\pi f_1 C_{DF}(A) = 0

Only the harmonic (Groszkowski) shift is then added. For a memoryless
nonlinearity the reactive powers weighted by harmonic number cancel,
Σ n |V_n|² B(nω) = 0, with V_n = I_n / Y_tank(nω). The fundamental's
susceptance must balance the harmonics' share, which moves the frequency by

.. math::

   \frac{\Delta\omega}{\omega} =
   -\frac{1}{\omega\, \partial B/\partial\omega}
   \sum_{n=3,5,7} n \frac{|V_n|^2}{|V_1|^2} B(n\omega)

where B(nω) is the susceptance of the coil and of the blocks' small-signal
admittance at the harmonic, ∂B/∂ω is the slope of the large-signal
susceptance at f_1, and V_1 is the per-side amplitude A/2. For an ideal
parallel tank this reduces to

.. math::

   \frac{\Delta\omega}{\omega} = -\frac{1}{2Q^2}
   \sum_n \frac{n^2}{n^2 - 1} \left(\frac{I_n}{I_1}\right)^2

which gives -0.125/Q² for a square-wave current (-0.78% at Q = 4). Only odd
harmonics are summed, because even harmonics are common mode and never reach
the differential tank. The model's frequency is f = f_1 (1 + Δω/ω).

Amplitude
---------

The settled amplitude is where the net conductance of the tank vanishes,

.. math::

   G(A) = \mathrm{Re}\,[Y_{coil}(f) + Y_{DF}(A)] = 0

A current-limited pair delivers a fundamental current that hardly grows
with the swing, so G(A) = α + β/A is fitted through the two drives and its
root taken. The redrive at that amplitude gives one Newton step,
A ← A + G A²/β, with the slope of the fit. The first amplitude estimate,
which only places the two drives, is (4/π) I_tail R_L, with R_L the loaded
tank of one side with the blocks disabled.

Start-up envelope
-----------------

Near resonance the envelope of the tank obeys

.. math::

   \frac{dA}{dt} = -\frac{G(A)}{\partial B / \partial \omega}\, A

It starts from the testbench's 1 uV differential seed at t = 0. The pair's
negative conductance follows the core's tail current as it wakes, so the
envelope's rate blends two rates by the tail's share s(t) of its final
current (from the bias deck), (1 - s) times the decay rate of the coil and
the disabled blocks plus s times the rate that G(A) gives with the full
tail. G(A) is the small-signal conductance at A = 0, straight to the fitted
α' + β/A at the lower drive amplitude, and α' + β/A above it. α' = -β/A_s,
with A_s the model's amplitude, so that the envelope settles there exactly. The start-up time is the
time from the enable's 50% point to 90% of the settled amplitude, the same
definition as the transistors' figure. Both are taken on the tank, not on
the buffer output.

Phase noise
-----------

The estimate is the sum, as powers, of Leeson's formula for the white noise
of the tank and the blocks, and Leeson's flicker term for the tail current's
low-frequency noise, which reaches the phase through frequency pushing:

.. math::

   \mathcal{L}(\Delta f) = 10 \log_{10}\left[\frac{2 F k T}{P}
   \left(1 + \left(\frac{f}{2 Q_L \Delta f}\right)^2\right)
   + \frac{K^2 S_{tail}(\Delta f)}{2 \Delta f^2}\right]

Every quantity of the first term is differential. The tank loss G_L is half
the per-side conductance of the coil and the disabled blocks at f.
P = A² G_L / 2 is the power that the settled amplitude spends in it, and Q_L
is ω (∂B/∂ω) over twice the loss conductance, both per side. The noise factor
is the total noise current density against the thermal noise of the tank
loss,

.. math::

   F = \frac{S_i/4 + 2 k T\, \mathrm{Re}\,Y_{coil}}{4 k T\, G_L}

with S_i the density of i(TP) - i(TN) from .noise of the enabled core and
buffer at their bias point, TP and TN shorted to their DC level, and T the
corner's temperature. At 1 MHz the second term in the bracket dominates, so
the first term hardly depends on the split between G_L and F. It does depend
on the noise of the blocks at their bias point, which stands in for the
cyclostationary noise of the switching pair. ngspice has no periodic noise
analysis, so this is an estimate.

The tail's noise is common mode at the balanced bias point and cancels in
S_i, so it has a term of its own. S_tail is the density of i(TP) + i(TN),
the core's tail current, from a second .noise of the same circuit at the
offsets, 10 kHz to 10 MHz. K = df/dI_tail is the pushing: the whole solution
above (bias point, small-signal admittance, drives and redrive) is made a
second time with 10 uA more into the core's ITAIL, 5% more tail current, and
K is the change of the model's frequency over the change of the DC current
into TP and TN between the two operating points. Pushing is largest at code 0,
where every bank switch is open: the swing then reaches their junctions,
whose mean capacitance grows with the amplitude, and the amplitude follows
the tail current. A code that oscillates in the first solution but not in
the second has no pushing and prints 0.

pn_1mhz_dbc is the worst value over the eight codes. A code at which either
the model or the whole circuit finds no oscillation prints 0, and
freq_error_pct is the worst of |f_model - f_transistor| / f_transistor over
the eight codes, 100 at a dead code. A code whose tank has not settled by the
end of the 70 ns run is run again for 300 ns, the wake testbench's length,
before it is called dead.

Phase noise rests on the tail current more than on anything else in the
blocks, because the swing falls faster than the tail once the pair no longer
switches fully. The planted fault tail_copies_long (the tail copies of
lo_bias at 0.80 um against the reference's 0.4 um) cuts ITAIL to about a
third, and the core's 1:30 tail with it. In the faults check of ``signoff
run signoff/lo.toml`` at commit 8fd30eb, the model's amplitude at code 4 at
ss_hot fell from 756 mV to 156 mV, with the loop gain at code 4 still 1.23.
The estimate at code 7 there rose to -109.0 dBc/Hz, and the transistors'
code 7 no longer settled within 300 ns, so the bench printed 0 at ss_hot.
At ff_hot the estimate read -111.2 dBc/Hz. With the copies long, the diode
sits lower, where Mfilter's resistance is far higher, and leakage holds the
filtered tail gate a few millivolts above the diode, which gives back part
of the lost tail current (design review, the model-figure fault).

Figures
-------

Beside the two judged figures, the bench prints for every code k the model's
and the transistors' frequency (model_fk_ghz, transistor_fk_ghz), tank
amplitude (model_amplitudek_mv, transistor_amplitudek_mv) and start-up
(model_startupk_ns, transistor_startupk_ns), the small-signal frequency
(small_signal_fk_ghz), the small-signal loop gain -Re Y_on / Re Y_coil at
f_ss (loop_gaink), the harmonic shift
(harmonic_shiftk_pct), the noise factor (noise_factork), the pushing
(pushingk_mhz_per_ma), the tail current's noise at 1 MHz (tail_noisek_na, in
nA/rtHz), the two terms of the phase noise at 1 MHz (pn_leesonk_1mhz_dbc and
pn_tailk_1mhz_dbc), their sum (pnk_1mhz_dbc) and the frequency error
(freq_errork_pct). It also writes model.json in its run folder for the
datasheet, with the worst code's curve and its tail term.

Agreement with the transistors
------------------------------

The figures below are from the model bench in ``signoff run
signoff/lo.toml`` at commit 8fd30eb, with lo_core, lo_bias and lo_buffer from
their extractions and lo_fine from its schematic at F = 32. Frequencies are
in GHz, amplitudes in mV peak differential on the tank and start-up in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - freq_error_pct
     - pn_1mhz_dbc
     - f0 model / transistors
     - f4 model / transistors
     - f7 model / transistors
     - Amplitude at code 4
     - Start-up at code 7
   * - tt
     - 0.107
     - -118.2
     - 1.0438 / 1.0432
     - 0.9249 / 0.9239
     - 0.8561 / 0.8552
     - 868 / 857
     - 22.3 / 18.0
   * - ss_cold
     - 0.116
     - -120.7
     - 0.9969 / 0.9957
     - 0.8759 / 0.8749
     - 0.8082 / 0.8072
     - 764 / 755
     - 35.5 / 30.3
   * - ss_hot
     - 0.113
     - -119.3
     - 0.9927 / 0.9917
     - 0.8745 / 0.8736
     - 0.8074 / 0.8065
     - 756 / 751
     - 31.0 / 25.2
   * - ff_hot
     - 0.096
     - -117.8
     - 1.0917 / 1.0917
     - 0.9738 / 0.9731
     - 0.9053 / 0.9045
     - 968 / 950
     - 20.4 / 16.3

The worst phase noise is at code 0 at every corner, where every bank switch
is open and the pushing is largest. Its tail term is -120.9, -126.7, -124.6
and -120.3 dBc/Hz there, against Leeson terms of -121.5, -121.9, -120.8 and
-121.4 dBc/Hz. The harmonic shift is -0.38 to -0.49%, and without it the
model would read 0.3 to 0.4% high. The describing function puts the
frequency 0.7 to 2.4% above the small-signal zero, because the pair's
capacitance averaged over the swing is below its value at the bias point.

Where the model and the transistors differ
------------------------------------------

The model's amplitude is 0.7 to 2.3% above the transistors' at every corner
and code, most at ff_hot, the largest swing. The drive is a pure sinusoid,
while the real tank voltage carries odd harmonics and a common-mode ripple at
twice the frequency, and the whole circuit has the bond wire's drop in its
supply.

The model's start-up lies 1.9 to 5.9 ns late against the transistors', the
least at ss_cold, code 0 and the most at ss_hot, code 7. The
blend is linear in the tail current, while the pair's small-signal
conductance grows about as its square root, so the model's growth starts
late while the filtered tail gate charges through the bypass.

The model reads within 0.12% of the transistors at every corner and code,
above them but at ff_hot, code 0 (0.002% below), the worst at ss_cold,
code 5 (0.116%). The three odd harmonics summed leave some of the
harmonic shift out, and the model solves the tank with the blocks' admittance
from their extracted netlists driven by a pure sinusoid.

Fine bank
---------

lo_fine adds capacitance to both tank nodes in 63 binary units, and every
run above holds its code at F = 32. The fine bench (bench fine_model in
signoff/lo_iq.toml, ``benches/model_bench.py --fine``) solves the same
eight coarse codes and then runs one more deck, fine: lo_fine alone with EN
high and ENB low, TP and TN held at the tank's DC level with the same
differential AC drive, and .ac from 0.6 to 1.4 GHz at each of the 64 codes
through alterparam and reset. The change of its admittance against the
centre code, ΔY_F = Y_fine(F) - Y_fine(32), is added to each coarse code's
large-signal solution,

.. math::

   \mathrm{Im}\,Y_{coil}(f_1) + 2\pi f_1 C_{DF,B} + \mathrm{Im}\,\Delta Y_F(f_1) = 0

and f(B, F) = f_1 (1 + Δω/ω), where C_DF,B and the harmonic shift are those
of coarse code B at F = 32. At F = 32 this returns the model's own
frequency. With lo_fine in the block runs the model bench gave
freq_error_pct = 0.139% and pn_1mhz_dbc = -121.5 dBc/Hz at tt (``signoff
sim signoff/lo.toml model --corner tt --samples 0 -j 2`` at commit 3b6e91d,
lo_fine from its schematic).

The corner's table of all 512 codes is written to the run folder as
fine_table.csv (columns B, F and f_ghz under a line naming the generator and
the corner) and into model.json as fine_table_ghz. A coarse code that does
not oscillate in the model has no row, and the bench prints a line naming
it.

.. list-table::
   :header-rows: 1
   :widths: 24 54 22

   * - Figure
     - Definition
     - With a dead code or point
   * - fine_range_steps
     - smallest over B = 0 to 6 of (f(B, 0) - f(B, 63)) / (f(B, 0) - f(B + 1, 0))
     - 0
   * - fine_step_max_pct
     - largest over all B and F of (f(B, F) - f(B, F + 1)) / f(B, F), in %
     - 100
   * - fine_nonlowering_steps
     - number of steps with f(B, F + 1) >= f(B, F)
     - each of its steps counts
   * - fine_error_pct
     - worst \|f_model - f_transistor\| / f_transistor over the twelve points, in %
     - 100

The first three come from the model's table alone. fine_error_pct compares
the table with the whole circuit, lo_top in the wake testbench's fixture,
seeded and measured as in the whole deck, at B = 0 and 7 with F = 0, 1, 31,
32, 62 and 63, the tune bench's points. Each point prints as
model_bB_fF_ghz, transistor_bB_fF_ghz and fine_error_bB_fF_pct. The
eight-code whole deck of the model bench is not run.

The figures below are from the fine_model bench in the CI run of commit
f273d02 (``signoff run signoff/lo_iq.toml`` on a clean clone), with lo_core,
lo_bias and lo_buffer from their joined extractions and lo_fine from its
schematic. The first three columns come from the model, the last three from
the model against the transistors. Frequencies are in GHz. A first cut of
lo_fine at commit 3b6e91d had given 0.21 to 0.38% for fine_error_pct.

.. list-table::
   :header-rows: 1

   * - Corner
     - fine_range_steps
     - fine_step_max_pct
     - fine_nonlowering_steps
     - fine_error_pct
     - f(0, 0) model / transistors
     - f(7, 63) model / transistors
   * - tt
     - 1.414
     - 0.0904
     - 0
     - 0.213
     - 1.0722 / 1.0699
     - 0.8418 / 0.8406
   * - ss_cold
     - 1.523
     - 0.0982
     - 0
     - 0.202
     - 1.0282 / 1.0261
     - 0.7929 / 0.7917
   * - ss_hot
     - 1.540
     - 0.0976
     - 0
     - 0.263
     - 1.0236 / 1.0209
     - 0.7920 / 0.7910
   * - ff_hot
     - 1.296
     - 0.0712
     - 0
     - 0.140
     - 1.1168 / 1.1153
     - 0.8923 / 0.8913

The smallest range lies at B = 3 or 5 and the largest step at B = 0, where
the bank is the largest share of the tank: the first fine step at the slow
corners, the second at ff_hot and the carry into bit 3 at tt. At F = 32 the
model reads 0.03 to 0.13% high, as in the model bench. Its error grows
toward F = 0 at B = 0, because the model's span from F = 0 to F = 32 is
wider than the transistors' there (6 to 9% in the runs of the first cut). Part of that
is the core's large-signal capacitance, which the model holds at the
amplitude of F = 32: at tt, code 0, it rises by 0.20 pF per volt of swing,
and the transistors' amplitude at F = 0 is 40 mV above that at F = 32, worth
about 0.1% of f. The rest was not separated by these runs. Note that the
fine bank's admittance is taken at its bias point while the tank swings
across it.
