#!/usr/bin/env python3
"""Write lo_bias.sch."""

import functools
import sys

from schematic import Sheet

BOTTOM = ("pfet_01v8", 80, 0.4, 8)
CASCODE = ("pfet_01v8_lvt", 96, 0.5, 8)
REPLICA = ("pfet_01v8_lvt", 38.4, 0.5, 4)
N, P = "nfet_01v8", "pfet_01v8"

# mirror columns, rows and buses
COLUMNS = [0, 320, 640, 960, 1280]
RAIL = -660
GATE_BUS = -620
BOTTOM_ROW = -560
MIDDLE = -490
CASCODE_BUS = -460
CASCODE_ROW = -400
GATE_LOOP = COLUMNS[0] - 140
CASCODE_LOOP = COLUMNS[0] - 80
PULL_GATE, PULL_CASCODE = -320, -520
BIAS = 1600
INVERTER = 1960
DECOUPLING = 2320

sheet = Sheet("lo_bias_sch.py")
fet = functools.partial(sheet.fet, three_terminal=True)

# ports, in subcircuit order
sheet.port("iopin", PULL_CASCODE - 40, RAIL, "VDD", flip=True)
sheet.port("iopin", DECOUPLING + 20, -520, "VSS")
sheet.port("iopin", COLUMNS[0] + 20, -40, "IREF")
sheet.port("ipin", INVERTER - 140, -500, "EN")
sheet.port("opin", INVERTER + 380, -500, "ENB")
sheet.port("opin", COLUMNS[2] + 20, -240, "ITAIL")
sheet.port("opin", COLUMNS[3] + 20, -240, "IBUF")
sheet.port("opin", COLUMNS[4] + 20, -240, "IDIV")

# mirror units, 100 uA each
sheet.text(COLUMNS[0] - 40, RAIL - 110, "mirror units, 100 uA each", 0.3)
columns = [("MREF", "ref_mid", "MREFC", "gate"),
           ("MT1", "tail_mid", "MTC1", "ITAIL"),
           ("MT2", "tail_mid", "MTC2", "ITAIL"),
           ("MB", "buffer_mid", "MBC", "IBUF"),
           ("MDIV", "divider_mid", "MDIVC", "IDIV")]
for x, (bottom, middle, cascode, output) in zip(COLUMNS, columns):
    model, w, l, nf = BOTTOM
    fet(x, BOTTOM_ROW, bottom, model, w, l, nf, None, None, None, "VDD",
              "L 0.4 for output resistance,\npin 0.41 v at ss_cold", note_at=(28, 30))
    model, w, l, nf = CASCODE
    fet(x, CASCODE_ROW, cascode, model, w, l, nf, None, None, None, "VDD",
              "lvt for headroom,\nL 0.5 for output resistance", note_at=(28, 30))
    sheet.wire((x + 20, RAIL), (x + 20, BOTTOM_ROW - 30))
    sheet.wire((x - 20, BOTTOM_ROW), (x - 20, GATE_BUS))
    sheet.wire((x + 20, BOTTOM_ROW + 30), (x + 20, CASCODE_ROW - 30))
    sheet.wire((x - 20, CASCODE_ROW), (x - 20, CASCODE_BUS))

# gate and cascode buses, the reference's gate taken from its cascode's drain
sheet.wire((GATE_LOOP, GATE_BUS), *[(x - 20, GATE_BUS) for x in COLUMNS])
sheet.wire((CASCODE_LOOP, CASCODE_BUS), *[(x - 20, CASCODE_BUS) for x in COLUMNS], (BIAS - 20, CASCODE_BUS))
sheet.wire((CASCODE_LOOP, CASCODE_BUS), (CASCODE_LOOP, -340))
sheet.wire((-240, -225), (GATE_LOOP, -225), (COLUMNS[0] + 20, -225))
sheet.wire((GATE_LOOP, GATE_BUS), (GATE_LOOP, -225))
sheet.wire((COLUMNS[0] + 20, CASCODE_ROW + 30), (COLUMNS[0] + 20, -225), (COLUMNS[0] + 20, -190))
sheet.name(GATE_LOOP, -420, "gate")
sheet.name(CASCODE_LOOP, -400, "cascode")
sheet.name(COLUMNS[0] + 20, -500, "ref_mid")
sheet.name(COLUMNS[3] + 20, -500, "buffer_mid")
sheet.name(COLUMNS[4] + 20, -500, "divider_mid")

# copies
sheet.wire((COLUMNS[1] + 20, MIDDLE), (COLUMNS[2] + 20, MIDDLE))
sheet.name((COLUMNS[1] + COLUMNS[2]) // 2 + 20, MIDDLE, "tail_mid")
sheet.wire((COLUMNS[1] + 20, CASCODE_ROW + 30), (COLUMNS[1] + 20, -320), (COLUMNS[2] + 20, -320))
sheet.wire((COLUMNS[2] + 20, CASCODE_ROW + 30), (COLUMNS[2] + 20, -320), (COLUMNS[2] + 20, -240))
sheet.wire((COLUMNS[3] + 20, CASCODE_ROW + 30), (COLUMNS[3] + 20, -240))
sheet.wire((COLUMNS[4] + 20, CASCODE_ROW + 30), (COLUMNS[4] + 20, -240))

# cascode bias
sheet.text(BIAS - 60, RAIL - 110, "cascode bias", 0.3)
sheet.text(BIAS - 60, RAIL - 80, "MBIAS runs near the cascodes' current density, so the bottoms' vsd follows the drop")
sheet.text(BIAS - 60, RAIL - 60, "across RTOP, about 0.36 (VDD - vsg) or 0.27 to 0.52 v. the branch draws 22 to 44 uA.")
sheet.resistor(BIAS + 20, -490, "RTOP", 0.35, 12, None, None, "12 kohm", note_at=(10, 40))
sheet.wire((BIAS + 20, RAIL), (BIAS + 20, -520))
sheet.wire((BIAS + 20, -460), (BIAS + 20, -430))
sheet.name(BIAS + 20, -445, "replica")
model, w, l, nf = REPLICA
fet(BIAS, CASCODE_ROW, "MBIAS", model, w, l, nf, None, None, None, "VDD", "replica of\na cascode",
    note_at=(28, 30))
sheet.wire((BIAS - 20, CASCODE_BUS), (BIAS - 20, CASCODE_ROW))
sheet.wire((BIAS - 20, CASCODE_ROW), (BIAS - 20, -340), (BIAS + 20, -340))
sheet.wire((BIAS + 20, CASCODE_ROW + 30), (BIAS + 20, -340))
sheet.resistor(BIAS + 20, -310, "RSINK1", 0.35, 10.5, None, None, "RSINK1 and RSINK2\nmatch RTOP's width",
               note_at=(10, 40))
sheet.wire((BIAS + 20, -280), (BIAS + 20, -250))
sheet.name(BIAS + 20, -265, "sink_mid")
sheet.resistor(BIAS + 20, -220, "RSINK2", 0.35, 10.5, None, None, "", note_at=(10, 40))
sheet.wire((BIAS + 20, -190), (BIAS + 20, -160))
sheet.name(BIAS + 20, -175, "sink")
fet(BIAS, -130, "MSINK", N, 1, 0.5, 1, None, "EN", "VSS", "VSS", "", note_at=(28, 30))
sheet.mim(BIAS + 200, -290, "C11", 22, 22, None, "ENB", "lands the cascode gate at or\nbelow its final value",
          note_at=(10, 45))
sheet.wire((BIAS + 200, -320), (BIAS + 200, -360))
sheet.label(BIAS + 200, -360, "cascode", right=True)

# sleep gating
sheet.text(COLUMNS[0] + 220, -160, "sleep gating", 0.3)
sheet.text(COLUMNS[0] + 220, -130, "MSW opens the IREF pin and MSINK the cascode bias before gate and cascode")
sheet.text(COLUMNS[0] + 220, -110, "are pulled up, so neither the 1 Mohm across the reference sink nor RSINK")
sheet.text(COLUMNS[0] + 220, -90, "carries current in sleep.")
fet(COLUMNS[0], -160, "MSW", N, 16, 0.15, 4, None, "EN", None, "VSS", "10 mv drop at ss_cold",
          note_at=(28, 30))
sheet.wire((COLUMNS[0] + 20, -130), (COLUMNS[0] + 20, -40))
fet(PULL_GATE, BOTTOM_ROW, "MPG", P, 4, 0.35, 1, None, "EN", None, "VDD",
          "holds gate 0.15 v\nfrom VDD, L 0.35", note_at=(28, 30))
sheet.wire((PULL_GATE + 20, RAIL), (PULL_GATE + 20, BOTTOM_ROW - 30))
sheet.wire((PULL_GATE + 20, BOTTOM_ROW + 30), (PULL_GATE + 20, -500), (GATE_LOOP, -500))
fet(PULL_CASCODE, CASCODE_ROW, "MPC", P, 4, 0.35, 1, None, "EN", None, "VDD", "same as MPG",
          note_at=(28, 30))
sheet.wire((PULL_CASCODE + 20, RAIL), (PULL_CASCODE + 20, CASCODE_ROW - 30))
sheet.wire((PULL_CASCODE + 20, CASCODE_ROW + 30), (PULL_CASCODE + 20, -340), (CASCODE_LOOP, -340))

# enable inverter
sheet.text(INVERTER - 60, BOTTOM_ROW - 80, "enable inverter", 0.3)
fet(INVERTER, BOTTOM_ROW, "MIP", P, 4, 0.35, 1, None, None, None, "VDD", "L 0.35 as\npowered in sleep",
          note_at=(28, 30))
fet(INVERTER, -440, "MIN", N, 4, 0.15, 1, None, None, None, "VSS",
          "0.5 ns fall into the\nkick capacitors", note_at=(28, 30))
sheet.wire((INVERTER + 20, RAIL), (INVERTER + 20, BOTTOM_ROW - 30))
sheet.wire((INVERTER + 20, -410), (INVERTER + 20, -360))
sheet.label(INVERTER + 20, -360, "VSS", right=True)
sheet.wire((INVERTER + 20, BOTTOM_ROW + 30), (INVERTER + 20, -500), (INVERTER + 20, -470))
sheet.wire((INVERTER - 20, BOTTOM_ROW), (INVERTER - 60, BOTTOM_ROW), (INVERTER - 60, -500),
           (INVERTER - 60, -440), (INVERTER - 20, -440))
sheet.wire((INVERTER - 140, -500), (INVERTER - 60, -500))
sheet.wire((INVERTER + 20, -500), (INVERTER + 380, -500))

# wake-up kick
sheet.text(-600, -90, "wake-up kick", 0.3)
sheet.text(-600, -60, "ENB falling couples into the gate and saves most of its slew from VDD.")
sheet.text(-600, -40, "a larger C10 overshoots the outputs at ss_hot. C11 may pull the cascode")
sheet.text(-600, -20, "gate below its final value, which only adds bottom vsd.")
sheet.mim(-240, -165, "C10", 12, 12, None, "ENB", "4.4 ns wake at ss_cold,\nunder 3% overshoot",
          note_at=(10, 45))
sheet.wire((-240, -225), (-240, -195))

# supply decoupling
sheet.text(DECOUPLING - 60, RAIL - 80, "supply decoupling", 0.3)
sheet.mim(DECOUPLING, RAIL + 60, "C1", 30, 30, None, None, "20 pF from\n30 um units", mf=11, note_at=(10, 45))
sheet.wire((PULL_CASCODE - 40, RAIL), (DECOUPLING + 160, RAIL))
sheet.wire((DECOUPLING, RAIL), (DECOUPLING, RAIL + 30))
sheet.wire((DECOUPLING, RAIL + 90), (DECOUPLING, -520), (DECOUPLING + 20, -520))

sheet.write(sys.argv[1], title_at=(-560, RAIL - 200))
