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
through a 0 V sense source, and lo_buffer with its 200 fF loads as the
core's load. The supply is ideal at the corner's VDD. The bias reference and
the code pins are driven as in the whole-circuit testbench (100 uA sunk with
1 MΩ across it, 500 Ω code sources). TP and TN are held by voltage sources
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
     - operating point at code 4, then a 40 ns transient from the enable edge
       (0 to VDD in 1 ns through 500 Ω)
     - DC current of each tank node, the enable's 50% time and the time at
       which ITAIL reaches 90% of its final value
   * - small_signal
     - at each code: .noise of i(TP) - i(TN) sensed by two CCVSs, .ac from
       0.6 to 1.4 GHz and to 9.8 GHz with the blocks enabled, and .ac with
       EN low
     - Y_on(f), Y_on at the harmonics, the noise current density S_i(f), and
       Y_off(f)
   * - drive
     - at each code, a differential sinusoid at the small-signal frequency
       and at 0.75 and 1.25 times the first amplitude estimate, 12 ns
     - describing-function admittance Y_DF(A) at two amplitudes
   * - redrive
     - at each code, the same drive at the solved amplitude and frequency
     - Y_DF and the harmonic currents I_3, I_5 and I_7 at that point
   * - whole
     - lo_top with the supply, loads, code sources and enable edge of the
       wake testbench, 1 uV differential seed, 70 ns at each code and
       300 ns for a code not settled by then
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

It starts from the testbench's 1 uV differential seed at t = 0. Until ITAIL
reaches 90% of its final value (from the bias deck), the seed decays at the
rate given by the coil and the disabled blocks. After that G(A) is the
small-signal conductance at A = 0, straight to the fitted α' + β/A at the
lower drive amplitude, and α' + β/A above it. α' = -β/A_s, with A_s the
model's amplitude, so that the envelope settles there exactly. The start-up time is the
time from the enable's 50% point to 90% of the settled amplitude, the same
definition as the transistors' figure. Both are taken on the tank, not on
the buffer output.

Phase noise
-----------

Phase noise follows Leeson's formula with no flicker corner:

.. math::

   \mathcal{L}(\Delta f) = 10 \log_{10}\left[\frac{2 F k T}{P}
   \left(1 + \left(\frac{f}{2 Q_L \Delta f}\right)^2\right)\right]

Every quantity is differential. The tank loss G_L is half the per-side
conductance of the coil and the disabled blocks at f. P = A² G_L / 2 is the
power that the settled amplitude spends in it, and Q_L is ω (∂B/∂ω) over
twice the loss conductance, both per side. The noise factor is the total noise current density against the
thermal noise of the tank loss,

.. math::

   F = \frac{S_i/4 + 2 k T\, \mathrm{Re}\,Y_{coil}}{4 k T\, G_L}

with S_i the density of i(TP) - i(TN) from .noise of the enabled core and
buffer at their bias point, TP and TN shorted to their DC level, and T the
corner's temperature. At 1 MHz the second term in the bracket dominates, so
the estimate hardly depends on the split between G_L and F. It does depend
on the noise of the blocks at their bias point, which stands in for the
cyclostationary noise of the switching pair. ngspice has no periodic noise
analysis, so this is an estimate. The tail's noise is common mode at the
balanced bias point and does not appear in S_i.

pn_1mhz_dbc is the worst value over the eight codes. A code at which either
the model or the whole circuit finds no oscillation prints 0, and
freq_error_pct is the worst of |f_model - f_transistor| / f_transistor over
the eight codes, 100 at a dead code. A code whose tank has not settled by the
end of the 70 ns run is run again for 300 ns, the wake testbench's length,
before it is called dead.

Phase noise rests on the tail current more than on anything else in the
blocks, because the swing falls faster than the tail once the pair no longer
switches fully. The planted fault tail_copies_long (the tail copies of
lo_bias at twice the reference's length) cuts the tail from 5.8 mA to
1.85 mA at ss_hot. In the faults check of the CI run of commit 424d927
the amplitude at code 4 fell from 796 mV to 197 mV and the
estimate rose by 9.9 dB to -110.9 dBc/Hz, while the loop gain at code 4 was
still 1.37.

Figures
-------

Beside the two judged figures, the bench prints for every code k the model's
and the transistors' frequency (model_fk_ghz, transistor_fk_ghz), tank
amplitude (model_amplitudek_mv, transistor_amplitudek_mv) and start-up
(model_startupk_ns, transistor_startupk_ns), the small-signal frequency
(small_signal_fk_ghz), the small-signal loop gain -Re Y_on / Re Y_coil at
f_ss (loop_gaink), the harmonic shift
(harmonic_shiftk_pct), the noise factor (noise_factork), the phase noise at
1 MHz (pnk_1mhz_dbc) and the frequency error (freq_errork_pct). It also
writes model.json in its run folder for the datasheet.

Agreement with the transistors
------------------------------

The figures below are from the model bench in the CI run of commit 424d927
(``signoff run signoff/lo.toml`` in .ci/run on a clean clone), lo_core
extracted and lo_bias, lo_buffer from their schematics. Earlier runs of
``signoff sim signoff/lo.toml model`` at each corner gave the same figures. Frequencies are in GHz, amplitudes in mV peak differential on
the tank and start-up in ns.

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
     - 0.056
     - -121.5
     - 1.0793 / 1.0798
     - 0.9515 / 0.9510
     - 0.8781 / 0.8776
     - 905 / 901
     - 12.5 / 11.9
   * - ss_cold
     - 0.069
     - -121.9
     - 1.0365 / 1.0360
     - 0.9048 / 0.9043
     - 0.8313 / 0.8308
     - 802 / 801
     - 13.8 / 12.7
   * - ss_hot
     - 0.049
     - -120.8
     - 1.0307 / 1.0306
     - 0.9025 / 0.9022
     - 0.8300 / 0.8296
     - 796 / 794
     - 13.6 / 13.7
   * - ff_hot
     - 0.111
     - -121.3
     - 1.1240 / 1.1253
     - 0.9980 / 0.9979
     - 0.9255 / 0.9251
     - 1005 / 996
     - 11.4 / 12.0

The worst phase noise is at code 0 at tt, ss_cold and ff_hot, and at
code 7 at ss_hot, where the eight codes lie within 0.02 dB. The harmonic
shift is -0.37 to -0.50%, and without it the model would read 0.3 to 0.6%
high. The describing function puts the frequency 1.0 to 2.8% above the
small-signal zero, because the pair's capacitance averaged over the swing is
below its value at the bias point.

Where the model and the transistors differ
------------------------------------------

The model's amplitude is 0.1 to 1.3% above the transistors' at every corner
and code, most at ff_hot, code 0, the largest swing. The drive is a pure
sinusoid, while the real tank voltage carries odd harmonics and a
common-mode ripple at twice the frequency, and the whole circuit has the
bond wire's drop in its supply.

The model's start-up lies between 0.9 ns early (ff_hot) and 1.1 ns late
(ss_cold) against the transistors'. The model switches the pair's negative
conductance on as a step when ITAIL reaches 90% of its final value, while the
real tail current ramps up through the wake-up.

The worst frequency error, 0.11%, is at code 0 at ff_hot, the highest
frequency and largest swing, where the harmonic currents are largest and the
three odd harmonics summed leave the most out.
