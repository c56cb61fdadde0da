#!/usr/bin/env python3
"""Write lo_buffer.sch."""

import functools
import sys

from schematic import Sheet

N, LVT = "nfet_01v8", "nfet_01v8_lvt"

# the pair is drawn symmetric about CENTRE, its TN side on the left
CENTRE = 1100
LEFT, RIGHT = 860, 1340
RAIL = -800
OUTPUT = -600
PAIR = -500
TAIL = -440
INPUT = -340
BIAS = -220
CASCODE = -100
MIRROR = 20
STACK = 80
GATE = 180
CHAIN = 820


def mirrored(x):
    return 2 * CENTRE - x


sheet = Sheet("lo_buffer_sch.py")
fet = functools.partial(sheet.fet, three_terminal=True)

# ports, in subcircuit order
sheet.port("iopin", 300, RAIL, "VDD", flip=True)
sheet.port("iopin", CENTRE, GATE + 100, "VSS")
sheet.port("ipin", mirrored(300), INPUT, "TP", flip=True)
sheet.port("ipin", 300, INPUT, "TN")
sheet.port("ipin", 300, BIAS, "IBUF")
sheet.port("ipin", 300, RAIL - 100, "EN")
sheet.port("ipin", CHAIN - 40, GATE + 110, "ENB")
sheet.port("opin", 300, OUTPUT, "LOP", flip=True)
sheet.port("opin", mirrored(300), OUTPUT, "LON")
sheet.text(330, RAIL - 112, "en unused, the pull-downs run from enb", 0.25)

# coupling and gate bias
sheet.mim(mirrored(640), PAIR + 60, "Ccouple_p", 9, 9, None, None, "160 fF, keeps the gate\ndrive of the wide pair",
          note_at=(-110, 45))
sheet.mim(640, PAIR + 60, "Ccouple_n", 9, 9, None, None, "160 fF, keeps the gate\ndrive of the wide pair",
          note_at=(10, 45))
sheet.resistor(mirrored(800), PAIR + 60, "Rbias_p", 0.35, 6, "IBUF", None,
               "6.7 kohm, gate settling\nunder 3 ns", rotation=2, flip=True, note_at=(-40, 75))
sheet.resistor(800, PAIR + 60, "Rbias_n", 0.35, 6, "IBUF", None,
               "6.7 kohm, gate settling\nunder 3 ns", rotation=2, note_at=(-40, 75))
for side in (1, -1):
    def at(x):
        return x if side == 1 else mirrored(x)
    sheet.wire((at(LEFT - 20), PAIR), (at(800), PAIR), (at(640), PAIR))
    for x in (800, 640):
        sheet.wire((at(x), PAIR), (at(x), PAIR + 30))
    sheet.wire((at(640), PAIR + 90), (at(640), INPUT), (at(300), INPUT))
sheet.name(mirrored(720), PAIR, "gate_p", right=True)
sheet.name(720, PAIR, "gate_n")

# pair and loads
sheet.resistor(LEFT + 20, RAIL + 140, "Rload_p", 5.73, 5.6, None, None,
               "390 ohm, 0.7 V swing at tt,\nwide for 2 mA peaks", note_at=(10, 45))
sheet.resistor(RIGHT - 20, RAIL + 140, "Rload_n", 5.73, 5.6, None, None,
               "390 ohm, 0.7 V swing at tt,\nwide for 2 mA peaks", flip=True, note_at=(-150, 45))
fet(LEFT, PAIR, "Mpair_n", LVT, 160, 0.15, 16, None, None, None, "tail",
    "lvt in its own p-well, body\non the tail for a low vgs;\n8 units for a common centroid",
    note_at=(20, 75))
fet(RIGHT, PAIR, "Mpair_p", LVT, 160, 0.15, 16, None, None, None, "tail",
    "lvt in its own p-well, body\non the tail for a low vgs;\n8 units for a common centroid", flip=True,
    note_at=(-230, 75))
for x in (LEFT + 20, RIGHT - 20):
    sheet.wire((x, RAIL), (x, RAIL + 110))
    sheet.wire((x, RAIL + 170), (x, OUTPUT), (x, PAIR - 30))
    sheet.wire((x, PAIR + 30), (x, TAIL))
sheet.wire((LEFT + 20, OUTPUT), (300, OUTPUT))
sheet.wire((RIGHT - 20, OUTPUT), (mirrored(300), OUTPUT))
sheet.wire((300, RAIL), (RIGHT - 20, RAIL))
sheet.wire((LEFT + 20, TAIL), (CENTRE, TAIL), (RIGHT - 20, TAIL))
sheet.wire((CENTRE, TAIL), (CENTRE, STACK - 30))
sheet.name(CENTRE, TAIL + 80, "tail", right=True)

# input chain, IBUF to the mirror gate
sheet.resistor(CHAIN, CASCODE - 60, "R1", 1.41, 5, None, None,
               "about 1.45 kohm, ibuf near\n1.12 V at ss_cold", note_at=(-290, -15))
sheet.resistor(CHAIN, CASCODE + 60, "R2", 1.41, 5, None, None,
               "about 1.45 kohm, cascode gates\n0.14 V above the mirror gate", note_at=(-290, -15))
fet(CHAIN - 20, STACK, "Mcin", LVT, 20, 0.15, 2, None, None, None, "VSS",
    "input cascode, the\ncurrent density of mcout", note_at=(-230, -15))
fet(CHAIN + 20, GATE, "Mdiode", N, 16, 0.35, 2, None, None, "VSS", "VSS",
    "one 16 um unit, 100 uA", flip=True, note_at=(-190, 45))
sheet.wire((CHAIN, BIAS), (300, BIAS))
sheet.wire((CHAIN, BIAS), (CHAIN, CASCODE - 90))
sheet.wire((CHAIN, CASCODE - 30), (CHAIN, CASCODE), (CHAIN, CASCODE + 30))
sheet.wire((CHAIN, CASCODE + 90), (CHAIN, MIRROR), (CHAIN, STACK - 30))
sheet.wire((CHAIN, STACK + 30), (CHAIN, GATE - 30))
sheet.wire((CHAIN, CASCODE), (CHAIN - 80, CASCODE), (CHAIN - 80, STACK), (CHAIN - 40, STACK))
sheet.wire((CHAIN, CASCODE), (CENTRE - 100, CASCODE), (CENTRE - 100, STACK), (CENTRE - 40, STACK))
sheet.wire((CHAIN, MIRROR), (CHAIN + 80, MIRROR), (CHAIN + 80, GATE), (CHAIN + 80, GATE + 80))
sheet.wire((CHAIN + 40, GATE), (CHAIN + 80, GATE), (CENTRE - 40, GATE))
sheet.name(CENTRE - 100, CASCODE + 90, "cascode", right=True)
sheet.name(CHAIN + 80, MIRROR + 25, "mirror", right=True)
sheet.name(CHAIN, STACK + 50, "diode_drain", right=True)

# output cascode and tail
fet(CENTRE - 20, STACK, "Mcout", LVT, 400, 0.15, 40, None, None, None, "VSS",
    "lvt, 20 units,\nlow vdsat", note_at=(110, -10))
fet(CENTRE - 20, GATE, "Mtail", N, 320, 0.35, 40, None, None, None, "VSS",
    "20 units, 2 mA", note_at=(110, -5))
sheet.wire((CENTRE, STACK + 30), (CENTRE, GATE - 30))
sheet.wire((CENTRE, GATE + 30), (CENTRE, GATE + 100))
sheet.name(CENTRE, STACK + 50, "tail_drain", right=True)

# sleep pull-downs
fet(400, BIAS + 80, "Mpull_bias", N, 1, 0.15, 1, None, "ENB", "VSS", "VSS",
    "small, holds ibuf\nat vss in sleep", note_at=(28, 45))
sheet.wire((420, BIAS), (420, BIAS + 50))
fet(CHAIN + 60, GATE + 110, "Mpull_mirror", N, 1, 0.15, 1, None, None, "VSS", "VSS",
    "small, holds the tail\ngate at vss in sleep", note_at=(28, 45))
sheet.wire((CHAIN + 40, GATE + 110), (CHAIN - 40, GATE + 110))

sheet.write(sys.argv[1], title_at=(300, RAIL - 180))
