import sys

FET_AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
             'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
             'sa=0 sb=0 sd=0')

objects = []
label_count = [0]


def label(x, y, net, right=False):
    label_count[0] += 1
    rotation = "0 1" if right else "0 0"
    objects.append(f"C {{lab_pin.sym}} {x} {y} {rotation} {{name=l{label_count[0]} sig_type=std_logic lab={net}}}")


def note(x, y, text):
    objects.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")


def fet(kind, name, x, y, drain, gate, source, bulk, w, l, nf, reason):
    symbol = f"sky130_fd_pr/{kind}.sym"
    objects.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nnf={nf}\nmult=1\n{FET_AREAS}\nmodel={kind}\nspiceprefix=X\n}}")
    if kind.startswith("nfet"):
        label(x + 20, y - 30, drain, True)
        label(x + 20, y + 30, source, True)
    else:
        label(x + 20, y - 30, source, True)
        label(x + 20, y + 30, drain, True)
    label(x - 20, y, gate)
    label(x + 20, y, bulk, True)
    note(x - 60, y + 45, reason)


def resistor(name, x, y, plus, minus, body, w, l, reason):
    objects.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
    label(x, y - 30, plus, True)
    label(x, y + 30, minus, True)
    label(x - 20, y, body)
    note(x - 60, y + 45, reason)


def mim(name, x, y, top, bottom, w, l, mf, reason):
    objects.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF={mf} spiceprefix=X}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    note(x - 60, y + 45, reason)


def wire_load(name, x, y, net, value, reason="wire-load estimate"):
    objects.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\"}}")
    label(x, y - 30, net, True)
    label(x, y + 30, "VSS", True)
    note(x - 40, y + 45, reason)


def port(kind, x, y, net, index):
    objects.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")


p = dict(wb=48, nfb=12, lb=0.35, wc=32, nfc=8, lc=0.35, rl=1.6, rw=1,
         wsw=16, nfsw=4, wpu=4, wip=4, win=2, kick=11, decap_mf=11)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    p[key] = type(p[key])(value)

# ports, in subcircuit order
for index, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "IREF"),
                                     ("ipin", "EN"), ("opin", "ENB"), ("opin", "ITAIL"),
                                     ("opin", "IBUF")]):
    port(kind, -400, -300 + 40 * index, net, index + 1)

unit_bottom = ("pfet_01v8", p["wb"], p["lb"], p["nfb"])
unit_cascode = ("pfet_01v8_lvt", p["wc"], p["lc"], p["nfc"])

note(0, -420, "mirror units, 100 uA each")
columns = [("MREF", "ref_mid", "MREFC", "gate"),
           ("MT1", "tail_mid", "MTC1", "ITAIL"),
           ("MT2", "tail_mid", "MTC2", "ITAIL"),
           ("MB", "buffer_mid", "MBC", "IBUF")]
for index, (bottom_name, middle, cascode_name, output) in enumerate(columns):
    x = 300 * index
    kind, w, l, nf = unit_bottom
    fet(kind, bottom_name, x, -300, middle, "gate", "VDD", "VDD", w, l, nf,
        "vdsat 0.17 v at ss_hot, pin 0.4 v at ss_cold")
    kind, w, l, nf = unit_cascode
    drain = "cascode" if output == "gate" else output
    fet(kind, cascode_name, x, -140, drain, "cascode", middle, "VDD",
        w, l, nf, "lvt, low vsg leaves bottom vsd margin")

resistor("R1", 40, 40, "cascode", "gate", "VSS", p["rw"], p["rl"], "0.9 kohm, 0.1 v lifts the cascode gate")

note(300, 0, "sleep gating")
note(300, 20, "MSW opens the IREF pin before gate and cascode are pulled up, so the")
note(300, 40, "1 Mohm across the reference sink carries no current in sleep.")
fet("nfet_01v8", "MSW", 340, 140, "gate", "EN", "IREF", "VSS", p["wsw"], 0.15, p["nfsw"],
    "10 mv drop at ss_cold")
fet("pfet_01v8", "MPG", 640, 140, "gate", "EN", "VDD", "VDD", p["wpu"], 0.35, 1,
    "holds gate 0.15 v from VDD, L 0.35")
fet("pfet_01v8", "MPC", 940, 140, "cascode", "EN", "VDD", "VDD", p["wpu"], 0.35, 1,
    "same as MPG")

note(300, 260, "enable inverter")
fet("pfet_01v8", "MIP", 340, 340, "ENB", "EN", "VDD", "VDD", p["wip"], 0.35, 1,
    "L 0.35 as powered in sleep")
fet("nfet_01v8", "MIN", 340, 480, "ENB", "EN", "VSS", "VSS", p["win"], 0.15, 1,
    "0.3 ns fall into the kick capacitor")

note(-400, -520, "wake-up kick")
note(-400, -500, "ENB falling couples about 0.35 VDD into the gate and saves most of the slew from VDD.")
note(-400, -480, "a larger capacitor overshoots ITAIL at ff_hot, where the gate needs the least swing.")
mim("C10", -340, -420, "gate", "ENB", p["kick"], p["kick"], 1, "3.8 ns wake at ss_cold, no overshoot")

note(640, 260, "supply decoupling")
mim("C1", 680, 360, "VDD", "VSS", 30, 30, p["decap_mf"], "20 pF from 30 um units")
note(620, 430, "bottom plate on VSS, so no estimate")

note(-400, 100, "wire loads")
for index, (net, value) in enumerate([("VDD", "50f"), ("gate", "5f"), ("cascode", "5f"),
                                      ("ITAIL", "30f"), ("IBUF", "30f"), ("ENB", "10f"),
                                      ("IREF", "20f"), ("ENB", "3.3f")]):
    reason = "wire-load estimate" if index < 7 else "bottom-plate estimate of C10"
    wire_load(f"C{index + 2}", -400 + 120 * (index % 4), 200 + 160 * (index // 4), net, value, reason)

note(-400, -560, "generated by lo_bias_sch.py")

header = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}"
open(sys.argv[1], "w").write(header + "\n" + "\n".join(objects) + "\n")
