* late_ref: the reference comes on after EN, then a sleep and a wake from it settle the output
.include ../ip/lo_top.spice
.include wake_cases.spice

.param fine=32

* EN rises at 1 ns from a sleep with the reference off, which comes on delay ns later. EN
* falls at 151 ns, sleeps 300 ns with the reference on and wakes once more for 150 ns.
.param t_on=1.5e-9
.param t_fall={t_on+150e-9}
.param t_rise={t_fall+1e-9+300e-9}
.param t_end={t_rise+151e-9}
.csparam t_judge={t_on+100e-9}
.csparam t_settled={t_end}

vsup vsupply 0 {vdd}
ven_gate en_gate 0 pwl(0 0 1n 0 2n 1 {t_fall} 1 {t_fall+1e-9} 0 {t_rise} 0 {t_rise+1e-9} 1)
vref_on ref_on 0 pwl(0 0 {t_on+delay*1e-9-0.5e-9} 0 {t_on+delay*1e-9+0.5e-9} 1)

* 1 uV differential seed at each enable edge
iseed xdut.tn xdut.tp pwl(0 0 {t_on} 0 {t_on+10e-12} 0.33u {t_on+20e-12} 0 {t_rise+0.5e-9} 0
+ {t_rise+0.51e-9} 0.33u {t_rise+0.52e-9} 0)

.control
set num_threads=1
save v(lop) v(lon) v(xdut.itail) v(xdut.xcore.tgate)
tran 10p $&t_settled 0 10p

let vout = v(lop)-v(lon)
let offset = v(xdut.xcore.tgate)-v(xdut.itail)
let t0 = t_settled-20e-9
let t1 = t_judge-5e-9
meas tran settled_pp pp vout from=$&t0 to=$&t_settled
meas tran judged_pp pp vout from=$&t1 to=$&t_judge
meas tran tgate_offset avg offset from=$&t1 to=$&t_judge
let settled_mv = settled_pp/2*1e3
let amp_mv = judged_pp/2*1e3
let amp_pct = amp_mv/settled_mv*100
let tgate_offset_mv = tgate_offset*1e3
print settled_mv amp_mv amp_pct tgate_offset_mv
.endc
.end
