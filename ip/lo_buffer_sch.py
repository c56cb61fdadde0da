import sys

NFET = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
MIM = {"c0": (0, -30), "c1": (0, 30)}
POLY = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAPA = {"p": (0, -30), "m": (0, 30)}

JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)


def nfet(name, width, length, fingers, model="nfet_01v8"):
    return (f"name={name}\nL={length}\nW={width}\nnf={fingers}\nmult=1\n"
            f"{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n")


def mim(name, width, length):
    return f"name={name} model=cap_mim_m3_1 W={width} L={length} MF=1 spiceprefix=X"


def poly(name, width, length):
    return f"name={name}\nW={width}\nL={length}\nmodel=res_high_po\nspiceprefix=X\nmult=1"


def wire(name, value):
    return f"name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"wire-load estimate\""


# symbol, x, y, attributes, pin nets, size note
parts = [
    # coupling and gate bias
    ("sky130_fd_pr/cap_mim_m3_1.sym", 200, -600, mim("Ccouple_p", 7, 7),
     {"c0": "gate_p", "c1": "TP"}, "98 fF, 34 fF in series with the gate"),
    ("sky130_fd_pr/cap_mim_m3_1.sym", 200, -300, mim("Ccouple_n", 7, 7),
     {"c0": "gate_n", "c1": "TN"}, "98 fF, 34 fF in series with the gate"),
    ("sky130_fd_pr/res_high_po.sym", 500, -600, poly("Rbias_p", 0.35, 8),
     {"P": "IBUF", "M": "gate_p", "B": "VSS"}, "8.9 kohm, 1.1 to 1.7 ns gate settling"),
    ("sky130_fd_pr/res_high_po.sym", 500, -300, poly("Rbias_n", 0.35, 8),
     {"P": "IBUF", "M": "gate_n", "B": "VSS"}, "8.9 kohm, 1.1 to 1.7 ns gate settling"),

    # pair and loads
    ("sky130_fd_pr/res_high_po.sym", 900, -800, poly("Rload_p", 5.73, 5.6),
     {"P": "VDD", "M": "LOP", "B": "VSS"}, "390 ohm, 0.7 V swing at tt, wide for 2 mA peaks"),
    ("sky130_fd_pr/res_high_po.sym", 1300, -800, poly("Rload_n", 5.73, 5.6),
     {"P": "VDD", "M": "LON", "B": "VSS"}, "390 ohm, 0.7 V swing at tt, wide for 2 mA peaks"),
    ("sky130_fd_pr/nfet_01v8_lvt.sym", 900, -550, nfet("Mpair_n", 24, 0.15, 6, "nfet_01v8_lvt"),
     {"D": "LOP", "G": "gate_n", "S": "tail", "B": "VSS"}, "lvt, switches fully on 0.4 V; keeps ibuf near 1.05 V at ss"),
    ("sky130_fd_pr/nfet_01v8_lvt.sym", 1300, -550, nfet("Mpair_p", 24, 0.15, 6, "nfet_01v8_lvt"),
     {"D": "LON", "G": "gate_p", "S": "tail", "B": "VSS"}, "lvt, switches fully on 0.4 V; keeps ibuf near 1.05 V at ss"),

    # tail mirror
    ("sky130_fd_pr/res_high_po.sym", 700, -100, poly("Rshift", 1.41, 7),
     {"P": "IBUF", "M": "mirror", "B": "VSS"}, "about 2 kohm, gates 0.2 V above the tail gate"),
    ("sky130_fd_pr/res_high_po.sym", 700, 300, poly("Rdrain", 0.69, 9.5),
     {"P": "mirror", "M": "diode_drain", "B": "VSS"}, "about 5 kohm, diode vds near tail vds for a true 1:20"),
    ("sky130_fd_pr/nfet_01v8.sym", 900, 150, nfet("Mdiode", 8, 0.35, 2),
     {"D": "diode_drain", "G": "mirror", "S": "VSS", "B": "VSS"}, "one 8 um unit, 100 uA"),
    ("sky130_fd_pr/nfet_01v8.sym", 1300, 150, nfet("Mtail", 160, 0.35, 40),
     {"D": "tail", "G": "mirror", "S": "VSS", "B": "VSS"}, "20 units, 2 mA; wide for a low gate and low vdsat"),

    # sleep pull-downs
    ("sky130_fd_pr/nfet_01v8.sym", 200, 150, nfet("Mpull_bias", 1, 0.15, 1),
     {"D": "IBUF", "G": "ENB", "S": "VSS", "B": "VSS"}, "small, holds ibuf at vss in sleep"),
    ("sky130_fd_pr/nfet_01v8.sym", 500, 150, nfet("Mpull_mirror", 1, 0.15, 1),
     {"D": "mirror", "G": "ENB", "S": "VSS", "B": "VSS"}, "small, holds the tail gate at vss in sleep"),
]

# wire-load estimates: name, net, value, note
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

# port order of the subcircuit follows this list
ports = [
    ("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "TP"), ("ipin", "TN"), ("ipin", "IBUF"),
    ("ipin", "EN"), ("ipin", "ENB"), ("opin", "LOP"), ("opin", "LON"),
]

lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = 0


def label(x, y, net, right):
    global label_count
    label_count += 1
    flip = 1 if right else 0
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} sig_type=std_logic lab={net}}}"


for index, (kind, net) in enumerate(ports):
    x = -300 if kind != "opin" else 1700
    y = -800 + 40 * index
    lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={net}}}")

for symbol, x, y, attributes, nets, note in parts:
    if "nfet" in symbol:
        offsets = NFET
    elif "mim" in symbol:
        offsets = MIM
    else:
        offsets = POLY
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
    for pin, net in nets.items():
        dx, dy = offsets[pin]
        lines.append(label(x + dx, y + dy, net, dx >= 0))
    lines.append(f"T {{{note}}} {x + 40} {y + 45} 0 0 0.25 0.25 {{layer=4}}")

for index, (name, net, value, note) in enumerate(loads):
    x = 200 + 160 * index
    y = 600
    lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{{wire(name, value)}}}")
    lines.append(label(x, y - 30, net, True))
    lines.append(label(x, y + 30, "VSS", True))
    lines.append(f"T {{{note}}} {x + 10} {y + 50} 0 0 0.2 0.2 {{layer=4}}")

lines.append("T {en unused, the pull-downs run from enb} -300 -400 0 0 0.25 0.25 {layer=4}")
lines.append("T {generated by lo_buffer_sch.py} -300 -340 0 0 0.25 0.25 {layer=4}")

with open(sys.argv[1], "w") as handle:
    handle.write("\n".join(lines) + "\n")
