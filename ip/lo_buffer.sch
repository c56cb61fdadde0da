v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 1100 260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 1900 -340 0 1 {name=p3 lab=TP}
C {devices/ipin.sym} 300 -340 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} 300 -120 0 0 {name=p5 lab=IBUF}
C {devices/ipin.sym} 300 -900 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} 780 270 0 0 {name=p7 lab=ENB}
C {devices/opin.sym} 300 -600 0 1 {name=p8 lab=LOP}
C {devices/opin.sym} 1900 -600 0 0 {name=p9 lab=LON}
T {en unused, the pull-downs run from enb} 330 -912 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -440 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {98 fF, 34 fF in
series with the gate} 1450 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -440 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {98 fF, 34 fF in
series with the gate} 650 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -440 2 1 {name=Rbias_p
W=0.35
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -410 0 1 {name=l1 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {8.9 kohm, 1.1 to
1.7 ns gate settling} 1360 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -440 2 0 {name=Rbias_n
W=0.35
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l3 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {8.9 kohm, 1.1 to
1.7 ns gate settling} 760 -365 0 0 0.2 0.2 {}
N 840 -500 800 -500 {}
N 800 -500 640 -500 {}
N 800 -500 800 -470 {}
N 640 -500 640 -470 {}
N 640 -410 640 -340 {}
N 640 -340 300 -340 {}
N 1360 -500 1400 -500 {}
N 1400 -500 1560 -500 {}
N 1400 -500 1400 -470 {}
N 1560 -500 1560 -470 {}
N 1560 -410 1560 -340 {}
N 1560 -340 1900 -340 {}
C {devices/lab_wire.sym} 1480 -500 0 1 {name=l5 sig_type=std_logic lab=gate_p}
C {devices/lab_wire.sym} 720 -500 0 0 {name=l6 sig_type=std_logic lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} 880 -660 0 0 {name=Rload_p
W=5.73
L=5.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -660 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {390 ohm, 0.7 V swing at tt,
wide for 2 mA peaks} 890 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -660 0 1 {name=Rload_n
W=5.73
L=5.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -660 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {390 ohm, 0.7 V swing at tt,
wide for 2 mA peaks} 1170 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 860 -500 0 0 {name=Mpair_n
L=0.15
W=24
body=VSS
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt, switches fully on 0.4 V;
keeps ibuf near 1.05 V at ss;
nf 8 for a common centroid} 880 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1340 -500 0 1 {name=Mpair_p
L=0.15
W=24
body=VSS
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt, switches fully on 0.4 V;
keeps ibuf near 1.05 V at ss;
nf 8 for a common centroid} 1130 -425 0 0 0.2 0.2 {}
N 880 -800 880 -690 {}
N 880 -630 880 -600 {}
N 880 -600 880 -530 {}
N 880 -470 880 -440 {}
N 1320 -800 1320 -690 {}
N 1320 -630 1320 -600 {}
N 1320 -600 1320 -530 {}
N 1320 -470 1320 -440 {}
N 880 -600 300 -600 {}
N 1320 -600 1900 -600 {}
N 300 -800 1320 -800 {}
N 880 -440 1100 -440 {}
N 1100 -440 1320 -440 {}
N 1100 -440 1100 130 {}
C {devices/lab_wire.sym} 1100 -360 0 1 {name=l9 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_high_po.sym} 820 -50 0 0 {name=Rshift
W=1.41
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {about 2 kohm, gates 0.2 V
above the tail gate} 900 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 70 0 0 {name=Rdrain
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {about 5 kohm, diode vds near
tail vds for a true 1:20} 600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 840 160 0 1 {name=Mdiode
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
C {devices/lab_pin.sym} 820 190 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {one 8 um unit, 100 uA} 730 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 160 0 0 {name=Mtail
L=0.35
W=160
body=VSS
nf=40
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
T {20 units, 2 mA; wide for
a low gate and low vdsat} 1108 190 0 0 0.2 0.2 {}
N 820 -80 820 -120 {}
N 820 -120 300 -120 {}
N 820 -20 820 10 {}
N 820 10 820 40 {}
N 820 10 900 10 {}
N 900 10 900 160 {}
N 900 160 900 240 {}
N 860 160 900 160 {}
N 900 160 1060 160 {}
N 820 100 820 115 {}
N 820 115 820 130 {}
N 1100 190 1100 260 {}
C {devices/lab_wire.sym} 900 100 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 820 115 0 0 {name=l14 sig_type=std_logic lab=diode_drain}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -40 0 0 {name=Mpull_bias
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
C {devices/lab_pin.sym} 580 -40 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {small, holds ibuf
at vss in sleep} 628 5 0 0 0.2 0.2 {}
N 620 -120 620 -70 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 270 0 0 {name=Mpull_mirror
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
C {devices/lab_pin.sym} 900 300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {small, holds the tail
gate at vss in sleep} 908 315 0 0 0.2 0.2 {}
N 860 270 780 270 {}
T {generated by lo_buffer_sch.py} 300 -980 0 0 0.3 0.3 {}
