#!/usr/bin/env python3
"""Write lo_core.sch from the device table below."""

import functools
import sys

from schematic import Sheet

# sizes
PAIR_W, PAIR_NF = 160, 32
UNIT_W, UNIT_L, UNIT_NF = 8, 0.35, 2
TAIL_UNITS = 30
POWER_W, POWER_NF = 192, 32
FIXED_W, FIXED_L, FIXED_COUNT = 19.59, 19.59, 4
BANK_W = 12.55
SWITCH_W = {0: 30, 1: 60, 2: 120}
SWITCH_NF = {0: 8, 1: 15, 2: 30}
RETURN_L = {0: 14, 1: 7, 2: 3}
RETURN_NOTE = {0: "about 14 kohm,\nlight tank load",
               1: "about 7.7 kohm, scaled\nto the bit's capacitance",
               2: "about 3.8 kohm, scaled\nto the bit's capacitance"}

N, P = "nfet_01v8", "pfet_01v8"

# pair and tank rails
LEFT, RIGHT = 300, 700
CENTRE = (LEFT + RIGHT) // 2
TP_RAIL, TN_RAIL = -300, -140
CS = 80
POWER = 200
TP_BUS, TN_BUS = 1160, 1120

# bank columns, the same in every row
BANK = 1300
CAP_PITCH = 200
SWITCH = BANK + 3 * CAP_PITCH + 200
LADDER = SWITCH + 220
PULL = LADDER + 320
PULL_PITCH = 170
FOLLOWER = PULL + 3 * PULL_PITCH + 200
NOR = FOLLOWER + 200
ROW = 100
ROW_PITCH = 660

# tail row
TAIL_ROW = 2200
TAIL_PITCH = 150
SLEEP, DIODE = 100, 300

# tail-gate filter and bypass timing, below the tail row
TGATE_BUS, ITAIL_BUS = 2450, 2650
FILTER = [600, 800, 1000]
CAP = 1350
MIRROR = 1700
TIMER_CAP = 2100
SCHMITT = 2300
INVERTERS = [2950, 3450]

sheet = Sheet("lo_core_sch.py")
fet = functools.partial(sheet.fet, three_terminal=True)


def unit(index):
    return DIODE + TAIL_PITCH * (index + 1)


def supply(pin, net, length=20):
    """A short stub keeps the supply label clear of the symbol's own text."""
    x, y = pin
    sheet.wire((x, y), (x, y + length))
    sheet.label(x, y + length, net, right=True)


# ports, in subcircuit order
sheet.port("iopin", 160, TP_RAIL - 160, "VDD", flip=True)
sheet.port("iopin", 160, TP_RAIL - 120, "VSS", flip=True)
sheet.port("iopin", 160, TP_RAIL, "TP", flip=True)
sheet.port("iopin", CENTRE + 60, TN_RAIL, "TN", flip=True)
sheet.port("ipin", SLEEP - 120, TAIL_ROW - 60, "ITAIL")
sheet.port("ipin", CENTRE - 140, POWER, "EN")
sheet.port("ipin", SLEEP - 140, TAIL_ROW, "ENB")
for bit in (2, 1, 0):
    sheet.port("ipin", BANK - 20, ROW + ROW_PITCH * bit + 250, f"B{bit}")

# cross-coupled pair
sheet.text(LEFT - 120, TP_RAIL - 60, "cross-coupled pair, own p-well tied to CS", 0.35)
sheet.text(LEFT - 120, TP_RAIL - 20, "the pocket to deep n-well junction on CS is left to extraction")
fet(LEFT, 0, "Mpair_p", N, PAIR_W, 0.15, PAIR_NF, None, None, None, "CS", "30 mS at ss_hot,\n3 mA",
    flip=True, note_at=(-140, 40))
fet(RIGHT, 0, "Mpair_n", N, PAIR_W, 0.15, PAIR_NF, None, None, None, "CS", "30 mS at ss_hot,\n3 mA",
    note_at=(40, 40))
sheet.wire((160, TP_RAIL), (LEFT - 20, TP_RAIL), (TP_BUS, TP_RAIL))
sheet.wire((LEFT - 20, TP_RAIL), (LEFT - 20, -60), (LEFT - 20, -30))
sheet.wire((CENTRE + 60, TN_RAIL), (RIGHT + 20, TN_RAIL), (TN_BUS, TN_RAIL))
sheet.wire((RIGHT + 20, TN_RAIL), (RIGHT + 20, -80), (RIGHT + 20, -30))
# the two gate wires cross once without a junction
sheet.wire((LEFT - 20, -60), (CENTRE + 40, -60), (CENTRE + 40, 0), (RIGHT - 20, 0))
sheet.wire((RIGHT + 20, -80), (CENTRE - 40, -80), (CENTRE - 40, 0), (LEFT + 20, 0))
sheet.wire((LEFT - 20, 30), (LEFT - 20, CS), (CENTRE, CS), (RIGHT + 20, CS), (RIGHT + 20, 30))
sheet.name(CENTRE + 100, CS, "CS")

# power-down switch and sleep pull-down
sheet.text(LEFT - 120, TAIL_ROW - 220, "tail mirror 1:30 and power-down", 0.35)
fet(CENTRE - 20, POWER, "Mpower", N, POWER_W, 0.15, POWER_NF, None, None, None, "VSS",
    "cascodes the tail,\n0.18 V drop", note_at=(40, 40))
sheet.wire((CENTRE, CS), (CENTRE, POWER - 30))
sheet.wire((CENTRE - 140, POWER), (CENTRE - 40, POWER))
pins = fet(SLEEP, TAIL_ROW, "Msleep", N, 1, 0.15, 1, None, None, None, "VSS",
           "small, keeps\nITAIL node light", note_at=(-40, 105))
supply(pins["S"], "VSS")
sheet.wire((SLEEP - 140, TAIL_ROW), (SLEEP - 20, TAIL_ROW))

# tail mirror, gates on one wire below the row
pins = fet(DIODE, TAIL_ROW, "Mdiode", N, UNIT_W, UNIT_L, UNIT_NF, None, None, None, "VSS", "unit, 200 uA",
           note_at=(-40, 105))
supply(pins["S"], "VSS")
for index in range(TAIL_UNITS):
    pins = fet(unit(index), TAIL_ROW, f"Mtail{index + 1}", N, UNIT_W, UNIT_L, UNIT_NF, None, None, None,
               "VSS", "unit, 200 uA", note_at=(-40, 105))
    supply(pins["S"], "VSS")
gate = TAIL_ROW + 90
units = [unit(index) for index in range(TAIL_UNITS)]
sheet.wire((SLEEP - 120, TAIL_ROW - 60), (SLEEP + 20, TAIL_ROW - 60), (DIODE - 80, TAIL_ROW - 60),
           (DIODE + 20, TAIL_ROW - 60), (DIODE + 20, TAIL_ROW - 30))
sheet.wire((SLEEP + 20, TAIL_ROW - 60), (SLEEP + 20, TAIL_ROW - 30))
sheet.wire((DIODE - 80, TAIL_ROW - 60), (DIODE - 80, gate), (DIODE - 20, gate))
sheet.wire((DIODE - 20, TAIL_ROW), (DIODE - 20, gate))
sheet.wire(*[(x - 20, gate) for x in units])
for x in units:
    sheet.wire((x - 20, TAIL_ROW), (x - 20, gate))

# tail-gate filter between the diode and the copies, bypassed while the tail wakes
sheet.text(FILTER[0] - 200, TGATE_BUS - 120, "tail-gate filter and its wake-up bypass", 0.35)
sheet.text(FILTER[0] - 200, TGATE_BUS - 90, "the diode's flicker noise, times 30, reached the phase through pushing. SETTLE holds")
sheet.text(FILTER[0] - 200, TGATE_BUS - 70, "the bypass closed in sleep and for the first 64 to 85 ns of each wake, until the swing has settled.")
sheet.wire((DIODE - 80, gate), (DIODE - 80, ITAIL_BUS), *[(x + 20, ITAIL_BUS) for x in FILTER])
sheet.wire((units[0] - 20, gate), (units[0] - 20, TGATE_BUS), *[(x + 20, TGATE_BUS) for x in FILTER],
           (CAP - 20, TGATE_BUS))
sheet.name(units[0] + 60, TGATE_BUS, "TGATE")
x_filter, x_bypass_p, x_bypass_n = FILTER
middle = (TGATE_BUS + ITAIL_BUS) // 2
fet(x_filter, middle, "Mfilter", P, 0.42, 20, 1, None, "VSS", None, "VDD",
    "56 to 370 Mohm,\nsets the filter", note_at=(30, 45))
fet(x_bypass_p, middle, "Mbypass_p", "pfet_01v8_lvt", 4, 0.35, 1, None, "SETTLEB", None, "VDD",
    "lvt, wakes the tail\ngate at ss_cold", note_at=(30, 45))
fet(x_bypass_n, middle, "Mbypass_n", N, 1.5, 0.15, 1, None, "SETTLE", None, "VSS",
    "low-voltage half,\nits injection offsets\nthe p half's", note_at=(30, 45))
for x in FILTER:
    sheet.wire((x + 20, TGATE_BUS), (x + 20, middle - 30))
    sheet.wire((x + 20, middle + 30), (x + 20, ITAIL_BUS))
pins = fet(CAP, TGATE_BUS + 60, "Mfiltercap", N, 6, 6, 1, None, None, None, "VSS",
           "0.3 pF, dilutes\nthe bypass injection", note_at=(40, 85))
supply(pins["D"], "VSS", -20)
supply(pins["S"], "VSS")
sheet.wire((CAP - 20, TGATE_BUS), (CAP - 20, TGATE_BUS + 60))

# bypass timing from the tail's own wake
sheet.text(MIRROR - 60, TGATE_BUS - 120, "bypass timing", 0.35)
sheet.text(MIRROR - 60, TGATE_BUS - 90, "a copy of the diode current charges TIMER once ITAIL wakes, and ENB empties it.")
sheet.text(MIRROR - 60, TGATE_BUS - 70, "The Schmitt trigger closes the bypass only on an empty timer, so a wake after any sleep that closed it gets the full time.")
upper, lower = TGATE_BUS + 40, ITAIL_BUS + 60
pins = fet(MIRROR, upper, "Mmirror", "pfet_01v8_lvt", 1.5, 1, 1, None, None, None, "VDD",
           "lvt, leaves the copy\nheadroom at ss_cold", flip=True, note_at=(-230, -70))
supply(pins["S"], "VDD", -20)
pins = fet(MIRROR + 200, upper, "Mcharge", "pfet_01v8_lvt", 1.5, 1, 1, None, None, None, "VDD",
           "about 10 uA\ninto TIMER", note_at=(40, 60))
supply(pins["S"], "VDD", -20)
sheet.wire((MIRROR - 20, upper + 30), (MIRROR - 20, upper + 60), (MIRROR + 20, upper + 60),
           (MIRROR + 20, upper))
sheet.wire((MIRROR + 20, upper), (MIRROR + 180, upper))
sheet.name(MIRROR + 100, upper, "MIRROR")
pins = fet(MIRROR, lower + 60, "Mcopy", N, 0.42, 0.35, 1, None, "ITAIL", None, "VSS",
           "1/19 of the diode,\nabout 10 uA", flip=True, note_at=(-200, 40))
supply(pins["S"], "VSS")
sheet.wire((MIRROR - 20, upper + 60), (MIRROR - 20, lower + 30))
pins = fet(MIRROR + 200, lower + 60, "Mreset", N, 2, 0.15, 1, None, "ENB", None, "VSS",
           "empties TIMER within\n6 ns of sleep", note_at=(-40, 75))
supply(pins["S"], "VSS")
sheet.wire((MIRROR + 220, upper + 30), (MIRROR + 220, lower), (MIRROR + 220, lower + 30))
sheet.wire((MIRROR + 220, lower), (TIMER_CAP - 20, lower), (SCHMITT - 80, lower))
sheet.name(MIRROR + 300, lower, "TIMER")
pins = fet(TIMER_CAP, lower + 100, "Mdelaycap", N, 8, 9, 1, None, None, None, "VSS",
           "0.6 pF, sets the\nclosed time", note_at=(60, 75))
supply(pins["D"], "VSS", -20)
supply(pins["S"], "VSS")
sheet.wire((TIMER_CAP - 20, lower), (TIMER_CAP - 20, lower + 100))

# schmitt trigger, BYPASS high while the timer is below its threshold
stack = [("Mschmitt_p1", P, 1, 0.35, TGATE_BUS - 40), ("Mschmitt_p2", P, 1, 0.35, TGATE_BUS + 60),
         ("Mschmitt_n2", N, 0.42, 0.35, ITAIL_BUS + 60), ("Mschmitt_n1", N, 0.42, 0.35, ITAIL_BUS + 160)]
for name, model, width, length, y in stack:
    pins = fet(SCHMITT, y, name, model, width, length, 1, None, None, None, "VDD" if model == P else "VSS",
               "L 0.35 as\npowered in sleep" if name == "Mschmitt_p1" else "", note_at=(-180, -20))
    sheet.wire((SCHMITT - 20, y), (SCHMITT - 60, y))
supply((SCHMITT + 20, TGATE_BUS - 70), "VDD", -20)
supply((SCHMITT + 20, ITAIL_BUS + 190), "VSS")
middle_p, middle_n, out = TGATE_BUS + 10, ITAIL_BUS + 110, (TGATE_BUS + 90 + ITAIL_BUS + 30) // 2
sheet.wire((SCHMITT - 80, lower), (SCHMITT - 60, lower))
sheet.wire(*[(SCHMITT - 60, y) for y in (TGATE_BUS - 40, TGATE_BUS + 60, lower, ITAIL_BUS + 160)])
sheet.wire((SCHMITT + 20, TGATE_BUS - 10), (SCHMITT + 20, middle_p), (SCHMITT + 20, TGATE_BUS + 30))
sheet.wire((SCHMITT + 20, TGATE_BUS + 90), (SCHMITT + 20, out), (SCHMITT + 20, ITAIL_BUS + 30))
sheet.wire((SCHMITT + 20, ITAIL_BUS + 90), (SCHMITT + 20, middle_n), (SCHMITT + 20, ITAIL_BUS + 130))
pins = fet(SCHMITT + 200, middle_p + 30, "Mschmitt_pf", P, 0.42, 0.35, 1, None, None, None, "VDD",
           "lowers the\nlower threshold", note_at=(150, -10))
sheet.wire((SCHMITT + 20, middle_p), (SCHMITT + 220, middle_p))
sheet.name(SCHMITT + 120, middle_p, "SCHMITT_P")
supply(pins["D"], "VSS")
pins = fet(SCHMITT + 200, middle_n - 30, "Mschmitt_nf", N, 0.42, 0.15, 1, None, None, None, "VSS",
           "sets the upper\nthreshold, 1.15 to 1.4 V", note_at=(150, 10))
sheet.wire((SCHMITT + 20, middle_n), (SCHMITT + 220, middle_n))
sheet.name(SCHMITT + 120, middle_n, "SCHMITT_N")
supply(pins["D"], "VDD", -20)
sheet.wire((SCHMITT + 20, out), (SCHMITT + 140, out), (INVERTERS[0] - 40, out))
sheet.wire((SCHMITT + 180, middle_p + 30), (SCHMITT + 140, middle_p + 30), (SCHMITT + 140, out),
           (SCHMITT + 140, middle_n - 30), (SCHMITT + 180, middle_n - 30))
sheet.name(SCHMITT + 80, out, "BYPASS")

# SETTLEB, rising slowly, then SETTLE from it
for x, name, width, length, note, note_at in zip(INVERTERS, ("Msettleb", "Msettle"), (0.42, 1), (4, 0.35),
                                        ("long, opens the p half\nslowly against its injection",
                                         "L 0.35 as\npowered in sleep"), ((150, -60), (-170, -40))):
    pins = fet(x, out - 60, f"{name}_p", P, width, length, 1, None, None, None, "VDD", note, note_at=note_at)
    supply(pins["S"], "VDD", -20)
    pins = fet(x, out + 60, f"{name}_n", N, 0.42, 0.15, 1, None, None, None, "VSS", "", note_at=(30, 45))
    supply(pins["S"], "VSS")
    sheet.wire((x - 20, out - 60), (x - 40, out - 60), (x - 40, out), (x - 40, out + 60), (x - 20, out + 60))
    sheet.wire((x + 20, out - 30), (x + 20, out), (x + 20, out + 30))
sheet.wire((INVERTERS[0] + 20, out), (INVERTERS[0] + 100, out), (INVERTERS[1] - 40, out))
sheet.label(INVERTERS[0] + 100, out, "SETTLEB", right=True)
sheet.wire((INVERTERS[1] + 20, out), (INVERTERS[1] + 100, out))
sheet.label(INVERTERS[1] + 100, out, "SETTLE", right=True)
drains = [unit(index) + 20 for index in range(TAIL_UNITS)]
sheet.wire(*sorted([(x, TAIL_ROW - 60) for x in drains] + [(CENTRE, TAIL_ROW - 60)]))
for x in drains:
    sheet.wire((x, TAIL_ROW - 60), (x, TAIL_ROW - 30))
sheet.wire((CENTRE, POWER + 30), (CENTRE, TAIL_ROW - 60))
sheet.name(CENTRE, POWER + 200, "TAIL", right=True)

# fixed tank capacitance
sheet.text(BANK - 20, TP_RAIL - 60, "fixed tank capacitance", 0.35)
fixed = [BANK + 200 * index for index in range(FIXED_COUNT)]
for index, x in enumerate(fixed):
    pins = sheet.mim(x, TP_RAIL + 60, f"Cfixed_p{index + 1}", FIXED_W, FIXED_L, None, None,
                     "code 4 at 0.95 GHz\nwith lo_fine at F = 0", note_at=(10, 60))
    supply(pins["c1"], "VSS")
    pins = sheet.mim(x, TN_RAIL + 60, f"Cfixed_n{index + 1}", FIXED_W, FIXED_L, None, None,
                     "code 4 at 0.95 GHz\nwith lo_fine at F = 0", note_at=(10, 60))
    supply(pins["c1"], "VSS")
    sheet.wire((x, TP_RAIL), (x, TP_RAIL + 30))
    sheet.wire((x, TN_RAIL), (x, TN_RAIL + 30))
sheet.wire((TP_BUS, TP_RAIL), *[(x, TP_RAIL) for x in fixed])
# the TN rail and every TN branch cross the TP bus without a junction
sheet.wire((TN_BUS, TN_RAIL), *[(x, TN_RAIL) for x in fixed])

# switched bank, one row a bit between a TP branch above and a TN branch below
rows = [ROW + ROW_PITCH * bit for bit in range(3)]
sheet.wire((TP_BUS, TP_RAIL), *[(TP_BUS, y) for y in rows])
sheet.wire((TN_BUS, TN_RAIL), *[(TN_BUS, y + 500) for y in rows])
for bit, top in enumerate(rows):
    a, b = top + 150, top + 350
    ret = a + 100
    units = [BANK + CAP_PITCH * index for index in range(2 ** bit)]
    sheet.text(BANK - 20, top - 80, f"bank bit {bit}", 0.35)
    for index, x in enumerate(units):
        sheet.mim(x, top + 60, f"Cbank{bit}_p{index + 1}", BANK_W, BANK_W, None, None, "0.3 pF step unit",
                  note_at=(10, 45))
        sheet.mim(x, b + 90, f"Cbank{bit}_n{index + 1}", BANK_W, BANK_W, None, None, "0.3 pF step unit",
                  rotation=2, flip=True, note_at=(10, -60))
        sheet.wire((x, top), (x, top + 30))
        sheet.wire((x, top + 90), (x, a))
        sheet.wire((x, b), (x, b + 60))
        sheet.wire((x, b + 120), (x, b + 150))
    sheet.wire((TP_BUS, top), *[(x, top) for x in units])
    sheet.wire((TN_BUS, b + 150), *[(x, b + 150) for x in units])

    fet(SWITCH, a + 100, f"Mswitch{bit}", N, SWITCH_W[bit], 0.15, SWITCH_NF[bit], None, None, None, "VSS",
        "q above 30 at\n0.84 GHz", note_at=(40, 40))
    sheet.wire((BANK - 20, a + 100), (SWITCH - 20, a + 100))
    sheet.resistor(LADDER, a + 40, f"Rreturn{bit}_a", 0.35, RETURN_L[bit], None, None, RETURN_NOTE[bit],
                   note_at=(100, -20))
    sheet.resistor(LADDER, b - 40, f"Rreturn{bit}_b", 0.35, RETURN_L[bit], None, None, RETURN_NOTE[bit],
                   rotation=2, flip=True, note_at=(100, -20))
    sheet.wire(*[(x, a) for x in units], (SWITCH + 20, a), (LADDER, a))
    sheet.wire(*[(x, b) for x in units], (SWITCH + 20, b), (LADDER, b))
    sheet.wire((SWITCH + 20, a), (SWITCH + 20, a + 70))
    sheet.wire((SWITCH + 20, a + 130), (SWITCH + 20, b))
    sheet.wire((LADDER, a), (LADDER, a + 10))
    sheet.wire((LADDER, b - 10), (LADDER, b))
    sheet.wire((LADDER, a + 70), (LADDER, ret), (LADDER, b - 70))
    sheet.name(units[-1] + 80, a, f"a_{bit}")
    sheet.name(units[-1] + 80, b, f"b_{bit}")

    # return follower and its pull-downs
    pulls = [PULL + PULL_PITCH * index for index in range(3)]
    pins = fet(FOLLOWER, ret - 80, f"Mfollow{bit}", N, 8, 0.5, 1, None, None, None, "VSS",
               "wide, low\noutput resistance", flip=True, note_at=(-150, 40))
    supply(pins["D"], "VDD", -20)
    for x, name, l, g, note in ((pulls[0], "Mground", 0.5, f"B{bit}", "long, low leakage"),
                                (pulls[1], "Msink", 1, "EN", "about 50 uA, sets\nfollower gm"),
                                (pulls[2], "Mclear", 0.5, "ENB", "return to VSS\nin sleep")):
        pins = fet(x, ret + 80, f"{name}{bit}", N, 0.42, l, 1, None, g, None, "VSS", note, note_at=(-40, 80))
        supply(pins["S"], "VSS")
    sheet.wire((LADDER, ret), *[(x + 20, ret) for x in pulls], (FOLLOWER - 20, ret))
    for x in pulls:
        sheet.wire((x + 20, ret), (x + 20, ret + 50))
    sheet.wire((FOLLOWER - 20, ret), (FOLLOWER - 20, ret - 50))
    sheet.name(PULL - 80, ret, f"RET{bit}")

    # hold gate
    hold = ret - 80
    sheet.text(NOR - 60, ret - 380, f"HOLD{bit} = B{bit} nor ENB", 0.25)
    pins = fet(NOR, ret - 280, f"Mhold{bit}_p1", P, 1, 0.35, 1, None, f"B{bit}", None, "VDD",
               "powered in sleep,\nL 0.35", note_at=(120, -10))
    supply(pins["S"], "VDD", -20)
    fet(NOR, ret - 150, f"Mhold{bit}_p2", P, 1, 0.35, 1, None, "ENB", None, "VDD",
        "powered in sleep,\nL 0.35", note_at=(120, -10))
    for x, name, g in ((NOR, "n1", f"B{bit}"), (NOR + 170, "n2", "ENB")):
        pins = fet(x, ret + 20, f"Mhold{bit}_{name}", N, 0.42, 0.35, 1, None, g, None, "VSS",
                   "small gate load", note_at=(-40, 80))
        supply(pins["S"], "VSS")
    sheet.wire((NOR + 20, ret - 250), (NOR + 20, ret - 180))
    sheet.wire((NOR + 20, ret - 120), (NOR + 20, hold), (NOR + 20, ret - 10))
    sheet.wire((FOLLOWER + 20, hold), (NOR + 20, hold), (NOR + 190, hold), (NOR + 190, ret - 10))
    sheet.name(NOR + 20, ret - 215, f"HOLD{bit}_STACK", right=True)
    sheet.name(FOLLOWER + 100, hold, f"HOLD{bit}")

# agreement detector below the filter: two comparators, each a pair of unequal widths whose TGATE
# device drains into its load's diode, so that the comparators' noise barely reaches TGATE. HIGH
# rises when TGATE is above ITAIL by 11 to 16 mV; LOWB falls when it is below by 12 to 19 mV, and LOW is
# its inverse. Either output empties TIMER, so the bypass closes again until the two agree.
AGREE = [600, 1700]
AGREE_LOAD, AGREE_PAIR, AGREE_TAIL = 3050, 3220, 3360
sheet.text(AGREE[0] - 100, AGREE_LOAD - 160, "agreement detector", 0.35)
sheet.text(AGREE[0] - 100, AGREE_LOAD - 130, "HIGH rises when TGATE is above ITAIL by 11 to 16 mV, LOWB falls when it is below it by 12 to 19 mV, and either")
sheet.text(AGREE[0] - 100, AGREE_LOAD - 110, "empties TIMER, so the bypass closes whenever the supply or the reference moves the diode. Each TGATE")
sheet.text(AGREE[0] - 100, AGREE_LOAD - 90, "device drains into its load's diode, which keeps the comparators' noise off the filtered tail gate.")
for x, out, diode_w, out_w in ((AGREE[0], "LOWB", 6, 4.8), (AGREE[1], "HIGH", 4.8, 6)):
    name = out.lower()
    diode, copy = x + 80, x + 320
    pins = fet(diode, AGREE_LOAD, f"Mload_{name}_d", "pfet_01v8_lvt", 2, 4, 1, None, None, None, "VDD",
               "lvt for headroom,\nlong and in strong\ninversion, its mismatch\nbarely reaches the input",
               flip=True, note_at=(-230, -70))
    supply(pins["S"], "VDD", -20)
    pins = fet(copy, AGREE_LOAD, f"Mload_{name}", "pfet_01v8_lvt", 2, 4, 1, None, None, None, "VDD", "",
               note_at=(40, 60))
    supply(pins["S"], "VDD", -20)
    sheet.wire((diode - 20, AGREE_LOAD + 30), (diode - 20, AGREE_LOAD + 60), (diode + 20, AGREE_LOAD + 60),
               (diode + 20, AGREE_LOAD))
    sheet.wire((diode + 20, AGREE_LOAD), (copy - 20, AGREE_LOAD))
    sheet.name((diode + copy) // 2, AGREE_LOAD, f"{out}_LOAD")
    pins = fet(diode - 40, AGREE_PAIR, f"Magree_{name}_tgate", N, diode_w, 2, 1, None, "TGATE",
               None, "VSS", f"W {diode_w:g} against {out_w:g}\nsets the threshold,\nweak inversion",
               note_at=(-220, 40))
    pins = fet(copy + 40, AGREE_PAIR, f"Magree_{name}_itail", N, out_w, 2, 1, None, "ITAIL",
               None, "VSS", "long for matching,\nabout 1 uA", flip=True, note_at=(40, 40))
    sheet.wire((diode - 20, AGREE_LOAD + 60), (diode - 20, AGREE_PAIR - 30))
    sheet.wire((copy + 20, AGREE_LOAD + 30), (copy + 20, AGREE_PAIR - 30))
    middle = (diode + copy) // 2
    sheet.wire((diode - 20, AGREE_PAIR + 30), (diode - 20, AGREE_PAIR + 60), (middle, AGREE_PAIR + 60),
               (copy + 20, AGREE_PAIR + 60), (copy + 20, AGREE_PAIR + 30))
    sheet.name(middle - 60, AGREE_PAIR + 60, f"{out}_SOURCE")
    pins = fet(middle - 20, AGREE_TAIL, f"Magree_{name}_tail", N, 0.42, 2, 1, None, "ITAIL", None, "VSS",
               "about 2 uA from\nthe diode, off in sleep", note_at=(60, -5))
    supply(pins["S"], "VSS")
    sheet.wire((middle, AGREE_PAIR + 60), (middle, AGREE_TAIL - 30))

# HIGH, held at VSS in sleep, empties TIMER
copy = AGREE[1] + 320
node = AGREE_LOAD + 120
clear, quiet = copy + 480, copy + 260
sheet.wire((copy + 20, node), (quiet + 20, node), (clear - 20, node))
sheet.name(copy + 100, node, "HIGH")
pins = fet(quiet, node + 90, "Mquiet_high", N, 0.42, 0.15, 1, None, "ENB", None, "VSS",
           "holds the output\nlow in sleep", note_at=(40, 60))
supply(pins["S"], "VSS")
sheet.wire((quiet + 20, node), (quiet + 20, node + 60))
pins = fet(clear, node, "Mclear_high", N, 0.42, 0.15, 1, "TIMER", None, None, "VSS",
           "outruns the\n10 uA charge", note_at=(40, 60))
supply(pins["S"], "VSS")

# LOWB held at VDD while the bypass is closed, in sleep too, so that it starts from agreement
# when the bypass opens; LOW = not LOWB empties TIMER
copy = AGREE[0] + 320
hold, inv, clear = copy + 200, copy + 420, copy + 640
node = AGREE_LOAD + 120
sheet.name(copy + 100, node, "LOWB")
pins = fet(hold, node - 110, "Mhold_lowb", P, 1, 0.35, 1, None, "SETTLEB", None, "VDD",
           "holds LOWB high while\nthe bypass is closed", note_at=(40, -70))
supply(pins["S"], "VDD", -20)
sheet.wire((hold + 20, node - 80), (hold + 20, node))
pins = fet(inv, node - 60, "Minv_low_p", P, 1, 0.35, 1, None, None, None, "VDD", "powered in sleep,\nL 0.35",
           note_at=(60, -40))
supply(pins["S"], "VDD", -20)
pins = fet(inv, node + 60, "Minv_low_n", N, 0.42, 0.35, 1, None, None, None, "VSS", "", note_at=(60, 10))
supply(pins["S"], "VSS")
sheet.wire((copy + 20, node), (hold + 20, node), (inv - 40, node))
sheet.wire((inv - 20, node - 60), (inv - 40, node - 60), (inv - 40, node), (inv - 40, node + 60),
           (inv - 20, node + 60))
sheet.wire((inv + 20, node - 30), (inv + 20, node), (inv + 20, node + 30))
sheet.wire((inv + 20, node), (clear - 20, node))
sheet.name(inv + 110, node, "LOW")
pins = fet(clear, node, "Mclear_low", N, 0.42, 0.15, 1, "TIMER", None, None, "VSS",
           "outruns the\n10 uA charge", note_at=(40, 60))
supply(pins["S"], "VSS")

sheet.write(sys.argv[1], title_at=(LEFT - 120, TP_RAIL - 240))
