* agree: the tail gate held a swept step away from the diode, and the step at which the
* agreement detector empties TIMER to half the supply
.include ../ip/lo_top.spice
.include fixture.spice

.param fine=32

ven en 0 {vdd}
iref iref 0 100u

* the tail gate forced to the diode's voltage plus dv, over the filter and the bypass, and the
* bypass held open, so that emptying TIMER cannot close it and release the comparators
vdv dv 0 0
etgate xdut.xcore.tgate dv xdut.itail 0 1
vsettleb xdut.xcore.settleb 0 {vdd}
vsettle xdut.xcore.settle 0 0
.csparam half={vdd/2}

.control
set num_threads=1
save v(dv) v(xdut.xcore.timer)
dc vdv -40m 40m 0.25m
* TIMER is full while the two agree and falls as the step passes either threshold
meas dc low_v find v(dv) when v(xdut.xcore.timer)=half rise=1
meas dc high_v find v(dv) when v(xdut.xcore.timer)=half fall=1
let low_mv = -low_v*1e3
let high_mv = high_v*1e3
print low_mv high_mv
.endc

.end
