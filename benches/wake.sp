* wake: enable edge to full swing
.include ../ip/lo_top.spice


* supply through the bond wire
vsup vsupply 0 {vdd}
lbond vsupply vdd_r 1n
rbond vdd_r vdd 0.2

* enable and code from the baseband's registers
ven en_drv 0 pwl(0 0 1n {vdd})
ren en_drv en 500
vb2 b2_drv 0 {vdd*floor(code/4)}
rb2 b2_drv b2 500
vb1 b1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drv b1 500
vb0 b0_drv 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drv b0 500

* reference sink, 1 Mohm Norton resistance
iref iref 0 100u
rnorton iref 0 1meg

xdut vdd 0 en b2 b1 b0 iref lop lon lo_top

* mixer lo input
cloadp lop 0 200f
cloadn lon 0 200f

.ic v(xdut.tp)={vdd+0.5u} v(xdut.tn)={vdd-0.5u}

.control
set num_threads=1
save @m.xdut.xcore.xmd.msky130_fd_pr__nfet_01v8[id] v(lop) v(lon) v(en) i(vsup) v(iref) v(xdut.tp) v(xdut.tn) v(xdut.itail)
tran 10p 300n 0 10p
meas tran idd avg i(vsup) from=280n to=300n
meas tran vref avg v(iref) from=280n to=300n
let idd_ma = -idd*1e3
print idd_ma
print vref
wrdata wake.dat v(lop)-v(lon) v(en) @m.xdut.xcore.xmd.msky130_fd_pr__nfet_01v8[id]
.endc
.end
