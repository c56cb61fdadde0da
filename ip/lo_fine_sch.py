#!/usr/bin/env python3
"""Write lo_fine.sch from the device table below."""

import functools
import sys

from schematic import Sheet

# one unit a side: a MIM, two switch fingers, two pass fingers and two ground fingers
UNIT_W = 2.05
SWITCH_FINGER = 1.0
PASS_FINGER = 0.42
GROUND_L = 0.5
BITS = 6
REPLICA_UNITS = 8
FEED_L = 20

# wire-load estimates, in fF
UNIT_WIRE = 1
RAIL_WIRE = 5
TANK_WIRE = 10

N, P = "nfet_01v8", "pfet_01v8"

# bit columns from bit 0 at the left, each a TP row above a TN row
COLUMN = 1200
PITCH = 1000
ROW_PITCH = 1400
TP_ROW = 100
A_LINE = 260
SWITCH = 380
B_LINE = 500
TN_ROW = 660
INVERTER = 900

# return and replica columns
RETURN = 100
REPLICA = 700

sheet = Sheet("lo_fine_sch.py")
fet = functools.partial(sheet.fet, three_terminal=True)


def width(finger, units):
    """Two fingers a unit."""
    return f"{finger * 2 * units:.4g}"


# ports, in subcircuit order
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "TP"), ("iopin", "TN"), ("ipin", "EN"), ("ipin", "ENB")]
ports += [("ipin", f"F{bit}") for bit in reversed(range(BITS))]
for index, (kind, net) in enumerate(ports):
    y = TP_ROW - 300 + 40 * index
    sheet.port(kind, RETURN - 100, y, net, flip=kind == "iopin")
    sheet.wire((RETURN - 100, y), (RETURN - 40, y))
    sheet.label(RETURN - 40, y, net, right=True)

sheet.text(RETURN - 100, TP_ROW - 560, "binary fine bank, 63 units a side; a higher code adds capacitance", 0.35)
sheet.text(RETURN - 100, TP_ROW - 500,
           "the open nodes of every bit return through pass devices to RETP and RETN, which the replica couples to "
           "the tank,\nso each return swings with its nodes and draws no current from the tank. poly returns to a "
           "held net, as in the\ncoarse bank, would give a 10 fF unit a Q of about 3 while open.", 0.25)

# shared return, near 1 V while running and at VSS in sleep
sheet.text(RETURN - 100, A_LINE + 100, "return", 0.35)
fet(RETURN, A_LINE + 240, "Mfollow", N, 2, 0.5, 1, "VDD", "EN", "RET", "VSS",
    "charges the rails\nafter enable", note_at=(60, 45))
fet(RETURN, A_LINE + 400, "Msink", N, 0.42, 4, 1, "RET", "EN", "VSS", "VSS",
    "about 10 uA,\nRET near 1 V", note_at=(60, 45))
fet(RETURN, A_LINE + 560, "Mclear", N, 0.42, 0.5, 1, "RET", "ENB", "VSS", "VSS",
    "RET to VSS\nin sleep", note_at=(60, 45))
for net, y in (("RETP", A_LINE + 720), ("RETN", A_LINE + 920)):
    sheet.resistor(RETURN, y, f"Rfeed_{net[-1].lower()}", 0.35, FEED_L, "RET", net,
                   "about 20 kohm, rails\nsettle in 10 ns", note_at=(60, 45))

# replica, an open bit that is never switched
sheet.text(REPLICA - 60, TP_ROW - 100, "replica", 0.35)
sheet.mim(REPLICA, TP_ROW, "Creplica_p", UNIT_W, UNIT_W, "TP", "RETP",
          f"{REPLICA_UNITS} units, RETP swings\nwith the open nodes", mf=REPLICA_UNITS, note_at=(10, 45))
sheet.mim(REPLICA, TN_ROW, "Creplica_n", UNIT_W, UNIT_W, "TN", "RETN",
          f"{REPLICA_UNITS} units, RETN swings\nwith the open nodes", mf=REPLICA_UNITS, note_at=(10, 45))
fet(REPLICA, SWITCH, "Mreplica", N, width(SWITCH_FINGER, REPLICA_UNITS), 0.15, 2 * REPLICA_UNITS,
    "RETP", "VSS", "RETN", "VSS", "off copy of\nthe units' switch", note_at=(60, 45))
for net in ("RETP", "RETN"):
    y = A_LINE if net == "RETP" else B_LINE
    sheet.wire_load(REPLICA + 250, y + 40, f"Cwire_{net.lower()}", f"{REPLICA_UNITS * UNIT_WIRE + RAIL_WIRE}f",
                    net, "wire-load estimate, replica\nplates and rail", note_at=(40, 45))
for net in ("TP", "TN"):
    y = TP_ROW if net == "TP" else TN_ROW
    sheet.wire_load(REPLICA + 250, y, f"Cwire_{net.lower()}", f"{TANK_WIRE}f", net,
                    "wire-load estimate,\ntank straps", note_at=(40, 45))

# bits, three to a row
for bit in range(BITS):
    units = 2 ** bit
    x = COLUMN + PITCH * (bit % 3)
    y = ROW_PITCH * (bit // 3)
    a, b = f"a_{bit}", f"b_{bit}"
    a_line, b_line, switch_y = y + A_LINE, y + B_LINE, y + SWITCH
    sheet.text(x - 60, y + TP_ROW - 100, f"bit {bit}, {units} unit{'s' if units > 1 else ''}", 0.35)

    # units and switch, the nodes on two named lines
    top = sheet.mim(x, y + TP_ROW, f"Cfine{bit}_p", UNIT_W, UNIT_W, "TP", None,
                    "2.05 um unit, about 10 fF", mf=units, note_at=(10, 45))
    bottom = sheet.mim(x, y + TN_ROW, f"Cfine{bit}_n", UNIT_W, UNIT_W, "TN", None,
                       "2.05 um unit, about 10 fF", mf=units, rotation=2, flip=True, note_at=(10, -60))
    switch = fet(x + 180, switch_y, f"Mswitch{bit}", N, width(SWITCH_FINGER, units), 0.15, 2 * units,
                 None, f"F{bit}", None, "VSS", "1 um fingers, q\nabove 40 at ss_hot", note_at=(60, 45))
    sheet.wire(top["c1"], (x, a_line), (x + 200, a_line), switch["D"])
    sheet.wire(bottom["c1"], (x, b_line), (x + 200, b_line), switch["S"])
    sheet.name(x + 100, a_line, a)
    sheet.name(x + 100, b_line, b)

    # returns: a pass to the rail while open, a ground while closed
    pass_a = fet(x + 420, a_line - 60, f"Mpass{bit}_a", N, width(PASS_FINGER, units), 0.15, 2 * units,
                 None, f"FB{bit}", "RETP", "VSS", "small, its channel\nloads the node",
                 rotation=2, note_at=(50, -80))
    pass_b = fet(x + 380, b_line + 60, f"Mpass{bit}_b", N, width(PASS_FINGER, units), 0.15, 2 * units,
                 None, f"FB{bit}", "RETN", "VSS", "small, its channel\nloads the node", note_at=(60, 45))
    ground_a = fet(x + 620, a_line + 30, f"Mground{bit}_a", N, width(PASS_FINGER, units), GROUND_L, 2 * units,
                   None, f"F{bit}", "VSS", "VSS", "closed bit to VSS,\nL 0.5 for low leakage", note_at=(60, 45))
    ground_b = fet(x + 640, b_line - 30, f"Mground{bit}_b", N, width(PASS_FINGER, units), GROUND_L, 2 * units,
                   None, f"F{bit}", "VSS", "VSS", "closed bit to VSS,\nL 0.5 for low leakage", rotation=2,
                   note_at=(50, -80))
    sheet.wire((x + 200, a_line), (pass_a["D"][0], a_line), ground_a["D"])
    sheet.wire((pass_a["D"][0], a_line), pass_a["D"])
    sheet.wire((x + 200, b_line), (pass_b["D"][0], b_line), ground_b["D"])
    sheet.wire((pass_b["D"][0], b_line), pass_b["D"])
    sheet.wire_load(x + 820, a_line + 30, f"Cwire_a{bit}", f"{units * UNIT_WIRE}f", a,
                    "wire-load estimate,\nplates and route", note_at=(40, 45))
    sheet.wire_load(x + 820, b_line + 30, f"Cwire_b{bit}", f"{units * UNIT_WIRE}f", b,
                    "wire-load estimate,\nplates and route", note_at=(40, 45))

    # pass gate, the bit inverted
    upper = fet(x + 180, y + INVERTER, f"Minv{bit}_p", P, 0.42, 0.35, 1, None, f"F{bit}", "VDD", "VDD",
                "powered in sleep,\nL 0.35", note_at=(60, 45))
    lower = fet(x + 180, y + INVERTER + 160, f"Minv{bit}_n", N, 0.42, 0.35, 1, None, f"F{bit}", "VSS", "VSS",
                "small gate load", note_at=(60, 45))
    sheet.wire(upper["D"], lower["D"])
    sheet.name(x + 200, y + INVERTER + 80, f"FB{bit}", right=True)

sheet.write(sys.argv[1], title_at=(RETURN - 100, TP_ROW - 640))
