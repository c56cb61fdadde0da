v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
N 0 -200 60 -200 {}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 -160 0 1 {name=p2 lab=VSS}
N 0 -160 60 -160 {}
C {devices/lab_pin.sym} 60 -160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 0 -120 0 1 {name=p3 lab=TP}
N 0 -120 60 -120 {}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l3 sig_type=std_logic lab=TP}
C {devices/iopin.sym} 0 -80 0 1 {name=p4 lab=TN}
N 0 -80 60 -80 {}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l4 sig_type=std_logic lab=TN}
C {devices/ipin.sym} 0 -40 0 0 {name=p5 lab=EN}
N 0 -40 60 -40 {}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l5 sig_type=std_logic lab=EN}
C {devices/ipin.sym} 0 0 0 0 {name=p6 lab=ENB}
N 0 0 60 0 {}
C {devices/lab_pin.sym} 60 0 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {devices/ipin.sym} 0 40 0 0 {name=p7 lab=F5}
N 0 40 60 40 {}
C {devices/lab_pin.sym} 60 40 0 1 {name=l7 sig_type=std_logic lab=F5}
C {devices/ipin.sym} 0 80 0 0 {name=p8 lab=F4}
N 0 80 60 80 {}
C {devices/lab_pin.sym} 60 80 0 1 {name=l8 sig_type=std_logic lab=F4}
C {devices/ipin.sym} 0 120 0 0 {name=p9 lab=F3}
N 0 120 60 120 {}
C {devices/lab_pin.sym} 60 120 0 1 {name=l9 sig_type=std_logic lab=F3}
C {devices/ipin.sym} 0 160 0 0 {name=p10 lab=F2}
N 0 160 60 160 {}
C {devices/lab_pin.sym} 60 160 0 1 {name=l10 sig_type=std_logic lab=F2}
C {devices/ipin.sym} 0 200 0 0 {name=p11 lab=F1}
N 0 200 60 200 {}
C {devices/lab_pin.sym} 60 200 0 1 {name=l11 sig_type=std_logic lab=F1}
C {devices/ipin.sym} 0 240 0 0 {name=p12 lab=F0}
N 0 240 60 240 {}
C {devices/lab_pin.sym} 60 240 0 1 {name=l12 sig_type=std_logic lab=F0}
T {binary fine bank, 63 units a side; a higher code adds capacitance} 0 -460 0 0 0.35 0.35 {}
T {the open nodes of every bit return through pass devices to RETP and RETN, which the replica couples to the tank,
so each return swings with its nodes and draws no current from the tank. poly returns to a held net, as in the
coarse bank, would give a 10 fF unit a Q of about 3 while open.} 0 -400 0 0 0.25 0.25 {}
T {return} 0 360 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 500 0 0 {name=Mfollow
L=0.5
W=2
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 470 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 500 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 530 0 1 {name=l15 sig_type=std_logic lab=RET}
T {charges the rails
after enable} 160 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 660 0 0 {name=Msink
L=4
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 630 0 1 {name=l16 sig_type=std_logic lab=RET}
C {devices/lab_pin.sym} 80 660 0 0 {name=l17 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 690 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {about 10 uA,
RET near 1 V} 160 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 820 0 0 {name=Mclear
L=0.5
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 790 0 1 {name=l19 sig_type=std_logic lab=RET}
C {devices/lab_pin.sym} 80 820 0 0 {name=l20 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 120 850 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {RET to VSS
in sleep} 160 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 980 0 0 {name=Rfeed_p
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 950 0 1 {name=l22 sig_type=std_logic lab=RET}
C {devices/lab_pin.sym} 100 1010 0 1 {name=l23 sig_type=std_logic lab=RETP}
C {devices/lab_pin.sym} 80 980 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {about 20 kohm, rails
settle in 10 ns} 160 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1180 0 0 {name=Rfeed_n
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 1150 0 1 {name=l25 sig_type=std_logic lab=RET}
C {devices/lab_pin.sym} 100 1210 0 1 {name=l26 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 80 1180 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {about 20 kohm, rails
settle in 10 ns} 160 1225 0 0 0.2 0.2 {}
T {replica} 640 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=Creplica_p model=cap_mim_m3_1 W=2.05 L=2.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 1 {name=l28 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 700 130 0 1 {name=l29 sig_type=std_logic lab=RETP}
T {8 units, RETP swings
with the open nodes} 710 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 660 0 0 {name=Creplica_n model=cap_mim_m3_1 W=2.05 L=2.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 1 {name=l30 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 700 690 0 1 {name=l31 sig_type=std_logic lab=RETN}
T {8 units, RETN swings
with the open nodes} 710 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 380 0 0 {name=Mreplica
L=0.15
W=16
body=VSS
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 350 0 1 {name=l32 sig_type=std_logic lab=RETP}
C {devices/lab_pin.sym} 680 380 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 410 0 1 {name=l34 sig_type=std_logic lab=RETN}
T {off copy of
the units' switch} 760 425 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 300 0 0 {name=Cwire_retp
m=1
value=13f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 950 270 0 1 {name=l35 sig_type=std_logic lab=RETP}
C {devices/lab_pin.sym} 950 330 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {wire-load estimate, replica
plates and rail} 990 345 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 540 0 0 {name=Cwire_retn
m=1
value=13f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 950 510 0 1 {name=l37 sig_type=std_logic lab=RETN}
C {devices/lab_pin.sym} 950 570 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {wire-load estimate, replica
plates and rail} 990 585 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 100 0 0 {name=Cwire_tp
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 950 70 0 1 {name=l39 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 950 130 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {wire-load estimate,
tank straps} 990 145 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 660 0 0 {name=Cwire_tn
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 950 630 0 1 {name=l41 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 950 690 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {wire-load estimate,
tank straps} 990 705 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 1140 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=Cfine0_p model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l43 sig_type=std_logic lab=TP}
T {2.05 um unit, about 10 fF} 1210 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 660 2 1 {name=Cfine0_n model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 690 0 1 {name=l44 sig_type=std_logic lab=TN}
T {2.05 um unit, about 10 fF} 1210 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 380 0 0 {name=Mswitch0
L=0.15
W=2
body=VSS
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 380 0 0 {name=l45 sig_type=std_logic lab=F0}
T {1 um fingers, q
above 40 at ss_hot} 1440 425 0 0 0.2 0.2 {}
N 1200 130 1200 260 {}
N 1200 260 1400 260 {}
N 1400 260 1400 350 {}
N 1200 630 1200 500 {}
N 1200 500 1400 500 {}
N 1400 500 1400 410 {}
C {devices/lab_wire.sym} 1300 260 0 0 {name=l46 sig_type=std_logic lab=a_0}
C {devices/lab_wire.sym} 1300 500 0 0 {name=l47 sig_type=std_logic lab=b_0}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 200 2 0 {name=Mpass0_a
L=0.15
W=0.84
body=VSS
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l48 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l49 sig_type=std_logic lab=RETP}
T {small, its channel
loads the node} 1670 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 560 0 0 {name=Mpass0_b
L=0.15
W=0.84
body=VSS
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 560 0 0 {name=l50 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 1600 590 0 1 {name=l51 sig_type=std_logic lab=RETN}
T {small, its channel
loads the node} 1640 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 290 0 0 {name=Mground0_a
L=0.5
W=0.84
body=VSS
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l52 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 1880 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 470 2 0 {name=Mground0_b
L=0.5
W=0.84
body=VSS
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 470 0 1 {name=l54 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 1890 390 0 0 0.2 0.2 {}
N 1400 260 1600 260 {}
N 1600 260 1840 260 {}
N 1600 260 1600 230 {}
N 1400 500 1600 500 {}
N 1600 500 1820 500 {}
N 1600 500 1600 530 {}
C {devices/capa.sym} 2020 290 0 0 {name=Cwire_a0
m=1
value=1f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l56 sig_type=std_logic lab=a_0}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 2060 335 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 530 0 0 {name=Cwire_b0
m=1
value=1f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l58 sig_type=std_logic lab=b_0}
C {devices/lab_pin.sym} 2020 560 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 2060 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 900 0 0 {name=Minv0_p
L=0.35
W=0.42
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l60 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 1400 870 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {powered in sleep,
L 0.35} 1440 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 1060 0 0 {name=Minv0_n
L=0.35
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1060 0 0 {name=l62 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 1400 1090 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {small gate load} 1440 1105 0 0 0.2 0.2 {}
N 1400 930 1400 1030 {}
C {devices/lab_wire.sym} 1400 980 0 1 {name=l64 sig_type=std_logic lab=FB0}
T {bit 1, 2 units} 2140 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 100 0 0 {name=Cfine1_p model=cap_mim_m3_1 W=2.05 L=2.05 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2200 70 0 1 {name=l65 sig_type=std_logic lab=TP}
T {2.05 um unit, about 10 fF} 2210 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 660 2 1 {name=Cfine1_n model=cap_mim_m3_1 W=2.05 L=2.05 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2200 690 0 1 {name=l66 sig_type=std_logic lab=TN}
T {2.05 um unit, about 10 fF} 2210 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 380 0 0 {name=Mswitch1
L=0.15
W=4
body=VSS
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 380 0 0 {name=l67 sig_type=std_logic lab=F1}
T {1 um fingers, q
above 40 at ss_hot} 2440 425 0 0 0.2 0.2 {}
N 2200 130 2200 260 {}
N 2200 260 2400 260 {}
N 2400 260 2400 350 {}
N 2200 630 2200 500 {}
N 2200 500 2400 500 {}
N 2400 500 2400 410 {}
C {devices/lab_wire.sym} 2300 260 0 0 {name=l68 sig_type=std_logic lab=a_1}
C {devices/lab_wire.sym} 2300 500 0 0 {name=l69 sig_type=std_logic lab=b_1}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 200 2 0 {name=Mpass1_a
L=0.15
W=1.68
body=VSS
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 200 0 1 {name=l70 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l71 sig_type=std_logic lab=RETP}
T {small, its channel
loads the node} 2670 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 560 0 0 {name=Mpass1_b
L=0.15
W=1.68
body=VSS
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 560 0 0 {name=l72 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 2600 590 0 1 {name=l73 sig_type=std_logic lab=RETN}
T {small, its channel
loads the node} 2640 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 290 0 0 {name=Mground1_a
L=0.5
W=1.68
body=VSS
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 290 0 0 {name=l74 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2840 320 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 2880 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2840 470 2 0 {name=Mground1_b
L=0.5
W=1.68
body=VSS
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 470 0 1 {name=l76 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2820 440 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 2890 390 0 0 0.2 0.2 {}
N 2400 260 2600 260 {}
N 2600 260 2840 260 {}
N 2600 260 2600 230 {}
N 2400 500 2600 500 {}
N 2600 500 2820 500 {}
N 2600 500 2600 530 {}
C {devices/capa.sym} 3020 290 0 0 {name=Cwire_a1
m=1
value=2f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 3020 260 0 1 {name=l78 sig_type=std_logic lab=a_1}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 3060 335 0 0 0.2 0.2 {}
C {devices/capa.sym} 3020 530 0 0 {name=Cwire_b1
m=1
value=2f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l80 sig_type=std_logic lab=b_1}
C {devices/lab_pin.sym} 3020 560 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 3060 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 900 0 0 {name=Minv1_p
L=0.35
W=0.42
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 900 0 0 {name=l82 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {powered in sleep,
L 0.35} 2440 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 1060 0 0 {name=Minv1_n
L=0.35
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1060 0 0 {name=l84 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2400 1090 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {small gate load} 2440 1105 0 0 0.2 0.2 {}
N 2400 930 2400 1030 {}
C {devices/lab_wire.sym} 2400 980 0 1 {name=l86 sig_type=std_logic lab=FB1}
T {bit 2, 4 units} 3140 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 100 0 0 {name=Cfine2_p model=cap_mim_m3_1 W=2.05 L=2.05 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3200 70 0 1 {name=l87 sig_type=std_logic lab=TP}
T {2.05 um unit, about 10 fF} 3210 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 660 2 1 {name=Cfine2_n model=cap_mim_m3_1 W=2.05 L=2.05 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3200 690 0 1 {name=l88 sig_type=std_logic lab=TN}
T {2.05 um unit, about 10 fF} 3210 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 380 0 0 {name=Mswitch2
L=0.15
W=8
body=VSS
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 380 0 0 {name=l89 sig_type=std_logic lab=F2}
T {1 um fingers, q
above 40 at ss_hot} 3440 425 0 0 0.2 0.2 {}
N 3200 130 3200 260 {}
N 3200 260 3400 260 {}
N 3400 260 3400 350 {}
N 3200 630 3200 500 {}
N 3200 500 3400 500 {}
N 3400 500 3400 410 {}
C {devices/lab_wire.sym} 3300 260 0 0 {name=l90 sig_type=std_logic lab=a_2}
C {devices/lab_wire.sym} 3300 500 0 0 {name=l91 sig_type=std_logic lab=b_2}
C {sky130_fd_pr/nfet3_01v8.sym} 3620 200 2 0 {name=Mpass2_a
L=0.15
W=3.36
body=VSS
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3640 200 0 1 {name=l92 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 3600 170 0 0 {name=l93 sig_type=std_logic lab=RETP}
T {small, its channel
loads the node} 3670 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3580 560 0 0 {name=Mpass2_b
L=0.15
W=3.36
body=VSS
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3560 560 0 0 {name=l94 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 3600 590 0 1 {name=l95 sig_type=std_logic lab=RETN}
T {small, its channel
loads the node} 3640 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3820 290 0 0 {name=Mground2_a
L=0.5
W=3.36
body=VSS
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3800 290 0 0 {name=l96 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 3840 320 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 3880 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3840 470 2 0 {name=Mground2_b
L=0.5
W=3.36
body=VSS
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 470 0 1 {name=l98 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 3820 440 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 3890 390 0 0 0.2 0.2 {}
N 3400 260 3600 260 {}
N 3600 260 3840 260 {}
N 3600 260 3600 230 {}
N 3400 500 3600 500 {}
N 3600 500 3820 500 {}
N 3600 500 3600 530 {}
C {devices/capa.sym} 4020 290 0 0 {name=Cwire_a2
m=1
value=4f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 4020 260 0 1 {name=l100 sig_type=std_logic lab=a_2}
C {devices/lab_pin.sym} 4020 320 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 4060 335 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 530 0 0 {name=Cwire_b2
m=1
value=4f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 4020 500 0 1 {name=l102 sig_type=std_logic lab=b_2}
C {devices/lab_pin.sym} 4020 560 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 4060 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3380 900 0 0 {name=Minv2_p
L=0.35
W=0.42
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 900 0 0 {name=l104 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 3400 870 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {powered in sleep,
L 0.35} 3440 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 1060 0 0 {name=Minv2_n
L=0.35
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 1060 0 0 {name=l106 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 3400 1090 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {small gate load} 3440 1105 0 0 0.2 0.2 {}
N 3400 930 3400 1030 {}
C {devices/lab_wire.sym} 3400 980 0 1 {name=l108 sig_type=std_logic lab=FB2}
T {bit 3, 8 units} 1140 1400 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=Cfine3_p model=cap_mim_m3_1 W=2.05 L=2.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l109 sig_type=std_logic lab=TP}
T {2.05 um unit, about 10 fF} 1210 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2060 2 1 {name=Cfine3_n model=cap_mim_m3_1 W=2.05 L=2.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2090 0 1 {name=l110 sig_type=std_logic lab=TN}
T {2.05 um unit, about 10 fF} 1210 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 1780 0 0 {name=Mswitch3
L=0.15
W=16
body=VSS
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1780 0 0 {name=l111 sig_type=std_logic lab=F3}
T {1 um fingers, q
above 40 at ss_hot} 1440 1825 0 0 0.2 0.2 {}
N 1200 1530 1200 1660 {}
N 1200 1660 1400 1660 {}
N 1400 1660 1400 1750 {}
N 1200 2030 1200 1900 {}
N 1200 1900 1400 1900 {}
N 1400 1900 1400 1810 {}
C {devices/lab_wire.sym} 1300 1660 0 0 {name=l112 sig_type=std_logic lab=a_3}
C {devices/lab_wire.sym} 1300 1900 0 0 {name=l113 sig_type=std_logic lab=b_3}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 1600 2 0 {name=Mpass3_a
L=0.15
W=6.72
body=VSS
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 1600 0 1 {name=l114 sig_type=std_logic lab=FB3}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l115 sig_type=std_logic lab=RETP}
T {small, its channel
loads the node} 1670 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 1960 0 0 {name=Mpass3_b
L=0.15
W=6.72
body=VSS
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 1960 0 0 {name=l116 sig_type=std_logic lab=FB3}
C {devices/lab_pin.sym} 1600 1990 0 1 {name=l117 sig_type=std_logic lab=RETN}
T {small, its channel
loads the node} 1640 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 1690 0 0 {name=Mground3_a
L=0.5
W=6.72
body=VSS
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 1690 0 0 {name=l118 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1840 1720 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 1880 1735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 1870 2 0 {name=Mground3_b
L=0.5
W=6.72
body=VSS
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 1870 0 1 {name=l120 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1820 1840 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 1890 1790 0 0 0.2 0.2 {}
N 1400 1660 1600 1660 {}
N 1600 1660 1840 1660 {}
N 1600 1660 1600 1630 {}
N 1400 1900 1600 1900 {}
N 1600 1900 1820 1900 {}
N 1600 1900 1600 1930 {}
C {devices/capa.sym} 2020 1690 0 0 {name=Cwire_a3
m=1
value=8f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2020 1660 0 1 {name=l122 sig_type=std_logic lab=a_3}
C {devices/lab_pin.sym} 2020 1720 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 2060 1735 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 1930 0 0 {name=Cwire_b3
m=1
value=8f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2020 1900 0 1 {name=l124 sig_type=std_logic lab=b_3}
C {devices/lab_pin.sym} 2020 1960 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 2060 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 2300 0 0 {name=Minv3_p
L=0.35
W=0.42
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2300 0 0 {name=l126 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1400 2270 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {powered in sleep,
L 0.35} 1440 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 2460 0 0 {name=Minv3_n
L=0.35
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2460 0 0 {name=l128 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1400 2490 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {small gate load} 1440 2505 0 0 0.2 0.2 {}
N 1400 2330 1400 2430 {}
C {devices/lab_wire.sym} 1400 2380 0 1 {name=l130 sig_type=std_logic lab=FB3}
T {bit 4, 16 units} 2140 1400 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1500 0 0 {name=Cfine4_p model=cap_mim_m3_1 W=2.05 L=2.05 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1470 0 1 {name=l131 sig_type=std_logic lab=TP}
T {2.05 um unit, about 10 fF} 2210 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2060 2 1 {name=Cfine4_n model=cap_mim_m3_1 W=2.05 L=2.05 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2200 2090 0 1 {name=l132 sig_type=std_logic lab=TN}
T {2.05 um unit, about 10 fF} 2210 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 1780 0 0 {name=Mswitch4
L=0.15
W=32
body=VSS
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1780 0 0 {name=l133 sig_type=std_logic lab=F4}
T {1 um fingers, q
above 40 at ss_hot} 2440 1825 0 0 0.2 0.2 {}
N 2200 1530 2200 1660 {}
N 2200 1660 2400 1660 {}
N 2400 1660 2400 1750 {}
N 2200 2030 2200 1900 {}
N 2200 1900 2400 1900 {}
N 2400 1900 2400 1810 {}
C {devices/lab_wire.sym} 2300 1660 0 0 {name=l134 sig_type=std_logic lab=a_4}
C {devices/lab_wire.sym} 2300 1900 0 0 {name=l135 sig_type=std_logic lab=b_4}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 1600 2 0 {name=Mpass4_a
L=0.15
W=13.44
body=VSS
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 1600 0 1 {name=l136 sig_type=std_logic lab=FB4}
C {devices/lab_pin.sym} 2600 1570 0 0 {name=l137 sig_type=std_logic lab=RETP}
T {small, its channel
loads the node} 2670 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 1960 0 0 {name=Mpass4_b
L=0.15
W=13.44
body=VSS
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 1960 0 0 {name=l138 sig_type=std_logic lab=FB4}
C {devices/lab_pin.sym} 2600 1990 0 1 {name=l139 sig_type=std_logic lab=RETN}
T {small, its channel
loads the node} 2640 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 1690 0 0 {name=Mground4_a
L=0.5
W=13.44
body=VSS
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 1690 0 0 {name=l140 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 2840 1720 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 2880 1735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2840 1870 2 0 {name=Mground4_b
L=0.5
W=13.44
body=VSS
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 1870 0 1 {name=l142 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 2820 1840 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 2890 1790 0 0 0.2 0.2 {}
N 2400 1660 2600 1660 {}
N 2600 1660 2840 1660 {}
N 2600 1660 2600 1630 {}
N 2400 1900 2600 1900 {}
N 2600 1900 2820 1900 {}
N 2600 1900 2600 1930 {}
C {devices/capa.sym} 3020 1690 0 0 {name=Cwire_a4
m=1
value=16f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 3020 1660 0 1 {name=l144 sig_type=std_logic lab=a_4}
C {devices/lab_pin.sym} 3020 1720 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 3060 1735 0 0 0.2 0.2 {}
C {devices/capa.sym} 3020 1930 0 0 {name=Cwire_b4
m=1
value=16f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 3020 1900 0 1 {name=l146 sig_type=std_logic lab=b_4}
C {devices/lab_pin.sym} 3020 1960 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 3060 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 2300 0 0 {name=Minv4_p
L=0.35
W=0.42
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 2300 0 0 {name=l148 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 2400 2270 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {powered in sleep,
L 0.35} 2440 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 2460 0 0 {name=Minv4_n
L=0.35
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 2460 0 0 {name=l150 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 2400 2490 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {small gate load} 2440 2505 0 0 0.2 0.2 {}
N 2400 2330 2400 2430 {}
C {devices/lab_wire.sym} 2400 2380 0 1 {name=l152 sig_type=std_logic lab=FB4}
T {bit 5, 32 units} 3140 1400 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1500 0 0 {name=Cfine5_p model=cap_mim_m3_1 W=2.05 L=2.05 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1470 0 1 {name=l153 sig_type=std_logic lab=TP}
T {2.05 um unit, about 10 fF} 3210 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2060 2 1 {name=Cfine5_n model=cap_mim_m3_1 W=2.05 L=2.05 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 3200 2090 0 1 {name=l154 sig_type=std_logic lab=TN}
T {2.05 um unit, about 10 fF} 3210 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 1780 0 0 {name=Mswitch5
L=0.15
W=64
body=VSS
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 1780 0 0 {name=l155 sig_type=std_logic lab=F5}
T {1 um fingers, q
above 40 at ss_hot} 3440 1825 0 0 0.2 0.2 {}
N 3200 1530 3200 1660 {}
N 3200 1660 3400 1660 {}
N 3400 1660 3400 1750 {}
N 3200 2030 3200 1900 {}
N 3200 1900 3400 1900 {}
N 3400 1900 3400 1810 {}
C {devices/lab_wire.sym} 3300 1660 0 0 {name=l156 sig_type=std_logic lab=a_5}
C {devices/lab_wire.sym} 3300 1900 0 0 {name=l157 sig_type=std_logic lab=b_5}
C {sky130_fd_pr/nfet3_01v8.sym} 3620 1600 2 0 {name=Mpass5_a
L=0.15
W=26.88
body=VSS
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3640 1600 0 1 {name=l158 sig_type=std_logic lab=FB5}
C {devices/lab_pin.sym} 3600 1570 0 0 {name=l159 sig_type=std_logic lab=RETP}
T {small, its channel
loads the node} 3670 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3580 1960 0 0 {name=Mpass5_b
L=0.15
W=26.88
body=VSS
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3560 1960 0 0 {name=l160 sig_type=std_logic lab=FB5}
C {devices/lab_pin.sym} 3600 1990 0 1 {name=l161 sig_type=std_logic lab=RETN}
T {small, its channel
loads the node} 3640 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3820 1690 0 0 {name=Mground5_a
L=0.5
W=26.88
body=VSS
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3800 1690 0 0 {name=l162 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 3840 1720 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 3880 1735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3840 1870 2 0 {name=Mground5_b
L=0.5
W=26.88
body=VSS
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 1870 0 1 {name=l164 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 3820 1840 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {closed bit to VSS,
L 0.5 for low leakage} 3890 1790 0 0 0.2 0.2 {}
N 3400 1660 3600 1660 {}
N 3600 1660 3840 1660 {}
N 3600 1660 3600 1630 {}
N 3400 1900 3600 1900 {}
N 3600 1900 3820 1900 {}
N 3600 1900 3600 1930 {}
C {devices/capa.sym} 4020 1690 0 0 {name=Cwire_a5
m=1
value=32f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 4020 1660 0 1 {name=l166 sig_type=std_logic lab=a_5}
C {devices/lab_pin.sym} 4020 1720 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 4060 1735 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 1930 0 0 {name=Cwire_b5
m=1
value=32f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 4020 1900 0 1 {name=l168 sig_type=std_logic lab=b_5}
C {devices/lab_pin.sym} 4020 1960 0 1 {name=l169 sig_type=std_logic lab=VSS}
T {wire-load estimate,
plates and route} 4060 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3380 2300 0 0 {name=Minv5_p
L=0.35
W=0.42
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 2300 0 0 {name=l170 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 3400 2270 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {powered in sleep,
L 0.35} 3440 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 2460 0 0 {name=Minv5_n
L=0.35
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 2460 0 0 {name=l172 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 3400 2490 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {small gate load} 3440 2505 0 0 0.2 0.2 {}
N 3400 2330 3400 2430 {}
C {devices/lab_wire.sym} 3400 2380 0 1 {name=l174 sig_type=std_logic lab=FB5}
T {generated by lo_fine_sch.py} 0 -540 0 0 0.3 0.3 {}
