* resleep: a second enable after a short sleep, against the settled first wake
.include ../ip/lo_top.spice
.include wake_cases.spice

.param fine=32

* EN rises at 1 ns, falls at 151 ns and sits at VSS for sleep ns between 1 ns edges
.param t_fall=151e-9
.param t_rise={t_fall+1e-9+sleep*1e-9}
.param t_judge={t_rise+0.5e-9+100e-9}
.csparam t_settled={t_fall}
.csparam t_judge={t_judge}
.csparam t_end={t_judge}
.csparam t_fine=0

vsup vsupply 0 {vdd}
ven_gate en_gate 0 pwl(0 0 1n 0 2n 1 {t_fall} 1 {t_fall+1e-9} 0 {t_rise} 0 {t_rise+1e-9} 1)
vref_on ref_on 0 1

* 1 uV differential seed at each enable edge
iseed xdut.tn xdut.tp pwl(0 0 1.5n 0 1.51n 0.33u 1.52n 0 {t_rise+0.5e-9} 0 {t_rise+0.51e-9} 0.33u
+ {t_rise+0.52e-9} 0)

.end
