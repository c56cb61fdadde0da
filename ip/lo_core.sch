v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 160 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 -420 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 160 -300 0 1 {name=p3 lab=TP}
C {devices/iopin.sym} 560 -140 0 1 {name=p4 lab=TN}
C {devices/ipin.sym} -20 2140 0 0 {name=p5 lab=ITAIL}
C {devices/ipin.sym} 360 200 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -40 2200 0 0 {name=p7 lab=ENB}
C {devices/ipin.sym} 1280 1670 0 0 {name=p8 lab=B2}
C {devices/ipin.sym} 1280 1010 0 0 {name=p9 lab=B1}
C {devices/ipin.sym} 1280 350 0 0 {name=p10 lab=B0}
T {cross-coupled pair, own p-well tied to CS} 180 -360 0 0 0.35 0.35 {}
T {the pocket to deep n-well junction on CS is left to extraction} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 0 0 1 {name=Mpair_p
L=0.15
W=160
body=CS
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
T {30 mS at ss_hot,
3 mA} 160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 0 0 0 {name=Mpair_n
L=0.15
W=160
body=CS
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
T {30 mS at ss_hot,
3 mA} 740 40 0 0 0.2 0.2 {}
N 160 -300 280 -300 {}
N 280 -300 1160 -300 {}
N 280 -300 280 -60 {}
N 280 -60 280 -30 {}
N 560 -140 720 -140 {}
N 720 -140 1120 -140 {}
N 720 -140 720 -80 {}
N 720 -80 720 -30 {}
N 280 -60 540 -60 {}
N 540 -60 540 0 {}
N 540 0 680 0 {}
N 720 -80 460 -80 {}
N 460 -80 460 0 {}
N 460 0 320 0 {}
N 280 30 280 80 {}
N 280 80 500 80 {}
N 500 80 720 80 {}
N 720 80 720 30 {}
C {devices/lab_wire.sym} 600 80 0 0 {name=l1 sig_type=std_logic lab=CS}
T {tail mirror 1:30 and power-down} 180 1980 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 480 200 0 0 {name=Mpower
L=0.15
W=192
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
T {cascodes the tail,
0.18 V drop} 520 240 0 0 0.2 0.2 {}
N 500 80 500 170 {}
N 360 200 460 200 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2200 0 0 {name=Msleep
L=0.15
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
T {small, keeps
ITAIL node light} 60 2305 0 0 0.2 0.2 {}
N 120 2230 120 2250 {}
C {devices/lab_pin.sym} 120 2250 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -40 2200 80 2200 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 2200 0 0 {name=Mdiode
L=0.35
W=8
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
T {unit, 200 uA} 260 2305 0 0 0.2 0.2 {}
N 320 2230 320 2250 {}
C {devices/lab_pin.sym} 320 2250 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 450 2200 0 0 {name=Mtail1
L=0.35
W=8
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
T {unit, 200 uA} 410 2305 0 0 0.2 0.2 {}
N 470 2230 470 2250 {}
C {devices/lab_pin.sym} 470 2250 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2200 0 0 {name=Mtail2
L=0.35
W=8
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
T {unit, 200 uA} 560 2305 0 0 0.2 0.2 {}
N 620 2230 620 2250 {}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 750 2200 0 0 {name=Mtail3
L=0.35
W=8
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
T {unit, 200 uA} 710 2305 0 0 0.2 0.2 {}
N 770 2230 770 2250 {}
C {devices/lab_pin.sym} 770 2250 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 900 2200 0 0 {name=Mtail4
L=0.35
W=8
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
T {unit, 200 uA} 860 2305 0 0 0.2 0.2 {}
N 920 2230 920 2250 {}
C {devices/lab_pin.sym} 920 2250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1050 2200 0 0 {name=Mtail5
L=0.35
W=8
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
T {unit, 200 uA} 1010 2305 0 0 0.2 0.2 {}
N 1070 2230 1070 2250 {}
C {devices/lab_pin.sym} 1070 2250 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 2200 0 0 {name=Mtail6
L=0.35
W=8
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
T {unit, 200 uA} 1160 2305 0 0 0.2 0.2 {}
N 1220 2230 1220 2250 {}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1350 2200 0 0 {name=Mtail7
L=0.35
W=8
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
T {unit, 200 uA} 1310 2305 0 0 0.2 0.2 {}
N 1370 2230 1370 2250 {}
C {devices/lab_pin.sym} 1370 2250 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 2200 0 0 {name=Mtail8
L=0.35
W=8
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
T {unit, 200 uA} 1460 2305 0 0 0.2 0.2 {}
N 1520 2230 1520 2250 {}
C {devices/lab_pin.sym} 1520 2250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1650 2200 0 0 {name=Mtail9
L=0.35
W=8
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
T {unit, 200 uA} 1610 2305 0 0 0.2 0.2 {}
N 1670 2230 1670 2250 {}
C {devices/lab_pin.sym} 1670 2250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 2200 0 0 {name=Mtail10
L=0.35
W=8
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
T {unit, 200 uA} 1760 2305 0 0 0.2 0.2 {}
N 1820 2230 1820 2250 {}
C {devices/lab_pin.sym} 1820 2250 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1950 2200 0 0 {name=Mtail11
L=0.35
W=8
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
T {unit, 200 uA} 1910 2305 0 0 0.2 0.2 {}
N 1970 2230 1970 2250 {}
C {devices/lab_pin.sym} 1970 2250 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 2200 0 0 {name=Mtail12
L=0.35
W=8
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
T {unit, 200 uA} 2060 2305 0 0 0.2 0.2 {}
N 2120 2230 2120 2250 {}
C {devices/lab_pin.sym} 2120 2250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2250 2200 0 0 {name=Mtail13
L=0.35
W=8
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
T {unit, 200 uA} 2210 2305 0 0 0.2 0.2 {}
N 2270 2230 2270 2250 {}
C {devices/lab_pin.sym} 2270 2250 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 2200 0 0 {name=Mtail14
L=0.35
W=8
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
T {unit, 200 uA} 2360 2305 0 0 0.2 0.2 {}
N 2420 2230 2420 2250 {}
C {devices/lab_pin.sym} 2420 2250 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2550 2200 0 0 {name=Mtail15
L=0.35
W=8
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
T {unit, 200 uA} 2510 2305 0 0 0.2 0.2 {}
N 2570 2230 2570 2250 {}
C {devices/lab_pin.sym} 2570 2250 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 2200 0 0 {name=Mtail16
L=0.35
W=8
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
T {unit, 200 uA} 2660 2305 0 0 0.2 0.2 {}
N 2720 2230 2720 2250 {}
C {devices/lab_pin.sym} 2720 2250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2850 2200 0 0 {name=Mtail17
L=0.35
W=8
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
T {unit, 200 uA} 2810 2305 0 0 0.2 0.2 {}
N 2870 2230 2870 2250 {}
C {devices/lab_pin.sym} 2870 2250 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 2200 0 0 {name=Mtail18
L=0.35
W=8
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
T {unit, 200 uA} 2960 2305 0 0 0.2 0.2 {}
N 3020 2230 3020 2250 {}
C {devices/lab_pin.sym} 3020 2250 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3150 2200 0 0 {name=Mtail19
L=0.35
W=8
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
T {unit, 200 uA} 3110 2305 0 0 0.2 0.2 {}
N 3170 2230 3170 2250 {}
C {devices/lab_pin.sym} 3170 2250 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3300 2200 0 0 {name=Mtail20
L=0.35
W=8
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
T {unit, 200 uA} 3260 2305 0 0 0.2 0.2 {}
N 3320 2230 3320 2250 {}
C {devices/lab_pin.sym} 3320 2250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3450 2200 0 0 {name=Mtail21
L=0.35
W=8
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
T {unit, 200 uA} 3410 2305 0 0 0.2 0.2 {}
N 3470 2230 3470 2250 {}
C {devices/lab_pin.sym} 3470 2250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 2200 0 0 {name=Mtail22
L=0.35
W=8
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
T {unit, 200 uA} 3560 2305 0 0 0.2 0.2 {}
N 3620 2230 3620 2250 {}
C {devices/lab_pin.sym} 3620 2250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3750 2200 0 0 {name=Mtail23
L=0.35
W=8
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
T {unit, 200 uA} 3710 2305 0 0 0.2 0.2 {}
N 3770 2230 3770 2250 {}
C {devices/lab_pin.sym} 3770 2250 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3900 2200 0 0 {name=Mtail24
L=0.35
W=8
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
T {unit, 200 uA} 3860 2305 0 0 0.2 0.2 {}
N 3920 2230 3920 2250 {}
C {devices/lab_pin.sym} 3920 2250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4050 2200 0 0 {name=Mtail25
L=0.35
W=8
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
T {unit, 200 uA} 4010 2305 0 0 0.2 0.2 {}
N 4070 2230 4070 2250 {}
C {devices/lab_pin.sym} 4070 2250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4200 2200 0 0 {name=Mtail26
L=0.35
W=8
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
T {unit, 200 uA} 4160 2305 0 0 0.2 0.2 {}
N 4220 2230 4220 2250 {}
C {devices/lab_pin.sym} 4220 2250 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4350 2200 0 0 {name=Mtail27
L=0.35
W=8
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
T {unit, 200 uA} 4310 2305 0 0 0.2 0.2 {}
N 4370 2230 4370 2250 {}
C {devices/lab_pin.sym} 4370 2250 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4500 2200 0 0 {name=Mtail28
L=0.35
W=8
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
T {unit, 200 uA} 4460 2305 0 0 0.2 0.2 {}
N 4520 2230 4520 2250 {}
C {devices/lab_pin.sym} 4520 2250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4650 2200 0 0 {name=Mtail29
L=0.35
W=8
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
T {unit, 200 uA} 4610 2305 0 0 0.2 0.2 {}
N 4670 2230 4670 2250 {}
C {devices/lab_pin.sym} 4670 2250 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4800 2200 0 0 {name=Mtail30
L=0.35
W=8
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
T {unit, 200 uA} 4760 2305 0 0 0.2 0.2 {}
N 4820 2230 4820 2250 {}
C {devices/lab_pin.sym} 4820 2250 0 1 {name=l33 sig_type=std_logic lab=VSS}
N -20 2140 120 2140 {}
N 120 2140 220 2140 {}
N 220 2140 320 2140 {}
N 320 2140 320 2170 {}
N 120 2140 120 2170 {}
N 220 2140 220 2290 {}
N 220 2290 280 2290 {}
N 280 2290 430 2290 {}
N 430 2290 580 2290 {}
N 580 2290 730 2290 {}
N 730 2290 880 2290 {}
N 880 2290 1030 2290 {}
N 1030 2290 1180 2290 {}
N 1180 2290 1330 2290 {}
N 1330 2290 1480 2290 {}
N 1480 2290 1630 2290 {}
N 1630 2290 1780 2290 {}
N 1780 2290 1930 2290 {}
N 1930 2290 2080 2290 {}
N 2080 2290 2230 2290 {}
N 2230 2290 2380 2290 {}
N 2380 2290 2530 2290 {}
N 2530 2290 2680 2290 {}
N 2680 2290 2830 2290 {}
N 2830 2290 2980 2290 {}
N 2980 2290 3130 2290 {}
N 3130 2290 3280 2290 {}
N 3280 2290 3430 2290 {}
N 3430 2290 3580 2290 {}
N 3580 2290 3730 2290 {}
N 3730 2290 3880 2290 {}
N 3880 2290 4030 2290 {}
N 4030 2290 4180 2290 {}
N 4180 2290 4330 2290 {}
N 4330 2290 4480 2290 {}
N 4480 2290 4630 2290 {}
N 4630 2290 4780 2290 {}
N 280 2200 280 2290 {}
N 430 2200 430 2290 {}
N 580 2200 580 2290 {}
N 730 2200 730 2290 {}
N 880 2200 880 2290 {}
N 1030 2200 1030 2290 {}
N 1180 2200 1180 2290 {}
N 1330 2200 1330 2290 {}
N 1480 2200 1480 2290 {}
N 1630 2200 1630 2290 {}
N 1780 2200 1780 2290 {}
N 1930 2200 1930 2290 {}
N 2080 2200 2080 2290 {}
N 2230 2200 2230 2290 {}
N 2380 2200 2380 2290 {}
N 2530 2200 2530 2290 {}
N 2680 2200 2680 2290 {}
N 2830 2200 2830 2290 {}
N 2980 2200 2980 2290 {}
N 3130 2200 3130 2290 {}
N 3280 2200 3280 2290 {}
N 3430 2200 3430 2290 {}
N 3580 2200 3580 2290 {}
N 3730 2200 3730 2290 {}
N 3880 2200 3880 2290 {}
N 4030 2200 4030 2290 {}
N 4180 2200 4180 2290 {}
N 4330 2200 4330 2290 {}
N 4480 2200 4480 2290 {}
N 4630 2200 4630 2290 {}
N 4780 2200 4780 2290 {}
N 470 2140 500 2140 {}
N 500 2140 620 2140 {}
N 620 2140 770 2140 {}
N 770 2140 920 2140 {}
N 920 2140 1070 2140 {}
N 1070 2140 1220 2140 {}
N 1220 2140 1370 2140 {}
N 1370 2140 1520 2140 {}
N 1520 2140 1670 2140 {}
N 1670 2140 1820 2140 {}
N 1820 2140 1970 2140 {}
N 1970 2140 2120 2140 {}
N 2120 2140 2270 2140 {}
N 2270 2140 2420 2140 {}
N 2420 2140 2570 2140 {}
N 2570 2140 2720 2140 {}
N 2720 2140 2870 2140 {}
N 2870 2140 3020 2140 {}
N 3020 2140 3170 2140 {}
N 3170 2140 3320 2140 {}
N 3320 2140 3470 2140 {}
N 3470 2140 3620 2140 {}
N 3620 2140 3770 2140 {}
N 3770 2140 3920 2140 {}
N 3920 2140 4070 2140 {}
N 4070 2140 4220 2140 {}
N 4220 2140 4370 2140 {}
N 4370 2140 4520 2140 {}
N 4520 2140 4670 2140 {}
N 4670 2140 4820 2140 {}
N 470 2140 470 2170 {}
N 620 2140 620 2170 {}
N 770 2140 770 2170 {}
N 920 2140 920 2170 {}
N 1070 2140 1070 2170 {}
N 1220 2140 1220 2170 {}
N 1370 2140 1370 2170 {}
N 1520 2140 1520 2170 {}
N 1670 2140 1670 2170 {}
N 1820 2140 1820 2170 {}
N 1970 2140 1970 2170 {}
N 2120 2140 2120 2170 {}
N 2270 2140 2270 2170 {}
N 2420 2140 2420 2170 {}
N 2570 2140 2570 2170 {}
N 2720 2140 2720 2170 {}
N 2870 2140 2870 2170 {}
N 3020 2140 3020 2170 {}
N 3170 2140 3170 2170 {}
N 3320 2140 3320 2170 {}
N 3470 2140 3470 2170 {}
N 3620 2140 3620 2170 {}
N 3770 2140 3770 2170 {}
N 3920 2140 3920 2170 {}
N 4070 2140 4070 2170 {}
N 4220 2140 4220 2170 {}
N 4370 2140 4370 2170 {}
N 4520 2140 4520 2170 {}
N 4670 2140 4670 2170 {}
N 4820 2140 4820 2170 {}
N 500 230 500 2140 {}
C {devices/lab_wire.sym} 500 400 0 1 {name=l34 sig_type=std_logic lab=TAIL}
T {fixed tank capacitance} 1280 -360 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -240 0 0 {name=Cfixed_p1 model=cap_mim_m3_1 W=19.61 L=19.61 MF=1 spiceprefix=X}
T {code 4 at 0.95 GHz
with lo_fine at F = 0} 1310 -180 0 0 0.2 0.2 {}
N 1300 -210 1300 -190 {}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -80 0 0 {name=Cfixed_n1 model=cap_mim_m3_1 W=19.61 L=19.61 MF=1 spiceprefix=X}
T {code 4 at 0.95 GHz
with lo_fine at F = 0} 1310 -20 0 0 0.2 0.2 {}
N 1300 -50 1300 -30 {}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1300 -300 1300 -270 {}
N 1300 -140 1300 -110 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -240 0 0 {name=Cfixed_p2 model=cap_mim_m3_1 W=19.61 L=19.61 MF=1 spiceprefix=X}
T {code 4 at 0.95 GHz
with lo_fine at F = 0} 1510 -180 0 0 0.2 0.2 {}
N 1500 -210 1500 -190 {}
C {devices/lab_pin.sym} 1500 -190 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -80 0 0 {name=Cfixed_n2 model=cap_mim_m3_1 W=19.61 L=19.61 MF=1 spiceprefix=X}
T {code 4 at 0.95 GHz
with lo_fine at F = 0} 1510 -20 0 0 0.2 0.2 {}
N 1500 -50 1500 -30 {}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1500 -300 1500 -270 {}
N 1500 -140 1500 -110 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -240 0 0 {name=Cfixed_p3 model=cap_mim_m3_1 W=19.61 L=19.61 MF=1 spiceprefix=X}
T {code 4 at 0.95 GHz
with lo_fine at F = 0} 1710 -180 0 0 0.2 0.2 {}
N 1700 -210 1700 -190 {}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -80 0 0 {name=Cfixed_n3 model=cap_mim_m3_1 W=19.61 L=19.61 MF=1 spiceprefix=X}
T {code 4 at 0.95 GHz
with lo_fine at F = 0} 1710 -20 0 0 0.2 0.2 {}
N 1700 -50 1700 -30 {}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 1700 -300 1700 -270 {}
N 1700 -140 1700 -110 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -240 0 0 {name=Cfixed_p4 model=cap_mim_m3_1 W=19.61 L=19.61 MF=1 spiceprefix=X}
T {code 4 at 0.95 GHz
with lo_fine at F = 0} 1910 -180 0 0 0.2 0.2 {}
N 1900 -210 1900 -190 {}
C {devices/lab_pin.sym} 1900 -190 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -80 0 0 {name=Cfixed_n4 model=cap_mim_m3_1 W=19.61 L=19.61 MF=1 spiceprefix=X}
T {code 4 at 0.95 GHz
with lo_fine at F = 0} 1910 -20 0 0 0.2 0.2 {}
N 1900 -50 1900 -30 {}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1900 -300 1900 -270 {}
N 1900 -140 1900 -110 {}
N 1160 -300 1300 -300 {}
N 1300 -300 1500 -300 {}
N 1500 -300 1700 -300 {}
N 1700 -300 1900 -300 {}
N 1120 -140 1300 -140 {}
N 1300 -140 1500 -140 {}
N 1500 -140 1700 -140 {}
N 1700 -140 1900 -140 {}
N 1160 -300 1160 100 {}
N 1160 100 1160 760 {}
N 1160 760 1160 1420 {}
N 1120 -140 1120 600 {}
N 1120 600 1120 1260 {}
N 1120 1260 1120 1920 {}
T {bank bit 0} 1280 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 160 0 0 {name=Cbank0_p1 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1310 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 540 2 1 {name=Cbank0_n1 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1310 480 0 0 0.2 0.2 {}
N 1300 100 1300 130 {}
N 1300 190 1300 250 {}
N 1300 450 1300 510 {}
N 1300 570 1300 600 {}
N 1160 100 1300 100 {}
N 1120 600 1300 600 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 350 0 0 {name=Mswitch0
L=0.15
W=30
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
T {q above 30 at
0.84 GHz} 2140 390 0 0 0.2 0.2 {}
N 1280 350 2080 350 {}
C {sky130_fd_pr/res_high_po.sym} 2320 290 0 0 {name=Rreturn0_a
W=0.35
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {about 14 kohm,
light tank load} 2420 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2320 410 2 1 {name=Rreturn0_b
W=0.35
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 410 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {about 14 kohm,
light tank load} 2420 390 0 0 0.2 0.2 {}
N 1300 250 2120 250 {}
N 2120 250 2320 250 {}
N 1300 450 2120 450 {}
N 2120 450 2320 450 {}
N 2120 250 2120 320 {}
N 2120 380 2120 450 {}
N 2320 250 2320 260 {}
N 2320 440 2320 450 {}
N 2320 320 2320 350 {}
N 2320 350 2320 380 {}
C {devices/lab_wire.sym} 1380 250 0 0 {name=l45 sig_type=std_logic lab=a_0}
C {devices/lab_wire.sym} 1380 450 0 0 {name=l46 sig_type=std_logic lab=b_0}
C {sky130_fd_pr/nfet3_01v8.sym} 3350 270 0 1 {name=Mfollow0
L=0.5
W=8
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
T {wide, low
output resistance} 3200 310 0 0 0.2 0.2 {}
N 3330 240 3330 220 {}
C {devices/lab_pin.sym} 3330 220 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 430 0 0 {name=Mground0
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
C {devices/lab_pin.sym} 2620 430 0 0 {name=l48 sig_type=std_logic lab=B0}
T {long, low leakage} 2600 510 0 0 0.2 0.2 {}
N 2660 460 2660 480 {}
C {devices/lab_pin.sym} 2660 480 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2810 430 0 0 {name=Msink0
L=1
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
C {devices/lab_pin.sym} 2790 430 0 0 {name=l50 sig_type=std_logic lab=EN}
T {about 50 uA, sets
follower gm} 2770 510 0 0 0.2 0.2 {}
N 2830 460 2830 480 {}
C {devices/lab_pin.sym} 2830 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2980 430 0 0 {name=Mclear0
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
C {devices/lab_pin.sym} 2960 430 0 0 {name=l52 sig_type=std_logic lab=ENB}
T {return to VSS
in sleep} 2940 510 0 0 0.2 0.2 {}
N 3000 460 3000 480 {}
C {devices/lab_pin.sym} 3000 480 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 2320 350 2660 350 {}
N 2660 350 2830 350 {}
N 2830 350 3000 350 {}
N 3000 350 3330 350 {}
N 2660 350 2660 400 {}
N 2830 350 2830 400 {}
N 3000 350 3000 400 {}
N 3330 350 3330 300 {}
C {devices/lab_wire.sym} 2560 350 0 0 {name=l54 sig_type=std_logic lab=RET0}
T {HOLD0 = B0 nor ENB} 3490 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3550 70 0 0 {name=Mhold0_p1
L=0.35
W=1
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
C {devices/lab_pin.sym} 3530 70 0 0 {name=l55 sig_type=std_logic lab=B0}
T {powered in sleep,
L 0.35} 3670 60 0 0 0.2 0.2 {}
N 3570 40 3570 20 {}
C {devices/lab_pin.sym} 3570 20 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3550 200 0 0 {name=Mhold0_p2
L=0.35
W=1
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
C {devices/lab_pin.sym} 3530 200 0 0 {name=l57 sig_type=std_logic lab=ENB}
T {powered in sleep,
L 0.35} 3670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3550 370 0 0 {name=Mhold0_n1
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
C {devices/lab_pin.sym} 3530 370 0 0 {name=l58 sig_type=std_logic lab=B0}
T {small gate load} 3510 450 0 0 0.2 0.2 {}
N 3570 400 3570 420 {}
C {devices/lab_pin.sym} 3570 420 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3720 370 0 0 {name=Mhold0_n2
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
C {devices/lab_pin.sym} 3700 370 0 0 {name=l60 sig_type=std_logic lab=ENB}
T {small gate load} 3680 450 0 0 0.2 0.2 {}
N 3740 400 3740 420 {}
C {devices/lab_pin.sym} 3740 420 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 3570 100 3570 170 {}
N 3570 230 3570 270 {}
N 3570 270 3570 340 {}
N 3370 270 3570 270 {}
N 3570 270 3740 270 {}
N 3740 270 3740 340 {}
C {devices/lab_wire.sym} 3570 135 0 1 {name=l62 sig_type=std_logic lab=HOLD0_STACK}
C {devices/lab_wire.sym} 3450 270 0 0 {name=l63 sig_type=std_logic lab=HOLD0}
T {bank bit 1} 1280 680 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 820 0 0 {name=Cbank1_p1 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1310 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1200 2 1 {name=Cbank1_n1 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1310 1140 0 0 0.2 0.2 {}
N 1300 760 1300 790 {}
N 1300 850 1300 910 {}
N 1300 1110 1300 1170 {}
N 1300 1230 1300 1260 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 820 0 0 {name=Cbank1_p2 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1510 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 2 1 {name=Cbank1_n2 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1510 1140 0 0 0.2 0.2 {}
N 1500 760 1500 790 {}
N 1500 850 1500 910 {}
N 1500 1110 1500 1170 {}
N 1500 1230 1500 1260 {}
N 1160 760 1300 760 {}
N 1300 760 1500 760 {}
N 1120 1260 1300 1260 {}
N 1300 1260 1500 1260 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1010 0 0 {name=Mswitch1
L=0.15
W=60
body=VSS
nf=15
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
T {q above 30 at
0.84 GHz} 2140 1050 0 0 0.2 0.2 {}
N 1280 1010 2080 1010 {}
C {sky130_fd_pr/res_high_po.sym} 2320 950 0 0 {name=Rreturn1_a
W=0.35
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 950 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {about 7.7 kohm, scaled
to the bit's capacitance} 2420 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2320 1070 2 1 {name=Rreturn1_b
W=0.35
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1070 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {about 7.7 kohm, scaled
to the bit's capacitance} 2420 1050 0 0 0.2 0.2 {}
N 1300 910 1500 910 {}
N 1500 910 2120 910 {}
N 2120 910 2320 910 {}
N 1300 1110 1500 1110 {}
N 1500 1110 2120 1110 {}
N 2120 1110 2320 1110 {}
N 2120 910 2120 980 {}
N 2120 1040 2120 1110 {}
N 2320 910 2320 920 {}
N 2320 1100 2320 1110 {}
N 2320 980 2320 1010 {}
N 2320 1010 2320 1040 {}
C {devices/lab_wire.sym} 1580 910 0 0 {name=l66 sig_type=std_logic lab=a_1}
C {devices/lab_wire.sym} 1580 1110 0 0 {name=l67 sig_type=std_logic lab=b_1}
C {sky130_fd_pr/nfet3_01v8.sym} 3350 930 0 1 {name=Mfollow1
L=0.5
W=8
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
T {wide, low
output resistance} 3200 970 0 0 0.2 0.2 {}
N 3330 900 3330 880 {}
C {devices/lab_pin.sym} 3330 880 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 1090 0 0 {name=Mground1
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
C {devices/lab_pin.sym} 2620 1090 0 0 {name=l69 sig_type=std_logic lab=B1}
T {long, low leakage} 2600 1170 0 0 0.2 0.2 {}
N 2660 1120 2660 1140 {}
C {devices/lab_pin.sym} 2660 1140 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2810 1090 0 0 {name=Msink1
L=1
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
C {devices/lab_pin.sym} 2790 1090 0 0 {name=l71 sig_type=std_logic lab=EN}
T {about 50 uA, sets
follower gm} 2770 1170 0 0 0.2 0.2 {}
N 2830 1120 2830 1140 {}
C {devices/lab_pin.sym} 2830 1140 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2980 1090 0 0 {name=Mclear1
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
C {devices/lab_pin.sym} 2960 1090 0 0 {name=l73 sig_type=std_logic lab=ENB}
T {return to VSS
in sleep} 2940 1170 0 0 0.2 0.2 {}
N 3000 1120 3000 1140 {}
C {devices/lab_pin.sym} 3000 1140 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 2320 1010 2660 1010 {}
N 2660 1010 2830 1010 {}
N 2830 1010 3000 1010 {}
N 3000 1010 3330 1010 {}
N 2660 1010 2660 1060 {}
N 2830 1010 2830 1060 {}
N 3000 1010 3000 1060 {}
N 3330 1010 3330 960 {}
C {devices/lab_wire.sym} 2560 1010 0 0 {name=l75 sig_type=std_logic lab=RET1}
T {HOLD1 = B1 nor ENB} 3490 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3550 730 0 0 {name=Mhold1_p1
L=0.35
W=1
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
C {devices/lab_pin.sym} 3530 730 0 0 {name=l76 sig_type=std_logic lab=B1}
T {powered in sleep,
L 0.35} 3670 720 0 0 0.2 0.2 {}
N 3570 700 3570 680 {}
C {devices/lab_pin.sym} 3570 680 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3550 860 0 0 {name=Mhold1_p2
L=0.35
W=1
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
C {devices/lab_pin.sym} 3530 860 0 0 {name=l78 sig_type=std_logic lab=ENB}
T {powered in sleep,
L 0.35} 3670 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3550 1030 0 0 {name=Mhold1_n1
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
C {devices/lab_pin.sym} 3530 1030 0 0 {name=l79 sig_type=std_logic lab=B1}
T {small gate load} 3510 1110 0 0 0.2 0.2 {}
N 3570 1060 3570 1080 {}
C {devices/lab_pin.sym} 3570 1080 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3720 1030 0 0 {name=Mhold1_n2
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
C {devices/lab_pin.sym} 3700 1030 0 0 {name=l81 sig_type=std_logic lab=ENB}
T {small gate load} 3680 1110 0 0 0.2 0.2 {}
N 3740 1060 3740 1080 {}
C {devices/lab_pin.sym} 3740 1080 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 3570 760 3570 830 {}
N 3570 890 3570 930 {}
N 3570 930 3570 1000 {}
N 3370 930 3570 930 {}
N 3570 930 3740 930 {}
N 3740 930 3740 1000 {}
C {devices/lab_wire.sym} 3570 795 0 1 {name=l83 sig_type=std_logic lab=HOLD1_STACK}
C {devices/lab_wire.sym} 3450 930 0 0 {name=l84 sig_type=std_logic lab=HOLD1}
T {bank bit 2} 1280 1340 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1480 0 0 {name=Cbank2_p1 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1310 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1860 2 1 {name=Cbank2_n1 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1310 1800 0 0 0.2 0.2 {}
N 1300 1420 1300 1450 {}
N 1300 1510 1300 1570 {}
N 1300 1770 1300 1830 {}
N 1300 1890 1300 1920 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1480 0 0 {name=Cbank2_p2 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1510 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1860 2 1 {name=Cbank2_n2 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1510 1800 0 0 0.2 0.2 {}
N 1500 1420 1500 1450 {}
N 1500 1510 1500 1570 {}
N 1500 1770 1500 1830 {}
N 1500 1890 1500 1920 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1480 0 0 {name=Cbank2_p3 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1710 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1860 2 1 {name=Cbank2_n3 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1710 1800 0 0 0.2 0.2 {}
N 1700 1420 1700 1450 {}
N 1700 1510 1700 1570 {}
N 1700 1770 1700 1830 {}
N 1700 1890 1700 1920 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1480 0 0 {name=Cbank2_p4 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1910 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1860 2 1 {name=Cbank2_n4 model=cap_mim_m3_1 W=12.55 L=12.55 MF=1 spiceprefix=X}
T {0.3 pF step unit} 1910 1800 0 0 0.2 0.2 {}
N 1900 1420 1900 1450 {}
N 1900 1510 1900 1570 {}
N 1900 1770 1900 1830 {}
N 1900 1890 1900 1920 {}
N 1160 1420 1300 1420 {}
N 1300 1420 1500 1420 {}
N 1500 1420 1700 1420 {}
N 1700 1420 1900 1420 {}
N 1120 1920 1300 1920 {}
N 1300 1920 1500 1920 {}
N 1500 1920 1700 1920 {}
N 1700 1920 1900 1920 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1670 0 0 {name=Mswitch2
L=0.15
W=120
body=VSS
nf=30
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
T {q above 30 at
0.84 GHz} 2140 1710 0 0 0.2 0.2 {}
N 1280 1670 2080 1670 {}
C {sky130_fd_pr/res_high_po.sym} 2320 1610 0 0 {name=Rreturn2_a
W=0.35
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1610 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {about 3.8 kohm, scaled
to the bit's capacitance} 2420 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2320 1730 2 1 {name=Rreturn2_b
W=0.35
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1730 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {about 3.8 kohm, scaled
to the bit's capacitance} 2420 1710 0 0 0.2 0.2 {}
N 1300 1570 1500 1570 {}
N 1500 1570 1700 1570 {}
N 1700 1570 1900 1570 {}
N 1900 1570 2120 1570 {}
N 2120 1570 2320 1570 {}
N 1300 1770 1500 1770 {}
N 1500 1770 1700 1770 {}
N 1700 1770 1900 1770 {}
N 1900 1770 2120 1770 {}
N 2120 1770 2320 1770 {}
N 2120 1570 2120 1640 {}
N 2120 1700 2120 1770 {}
N 2320 1570 2320 1580 {}
N 2320 1760 2320 1770 {}
N 2320 1640 2320 1670 {}
N 2320 1670 2320 1700 {}
C {devices/lab_wire.sym} 1980 1570 0 0 {name=l87 sig_type=std_logic lab=a_2}
C {devices/lab_wire.sym} 1980 1770 0 0 {name=l88 sig_type=std_logic lab=b_2}
C {sky130_fd_pr/nfet3_01v8.sym} 3350 1590 0 1 {name=Mfollow2
L=0.5
W=8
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
T {wide, low
output resistance} 3200 1630 0 0 0.2 0.2 {}
N 3330 1560 3330 1540 {}
C {devices/lab_pin.sym} 3330 1540 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 1750 0 0 {name=Mground2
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
C {devices/lab_pin.sym} 2620 1750 0 0 {name=l90 sig_type=std_logic lab=B2}
T {long, low leakage} 2600 1830 0 0 0.2 0.2 {}
N 2660 1780 2660 1800 {}
C {devices/lab_pin.sym} 2660 1800 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2810 1750 0 0 {name=Msink2
L=1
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
C {devices/lab_pin.sym} 2790 1750 0 0 {name=l92 sig_type=std_logic lab=EN}
T {about 50 uA, sets
follower gm} 2770 1830 0 0 0.2 0.2 {}
N 2830 1780 2830 1800 {}
C {devices/lab_pin.sym} 2830 1800 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2980 1750 0 0 {name=Mclear2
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
C {devices/lab_pin.sym} 2960 1750 0 0 {name=l94 sig_type=std_logic lab=ENB}
T {return to VSS
in sleep} 2940 1830 0 0 0.2 0.2 {}
N 3000 1780 3000 1800 {}
C {devices/lab_pin.sym} 3000 1800 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 2320 1670 2660 1670 {}
N 2660 1670 2830 1670 {}
N 2830 1670 3000 1670 {}
N 3000 1670 3330 1670 {}
N 2660 1670 2660 1720 {}
N 2830 1670 2830 1720 {}
N 3000 1670 3000 1720 {}
N 3330 1670 3330 1620 {}
C {devices/lab_wire.sym} 2560 1670 0 0 {name=l96 sig_type=std_logic lab=RET2}
T {HOLD2 = B2 nor ENB} 3490 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3550 1390 0 0 {name=Mhold2_p1
L=0.35
W=1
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
C {devices/lab_pin.sym} 3530 1390 0 0 {name=l97 sig_type=std_logic lab=B2}
T {powered in sleep,
L 0.35} 3670 1380 0 0 0.2 0.2 {}
N 3570 1360 3570 1340 {}
C {devices/lab_pin.sym} 3570 1340 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3550 1520 0 0 {name=Mhold2_p2
L=0.35
W=1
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
C {devices/lab_pin.sym} 3530 1520 0 0 {name=l99 sig_type=std_logic lab=ENB}
T {powered in sleep,
L 0.35} 3670 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3550 1690 0 0 {name=Mhold2_n1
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
C {devices/lab_pin.sym} 3530 1690 0 0 {name=l100 sig_type=std_logic lab=B2}
T {small gate load} 3510 1770 0 0 0.2 0.2 {}
N 3570 1720 3570 1740 {}
C {devices/lab_pin.sym} 3570 1740 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3720 1690 0 0 {name=Mhold2_n2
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
C {devices/lab_pin.sym} 3700 1690 0 0 {name=l102 sig_type=std_logic lab=ENB}
T {small gate load} 3680 1770 0 0 0.2 0.2 {}
N 3740 1720 3740 1740 {}
C {devices/lab_pin.sym} 3740 1740 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 3570 1420 3570 1490 {}
N 3570 1550 3570 1590 {}
N 3570 1590 3570 1660 {}
N 3370 1590 3570 1590 {}
N 3570 1590 3740 1590 {}
N 3740 1590 3740 1660 {}
C {devices/lab_wire.sym} 3570 1455 0 1 {name=l104 sig_type=std_logic lab=HOLD2_STACK}
C {devices/lab_wire.sym} 3450 1590 0 0 {name=l105 sig_type=std_logic lab=HOLD2}
T {generated by lo_core_sch.py} 180 -540 0 0 0.3 0.3 {}
