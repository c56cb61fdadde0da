* bias: lo_bias with its real loads, held outputs and wake-up from enable
.include ../build/netlist/lo_core.spice
.include ../build/netlist/lo_buffer.spice
.include ../ip/lo_coil.spice

vsup vdd 0 {vdd}

* enable: the op runs from the dc value, the transient from the ramp
ven en_drv 0 dc {vdd} pwl(0 0 1n {vdd})
ren en_drv en 500

* code 4 from the baseband's registers
vb2 b2_drv 0 {vdd}
rb2 b2_drv b2 500
vb1 b1_drv 0 0
rb1 b1_drv b1 500
vb0 b0_drv 0 0
rb0 b0_drv b0 500

* reference sink with its Norton resistance, on from t = 0
iref iref_sink 0 100u
rnorton iref_sink 0 1meg
vref_meter iref iref_sink 0

* mirror under test, its outputs through ammeters into their real loads
xbias vdd 0 iref en enb itail ibuf idiv lo_bias
vtail_meter itail itail_load 0
vbuf_meter ibuf ibuf_load 0
vdiv_meter idiv idiv_load 0

xcore vdd 0 tp tn itail_load en enb b2 b1 b0 lo_core
xbuf vdd 0 tp tn ibuf_load en enb lop lon lo_buffer
xcoilp tp vdd 0 lo_coil
xcoiln tn vdd 0 lo_coil
cloadp lop 0 200f
cloadn lon 0 200f

* stand-in for the divider's input until that block exists: a diode sized as
* the buffer's, over a 4 um switch (19 mV) that DIVEN or CALEN closes. The
* switch sits at VSS because above the diode an nfet 16 um wide still could
* not pass 100 uA at ss_cold, with its source a diode drop up.
xdiv_diode idiv_load idiv_load div_switch 0 sky130_fd_pr__nfet_01v8 W=16 L=0.35 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=1
xdiv_switch div_switch vdd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* a second mirror with its outputs held by sources, set from the control block
ven_held en_held_drv 0 {vdd}
ren_held en_held_drv en_held 500
iref_held iref_held_sink 0 100u
rnorton_held iref_held_sink 0 1meg
vref_held_meter iref_held iref_held_sink 0
xheld vdd 0 iref_held en_held enb_held itail_held ibuf_held idiv_held lo_bias
vtail_held itail_held 0 1
vbuf_held ibuf_held 0 1
vdiv_held idiv_held 0 1

* 1 uV differential seed
.ic v(tp)={vdd+0.5u} v(tn)={vdd-0.5u}

.control
set num_threads=1

* running point
op
let itail_ua = i(vtail_meter)*1e6
let ibuf_ua = i(vbuf_meter)*1e6
let idiv_ua = i(vdiv_meter)*1e6
let itail_pin_v = v(itail)
let ibuf_pin_v = v(ibuf)
let idiv_pin_v = v(idiv)
let iref_pin_v = v(iref)
print itail_ua ibuf_ua idiv_ua itail_pin_v ibuf_pin_v idiv_pin_v iref_pin_v
set tail_v = $&itail_pin_v
set buf_v = $&ibuf_pin_v
set div_v = $&idiv_pin_v

* held at the running voltages
alter vtail_held dc = $tail_v
alter vbuf_held dc = $buf_v
alter vdiv_held dc = $div_v
op
let reference = i(vref_held_meter)
let held_tail = i(vtail_held)
let held_buf = i(vbuf_held)
let held_div = i(vdiv_held)
* a dead reference or output reads as a failing ratio, never a division by zero
if (reference < 50u) | (held_tail < 10u) | (held_buf < 10u) | (held_div < 10u)
  let itail_ratio = 0
  let ibuf_ratio = 0
  let idiv_ratio = 0
  let held_tail = 1
  let held_buf = 1
  let held_div = 1
else
  let itail_ratio = held_tail/reference
  let ibuf_ratio = held_buf/reference
  let idiv_ratio = held_div/reference
end
print itail_ratio ibuf_ratio idiv_ratio
set tail_i = $&held_tail
set buf_i = $&held_buf
set div_i = $&held_div

* each output moved 0.1 V toward VDD in turn
let moved = $tail_v + 0.1
alter vtail_held dc = moved
op
let itail_compliance_pct = abs(i(vtail_held)/$tail_i - 1)*100
set tail_pct = $&itail_compliance_pct
alter vtail_held dc = $tail_v
let moved = $buf_v + 0.1
alter vbuf_held dc = moved
op
let ibuf_compliance_pct = abs(i(vbuf_held)/$buf_i - 1)*100
set buf_pct = $&ibuf_compliance_pct
alter vbuf_held dc = $buf_v
let moved = $div_v + 0.1
alter vdiv_held dc = moved
op
let idiv_compliance_pct = abs(i(vdiv_held)/$div_i - 1)*100
let itail_compliance_pct = $tail_pct
let ibuf_compliance_pct = $buf_pct
let outputs = vector(3)
let outputs[0] = itail_compliance_pct
let outputs[1] = ibuf_compliance_pct
let outputs[2] = idiv_compliance_pct
let mirror_compliance_pct = vecmax(outputs)
print itail_compliance_pct ibuf_compliance_pct idiv_compliance_pct mirror_compliance_pct

* wake-up from enable, the final current the mean over the last 10 ns
save i(vtail_meter) v(en) v(vdd)
tran 10p 40n 0 10p
meas tran itail_final avg i(vtail_meter) from=30n to=40n
let half = vecmax(v(vdd))/2
set half = $&half
meas tran t_enable when v(en)=$half rise=1
let outside = abs(i(vtail_meter) - itail_final) gt 0.1*abs(itail_final)
let t_settled = vecmax(time*outside)
let bias_wake_ns = (t_settled - t_enable)*1e9
* a tail that never came up has no wake-up time
if itail_final < 100u
  let bias_wake_ns = 1000
end
let itail_final_ua = itail_final*1e6
print itail_final_ua bias_wake_ns
.endc
.end
