* sleep: supply current with enable low and the reference off
.include ../ip/lo_top.spice
.include fixture.spice

* the specification's benches hold the fine code at its centre
.param fine=32

ven en_drv 0 0
ren en_drv en 500
iref iref 0 0

.control
set num_threads=1
save i(vsup)
tran 1n 1u 0 1n
meas tran idd avg i(vsup) from=900n to=1u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
