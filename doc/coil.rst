Coil quality factor
===================

Each side of the tank is one lo_coil (ip/lo_coil.spice), the lumped spiral
model of Fig. 4(a) of "Q-Enhancement of Spiral Inductor with N+-Diffusion
Patterned Ground Shields". Its defaults are the NPG row of Table 1 of that
paper.

========  ==========  ====================================
Element   Value       Place in the model
========  ==========  ====================================
L         4.81 nH     series branch
Rs        6.10 Ω      series branch
Ccp       37.1 fF     across the two ports
Cox1      0.377 pF    each port to the substrate network
Rsb1      520 Ω       substrate, in parallel with Csb1
Csb1      32.5 fF     substrate
========  ==========  ====================================

The coil's Q is computed in two independent ways by model/coil.py, with port 2
and the substrate grounded, and the two must agree within 2% from 0.5 to
2 GHz (row coil_q). The bench benches/coil.py makes the comparison.

Reduced form
------------

With port 2 grounded, the oxide capacitance and the substrate network at port
1 are replaced by Rp in parallel with Cp, as in Fig. 4(b) of the paper:

.. math::

   R_p = \frac{1}{\omega^2 C_{ox1}^2 R_{sb1}}
         + \frac{R_{sb1} (C_{ox1} + C_{sb1})^2}{C_{ox1}^2}

   C_p = C_{ox1} \frac{1 + \omega^2 (C_{ox1} + C_{sb1}) C_{sb1} R_{sb1}^2}
                      {1 + \omega^2 (C_{ox1} + C_{sb1})^2 R_{sb1}^2}

The Q is then the product of ωL/Rs and two loss factors:

.. math::

   Q = \frac{\omega L}{R_s}
       \cdot \frac{1}{1 + \dfrac{R_s^2 + \omega^2 L^2}{R_s R_p}}
       \cdot \left[ 1 - \frac{R_s^2 (C_p + C_{cp})}{L}
                    - \omega^2 L (C_p + C_{cp}) \right]

Rp is computed as the reciprocal of its conductance,
ω²Cox1²Rsb1 / (1 + ω²(Cox1 + Csb1)²Rsb1²), so Cox1 = 0 or Rsb1 = 0 gives an
infinite Rp rather than a division by zero. The resistor loss factor then
tends to 1, and a bare series R-L (Cox1 = 0, Ccp = 0) returns exactly ωL/Rs.

S11 route
---------

The bench drives one lo_coil at port 1 from a 1 V AC source through 50 Ω,
with port 2 and SUB grounded, and sweeps .ac linearly over 151 points from 0.5
to 2 GHz. ngspice's sp analysis refuses a single RF port, so S11 is taken from
the port voltage and current as Γ = (Z − 50)/(Z + 50), with Z = V/I. The sweep
is written as the one-port Touchstone file coil.s1p (real and imaginary parts,
15 significant digits) and read back through scikit-rf, which gives

.. math::

   Z = 50 \frac{1 + \Gamma}{1 - \Gamma}, \qquad
   Q = \frac{\operatorname{Im} Z}{\operatorname{Re} Z}

The figure q_disagree_pct is the worst of
|Q_reduced − Q_S11| / Q_S11 over the sweep, in percent. The bench also writes
coil.json (freq_hz, q_reduced, q_s11) for the datasheet. It needs no PDK
models, and it exits non-zero when ngspice reports an error or the sweep is
incomplete.

A Touchstone file that cannot give a one-port S11 is refused with an error
that names the file and the fault:

=====================================  ==========================================
File                                   Error
=====================================  ==========================================
missing                                no such file
empty                                  empty file
a row with fewer or more than 3 values the file is cut short or not one-port
a value that is not a number           the value and its line
two-port data in a .s2p file           2-port data, expected a one-port S11 file
option line and no data                no data points
=====================================  ==========================================

Capacitance in the capacitor loss factor
----------------------------------------

With port 2 grounded, Ccp lies directly across port 1, in parallel with Cp and
the series branch, so the capacitance that loads the series R-L is Cp + Ccp.
The paper's printed Eq. (4) has Cox1 in place of Ccp. That counts the oxide
capacitance twice, since Cp already contains it, and omits Ccp. The
Cp + Ccp form is algebraically identical to Im Z / Re Z of the full network.

======================  ========  =========  ========
Capacitance used        0.5 GHz   0.95 GHz   2 GHz
======================  ========  =========  ========
Cp + Ccp                2.383     3.973      4.866
Cp + Cox1 (as printed)  −1.9%     −6.3%      −28.5%
Cp alone                +0.2%     +0.7%      +3.1%
======================  ========  =========  ========

Results
-------

The figures below are from the coil bench in the CI run of commit 424d927
(``signoff run signoff/lo.toml`` in .ci/run on a clean clone), on the lumped
coil model. The coil has no process corners, so every
corner gives the same values.

=========  =========  =========
Frequency  Q reduced  Q S11
=========  =========  =========
0.5 GHz    2.3830     2.3830
0.95 GHz   3.9734     3.9734
1.5 GHz    4.8290     4.8290
2 GHz      4.8656     4.8656
=========  =========  =========

q_disagree_pct is printed as 0.0000 against the specification's 2%. The
unrounded worst is 3e-13%, at the level of double-precision rounding. The
reduced Q peaks at 4.91 near 1.77 GHz. At 0.95 GHz Rp is 993 Ω, and the
coil's whole parallel loss resistance, (Rs² + ω²L²)/Rs in parallel with Rp,
is 123.7 Ω.
