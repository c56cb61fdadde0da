* fine: oscillation frequency of the whole circuit at one bank code and one fine code
.include ../ip/lo_top.spice
.include fixture.spice

ven en_drv 0 pwl(0 0 1n {vdd})
ren en_drv en 500
iref iref 0 100u

.ic v(xdut.tp)={vdd+0.5u} v(xdut.tn)={vdd-0.5u}

.control
set num_threads=1
save v(lop) v(lon)

* a point that does not oscillate must read 0
let freq = 0
let t_first = 0
let t_last = 0
let vpp = 0
tran 10p 85n 0 10p
let vout = v(lop)-v(lon)
meas tran t_first when vout=0 rise=1 td=55n
meas tran t_last when vout=0 rise=21 td=55n
meas tran vpp pp vout from=55n to=85n
if (vpp > 0.1) & (t_last > t_first)
  let freq = 20/(t_last - t_first)/1e9
end
let vpp_mv = vpp*1e3
echo freq_ghz = $&freq
echo vpp_mv = $&vpp_mv
.endc
.end
