v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 1100 280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 1900 -340 0 1 {name=p3 lab=TP}
C {devices/ipin.sym} 300 -340 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} 300 -220 0 0 {name=p5 lab=IBUF}
C {devices/ipin.sym} 300 -900 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} 780 290 0 0 {name=p7 lab=ENB}
C {devices/opin.sym} 300 -600 0 1 {name=p8 lab=LOP}
C {devices/opin.sym} 1900 -600 0 0 {name=p9 lab=LON}
T {en unused, the pull-downs run from enb} 330 -912 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -440 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {160 fF, keeps the gate
drive of the wide pair} 1450 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -440 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {160 fF, keeps the gate
drive of the wide pair} 650 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -440 2 1 {name=Rbias_p
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -410 0 1 {name=l1 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {6.7 kohm, gate settling
under 3 ns} 1360 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -440 2 0 {name=Rbias_n
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l3 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {6.7 kohm, gate settling
under 3 ns} 760 -365 0 0 0.2 0.2 {}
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
W=160
body=tail
nf=16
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
T {lvt in its own p-well, body
on the tail for a low vgs;
8 units for a common centroid} 880 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1340 -500 0 1 {name=Mpair_p
L=0.15
W=160
body=tail
nf=16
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
T {lvt in its own p-well, body
on the tail for a low vgs;
8 units for a common centroid} 1110 -425 0 0 0.2 0.2 {}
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
N 1100 -440 1100 50 {}
C {devices/lab_wire.sym} 1100 -360 0 1 {name=l9 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_high_po.sym} 820 -160 0 0 {name=R1
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -160 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {about 1.45 kohm, ibuf near
1.12 V at ss_cold} 530 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -40 0 0 {name=R2
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {about 1.45 kohm, cascode gates
0.14 V above the mirror gate} 530 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 80 0 0 {name=Mcin
L=0.15
W=20
body=VSS
nf=2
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
T {input cascode, the
current density of mcout} 570 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 840 180 0 1 {name=Mdiode
L=0.35
W=16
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
C {devices/lab_pin.sym} 820 210 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {one 16 um unit, 100 uA} 650 225 0 0 0.2 0.2 {}
N 820 -220 300 -220 {}
N 820 -220 820 -190 {}
N 820 -130 820 -100 {}
N 820 -100 820 -70 {}
N 820 -10 820 20 {}
N 820 20 820 50 {}
N 820 110 820 150 {}
N 820 -100 740 -100 {}
N 740 -100 740 80 {}
N 740 80 780 80 {}
N 820 -100 1000 -100 {}
N 1000 -100 1000 80 {}
N 1000 80 1060 80 {}
N 820 20 900 20 {}
N 900 20 900 180 {}
N 900 180 900 260 {}
N 860 180 900 180 {}
N 900 180 1060 180 {}
C {devices/lab_wire.sym} 1000 -10 0 1 {name=l13 sig_type=std_logic lab=cascode}
C {devices/lab_wire.sym} 900 45 0 1 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 820 130 0 1 {name=l15 sig_type=std_logic lab=diode_drain}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1080 80 0 0 {name=Mcout
L=0.15
W=400
body=VSS
nf=40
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
T {lvt, 20 units,
low vdsat} 1190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 180 0 0 {name=Mtail
L=0.35
W=320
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
T {20 units, 2 mA} 1190 175 0 0 0.2 0.2 {}
N 1100 110 1100 150 {}
N 1100 210 1100 280 {}
C {devices/lab_wire.sym} 1100 130 0 1 {name=l16 sig_type=std_logic lab=tail_drain}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -140 0 0 {name=Mpull_bias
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
C {devices/lab_pin.sym} 380 -140 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {small, holds ibuf
at vss in sleep} 428 -95 0 0 0.2 0.2 {}
N 420 -220 420 -170 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 290 0 0 {name=Mpull_mirror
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
C {devices/lab_pin.sym} 900 320 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {small, holds the tail
gate at vss in sleep} 908 335 0 0 0.2 0.2 {}
N 860 290 780 290 {}
T {generated by lo_buffer_sch.py} 300 -980 0 0 0.3 0.3 {}
