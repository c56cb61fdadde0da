* supply through the bond wire, from vsupply that each deck drives
lbond vsupply vdd_r 1n
rbond vdd_r vdd 0.2

* enable as a fraction of the supply, so that EN can be tied to VDD
ben en_drv 0 v=v(vdd)*v(en_gate)
ren en_drv en 200

* bank and fine codes from registers on the same supply
eb2 b2_drv 0 vdd 0 {floor(code/4)}
rb2 b2_drv b2 1k
eb1 b1_drv 0 vdd 0 {floor(code/2)-2*floor(code/4)}
rb1 b1_drv b1 1k
eb0 b0_drv 0 vdd 0 {code-2*floor(code/2)}
rb0 b0_drv b0 1k
ef5 f5_drv 0 vdd 0 {floor(fine/32)-2*floor(fine/64)}
rf5 f5_drv f5 1k
ef4 f4_drv 0 vdd 0 {floor(fine/16)-2*floor(fine/32)}
rf4 f4_drv f4 1k
ef3 f3_drv 0 vdd 0 {floor(fine/8)-2*floor(fine/16)}
rf3 f3_drv f3 1k
ef2 f2_drv 0 vdd 0 {floor(fine/4)-2*floor(fine/8)}
rf2 f2_drv f2 1k
ef1 f1_drv 0 vdd 0 {floor(fine/2)-2*floor(fine/4)}
rf1 f1_drv f1 1k
ef0 f0_drv 0 vdd 0 {fine-2*floor(fine/2)}
rf0 f0_drv f0 1k

* a 100 uA reference sink that cannot pull its pin below VSS, on while ref_on is 1
biref iref 0 i=100u*v(ref_on)*tanh(v(iref)/50m)

xdut vdd 0 en b2 b1 b0 f5 f4 f3 f2 f1 f0 iref lop lon idiv lo_top

* mixer lo input and the divider's bias diode
cloadp lop 0 200f
cloadn lon 0 200f
xdiv_diode idiv idiv 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.35 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=1

* figures from the output over 5 ns before the judging time and over the settled wake's last 20 ns,
* the tail gate against the diode and the supply current. Each deck sets t_end, t_judge and
* t_settled, and t_fine, 0 to take steps of at most 10 ps throughout, or the end of a first
* span in coarser steps, with t_slow and t_fast around a second.
.control
set num_threads=1
save v(lop) v(lon) v(xdut.itail) v(xdut.xcore.tgate) i(vsup)
if t_fine > 0
  * up to t_fine and from t_slow to t_fast the step is limited only by (t_end)/50 and the
  * truncation error. Each resume takes the limit anew from nostepsizelimit.
  set nostepsizelimit
  stop when time > $&t_fine
  tran 10p $&t_end
  unset nostepsizelimit
  delete all
  stop when time > $&t_slow
  resume
  set nostepsizelimit
  delete all
  stop when time > $&t_fast
  resume
  unset nostepsizelimit
  delete all
  resume
else
  tran 10p $&t_end 0 10p
end

let vout = v(lop)-v(lon)
let offset = v(xdut.xcore.tgate)-v(xdut.itail)
let t0 = t_settled-20e-9
let t1 = t_judge-5e-9
meas tran settled_pp pp vout from=$&t0 to=$&t_settled
meas tran judged_pp pp vout from=$&t1 to=$&t_judge
meas tran tgate_offset avg offset from=$&t1 to=$&t_judge
meas tran supply avg i(vsup) from=$&t1 to=$&t_judge
let settled_mv = settled_pp/2*1e3
let amp_mv = judged_pp/2*1e3
let amp_pct = amp_mv/settled_mv*100
let tgate_offset_mv = tgate_offset*1e3
let idd_ma = -supply*1e3
print settled_mv amp_mv amp_pct tgate_offset_mv idd_ma
.endc
