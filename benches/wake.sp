* wake: enable edge to full swing
.include ../ip/lo_top.spice
.include fixture.spice

ven en_drv 0 pwl(0 0 1n {vdd})
ren en_drv en 500
iref iref 0 100u

* 1 uV differential seed
.ic v(xdut.tp)={vdd+0.5u} v(xdut.tn)={vdd-0.5u}

.control
set num_threads=1
save v(lop) v(lon) v(en) i(vsup) v(vdd) v(iref) v(xdut.tp) v(xdut.tn) v(xdut.xcore.cs)
+ v(b0) v(b1) v(b2) v(xdut.xcore.a_0) v(xdut.xcore.b_0) v(xdut.xcore.a_1) v(xdut.xcore.b_1)
+ v(xdut.xcore.a_2) v(xdut.xcore.b_2)
+ @m.xdut.xbias.xmtc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmtc2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbuf.xmtail.msky130_fd_pr__nfet_01v8[id]
tran 10p 300n 0 10p

meas tran idd avg i(vsup) from=280n to=300n
meas tran buffer avg @m.xdut.xbuf.xmtail.msky130_fd_pr__nfet_01v8[id] from=280n to=300n
meas tran iref_pin_v avg v(iref) from=280n to=300n
meas tran ripple pp v(vdd) from=280n to=300n
let idd_ma = -idd*1e3
let buffer_ma = buffer*1e3
let vdd_ripple_mv = ripple*1e3
print idd_ma buffer_ma vdd_ripple_mv

* tail current from lo_bias's cascodes: an extracted core renumbers its devices, so it is probed by nets only
let itail = -(@m.xdut.xbias.xmtc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmtc2.msky130_fd_pr__pfet_01v8_lvt[id])

wrdata wake.dat v(lop)-v(lon) v(en) itail
+ v(xdut.tp) v(xdut.tn) v(xdut.xcore.cs)
+ v(b0) v(xdut.xcore.a_0) v(xdut.xcore.b_0) v(b1) v(xdut.xcore.a_1) v(xdut.xcore.b_1)
+ v(b2) v(xdut.xcore.a_2) v(xdut.xcore.b_2)
.endc
.end
