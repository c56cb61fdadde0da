v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=ENB}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=ITAIL}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=IBUF}
T {mirror units, 100 uA each} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MREF
L=0.35
W=48
nf=12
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {vdsat 0.17 v at ss_hot, pin 0.4 v at ss_cold} -40 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -140 0 0 {name=MREFC
L=0.35
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l5 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {lvt, low vsg leaves bottom vsd margin} -40 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MT1
L=0.35
W=48
nf=12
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 sig_type=std_logic lab=tail_mid}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {vdsat 0.17 v at ss_hot, pin 0.4 v at ss_cold} 260 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -140 0 0 {name=MTC1
L=0.35
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l13 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l14 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 sig_type=std_logic lab=tail_mid}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {lvt, low vsg leaves bottom vsd margin} 260 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MT2
L=0.35
W=48
nf=12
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l17 sig_type=std_logic lab=tail_mid}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {vdsat 0.17 v at ss_hot, pin 0.4 v at ss_cold} 560 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -140 0 0 {name=MTC2
L=0.35
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l21 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l22 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l23 sig_type=std_logic lab=tail_mid}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {lvt, low vsg leaves bottom vsd margin} 560 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MB
L=0.35
W=48
nf=12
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l25 sig_type=std_logic lab=buffer_mid}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {vdsat 0.17 v at ss_hot, pin 0.4 v at ss_cold} 860 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -140 0 0 {name=MBC
L=0.35
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l29 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l30 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l31 sig_type=std_logic lab=buffer_mid}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {lvt, low vsg leaves bottom vsd margin} 860 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 40 0 0 {name=R1
W=1
L=1.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 10 0 1 {name=l33 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 40 70 0 1 {name=l34 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 40 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {0.9 kohm, 0.1 v lifts the cascode gate} 0 85 0 0 0.2 0.2 {}
T {sleep gating} 300 0 0 0 0.2 0.2 {}
T {MSW opens the IREF pin before gate and cascode are pulled up, so the} 300 20 0 0 0.2 0.2 {}
T {1 Mohm across the reference sink carries no current in sleep.} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 140 0 0 {name=MSW
L=0.15
W=16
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
C {devices/lab_pin.sym} 360 110 0 1 {name=l36 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 140 0 0 {name=l37 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 360 170 0 1 {name=l38 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 360 140 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {10 mv drop at ss_cold} 300 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 140 0 0 {name=MPG
L=0.35
W=4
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
C {devices/lab_pin.sym} 660 170 0 1 {name=l40 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 140 0 0 {name=l41 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 660 110 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 140 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {holds gate 0.15 v from VDD, L 0.35} 600 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 140 0 0 {name=MPC
L=0.35
W=4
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
C {devices/lab_pin.sym} 960 170 0 1 {name=l44 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 920 140 0 0 {name=l45 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 960 110 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 140 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {same as MPG} 900 185 0 0 0.2 0.2 {}
T {enable inverter} 300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 340 0 0 {name=MIP
L=0.35
W=4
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
C {devices/lab_pin.sym} 360 370 0 1 {name=l48 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 320 340 0 0 {name=l49 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 360 310 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 340 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {L 0.35 as powered in sleep} 300 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 480 0 0 {name=MIN
L=0.15
W=2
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
C {devices/lab_pin.sym} 360 450 0 1 {name=l52 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 320 480 0 0 {name=l53 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 360 510 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 480 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {0.3 ns fall into the kick capacitor} 300 525 0 0 0.2 0.2 {}
T {wake-up kick} -400 -520 0 0 0.2 0.2 {}
T {ENB falling couples about 0.35 VDD into the gate and saves most of the slew from VDD.} -400 -500 0 0 0.2 0.2 {}
T {a larger capacitor overshoots ITAIL at ff_hot, where the gate needs the least swing.} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 -420 0 0 {name=C10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -340 -450 0 1 {name=l56 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -340 -390 0 1 {name=l57 sig_type=std_logic lab=ENB}
T {3.8 ns wake at ss_cold, no overshoot} -380 -375 0 0 0.2 0.2 {}
T {supply decoupling} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 360 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 390 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {20 pF from 30 um units} 640 405 0 0 0.2 0.2 {}
T {bottom plate on VSS, so no estimate} 620 450 0 0 0.2 0.2 {}
T {wire loads} -400 100 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 200 0 0 {name=C2
m=1
value=50f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -400 170 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 230 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {wire-load estimate} -440 245 0 0 0.2 0.2 {}
C {devices/capa.sym} -280 200 0 0 {name=C3
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -280 170 0 1 {name=l62 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -280 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {wire-load estimate} -320 245 0 0 0.2 0.2 {}
C {devices/capa.sym} -160 200 0 0 {name=C4
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -160 170 0 1 {name=l64 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} -160 230 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {wire-load estimate} -200 245 0 0 0.2 0.2 {}
C {devices/capa.sym} -40 200 0 0 {name=C5
m=1
value=30f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -40 170 0 1 {name=l66 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} -40 230 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {wire-load estimate} -80 245 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 360 0 0 {name=C6
m=1
value=30f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -400 330 0 1 {name=l68 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} -400 390 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {wire-load estimate} -440 405 0 0 0.2 0.2 {}
C {devices/capa.sym} -280 360 0 0 {name=C7
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -280 330 0 1 {name=l70 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -280 390 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {wire-load estimate} -320 405 0 0 0.2 0.2 {}
C {devices/capa.sym} -160 360 0 0 {name=C8
m=1
value=20f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -160 330 0 1 {name=l72 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -160 390 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {wire-load estimate} -200 405 0 0 0.2 0.2 {}
C {devices/capa.sym} -40 360 0 0 {name=C9
m=1
value=3.3f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -40 330 0 1 {name=l74 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -40 390 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {bottom-plate estimate of C10} -80 405 0 0 0.2 0.2 {}
T {generated by lo_bias_sch.py} -400 -700 0 0 0.3 0.3 {}
