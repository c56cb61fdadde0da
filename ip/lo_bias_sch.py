#!/usr/bin/env python3
"""Write lo_bias.sch."""

import sys

from schematic import Sheet

BOTTOM = ("pfet_01v8", 48, 0.35, 12)
CASCODE = ("pfet_01v8_lvt", 32, 0.35, 8)
N, P = "nfet_01v8", "pfet_01v8"

sheet = Sheet("lo_bias_sch.py")

# ports, in subcircuit order
for index, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "IREF"),
                                     ("ipin", "EN"), ("opin", "ENB"), ("opin", "ITAIL"),
                                     ("opin", "IBUF")]):
    sheet.port(kind, -400, -300 + 40 * index, net)

# mirror units, 100 uA each
sheet.text(0, -420, "mirror units, 100 uA each")
columns = [("MREF", "ref_mid", "MREFC", "cascode"),
           ("MT1", "tail_mid", "MTC1", "ITAIL"),
           ("MT2", "tail_mid", "MTC2", "ITAIL"),
           ("MB", "buffer_mid", "MBC", "IBUF")]
for index, (bottom, middle, cascode, output) in enumerate(columns):
    x = 300 * index
    model, w, l, nf = BOTTOM
    sheet.fet(x, -300, bottom, model, w, l, nf, middle, "gate", "VDD", "VDD",
              "vdsat 0.17 v at ss_hot, pin 0.4 v at ss_cold")
    model, w, l, nf = CASCODE
    sheet.fet(x, -140, cascode, model, w, l, nf, output, "cascode", middle, "VDD",
              "lvt, low vsg leaves bottom vsd margin")

sheet.resistor(40, 40, "R1", 1, 1.6, "cascode", "gate", "0.9 kohm, 0.1 v lifts the cascode gate")

# sleep gating
sheet.text(300, 0, "sleep gating")
sheet.text(300, 20, "MSW opens the IREF pin before gate and cascode are pulled up, so the")
sheet.text(300, 40, "1 Mohm across the reference sink carries no current in sleep.")
sheet.fet(340, 140, "MSW", N, 16, 0.15, 4, "gate", "EN", "IREF", "VSS", "10 mv drop at ss_cold")
sheet.fet(640, 140, "MPG", P, 4, 0.35, 1, "gate", "EN", "VDD", "VDD",
          "holds gate 0.15 v from VDD, L 0.35")
sheet.fet(940, 140, "MPC", P, 4, 0.35, 1, "cascode", "EN", "VDD", "VDD", "same as MPG")

# enable inverter
sheet.text(300, 260, "enable inverter")
sheet.fet(340, 340, "MIP", P, 4, 0.35, 1, "ENB", "EN", "VDD", "VDD", "L 0.35 as powered in sleep")
sheet.fet(340, 480, "MIN", N, 2, 0.15, 1, "ENB", "EN", "VSS", "VSS",
          "0.3 ns fall into the kick capacitor")

# wake-up kick
sheet.text(-400, -520, "wake-up kick")
sheet.text(-400, -500, "ENB falling couples about 0.35 VDD into the gate and saves most of the slew from VDD.")
sheet.text(-400, -480, "a larger capacitor overshoots ITAIL at ff_hot, where the gate needs the least swing.")
sheet.mim(-340, -420, "C10", 11, 11, "gate", "ENB", "3.8 ns wake at ss_cold, no overshoot")

# supply decoupling
sheet.text(640, 260, "supply decoupling")
sheet.mim(680, 360, "C1", 30, 30, "VDD", "VSS", "20 pF from 30 um units", mf=11)
sheet.text(620, 450, "bottom plate on VSS, so no estimate")

# wire loads
sheet.text(-400, 100, "wire loads")
for index, (net, value) in enumerate([("VDD", "50f"), ("gate", "5f"), ("cascode", "5f"),
                                      ("ITAIL", "30f"), ("IBUF", "30f"), ("ENB", "10f"),
                                      ("IREF", "20f"), ("ENB", "3.3f")]):
    note = "wire-load estimate" if index < 7 else "bottom-plate estimate of C10"
    sheet.wire_load(-400 + 120 * (index % 4), 200 + 160 * (index // 4), f"C{index + 2}", value, net, note)

sheet.write(sys.argv[1])
