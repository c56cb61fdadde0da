* lo_top: fast-waking LC local oscillator
* hand-written

.include lo_coil.spice

.subckt lo_top VDD VSS EN B2 B1 B0 F5 F4 F3 F2 F1 F0 IREF LOP LON

xcore VDD VSS TP TN ITAIL EN ENB B2 B1 B0 lo_core
xfine VDD VSS TP TN EN ENB F5 F4 F3 F2 F1 F0 lo_fine
xbias VDD VSS IREF EN ENB ITAIL IBUF lo_bias
xbuf VDD VSS TP TN IBUF EN ENB LOP LON lo_buffer

* tank coils, far ports at the supply
xcoilp TP VDD VSS lo_coil
xcoiln TN VDD VSS lo_coil

* wire-load estimates of the routes between the drawn blocks and to the pins
cwire_tp TP VSS 10f
cwire_tn TN VSS 10f
cwire_itail ITAIL VSS 30f
cwire_ibuf IBUF VSS 30f
cwire_enb ENB VSS 10f
cwire_iref IREF VSS 20f
cwire_lop LOP VSS 10f
cwire_lon LON VSS 10f

.ends lo_top
