* late_ref: the reference comes on after EN, then a sleep and a wake from it settle the output
.include ../ip/lo_top.spice
.include wake_cases.spice

.param fine=32

* EN rises at 1 ns from a sleep with the reference off, which comes on delay ns after EN. EN
* falls 150 ns later, sleeps 300 ns with the reference on and wakes once more for 150 ns.
.param t_on=1.5e-9
.param t_fall={t_on+150e-9}
.param t_rise={t_fall+1e-9+300e-9}
.param t_end={t_rise+151e-9}
.csparam t_judge={t_on+100e-9}
.csparam t_settled={t_end}
.csparam t_end={t_end}
.csparam t_fine=0

vsup vsupply 0 {vdd}
ven_gate en_gate 0 pwl(0 0 1n 0 2n 1 {t_fall} 1 {t_fall+1e-9} 0 {t_rise} 0 {t_rise+1e-9} 1)
vref_on ref_on 0 pwl(0 0 {t_on+delay*1e-9-0.5e-9} 0 {t_on+delay*1e-9+0.5e-9} 1)

* 1 uV differential seed at each enable edge
iseed xdut.tn xdut.tp pwl(0 0 {t_on} 0 {t_on+10e-12} 0.33u {t_on+20e-12} 0 {t_rise+0.5e-9} 0
+ {t_rise+0.51e-9} 0.33u {t_rise+0.52e-9} 0)

.end
