#!/usr/bin/env python3
"""Write lo_core.sch from the device table below."""

import sys

from schematic import Sheet

# sizes
PAIR_W, PAIR_NF = 160, 32
UNIT_W, UNIT_L, UNIT_NF = 8, 0.35, 2
TAIL_UNITS = 30
POWER_W, POWER_NF = 192, 32
FIXED_W, FIXED_L, FIXED_COUNT = 20.25, 20.25, 4
BANK_W = 12.55
SWITCH_W = {0: 30, 1: 60, 2: 120}
SWITCH_NF = {0: 8, 1: 15, 2: 30}
RETURN_L = {0: 14, 1: 7, 2: 3}
RETURN_NOTE = {0: "about 14 kohm, light tank load",
               1: "about 7.7 kohm, scaled to the bit's capacitance",
               2: "about 3.8 kohm, scaled to the bit's capacitance"}

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("TP", "iopin"), ("TN", "iopin"),
         ("ITAIL", "ipin"), ("EN", "ipin"), ("ENB", "ipin"),
         ("B2", "ipin"), ("B1", "ipin"), ("B0", "ipin")]

sheet = Sheet("lo_core_sch.py")
N, P = "nfet_01v8", "pfet_01v8"

# ports
for index, (net, kind) in enumerate(PORTS):
    sheet.port(kind, -400, index * 30, net)

# cross-coupled pair
sheet.text(0, -160, "cross-coupled pair, own p-well tied to CS", 0.35)
sheet.text(0, -110, "the pocket to deep n-well junction on CS is left to extraction")
sheet.fet(100, 0, "Mpair_p", N, PAIR_W, 0.15, PAIR_NF, "TP", "TN", "CS", "CS",
          "30 mS at ss_hot, 3 mA")
sheet.fet(350, 0, "Mpair_n", N, PAIR_W, 0.15, PAIR_NF, "TN", "TP", "CS", "CS",
          "30 mS at ss_hot, 3 mA")

# tail
sheet.text(0, 140, "tail mirror 1:30 and power-down", 0.35)
sheet.fet(100, 300, "Mpower", N, POWER_W, 0.15, POWER_NF, "CS", "EN", "TAIL", "VSS",
          "cascodes the tail, 0.18 V drop")
sheet.fet(350, 300, "Msleep", N, 1, 0.15, 1, "ITAIL", "ENB", "VSS", "VSS",
          "small, keeps ITAIL node light")
sheet.fet(600, 300, "Mdiode", N, UNIT_W, UNIT_L, UNIT_NF, "ITAIL", "ITAIL", "VSS", "VSS",
          "unit, 200 uA")
for index in range(TAIL_UNITS):
    column, row = index % 10, index // 10
    sheet.fet(100 + 250 * column, 500 + 160 * row, f"Mtail{index + 1}", N,
              UNIT_W, UNIT_L, UNIT_NF, "TAIL", "ITAIL", "VSS", "VSS", "unit, 200 uA")

# fixed tank capacitance
sheet.text(0, 900, "fixed tank capacitance", 0.35)
for index in range(FIXED_COUNT):
    sheet.mim(100 + 250 * index, 1050, f"Cfixed_p{index + 1}", FIXED_W, FIXED_L, "TP", "VSS",
              "puts code 4 at 0.95 GHz, extracted")
    sheet.mim(100 + 250 * (index + FIXED_COUNT), 1050, f"Cfixed_n{index + 1}", FIXED_W, FIXED_L,
              "TN", "VSS", "puts code 4 at 0.95 GHz, extracted")

# switched bank
y0 = 1250
for bit in range(3):
    y = y0 + bit * 700
    sheet.text(0, y - 40, f"bank bit {bit}", 0.35)
    units = 2 ** bit
    for unit in range(units):
        sheet.mim(100 + 200 * unit, y + 100, f"Cbank{bit}_p{unit + 1}", BANK_W, BANK_W, "TP",
                  f"a_{bit}", "0.3 pF step unit")
        sheet.mim(100 + 200 * unit, y + 300, f"Cbank{bit}_n{unit + 1}", BANK_W, BANK_W, "TN",
                  f"b_{bit}", "0.3 pF step unit")
    x = 1000
    sheet.fet(x, y + 200, f"Mswitch{bit}", N, SWITCH_W[bit], 0.15, SWITCH_NF[bit], f"a_{bit}",
              f"B{bit}", f"b_{bit}", "VSS", "q above 30 at 0.84 GHz")
    sheet.resistor(x + 250, y + 100, f"Rreturn{bit}_a", 0.35, RETURN_L[bit], f"a_{bit}", f"RET{bit}",
                   RETURN_NOTE[bit])
    sheet.resistor(x + 250, y + 300, f"Rreturn{bit}_b", 0.35, RETURN_L[bit], f"b_{bit}", f"RET{bit}",
                   RETURN_NOTE[bit])
    sheet.fet(x + 500, y + 100, f"Mfollow{bit}", N, 8, 0.5, 1, "VDD", f"HOLD{bit}", f"RET{bit}",
              "VSS", "wide, low output resistance")
    sheet.fet(x + 500, y + 300, f"Mground{bit}", N, 0.42, 0.5, 1, f"RET{bit}", f"B{bit}", "VSS",
              "VSS", "long, low leakage")
    sheet.fet(x + 750, y + 300, f"Msink{bit}", N, 0.42, 1, 1, f"RET{bit}", "EN", "VSS", "VSS",
              "about 50 uA, sets follower gm")
    sheet.fet(x + 1000, y + 300, f"Mclear{bit}", N, 0.42, 0.5, 1, f"RET{bit}", "ENB", "VSS", "VSS",
              "return to VSS in sleep")
    sheet.text(x + 700, y - 20, f"HOLD{bit} = B{bit} nor ENB", 0.25)
    sheet.fet(x + 1250, y + 100, f"Mhold{bit}_p1", P, 1, 0.35, 1, f"HOLD{bit}_STACK", f"B{bit}",
              "VDD", "VDD", "powered in sleep, L 0.35")
    sheet.fet(x + 1500, y + 100, f"Mhold{bit}_p2", P, 1, 0.35, 1, f"HOLD{bit}", "ENB",
              f"HOLD{bit}_STACK", "VDD", "powered in sleep, L 0.35")
    sheet.fet(x + 1250, y + 300, f"Mhold{bit}_n1", N, 0.42, 0.35, 1, f"HOLD{bit}", f"B{bit}", "VSS",
              "VSS", "small gate load")
    sheet.fet(x + 1500, y + 300, f"Mhold{bit}_n2", N, 0.42, 0.35, 1, f"HOLD{bit}", "ENB", "VSS",
              "VSS", "small gate load")

sheet.write(sys.argv[1])
