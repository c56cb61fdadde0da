#!/usr/bin/env python3
"""Write lo_buffer.sch."""

import sys

from schematic import Sheet

N, LVT = "nfet_01v8", "nfet_01v8_lvt"

sheet = Sheet("lo_buffer_sch.py")

# ports, in subcircuit order
for index, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "TP"),
                                     ("ipin", "TN"), ("ipin", "IBUF"), ("ipin", "EN"),
                                     ("ipin", "ENB"), ("opin", "LOP"), ("opin", "LON")]):
    sheet.port(kind, -300 if kind != "opin" else 1700, -800 + 40 * index, net)
sheet.text(-300, -400, "en unused, the pull-downs run from enb", 0.25)

# coupling and gate bias
sheet.mim(200, -600, "Ccouple_p", 7, 7, "gate_p", "TP", "98 fF, 34 fF in series with the gate")
sheet.mim(200, -300, "Ccouple_n", 7, 7, "gate_n", "TN", "98 fF, 34 fF in series with the gate")
sheet.resistor(500, -600, "Rbias_p", 0.35, 8, "IBUF", "gate_p", "8.9 kohm, 1.1 to 1.7 ns gate settling")
sheet.resistor(500, -300, "Rbias_n", 0.35, 8, "IBUF", "gate_n", "8.9 kohm, 1.1 to 1.7 ns gate settling")

# pair and loads
sheet.resistor(900, -800, "Rload_p", 5.73, 5.6, "VDD", "LOP",
               "390 ohm, 0.7 V swing at tt, wide for 2 mA peaks")
sheet.resistor(1300, -800, "Rload_n", 5.73, 5.6, "VDD", "LON",
               "390 ohm, 0.7 V swing at tt, wide for 2 mA peaks")
sheet.fet(900, -550, "Mpair_n", LVT, 24, 0.15, 6, "LOP", "gate_n", "tail", "VSS",
          "lvt, switches fully on 0.4 V; keeps ibuf near 1.05 V at ss")
sheet.fet(1300, -550, "Mpair_p", LVT, 24, 0.15, 6, "LON", "gate_p", "tail", "VSS",
          "lvt, switches fully on 0.4 V; keeps ibuf near 1.05 V at ss")

# tail mirror
sheet.resistor(700, -100, "Rshift", 1.41, 7, "IBUF", "mirror",
               "about 2 kohm, gates 0.2 V above the tail gate")
sheet.resistor(700, 300, "Rdrain", 0.69, 9.5, "mirror", "diode_drain",
               "about 5 kohm, diode vds near tail vds for a true 1:20")
sheet.fet(900, 150, "Mdiode", N, 8, 0.35, 2, "diode_drain", "mirror", "VSS", "VSS",
          "one 8 um unit, 100 uA")
sheet.fet(1300, 150, "Mtail", N, 160, 0.35, 40, "tail", "mirror", "VSS", "VSS",
          "20 units, 2 mA; wide for a low gate and low vdsat")

# sleep pull-downs
sheet.fet(200, 150, "Mpull_bias", N, 1, 0.15, 1, "IBUF", "ENB", "VSS", "VSS",
          "small, holds ibuf at vss in sleep")
sheet.fet(500, 150, "Mpull_mirror", N, 1, 0.15, 1, "mirror", "ENB", "VSS", "VSS",
          "small, holds the tail gate at vss in sleep")

# wire-load estimates
loads = [
    ("Cwire_tp", "TP", "10f", "wire-load estimate, tank route"),
    ("Cwire_tn", "TN", "10f", "wire-load estimate, tank route"),
    ("Cplate_tp", "TP", "2f", "wire-load estimate, mim bottom plate"),
    ("Cplate_tn", "TN", "2f", "wire-load estimate, mim bottom plate"),
    ("Cwire_gate_p", "gate_p", "3f", "wire-load estimate"),
    ("Cwire_gate_n", "gate_n", "3f", "wire-load estimate"),
    ("Cwire_tail", "tail", "5f", "wire-load estimate"),
    ("Cwire_mirror", "mirror", "5f", "wire-load estimate, across 20 units"),
    ("Cwire_ibuf", "IBUF", "5f", "wire-load estimate"),
    ("Cwire_diode", "diode_drain", "2f", "wire-load estimate"),
    ("Cwire_lop", "LOP", "10f", "wire-load estimate, output route"),
    ("Cwire_lon", "LON", "10f", "wire-load estimate, output route"),
    ("Cwire_vdd", "VDD", "30f", "wire-load estimate, supply rail"),
]
for index, (name, net, value, note) in enumerate(loads):
    sheet.wire_load(200 + 160 * index, 600, name, value, net, note)

sheet.write(sys.argv[1])
