v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -720 0 0 {name=p3 lab=TP}
C {devices/ipin.sym} -300 -680 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} -300 -640 0 0 {name=p5 lab=IBUF}
C {devices/ipin.sym} -300 -600 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -300 -560 0 0 {name=p7 lab=ENB}
C {devices/opin.sym} 1700 -520 0 0 {name=p8 lab=LOP}
C {devices/opin.sym} 1700 -480 0 0 {name=p9 lab=LON}
T {en unused, the pull-downs run from enb} -300 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -600 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l1 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l2 sig_type=std_logic lab=TP}
T {98 fF, 34 fF in series with the gate} 160 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l3 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l4 sig_type=std_logic lab=TN}
T {98 fF, 34 fF in series with the gate} 160 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -600 0 0 {name=Rbias_p
W=0.35
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l5 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 500 -570 0 1 {name=l6 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {8.9 kohm, 1.1 to 1.7 ns gate settling} 460 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=Rbias_n
W=0.35
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l8 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l9 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {8.9 kohm, 1.1 to 1.7 ns gate settling} 460 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -800 0 0 {name=Rload_p
W=5.73
L=5.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -830 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -770 0 1 {name=l12 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {390 ohm, 0.7 V swing at tt, wide for 2 mA peaks} 860 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -800 0 0 {name=Rload_n
W=5.73
L=5.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -830 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -770 0 1 {name=l15 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {390 ohm, 0.7 V swing at tt, wide for 2 mA peaks} 1260 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -550 0 0 {name=Mpair_n
L=0.15
W=24
nf=6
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
C {devices/lab_pin.sym} 920 -580 0 1 {name=l17 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l18 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {lvt, switches fully on 0.4 V; keeps ibuf near 1.05 V at ss} 860 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -550 0 0 {name=Mpair_p
L=0.15
W=24
nf=6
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
C {devices/lab_pin.sym} 1320 -580 0 1 {name=l21 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 1280 -550 0 0 {name=l22 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {lvt, switches fully on 0.4 V; keeps ibuf near 1.05 V at ss} 1260 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=Rshift
W=1.41
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l25 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {about 2 kohm, gates 0.2 V above the tail gate} 660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 300 0 0 {name=Rdrain
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 270 0 1 {name=l28 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 700 330 0 1 {name=l29 sig_type=std_logic lab=diode_drain}
C {devices/lab_pin.sym} 680 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {about 5 kohm, diode vds near tail vds for a true 1:20} 660 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=Mdiode
L=0.35
W=8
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
C {devices/lab_pin.sym} 920 120 0 1 {name=l31 sig_type=std_logic lab=diode_drain}
C {devices/lab_pin.sym} 880 150 0 0 {name=l32 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 180 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 150 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {one 8 um unit, 100 uA} 860 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=Mtail
L=0.35
W=160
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
C {devices/lab_pin.sym} 1320 120 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l36 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {20 units, 2 mA; wide for a low gate and low vdsat} 1260 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Mpull_bias
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 120 0 1 {name=l39 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 180 150 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 180 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 150 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {small, holds ibuf at vss in sleep} 160 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=Mpull_mirror
L=0.15
W=1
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
C {devices/lab_pin.sym} 520 120 0 1 {name=l43 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 480 150 0 0 {name=l44 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 520 180 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 150 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {small, holds the tail gate at vss in sleep} 460 195 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 600 0 0 {name=Cwire_tp
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 200 570 0 1 {name=l47 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 200 630 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {wire-load estimate, tank route} 160 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 600 0 0 {name=Cwire_tn
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 360 570 0 1 {name=l49 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 360 630 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {wire-load estimate, tank route} 320 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 600 0 0 {name=Cplate_tp
m=1
value=2f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 520 570 0 1 {name=l51 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 520 630 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {wire-load estimate, mim bottom plate} 480 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 600 0 0 {name=Cplate_tn
m=1
value=2f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 680 570 0 1 {name=l53 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 680 630 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {wire-load estimate, mim bottom plate} 640 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 600 0 0 {name=Cwire_gate_p
m=1
value=3f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 840 570 0 1 {name=l55 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 840 630 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {wire-load estimate} 800 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 600 0 0 {name=Cwire_gate_n
m=1
value=3f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l57 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {wire-load estimate} 960 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 600 0 0 {name=Cwire_tail
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1120 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 600 0 0 {name=Cwire_mirror
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l61 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {wire-load estimate, across 20 units} 1280 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 600 0 0 {name=Cwire_ibuf
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l63 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1440 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 600 0 0 {name=Cwire_diode
m=1
value=2f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l65 sig_type=std_logic lab=diode_drain}
C {devices/lab_pin.sym} 1640 630 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1600 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 600 0 0 {name=Cwire_lop
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l67 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {wire-load estimate, output route} 1760 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1960 600 0 0 {name=Cwire_lon
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1960 570 0 1 {name=l69 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 1960 630 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {wire-load estimate, output route} 1920 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 600 0 0 {name=Cwire_vdd
m=1
value=30f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {wire-load estimate, supply rail} 2080 645 0 0 0.2 0.2 {}
T {generated by lo_buffer_sch.py} -400 -700 0 0 0.3 0.3 {}
