* core: oscillation frequency of lo_core alone at every bank code
.include ../ip/lo_coil.spice
.include ../build/netlist/lo_buffer.spice
.include ../build/netlist/lo_fine.spice

vsup vdd 0 {vdd}

* enable and its complement, as lo_bias drives them
ven en_drv 0 pwl(0 0 1n {vdd})
ren en_drv en 500
venb enb_drv 0 pwl(0 {vdd} 1n 0)
renb enb_drv enb 500

* fine code at its centre, as the specification's benches hold it
.param fine=32
.include codes.spice

* tail and buffer references with a mirror output's Norton resistance
itail vdd itail 200u
rtail vdd itail 1meg
ibuf vdd ibuf 100u
rbuf vdd ibuf 1meg

xdut vdd 0 tp tn itail en enb b2 b1 b0 lo_core
xcoilp tp vdd 0 lo_coil
xcoiln tn vdd 0 lo_coil

* part of the tank's fixed capacitance lives in the fine bank
xfine vdd 0 tp tn en enb f5 f4 f3 f2 f1 f0 lo_fine

* the buffer is the core's real load
xbuf vdd 0 tp tn ibuf en enb lop lon lo_buffer
cloadp lop 0 200f
cloadn lon 0 200f

* the loop below sets the code
.param code=0

.ic v(tp)={vdd+0.5u} v(tn)={vdd-0.5u}

.control
set num_threads=1
save v(tp) v(tn)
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
  let vtank = v(tp)-v(tn)
  meas tran t_first when vtank=0 rise=1 td=55n
  meas tran t_last when vtank=0 rise=21 td=55n
  meas tran vpp pp vtank from=55n to=85n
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
