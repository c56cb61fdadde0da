bield-tank LC local oscillator
==============================

bield-tank is a free-running LC oscillator for a duty-cycled sub-GHz sensor
radio on SKY130. It sleeps between packets, wakes from a 1 ns enable edge to
full output swing in time for the next slot, tunes over a 3-bit binary MIM bank
and drives a mixer's LO input (200 fF per side) through a differential buffer.
The tank coils are off-core spirals with an n+-diffusion patterned ground
shield, modelled by the lumped network of "Q-Enhancement of Spiral Inductor
with N+-Diffusion Patterned Ground Shields" (Fig. 4(a), Table 1, NPG row).

Block diagram
-------------

::

                            VDD
                 +-----------+-----------+
              lo_coil                 lo_coil
                 | TP                    | TN
    =============+=======================+============== TP, TN
         |                    |                  |
 +-------+----------+  +------+--------+         | AC coupled
 | lo_core: NMOS    |  | lo_fine:      |         v
 | pair, filtered   |  | 6-bit binary  |     lo_buffer ---> LOP, LON
 | tail mirror,     |  | MIM bank      |         ^          200 fF each
 | power-down, bank |  +------^--------+         |
 +---^-------^------+         |                  |
     |       |             F5..F0                |
     |    EN, B2 B1 B0                           |
     | ITAIL                                     | IBUF
 IREF, EN --> lo_bias ---------------------------+
                 |
                 +--- IDIV ---> divider bias, 100 uA

.. list-table::
   :header-rows: 1

   * - Block
     - View
     - Contents
   * - lo_core
     - xschem leaf, drawn in Magic Tcl, simulated from its extraction
     - NMOS cross-coupled pair in its own p-well pocket, 1:30 tail mirror
       with a filtered gate and its wake-up bypass, timed from the tail's own
       wake and closed again by an agreement detector, power-down switch, 3-bit
       binary MIM bank with nfet_01v8 switches and
       their return bias, fixed MIM, all inside a deep n-well with a guard ring
   * - lo_bias
     - xschem leaf, drawn in Magic Tcl, simulated from its extraction
     - cascoded PMOS mirror from IREF with outputs ITAIL, IBUF and IDIV, its cascode
       gates set by a replica branch, enable gating, the EN inverter, the
       wake-up kicks and 20 pF of supply decoupling
   * - lo_fine
     - xschem leaf, simulated from its schematic with wire-load estimates
     - 6-bit binary MIM bank on TP and TN, each unit switched by nfet_01v8
       between its two plates, the open units returned through pass devices
       to two rails that a replica couples to the tank
   * - lo_buffer
     - xschem leaf, drawn in Magic Tcl, simulated from its extraction
     - AC-coupled differential common-source pair in its own p-well with
       poly-resistor loads, and a cascoded tail mirrored from IBUF
   * - lo_coil
     - hand-written SPICE
     - one lumped coil, far port at VDD
   * - lo_top
     - hand-written SPICE
     - the four leaves and two coils, with wire-load estimates of the routes
       between them

Operation
---------

EN high starts the oscillator. The bias mirror copies the reference current
sunk from IREF into the tail (ITAIL), the buffer (IBUF) and the divider's
bias output (IDIV, 100 uA, which lo_top leaves unloaded). Its cascode gates
come from a replica branch, a low-threshold diode between two poly resistors,
so the bottom devices keep their saturation margin however the regular and
low thresholds spread, and each output holds its current when its node moves
toward VDD. Small MIMs from ENB to the mirror's gate and to the cascode net
kick both down at the enable edge, so the tail conducts within a few
nanoseconds. The tail mirror's diode drives the 30 tail copies through a
filter of 56 to 370 MΩ (a long PMOS in weak inversion, the device alone at
the diode's voltage of each corner) and 0.3 pF, which
keeps the diode's flicker noise off the tail, where the frequency pushing of
the open bank switches would turn it into phase noise. The filter is shorted
in sleep and for the first 64 to 85 ns of each wake (SETTLEB's midpoint after
enable at ff_hot and ss_cold), so the tail wakes with the diode. That time is
counted from the tail's own wake. A copy of the diode current, about 10 uA,
charges a 0.6 pF timer once ITAIL conducts, and a Schmitt trigger opens the
bypass when the timer passes its upper threshold. ENB empties the timer in
sleep, and the bypass closes only once the timer is below its lower
threshold, so a wake after any sleep that closed the bypass gets the whole
time. At power-up the timer starts empty with the bypass closed, and a
reference that comes on after EN starts the timer late. Two comparators, the
agreement detector, watch the tail's gate against the diode, and either one
empties the timer when the gate is more than 11.1 to 15.3 mV above the diode
or 12.6 to 18.4 mV below it (the agree rows below, by corner). A supply still ramping, a
reference that moves the diode, or the tail node pulling the held gate as the
supply rises thus closes the bypass again, and it reopens after the whole time
once the two agree. The comparators' tails are copies of the diode current,
off in sleep. Both outputs are held idle in sleep, and LOW's also while the
bypass is closed.
When the bypass opens, the tail's gate is held 0.14 to 0.98 mV above the
diode's, the most at ss_hot,
and the difference settles with a time constant of 50 to 330 us. Those
offsets and times were read from the wake testbench, codes 0 and 7 at the four
corners, on the extracted layout, in runs outside sign-off at commit cf2872c,
and the resistance from the filter device alone at each corner's diode
voltage, in runs outside sign-off at commit 3939f7b. The cross-coupled pair then grows the tank's
seed into a current-limited oscillation, whose amplitude is set by the tail
current and the loaded tank. The buffer's gates are AC coupled from TP and TN
and biased from IBUF through poly resistors, and its cascoded tail mirrors
IBUF, so its mean current is fixed whatever the tank swing and holds when the
tail node moves. The pair's body is its own tail, which lowers its Vgs enough
to leave room for the cascode under the IBUF pin.

B2, B1 and B0 switch the binary bank, B2 the most significant. A higher code
adds capacitance and lowers the frequency. An open bit's switch nodes return
through poly resistors to a net held near 1 V, so they can neither float nor be
pumped by the swing, and a closed bit's return is pulled to VSS. The return
nets start from VSS at every enable and charge through the return resistors
into the bank capacitors, so the frequency settles after the amplitude does.
That settling is given as its own figure in the interface table.

F5 to F0 switch the fine bank, F5 the most significant, in steps of 0.05 to
0.1% of the frequency. Its whole range spans 1.3 to 1.5 coarse steps, so the
fine codes of one bank code reach past the next one. The fine bank's open
capacitance was taken out of the core's fixed MIM, so F = 0 gives the bank
curve of the oscillator without it, and every figure of the specification is
given at F = 32.

EN low gates the mirror, the tail and the buffer together, pulls every bias
node to its off rail and every bank return to VSS, and opens the IREF pin and
the replica branch, so the reference may be switched off. No PMOS that stays powered in sleep is of
minimum length, because such a device leaks at the fast, hot corner.

The oscillator also wakes with EN held high through the supply's ramp, with a
reference that comes on after EN, and after short sleeps. ``make wake-cases``
and ``make ramp-cases`` run these cases on the whole circuit, with lo_core,
lo_bias and lo_buffer from their extracted layouts, at tt, ss_cold, ss_hot,
ff_hot and ff_hot_low (ff, 1.62 V, 85 C). EN is driven through 200 Ω with 1 ns
edges, the reference is a 100 uA sink that cannot pull its pin below VSS, and
each case is judged 100 ns after its enable edge, or after the ramp's end,
against the settled amplitude of a wake from a long sleep in the same run. In
the run of ``make wake-cases`` at commit 9e21172 the output reached at least
99.89% of its settled amplitude after supply ramps of 1 ns and 2 us with
the reference switched on at the ramp's end (codes 0 and 7), at least
97.73% with the reference switched on 20, 40 or 60 ns after EN (code 7),
and at least 99.98% after sleeps of 0 to 10 ns in 0.5 ns steps, of 60 and
200 ns, and over 16 to 50 ns in 0.5 ns steps, the span differing by corner
(code 7). No case gave less than 611.1 mV. In the run of ``make ramp-cases``
at commit cf2872c, the same circuit, with the reference sinking from the start
of supply ramps of 0.2, 0.6, 2, 4, 10, 20, 50 and 100 us (codes 0 and 7), the
output reached at least 99.58% of its settled amplitude, no case gave less
than 611.2 mV, and the supply current at tt was at most 9.22 mA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - the deep n-well ring and the guard ring return to these pins, never to
       the baseband's supply
   * - EN
     - input
     - CMOS, VSS to VDD
     - high runs the oscillator, low gates the mirror, the tail and the
       buffer together. EN may be held high through the supply's ramp,
       with the reference on from its start or from its end (ramps of 1 ns
       to 100 us run), and a wake after a short sleep reaches full swing as
       one after a long sleep does (see Operation)
   * - B2, B1, B0
     - input
     - CMOS, VSS to VDD
     - bank code, binary, B2 the most significant
   * - F5..F0
     - input
     - CMOS, VSS to VDD
     - fine code, binary, F5 the most significant; the specification's rows
       are given at F = 32
   * - IREF
     - input
     - 100 uA sunk from the pin
     - bias reference, off in sleep. It may come on up to 60 ns after EN,
       the latest case run, with the output still at 90% of its settled
       amplitude 100 ns after EN. The pin's voltage at each corner is in the
       interface table, and the reference sink must hold its current down to
       the lowest of them
   * - LOP, LON
     - output
     - buffer swing, see the results
     - differential LO output into the mixer's input, 200 fF per side
   * - IDIV
     - output
     - 100 uA sourced into the pin
     - bias current for a divider, on while EN is high; it may be left open

Operating conditions
--------------------

The IP runs from 1.62 to 1.98 V over -40 to 85 C. It is verified at the
corners below, and over eight fixed mismatch seeds at tt on the start-up and
swing rows. The corners that CI leaves out (fast and cold at 1.98 V, fast and
hot at 1.62 V, slow and fast devices against the opposite passives) are run by
``make crossings``.

.. include:: datasheet_conditions.rst

Results
-------

The tables and curves below are written by ``make datasheet`` from the run
named at their head. Every transistor row simulates the whole circuit, with
lo_core, lo_bias and lo_buffer from their extracted layouts (capacitance only),
lo_fine from its schematic at F = 32, and estimated wire loads on the routes
between them. Phase noise is an
estimate from .noise through Leeson's formula, because ngspice has no periodic
noise analysis.

.. include:: datasheet_results.rst

Layout
------

Each block is drawn by its own Magic Tcl script in layout/, and the plots are
written by ``make plot`` from the layouts that ``make layout`` draws. The
extractions are what the transistor rows simulate.

.. figure:: lo_core_layout.png
   :alt: lo_core layout

   lo_core. The pair sits in its own p-well pocket above the power-down
   switch and the tail row, and the bank and the fixed MIMs fill the deep
   n-well above them, mirrored about the axis with TP on the left. The
   tail-gate filter lies under the tail row's right half, the bypass timing
   in two rows beside the tail row and above the filter, the agreement
   detector in two more rows above them, and the timer's capacitor below them
   at the right.

.. figure:: lo_bias_layout.png
   :alt: lo_bias layout

   lo_bias. The five bottom devices share one interdigitated row in a
   common-centroid order and the
   cascodes a second row in step with it, with the replica diode's units at
   the row ends. The control devices sit at the right and the decoupling MIM
   array fills the area below, with the two kick capacitors in one of its
   places.

.. figure:: lo_buffer_layout.png
   :alt: lo_buffer layout

   lo_buffer. The pair's units are interdigitated about the axis in a p-well
   pocket inside a deep n-well, with the coupling capacitors and bias
   resistors mirrored at the sides and the load resistors and their dummy
   strips above. Below the pair, the cascode row with the input-side cascode
   at its centre sits over the tail row with the diode at its centre, and the
   two level-shift resistors stand at the left.

Schematics
----------

Each schematic is written by the script beside it in ip/ and rendered by
``make schematic-plots`` through xschem's own SVG export.

.. figure:: lo_core_schematic.png
   :alt: lo_core schematic

   lo_core. The cross-coupled pair sits under TP and TN with the power-down
   switch below it, and the tail diode and its 30 units run along the bottom
   on one gate wire. The fixed MIMs and the three bank bits hang from the
   tank buses, each bit with its switch, return resistors, follower, sinks
   and hold gate. Below the tail row sit the tail-gate filter with its
   bypass, and the mirror, timer, Schmitt trigger and inverters that time
   the bypass. Below them, the agreement detector's two comparators, LOWB's
   hold and inverter, and the devices that empty the timer.

.. figure:: lo_bias_schematic.png
   :alt: lo_bias schematic

   lo_bias. The reference column on the left is a cascoded diode, its gate
   taken from its cascode's drain. The copies to ITAIL (two units), IBUF and
   IDIV share its gate and cascode buses, and the cascode bus is set by the
   replica branch at the right (RTOP, the low-threshold diode MBIAS, RSINK1,
   RSINK2 and the enable switch MSINK).

.. figure:: lo_fine_schematic.png
   :alt: lo_fine schematic

   lo_fine. Each bit's units hang from TP above and TN below, with its
   switches between them, its pass devices to the return rails and its
   inverter. The replica units and the rail feeds sit at the left.

.. figure:: lo_buffer_schematic.png
   :alt: lo_buffer schematic

   lo_buffer. The pair's loads are above it and its cascoded tail below. IBUF
   enters through two level-shift resistors, the cascode gates taken between
   them, to the diode and its own cascode. The coupling capacitors and
   gate-bias resistors sit at the inputs on each side.
