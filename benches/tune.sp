* tune: oscillation frequency at every bank code
.include ../ip/lo_top.spice
.include fixture.spice

* the specification's benches hold the fine code at its centre
.param fine=32

ven en_drv 0 pwl(0 0 1n {vdd})
ren en_drv en 500
iref iref 0 100u

* the loop below sets the code
.param code=0

.ic v(xdut.tp)={vdd+0.5u} v(xdut.tn)={vdd-0.5u}

.control
set num_threads=1
save v(lop) v(lon)
let in_band = 0

foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset

  * a code that does not oscillate must read 0, never the code before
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
  if (freq >= 0.9) & (freq <= 1.0)
    let in_band = in_band + 1
  end
  echo f{$k}_ghz = $&freq
  destroy all
end

echo codes_in_band = $&in_band
.endc
.end
