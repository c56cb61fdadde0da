* buffer: lo_buffer alone, driven at the tank's amplitude into the mixer's load

vsup vdd 0 {vdd}

* static enable, the complement from a source as lo_bias drives it
ven en 0 {vdd}
venb enb 0 0

* reference from a mirror output with its Norton resistance, on its own
* source so that vsup carries the buffer's current alone
vref ref 0 {vdd}
ibuf ref ibuf 100u
rbuf ref ibuf 1meg

* tank about VDD through the loaded tank's resistance, drive in volts peak
* differential
.param drive=0.6
vtankp tank_p 0 sin({vdd} {drive/2} 1g 0 0 0)
vtankn tank_n 0 sin({vdd} {drive/2} 1g 0 0 180)
rtankp tank_p tp 100
rtankn tank_n tn 100

xdut vdd 0 tp tn ibuf en enb lop lon lo_buffer

* mixer lo input
cloadp lop 0 200f
cloadn lon 0 200f

.control
set num_threads=1
save v(lop) v(lon) v(tp) v(tn) i(vsup)

* the last 10 of 20 cycles on a 1 ps grid, after the outputs' common mode
* has settled
let period = 1000
let first = 10000
let cycles = 10

foreach drive 0.6 1.2
  alterparam drive = $drive
  set tag = ""
  if $drive > 1
    set tag = "_large"
  end
  reset
  tran 1p 20n 0 5p
  linearize v(lop) v(lon) v(tp) v(tn) i(vsup)

  let out = v(lop) - v(lon)
  let tank = v(tp) - v(tn)
  let peaks = vector(2*cycles)
  let tank_peaks = vector(2*cycles)
  let k = 0
  while k < cycles
    let lo = first + k*period
    let hi = lo + period - 1
    let segment = out[lo,hi]
    let peaks[2*k] = vecmax(segment)
    let peaks[2*k+1] = -vecmin(segment)
    let segment = tank[lo,hi]
    let tank_peaks[2*k] = vecmax(segment)
    let tank_peaks[2*k+1] = -vecmin(segment)
    let k = k + 1
  end
  let supply = i(vsup)
  let idd = supply[first,first+cycles*period-1]

  let swing = mean(peaks)*1e3
  let early = mean(peaks[0,cycles-1])
  let late = mean(peaks[cycles,2*cycles-1])
  let drift = abs(late - early)/mean(peaks)*100
  let tank_amp = mean(tank_peaks)*1e3
  let current = -mean(idd)*1e3

  * an output still moving is no settled swing
  if drift > 1
    let swing = 0
  end
  echo swing{$tag}_mv = $&swing
  echo swing{$tag}_drift_pct = $&drift
  echo tank{$tag}_mv = $&tank_amp
  echo buffer{$tag}_ma = $&current
  destroy all
end
.endc
.end
