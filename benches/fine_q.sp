* fine_q: quality factor of each fine bit's switched units, lo_fine alone at its bias point
vsup vdd 0 {vdd}

ven en_drv 0 {vdd}
ren en_drv en 500
venb enb_drv 0 0
renb enb_drv enb 500

* bits, set one at a time by the loop below
.param on5=0 on4=0 on3=0 on2=0 on1=0 on0=0
vf5 f5_drv 0 {vdd*on5}
rf5 f5_drv f5 500
vf4 f4_drv 0 {vdd*on4}
rf4 f4_drv f4 500
vf3 f3_drv 0 {vdd*on3}
rf3 f3_drv f3 500
vf2 f2_drv 0 {vdd*on2}
rf2 f2_drv f2 500
vf1 f1_drv 0 {vdd*on1}
rf1 f1_drv f1 500
vf0 f0_drv 0 {vdd*on0}
rf0 f0_drv f0 500

* tank nodes held at VDD and driven differentially
vtp tp 0 dc {vdd} ac 0.5
vtn tn 0 dc {vdd} ac 0.5 180

xdut vdd 0 tp tn en enb f5 f4 f3 f2 f1 f0 lo_fine

.control
set num_threads=1
save i(vtp)

* every bit open
ac lin 1 0.84G 0.84G
let y = -i(vtp)/0.5
let g = real(y)
let b = imag(y)
set g_open = "$&g"
set b_open = "$&b"
let c_open_ff = b/(2*pi*0.84e9)*1e15
echo c_open_ff = $&c_open_ff
destroy all

* each bit alone, from the change of the admittance per side
let q_min = 1e9
set q_min = "$&q_min"
foreach k 0 1 2 3 4 5
  alterparam on{$k} = 1
  reset
  ac lin 1 0.84G 0.84G
  let y = -i(vtp)/0.5
  let dg = real(y) - $g_open
  let db = imag(y) - $b_open
  let step_ff = db/(2*pi*0.84e9)*1e15
  let unit_ff = step_ff/2^$k
  * a bit whose closing lowers the loss has no defined q and fails the row
  let q = 0
  if dg > 0
    let q = db/dg
  else
    echo fine_q: bit $k lowers the loss when it closes
  end
  if q < $q_min
    set q_min = "$&q"
  end
  echo q{$k} = $&q
  echo step{$k}_ff = $&step_ff
  echo unit{$k}_ff = $&unit_ff
  destroy all
  alterparam on{$k} = 0
end
echo q_min = $q_min
.endc
.end
