#!/usr/bin/env python3
"""Write lo_bias.sch."""

import functools
import sys

from schematic import Sheet

BOTTOM = ("pfet_01v8", 48, 0.35, 12)
CASCODE = ("pfet_01v8_lvt", 32, 0.35, 8)
N, P = "nfet_01v8", "pfet_01v8"

# mirror columns, rows and buses
COLUMNS = [0, 320, 640, 960]
RAIL = -660
GATE_BUS = -620
BOTTOM_ROW = -560
MIDDLE = -490
CASCODE_BUS = -460
CASCODE_ROW = -400
GATE_LOOP = COLUMNS[0] - 140
CASCODE_LOOP = COLUMNS[0] - 80
PULL_GATE, PULL_CASCODE = -320, -520
INVERTER = 1320
DECOUPLING = 1680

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

# mirror units, 100 uA each
sheet.text(COLUMNS[0] - 40, RAIL - 110, "mirror units, 100 uA each", 0.3)
columns = [("MREF", "ref_mid", "MREFC", "cascode"),
           ("MT1", "tail_mid", "MTC1", "ITAIL"),
           ("MT2", "tail_mid", "MTC2", "ITAIL"),
           ("MB", "buffer_mid", "MBC", "IBUF")]
for x, (bottom, middle, cascode, output) in zip(COLUMNS, columns):
    model, w, l, nf = BOTTOM
    fet(x, BOTTOM_ROW, bottom, model, w, l, nf, None, None, None, "VDD",
              "vdsat 0.17 v at ss_hot,\npin 0.4 v at ss_cold", note_at=(28, 30))
    model, w, l, nf = CASCODE
    fet(x, CASCODE_ROW, cascode, model, w, l, nf, None, None, None, "VDD",
              "lvt, low vsg leaves\nbottom vsd margin", note_at=(28, 30))
    sheet.wire((x + 20, RAIL), (x + 20, BOTTOM_ROW - 30))
    sheet.wire((x - 20, BOTTOM_ROW), (x - 20, GATE_BUS))
    sheet.wire((x + 20, BOTTOM_ROW + 30), (x + 20, CASCODE_ROW - 30))
    sheet.wire((x - 20, CASCODE_ROW), (x - 20, CASCODE_BUS))

sheet.resistor(COLUMNS[0] + 20, -290, "R1", 1, 1.6, None, None,
               "0.9 kohm, 0.1 v lifts\nthe cascode gate", note_at=(10, 40))

# gate and cascode buses, the reference drawn as a diode through R1
sheet.wire((GATE_LOOP, GATE_BUS), *[(x - 20, GATE_BUS) for x in COLUMNS])
sheet.wire((CASCODE_LOOP, CASCODE_BUS), *[(x - 20, CASCODE_BUS) for x in COLUMNS])
sheet.wire((CASCODE_LOOP, CASCODE_BUS), (CASCODE_LOOP, -340), (COLUMNS[0] + 20, -340))
sheet.wire((COLUMNS[0] + 20, CASCODE_ROW + 30), (COLUMNS[0] + 20, -340), (COLUMNS[0] + 20, -320))
sheet.wire((-380, -225), (-240, -225), (GATE_LOOP, -225), (COLUMNS[0] + 20, -225))
sheet.wire((GATE_LOOP, GATE_BUS), (GATE_LOOP, -225))
sheet.wire((COLUMNS[0] + 20, -260), (COLUMNS[0] + 20, -225), (COLUMNS[0] + 20, -190))
sheet.name(GATE_LOOP, -420, "gate")
sheet.name(CASCODE_LOOP, -400, "cascode")
sheet.name(COLUMNS[0] + 20, -500, "ref_mid")
sheet.name(COLUMNS[3] + 20, -500, "buffer_mid")

# copies
sheet.wire((COLUMNS[1] + 20, MIDDLE), (COLUMNS[2] + 20, MIDDLE))
sheet.name((COLUMNS[1] + COLUMNS[2]) // 2 + 20, MIDDLE, "tail_mid")
sheet.wire((COLUMNS[1] + 20, CASCODE_ROW + 30), (COLUMNS[1] + 20, -320), (COLUMNS[2] + 20, -320))
sheet.wire((COLUMNS[2] + 20, CASCODE_ROW + 30), (COLUMNS[2] + 20, -320), (COLUMNS[2] + 20, -240))
sheet.wire((COLUMNS[3] + 20, CASCODE_ROW + 30), (COLUMNS[3] + 20, -240))

# sleep gating
sheet.text(COLUMNS[0] + 220, -160, "sleep gating", 0.3)
sheet.text(COLUMNS[0] + 220, -130, "MSW opens the IREF pin before gate and cascode are pulled up, so the")
sheet.text(COLUMNS[0] + 220, -110, "1 Mohm across the reference sink carries no current in sleep.")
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
sheet.wire((PULL_CASCODE + 20, -340), (-580, -340))

# enable inverter
sheet.text(INVERTER - 60, BOTTOM_ROW - 80, "enable inverter", 0.3)
fet(INVERTER, BOTTOM_ROW, "MIP", P, 4, 0.35, 1, None, None, None, "VDD", "L 0.35 as\npowered in sleep",
          note_at=(28, 30))
fet(INVERTER, -440, "MIN", N, 2, 0.15, 1, None, None, None, "VSS",
          "0.3 ns fall into\nthe kick capacitor", note_at=(28, 30))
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
sheet.text(-600, -60, "ENB falling couples about 0.35 VDD into the gate and saves most")
sheet.text(-600, -40, "of the slew from VDD. a larger capacitor overshoots ITAIL at ff_hot,")
sheet.text(-600, -20, "where the gate needs the least swing.")
sheet.mim(-240, -165, "C10", 11, 11, None, "ENB", "3.8 ns wake at\nss_cold, no overshoot", note_at=(10, 45))
sheet.wire((-240, -225), (-240, -195))

# supply decoupling
sheet.text(DECOUPLING - 60, RAIL - 80, "supply decoupling", 0.3)
sheet.mim(DECOUPLING, RAIL + 60, "C1", 30, 30, None, None, "20 pF from\n30 um units", mf=11, note_at=(10, 45))
sheet.text(DECOUPLING - 60, -480, "bottom plate on VSS, so no estimate")
sheet.wire((PULL_CASCODE - 40, RAIL), (DECOUPLING + 160, RAIL))
sheet.wire((DECOUPLING, RAIL), (DECOUPLING, RAIL + 30))
sheet.wire((DECOUPLING, RAIL + 90), (DECOUPLING, -520), (DECOUPLING + 20, -520))

# wire loads, each hung from its own net
loads = [("VDD", "50f", DECOUPLING + 160, RAIL, "wire-load estimate"),
         ("gate", "5f", -380, -225, "wire-load estimate"),
         ("cascode", "5f", -580, -340, "wire-load estimate"),
         ("ITAIL", "30f", COLUMNS[1] + 180, -320, "wire-load estimate"),
         ("IBUF", "30f", COLUMNS[3] + 100, -320, "wire-load estimate"),
         ("ENB", "10f", INVERTER + 180, -500, "wire-load estimate"),
         ("IREF", "20f", COLUMNS[0] + 100, -80, "wire-load estimate"),
         ("ENB", "3.3f", INVERTER + 290, -500, "bottom-plate\nestimate of C10")]
for index, (net, value, x, y, note) in enumerate(loads):
    tap = (COLUMNS[0] + 20, y) if net == "IREF" else (COLUMNS[3] + 20, y) if net == "IBUF" else None
    if tap:
        sheet.wire(tap, (x, y))
    sheet.wire((x, y), (x, y + 30))
    sheet.wire_load(x, y + 60, f"C{index + 2}", value, None, note, note_at=(-40, 50))

sheet.write(sys.argv[1], title_at=(-560, RAIL - 200))
