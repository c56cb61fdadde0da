#!/usr/bin/env python3
"""Write lo_core.sch from the device table below."""

import sys

OUT = sys.argv[1]

# sizes
PAIR_W, PAIR_NF = 160, 32
UNIT_W, UNIT_L, UNIT_NF = 8, 0.35, 2
TAIL_UNITS = 30
POWER_W, POWER_NF = 192, 32
FIXED_W, FIXED_L, FIXED_COUNT = 30.15, 30.15, 2
BANK_W = 12.55
SWITCH_W = {0: 30, 1: 60, 2: 120}
SWITCH_NF = {0: 8, 1: 15, 2: 30}
RETURN_L = 20

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("TP", "iopin"), ("TN", "iopin"),
         ("ITAIL", "ipin"), ("EN", "ipin"), ("ENB", "ipin"),
         ("B2", "ipin"), ("B1", "ipin"), ("B0", "ipin")]

FET_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PFET_PINS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
TWO_PINS = {"c0": (0, -30), "c1": (0, 30)}
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}

FET_JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\n")

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = 0


def text(x, y, string, size=0.25):
    lines.append(f"T {{{string}}} {x} {y} 0 0 {size} {size} {{}}")


def label(x, y, net, right):
    global label_count
    label_count += 1
    flip = 1 if right else 0
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                 f"{{name=l{label_count} sig_type=std_logic lab={net}}}")


def connect(x, y, pins, nets):
    for pin, net in nets.items():
        dx, dy = pins[pin]
        label(x + dx, y + dy, net, right=dx >= 0)


def fet(x, y, name, kind, w, l, nf, d, g, s, b, note):
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
                 f"L={l}\nW={w}\nnf={nf}\nmult=1\n{FET_JUNCTIONS}"
                 f"model={model}\nspiceprefix=X\n}}")
    pins = FET_PINS if kind == "n" else PFET_PINS
    connect(x, y, pins, {"D": d, "G": g, "S": s, "B": b})
    text(x - 40, y + 45, note, 0.2)


def mim(x, y, name, w, l, top, bottom, note):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
    connect(x, y, TWO_PINS, {"c0": top, "c1": bottom})
    text(x - 40, y + 45, note, 0.2)


def resistor(x, y, name, w, l, plus, minus, body, note):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                 f"{{name={name}\nW={w}\nL={l}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
    connect(x, y, RES_PINS, {"P": plus, "M": minus, "B": body})
    text(x - 40, y + 45, note, 0.2)


def wire_load(x, y, name, value, net, note="wire-load estimate"):
    lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\n"
                 f"footprint=1206\ndevice=\"wire-load estimate\"}}")
    connect(x, y, {"p": (0, -30), "m": (0, 30)}, {"p": net, "m": "VSS"})
    text(x - 40, y + 45, note, 0.2)


# ports
for index, (net, kind) in enumerate(PORTS):
    lines.append(f"C {{devices/{kind}.sym}} -400 {index * 30} 0 0 {{name=p{index} lab={net}}}")

# cross-coupled pair
text(0, -160, "cross-coupled pair, own p-well tied to CS", 0.35)
text(0, -110, "the pocket to deep n-well junction on CS is left to extraction", 0.2)
fet(100, 0, "Mpair_p", "n", PAIR_W, 0.15, PAIR_NF, "TP", "TN", "CS", "CS",
    "30 mS at ss_hot, 3 mA")
fet(350, 0, "Mpair_n", "n", PAIR_W, 0.15, PAIR_NF, "TN", "TP", "CS", "CS",
    "30 mS at ss_hot, 3 mA")

# tail
text(0, 140, "tail mirror 1:30 and power-down", 0.35)
fet(100, 300, "Mpower", "n", POWER_W, 0.15, POWER_NF, "CS", "EN", "TAIL", "VSS",
    "cascodes the tail, 0.18 V drop")
fet(350, 300, "Msleep", "n", 1, 0.15, 1, "ITAIL", "ENB", "VSS", "VSS",
    "small, keeps ITAIL node light")
fet(600, 300, "Mdiode", "n", UNIT_W, UNIT_L, UNIT_NF, "ITAIL", "ITAIL", "VSS", "VSS",
    "unit, 200 uA")
for index in range(TAIL_UNITS):
    column, row = index % 10, index // 10
    fet(100 + 250 * column, 500 + 160 * row, f"Mtail{index + 1}", "n",
        UNIT_W, UNIT_L, UNIT_NF, "TAIL", "ITAIL", "VSS", "VSS", "unit, 200 uA")

# fixed tank capacitance
text(0, 900, "fixed tank capacitance", 0.35)
for index in range(FIXED_COUNT):
    mim(100 + 250 * index, 1050, f"Cfixed_p{index + 1}", FIXED_W, FIXED_L, "TP", "VSS",
        "sets 4.2 pF at code 0")
    mim(100 + 250 * (index + FIXED_COUNT), 1050, f"Cfixed_n{index + 1}", FIXED_W, FIXED_L,
        "TN", "VSS", "sets 4.2 pF at code 0")

# switched bank
y0 = 1250
for bit in range(3):
    y = y0 + bit * 700
    text(0, y - 40, f"bank bit {bit}", 0.35)
    units = 2 ** bit
    for unit in range(units):
        mim(100 + 200 * unit, y + 100, f"Cbank{bit}_p{unit + 1}", BANK_W, BANK_W, "TP", f"a_{bit}",
            "0.3 pF step unit")
        mim(100 + 200 * unit, y + 300, f"Cbank{bit}_n{unit + 1}", BANK_W, BANK_W, "TN", f"b_{bit}",
            "0.3 pF step unit")
    x = 1000
    fet(x, y + 200, f"Mswitch{bit}", "n", SWITCH_W[bit], 0.15, SWITCH_NF[bit], f"a_{bit}",
        f"B{bit}", f"b_{bit}", "VSS", "q above 30 at 0.84 GHz")
    resistor(x + 250, y + 100, f"Rreturn{bit}_a", 0.35, RETURN_L, f"a_{bit}", f"RET{bit}", "VSS",
             "about 21 kohm, light tank load")
    resistor(x + 250, y + 300, f"Rreturn{bit}_b", 0.35, RETURN_L, f"b_{bit}", f"RET{bit}", "VSS",
             "about 21 kohm, light tank load")
    fet(x + 500, y + 100, f"Mfollow{bit}", "n", 2, 0.5, 1, "VDD", f"HOLD{bit}", f"RET{bit}",
        "VSS", "wide, low overdrive near 1 V")
    fet(x + 500, y + 300, f"Mground{bit}", "n", 0.42, 0.5, 1, f"RET{bit}", f"B{bit}", "VSS",
        "VSS", "long, low leakage")
    fet(x + 750, y + 300, f"Msink{bit}", "n", 0.42, 4, 1, f"RET{bit}", "EN", "VSS", "VSS",
        "about 10 uA, running only")
    fet(x + 1000, y + 300, f"Mclear{bit}", "n", 0.42, 0.5, 1, f"RET{bit}", "ENB", "VSS", "VSS",
        "return to VSS in sleep")
    text(x + 700, y - 20, f"HOLD{bit} = B{bit} nor ENB", 0.25)
    fet(x + 1250, y + 100, f"Mhold{bit}_p1", "p", 1, 0.35, 1, f"HOLD{bit}_STACK", f"B{bit}", "VDD",
        "VDD", "powered in sleep, L 0.35")
    fet(x + 1500, y + 100, f"Mhold{bit}_p2", "p", 1, 0.35, 1, f"HOLD{bit}", "ENB",
        f"HOLD{bit}_STACK", "VDD", "powered in sleep, L 0.35")
    fet(x + 1250, y + 300, f"Mhold{bit}_n1", "n", 0.42, 0.35, 1, f"HOLD{bit}", f"B{bit}", "VSS",
        "VSS", "small gate load")
    fet(x + 1500, y + 300, f"Mhold{bit}_n2", "n", 0.42, 0.35, 1, f"HOLD{bit}", "ENB", "VSS",
        "VSS", "small gate load")
    wire_load(x + 1750, y + 100, f"Cwire_a{bit}", f"{4 * units + 4}f", f"a_{bit}",
              "wire-load estimate, bottom plate and wire")
    wire_load(x + 1750, y + 300, f"Cwire_b{bit}", f"{4 * units + 4}f", f"b_{bit}",
              "wire-load estimate, bottom plate and wire")

# wire loads
y = y0 + 3 * 700
text(0, y - 40, "wire loads", 0.35)
for index, (net, value) in enumerate([("TP", "30f"), ("TN", "30f"), ("CS", "10f"),
                                      ("TAIL", "20f"), ("ITAIL", "20f"), ("VDD", "50f")]):
    wire_load(100 + 200 * index, y + 100, f"Cwire_{net.lower()}", value, net)

text(0, y + 300, "generated by lo_core_sch.py", 0.35)

with open(OUT, "w") as handle:
    handle.write("\n".join(lines) + "\n")
