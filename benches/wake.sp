* wake: enable edge to full swing
.include ../ip/lo_top.spice
.include fixture.spice

* the specification's benches hold the fine code at its centre
.param fine=32

ven en_drv 0 pwl(0 0 1n {vdd})
ren en_drv en 500
iref iref 0 100u

* 1 uV differential seed
.ic v(xdut.tp)={vdd+0.5u} v(xdut.tn)={vdd-0.5u}

.control
set num_threads=1

* blocks are probed by their nets, since an extraction renumbers and splits devices
save v(lop) v(lon) v(en) i(vsup) v(vdd) v(iref) v(xdut.tp) v(xdut.tn) v(xdut.xcore.cs)
+ v(b0) v(b1) v(b2) v(xdut.xcore.a_0) v(xdut.xcore.b_0) v(xdut.xcore.a_1) v(xdut.xcore.b_1)
+ v(xdut.xcore.a_2) v(xdut.xcore.b_2)
tran 10p 300n 0 10p

meas tran idd avg i(vsup) from=280n to=300n
meas tran iref_pin_v avg v(iref) from=280n to=300n
meas tran ripple pp v(vdd) from=280n to=300n
let idd_ma = -idd*1e3
let vdd_ripple_mv = ripple*1e3
print idd_ma vdd_ripple_mv

wrdata wake.dat v(lop)-v(lon) v(en)
+ v(xdut.tp) v(xdut.tn) v(xdut.xcore.cs)
+ v(b0) v(xdut.xcore.a_0) v(xdut.xcore.b_0) v(b1) v(xdut.xcore.a_1) v(xdut.xcore.b_1)
+ v(b2) v(xdut.xcore.a_2) v(xdut.xcore.b_2)
.endc
.end
