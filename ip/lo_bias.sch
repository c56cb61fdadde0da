v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -660 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 2340 -520 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 20 -40 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 1820 -500 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 2340 -500 0 0 {name=p5 lab=ENB}
C {devices/opin.sym} 660 -240 0 0 {name=p6 lab=ITAIL}
C {devices/opin.sym} 980 -240 0 0 {name=p7 lab=IBUF}
C {devices/opin.sym} 1300 -240 0 0 {name=p8 lab=IDIV}
T {mirror units, 100 uA each} -40 -770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -560 0 0 {name=MREF
L=0.4
W=80
body=VDD
nf=8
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
T {L 0.4 for output resistance,
pin 0.41 v at ss_cold} 28 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -400 0 0 {name=MREFC
L=0.5
W=96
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
T {lvt for headroom,
L 0.5 for output resistance} 28 -370 0 0 0.2 0.2 {}
N 20 -660 20 -590 {}
N -20 -560 -20 -620 {}
N 20 -530 20 -430 {}
N -20 -400 -20 -460 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -560 0 0 {name=MT1
L=0.4
W=80
body=VDD
nf=8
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
T {L 0.4 for output resistance,
pin 0.41 v at ss_cold} 348 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 320 -400 0 0 {name=MTC1
L=0.5
W=96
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
T {lvt for headroom,
L 0.5 for output resistance} 348 -370 0 0 0.2 0.2 {}
N 340 -660 340 -590 {}
N 300 -560 300 -620 {}
N 340 -530 340 -430 {}
N 300 -400 300 -460 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -560 0 0 {name=MT2
L=0.4
W=80
body=VDD
nf=8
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
T {L 0.4 for output resistance,
pin 0.41 v at ss_cold} 668 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -400 0 0 {name=MTC2
L=0.5
W=96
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
T {lvt for headroom,
L 0.5 for output resistance} 668 -370 0 0 0.2 0.2 {}
N 660 -660 660 -590 {}
N 620 -560 620 -620 {}
N 660 -530 660 -430 {}
N 620 -400 620 -460 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -560 0 0 {name=MB
L=0.4
W=80
body=VDD
nf=8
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
T {L 0.4 for output resistance,
pin 0.41 v at ss_cold} 988 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 -400 0 0 {name=MBC
L=0.5
W=96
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
T {lvt for headroom,
L 0.5 for output resistance} 988 -370 0 0 0.2 0.2 {}
N 980 -660 980 -590 {}
N 940 -560 940 -620 {}
N 980 -530 980 -430 {}
N 940 -400 940 -460 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -560 0 0 {name=MDIV
L=0.4
W=80
body=VDD
nf=8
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
T {L 0.4 for output resistance,
pin 0.41 v at ss_cold} 1308 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1280 -400 0 0 {name=MDIVC
L=0.5
W=96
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
T {lvt for headroom,
L 0.5 for output resistance} 1308 -370 0 0 0.2 0.2 {}
N 1300 -660 1300 -590 {}
N 1260 -560 1260 -620 {}
N 1300 -530 1300 -430 {}
N 1260 -400 1260 -460 {}
N -140 -620 -20 -620 {}
N -20 -620 300 -620 {}
N 300 -620 620 -620 {}
N 620 -620 940 -620 {}
N 940 -620 1260 -620 {}
N -80 -460 -20 -460 {}
N -20 -460 300 -460 {}
N 300 -460 620 -460 {}
N 620 -460 940 -460 {}
N 940 -460 1260 -460 {}
N 1260 -460 1580 -460 {}
N -80 -460 -80 -340 {}
N -240 -225 -140 -225 {}
N -140 -225 20 -225 {}
N -140 -620 -140 -225 {}
N 20 -370 20 -225 {}
N 20 -225 20 -190 {}
C {devices/lab_wire.sym} -140 -420 0 0 {name=l1 sig_type=std_logic lab=gate}
C {devices/lab_wire.sym} -80 -400 0 0 {name=l2 sig_type=std_logic lab=cascode}
C {devices/lab_wire.sym} 20 -500 0 0 {name=l3 sig_type=std_logic lab=ref_mid}
C {devices/lab_wire.sym} 980 -500 0 0 {name=l4 sig_type=std_logic lab=buffer_mid}
C {devices/lab_wire.sym} 1300 -500 0 0 {name=l5 sig_type=std_logic lab=divider_mid}
N 340 -490 660 -490 {}
C {devices/lab_wire.sym} 500 -490 0 0 {name=l6 sig_type=std_logic lab=tail_mid}
N 340 -370 340 -320 {}
N 340 -320 660 -320 {}
N 660 -370 660 -320 {}
N 660 -320 660 -240 {}
N 980 -370 980 -240 {}
N 1300 -370 1300 -240 {}
T {cascode bias} 1540 -770 0 0 0.3 0.3 {}
T {MBIAS runs near the cascodes' current density, so the bottoms' vsd follows the drop} 1540 -740 0 0 0.2 0.2 {}
T {across RTOP, about 0.36 (VDD - vsg) or 0.27 to 0.52 v. the branch draws 22 to 44 uA.} 1540 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 -490 0 0 {name=RTOP
W=0.35
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -490 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {12 kohm} 1630 -450 0 0 0.2 0.2 {}
N 1620 -660 1620 -520 {}
N 1620 -460 1620 -430 {}
C {devices/lab_wire.sym} 1620 -445 0 0 {name=l8 sig_type=std_logic lab=replica}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1600 -400 0 0 {name=MBIAS
L=0.5
W=38.4
body=VDD
nf=4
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
T {replica of
a cascode} 1628 -370 0 0 0.2 0.2 {}
N 1580 -460 1580 -400 {}
N 1580 -400 1580 -340 {}
N 1580 -340 1620 -340 {}
N 1620 -370 1620 -340 {}
C {sky130_fd_pr/res_high_po.sym} 1620 -310 0 0 {name=RSINK1
W=0.35
L=10.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -310 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {RSINK1 and RSINK2
match RTOP's width} 1630 -270 0 0 0.2 0.2 {}
N 1620 -280 1620 -250 {}
C {devices/lab_wire.sym} 1620 -265 0 0 {name=l10 sig_type=std_logic lab=sink_mid}
C {sky130_fd_pr/res_high_po.sym} 1620 -220 0 0 {name=RSINK2
W=0.35
L=10.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -220 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {} 1630 -180 0 0 0.2 0.2 {}
N 1620 -190 1620 -160 {}
C {devices/lab_wire.sym} 1620 -175 0 0 {name=l12 sig_type=std_logic lab=sink}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -130 0 0 {name=MSINK
L=0.5
W=1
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
C {devices/lab_pin.sym} 1580 -130 0 0 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {} 1628 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -290 0 0 {name=C11 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -260 0 1 {name=l15 sig_type=std_logic lab=ENB}
T {lands the cascode gate at or
below its final value} 1810 -245 0 0 0.2 0.2 {}
N 1800 -320 1800 -360 {}
C {devices/lab_pin.sym} 1800 -360 0 1 {name=l16 sig_type=std_logic lab=cascode}
T {sleep gating} 220 -160 0 0 0.3 0.3 {}
T {MSW opens the IREF pin and MSINK the cascode bias before gate and cascode} 220 -130 0 0 0.2 0.2 {}
T {are pulled up, so neither the 1 Mohm across the reference sink nor RSINK} 220 -110 0 0 0.2 0.2 {}
T {carries current in sleep.} 220 -90 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -20 -160 0 0 {name=l17 sig_type=std_logic lab=EN}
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
C {devices/lab_pin.sym} -340 -560 0 0 {name=l18 sig_type=std_logic lab=EN}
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
C {devices/lab_pin.sym} -540 -400 0 0 {name=l19 sig_type=std_logic lab=EN}
T {same as MPG} -492 -370 0 0 0.2 0.2 {}
N -500 -660 -500 -430 {}
N -500 -370 -500 -340 {}
N -500 -340 -80 -340 {}
T {enable inverter} 1900 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 -560 0 0 {name=MIP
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
powered in sleep} 1988 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 -440 0 0 {name=MIN
L=0.15
W=4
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
T {0.5 ns fall into the
kick capacitors} 1988 -410 0 0 0.2 0.2 {}
N 1980 -660 1980 -590 {}
N 1980 -410 1980 -360 {}
C {devices/lab_pin.sym} 1980 -360 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1980 -530 1980 -500 {}
N 1980 -500 1980 -470 {}
N 1940 -560 1900 -560 {}
N 1900 -560 1900 -500 {}
N 1900 -500 1900 -440 {}
N 1900 -440 1940 -440 {}
N 1820 -500 1900 -500 {}
N 1980 -500 2340 -500 {}
T {wake-up kick} -600 -90 0 0 0.3 0.3 {}
T {ENB falling couples into the gate and saves most of its slew from VDD.} -600 -60 0 0 0.2 0.2 {}
T {a larger C10 overshoots the outputs at ss_hot. C11 may pull the cascode} -600 -40 0 0 0.2 0.2 {}
T {gate below its final value, which only adds bottom vsd.} -600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -165 0 0 {name=C10 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -135 0 1 {name=l21 sig_type=std_logic lab=ENB}
T {4.4 ns wake at ss_cold,
under 3% overshoot} -230 -120 0 0 0.2 0.2 {}
N -240 -225 -240 -195 {}
T {supply decoupling} 2260 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
T {20 pF from
30 um units} 2330 -555 0 0 0.2 0.2 {}
N -560 -660 2480 -660 {}
N 2320 -660 2320 -630 {}
N 2320 -570 2320 -520 {}
N 2320 -520 2340 -520 {}
T {generated by lo_bias_sch.py} -560 -860 0 0 0.3 0.3 {}
