v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -660 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 1700 -520 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 20 -40 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 1180 -500 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 1700 -500 0 0 {name=p5 lab=ENB}
C {devices/opin.sym} 660 -240 0 0 {name=p6 lab=ITAIL}
C {devices/opin.sym} 980 -240 0 0 {name=p7 lab=IBUF}
T {mirror units, 100 uA each} -40 -770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -560 0 0 {name=MREF
L=0.35
W=48
body=VDD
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
T {vdsat 0.17 v at ss_hot,
pin 0.4 v at ss_cold} 28 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -400 0 0 {name=MREFC
L=0.35
W=32
body=VDD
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
T {lvt, low vsg leaves
bottom vsd margin} 28 -370 0 0 0.2 0.2 {}
N 20 -660 20 -590 {}
N -20 -560 -20 -620 {}
N 20 -530 20 -430 {}
N -20 -400 -20 -460 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -560 0 0 {name=MT1
L=0.35
W=48
body=VDD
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
T {vdsat 0.17 v at ss_hot,
pin 0.4 v at ss_cold} 348 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 320 -400 0 0 {name=MTC1
L=0.35
W=32
body=VDD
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
T {lvt, low vsg leaves
bottom vsd margin} 348 -370 0 0 0.2 0.2 {}
N 340 -660 340 -590 {}
N 300 -560 300 -620 {}
N 340 -530 340 -430 {}
N 300 -400 300 -460 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -560 0 0 {name=MT2
L=0.35
W=48
body=VDD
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
T {vdsat 0.17 v at ss_hot,
pin 0.4 v at ss_cold} 668 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -400 0 0 {name=MTC2
L=0.35
W=32
body=VDD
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
T {lvt, low vsg leaves
bottom vsd margin} 668 -370 0 0 0.2 0.2 {}
N 660 -660 660 -590 {}
N 620 -560 620 -620 {}
N 660 -530 660 -430 {}
N 620 -400 620 -460 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -560 0 0 {name=MB
L=0.35
W=48
body=VDD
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
T {vdsat 0.17 v at ss_hot,
pin 0.4 v at ss_cold} 988 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 -400 0 0 {name=MBC
L=0.35
W=32
body=VDD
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
T {lvt, low vsg leaves
bottom vsd margin} 988 -370 0 0 0.2 0.2 {}
N 980 -660 980 -590 {}
N 940 -560 940 -620 {}
N 980 -530 980 -430 {}
N 940 -400 940 -460 {}
C {sky130_fd_pr/res_high_po.sym} 20 -290 0 0 {name=R1
W=1
L=1.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {0.9 kohm, 0.1 v lifts
the cascode gate} 30 -250 0 0 0.2 0.2 {}
N -140 -620 -20 -620 {}
N -20 -620 300 -620 {}
N 300 -620 620 -620 {}
N 620 -620 940 -620 {}
N -80 -460 -20 -460 {}
N -20 -460 300 -460 {}
N 300 -460 620 -460 {}
N 620 -460 940 -460 {}
N -80 -460 -80 -340 {}
N -80 -340 20 -340 {}
N 20 -370 20 -340 {}
N 20 -340 20 -320 {}
N -380 -225 -240 -225 {}
N -240 -225 -140 -225 {}
N -140 -225 20 -225 {}
N -140 -620 -140 -225 {}
N 20 -260 20 -225 {}
N 20 -225 20 -190 {}
C {devices/lab_wire.sym} -140 -420 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_wire.sym} -80 -400 0 0 {name=l3 sig_type=std_logic lab=cascode}
C {devices/lab_wire.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=ref_mid}
C {devices/lab_wire.sym} 980 -500 0 0 {name=l5 sig_type=std_logic lab=buffer_mid}
N 340 -490 660 -490 {}
C {devices/lab_wire.sym} 500 -490 0 0 {name=l6 sig_type=std_logic lab=tail_mid}
N 340 -370 340 -320 {}
N 340 -320 660 -320 {}
N 660 -370 660 -320 {}
N 660 -320 660 -240 {}
N 980 -370 980 -240 {}
T {sleep gating} 220 -160 0 0 0.3 0.3 {}
T {MSW opens the IREF pin before gate and cascode are pulled up, so the} 220 -130 0 0 0.2 0.2 {}
T {1 Mohm across the reference sink carries no current in sleep.} 220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -160 0 0 {name=MSW
L=0.15
W=16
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
C {devices/lab_pin.sym} -20 -160 0 0 {name=l7 sig_type=std_logic lab=EN}
T {10 mv drop at ss_cold} 28 -130 0 0 0.2 0.2 {}
N 20 -130 20 -40 {}
C {sky130_fd_pr/pfet3_01v8.sym} -320 -560 0 0 {name=MPG
L=0.35
W=4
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
C {devices/lab_pin.sym} -340 -560 0 0 {name=l8 sig_type=std_logic lab=EN}
T {holds gate 0.15 v
from VDD, L 0.35} -292 -530 0 0 0.2 0.2 {}
N -300 -660 -300 -590 {}
N -300 -530 -300 -500 {}
N -300 -500 -140 -500 {}
C {sky130_fd_pr/pfet3_01v8.sym} -520 -400 0 0 {name=MPC
L=0.35
W=4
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
C {devices/lab_pin.sym} -540 -400 0 0 {name=l9 sig_type=std_logic lab=EN}
T {same as MPG} -492 -370 0 0 0.2 0.2 {}
N -500 -660 -500 -430 {}
N -500 -370 -500 -340 {}
N -500 -340 -80 -340 {}
N -500 -340 -580 -340 {}
T {enable inverter} 1260 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 -560 0 0 {name=MIP
L=0.35
W=4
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
T {L 0.35 as
powered in sleep} 1348 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 -440 0 0 {name=MIN
L=0.15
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
T {0.3 ns fall into
the kick capacitor} 1348 -410 0 0 0.2 0.2 {}
N 1340 -660 1340 -590 {}
N 1340 -410 1340 -360 {}
C {devices/lab_pin.sym} 1340 -360 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 1340 -530 1340 -500 {}
N 1340 -500 1340 -470 {}
N 1300 -560 1260 -560 {}
N 1260 -560 1260 -500 {}
N 1260 -500 1260 -440 {}
N 1260 -440 1300 -440 {}
N 1180 -500 1260 -500 {}
N 1340 -500 1700 -500 {}
T {wake-up kick} -600 -90 0 0 0.3 0.3 {}
T {ENB falling couples about 0.35 VDD into the gate and saves most} -600 -60 0 0 0.2 0.2 {}
T {of the slew from VDD. a larger capacitor overshoots ITAIL at ff_hot,} -600 -40 0 0 0.2 0.2 {}
T {where the gate needs the least swing.} -600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -165 0 0 {name=C10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -135 0 1 {name=l11 sig_type=std_logic lab=ENB}
T {3.8 ns wake at
ss_cold, no overshoot} -230 -120 0 0 0.2 0.2 {}
N -240 -225 -240 -195 {}
T {supply decoupling} 1620 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
T {20 pF from
30 um units} 1690 -555 0 0 0.2 0.2 {}
T {bottom plate on VSS, so no estimate} 1620 -480 0 0 0.2 0.2 {}
N -560 -660 1840 -660 {}
N 1680 -660 1680 -630 {}
N 1680 -570 1680 -520 {}
N 1680 -520 1700 -520 {}
N 1840 -660 1840 -630 {}
C {devices/capa.sym} 1840 -600 0 0 {name=C2
m=1
value=50f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1840 -570 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1800 -550 0 0 0.2 0.2 {}
N -380 -225 -380 -195 {}
C {devices/capa.sym} -380 -165 0 0 {name=C3
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -380 -135 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {wire-load estimate} -420 -115 0 0 0.2 0.2 {}
N -580 -340 -580 -310 {}
C {devices/capa.sym} -580 -280 0 0 {name=C4
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {wire-load estimate} -620 -230 0 0 0.2 0.2 {}
N 500 -320 500 -290 {}
C {devices/capa.sym} 500 -260 0 0 {name=C5
m=1
value=30f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {wire-load estimate} 460 -210 0 0 0.2 0.2 {}
N 980 -320 1060 -320 {}
N 1060 -320 1060 -290 {}
C {devices/capa.sym} 1060 -260 0 0 {name=C6
m=1
value=30f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1020 -210 0 0 0.2 0.2 {}
N 1500 -500 1500 -470 {}
C {devices/capa.sym} 1500 -440 0 0 {name=C7
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1500 -410 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1460 -390 0 0 0.2 0.2 {}
N 20 -80 100 -80 {}
N 100 -80 100 -50 {}
C {devices/capa.sym} 100 -20 0 0 {name=C8
m=1
value=20f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 100 10 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {wire-load estimate} 60 30 0 0 0.2 0.2 {}
N 1610 -500 1610 -470 {}
C {devices/capa.sym} 1610 -440 0 0 {name=C9
m=1
value=3.3f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1610 -410 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {bottom-plate
estimate of C10} 1570 -390 0 0 0.2 0.2 {}
T {generated by lo_bias_sch.py} -560 -860 0 0 0.3 0.3 {}
