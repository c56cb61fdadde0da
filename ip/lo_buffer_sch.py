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
MIRROR = 160
DIODE = CENTRE - 260


def mirrored(x):
    return 2 * CENTRE - x


sheet = Sheet("lo_buffer_sch.py")
fet = functools.partial(sheet.fet, three_terminal=True)

# ports, in subcircuit order
sheet.port("iopin", 300, RAIL, "VDD", flip=True)
sheet.port("iopin", CENTRE, MIRROR + 100, "VSS")
sheet.port("ipin", mirrored(300), INPUT, "TP", flip=True)
sheet.port("ipin", 300, INPUT, "TN")
sheet.port("ipin", 300, MIRROR - 280, "IBUF")
sheet.port("ipin", 300, RAIL - 100, "EN")
sheet.port("ipin", DIODE - 60, MIRROR + 110, "ENB")
sheet.port("opin", 300, OUTPUT, "LOP", flip=True)
sheet.port("opin", mirrored(300), OUTPUT, "LON")
sheet.text(330, RAIL - 112, "en unused, the pull-downs run from enb", 0.25)

# coupling and gate bias
sheet.mim(mirrored(640), PAIR + 60, "Ccouple_p", 7, 7, None, None, "98 fF, 34 fF in\nseries with the gate",
          note_at=(-110, 45))
sheet.mim(640, PAIR + 60, "Ccouple_n", 7, 7, None, None, "98 fF, 34 fF in\nseries with the gate",
          note_at=(10, 45))
sheet.resistor(mirrored(800), PAIR + 60, "Rbias_p", 0.35, 8, "IBUF", None,
               "8.9 kohm, 1.1 to\n1.7 ns gate settling", rotation=2, flip=True, note_at=(-40, 75))
sheet.resistor(800, PAIR + 60, "Rbias_n", 0.35, 8, "IBUF", None,
               "8.9 kohm, 1.1 to\n1.7 ns gate settling", rotation=2, note_at=(-40, 75))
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
fet(LEFT, PAIR, "Mpair_n", LVT, 24, 0.15, 8, None, None, None, "VSS",
    "lvt, switches fully on 0.4 V;\nkeeps ibuf near 1.05 V at ss;\nnf 8 for a common centroid", note_at=(20, 75))
fet(RIGHT, PAIR, "Mpair_p", LVT, 24, 0.15, 8, None, None, None, "VSS",
    "lvt, switches fully on 0.4 V;\nkeeps ibuf near 1.05 V at ss;\nnf 8 for a common centroid", flip=True,
    note_at=(-210, 75))
for x in (LEFT + 20, RIGHT - 20):
    sheet.wire((x, RAIL), (x, RAIL + 110))
    sheet.wire((x, RAIL + 170), (x, OUTPUT), (x, PAIR - 30))
    sheet.wire((x, PAIR + 30), (x, TAIL))
sheet.wire((LEFT + 20, OUTPUT), (300, OUTPUT))
sheet.wire((RIGHT - 20, OUTPUT), (mirrored(300), OUTPUT))
sheet.wire((300, RAIL), (RIGHT - 20, RAIL))
sheet.wire((LEFT + 20, TAIL), (CENTRE, TAIL), (RIGHT - 20, TAIL))
sheet.wire((CENTRE, TAIL), (CENTRE, MIRROR - 30))
sheet.name(CENTRE, TAIL + 80, "tail", right=True)

# tail mirror
sheet.resistor(DIODE - 20, MIRROR - 210, "Rshift", 1.41, 7, None, None,
               "about 2 kohm, gates 0.2 V\nabove the tail gate", note_at=(80, -30))
sheet.resistor(DIODE - 20, MIRROR - 90, "Rdrain", 0.69, 9.5, None, None,
               "about 5 kohm, diode vds near\ntail vds for a true 1:20", note_at=(-220, -25))
fet(DIODE, MIRROR, "Mdiode", N, 8, 0.35, 2, None, None, "VSS", "VSS",
    "one 8 um unit, 100 uA", flip=True, note_at=(-110, 45))
fet(CENTRE - 20, MIRROR, "Mtail", N, 160, 0.35, 40, None, None, None, "VSS",
    "20 units, 2 mA; wide for\na low gate and low vdsat", note_at=(28, 30))
sheet.wire((DIODE - 20, MIRROR - 240), (DIODE - 20, MIRROR - 280), (300, MIRROR - 280))
sheet.wire((DIODE - 20, MIRROR - 180), (DIODE - 20, MIRROR - 150), (DIODE - 20, MIRROR - 120))
sheet.wire((DIODE - 20, MIRROR - 150), (DIODE + 60, MIRROR - 150))
sheet.wire((DIODE + 60, MIRROR - 150), (DIODE + 60, MIRROR), (DIODE + 60, MIRROR + 80))
sheet.wire((DIODE + 20, MIRROR), (DIODE + 60, MIRROR), (CENTRE - 40, MIRROR))
sheet.wire((DIODE - 20, MIRROR - 60), (DIODE - 20, MIRROR - 45), (DIODE - 20, MIRROR - 30))
sheet.wire((CENTRE, MIRROR + 30), (CENTRE, MIRROR + 100))
sheet.name(DIODE + 60, MIRROR - 60, "mirror", right=True)
sheet.name(DIODE - 20, MIRROR - 45, "diode_drain")

# sleep pull-downs
fet(600, MIRROR - 200, "Mpull_bias", N, 1, 0.15, 1, None, "ENB", "VSS", "VSS",
    "small, holds ibuf\nat vss in sleep", note_at=(28, 45))
sheet.wire((620, MIRROR - 280), (620, MIRROR - 230))
fet(DIODE + 40, MIRROR + 110, "Mpull_mirror", N, 1, 0.15, 1, None, None, "VSS", "VSS",
    "small, holds the tail\ngate at vss in sleep", note_at=(28, 45))
sheet.wire((DIODE + 20, MIRROR + 110), (DIODE - 60, MIRROR + 110))

sheet.write(sys.argv[1], title_at=(300, RAIL - 180))
