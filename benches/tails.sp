* tails: compliance of the core's tail at CS and of the buffer's tail
.include ../build/netlist/lo_core.spice
.include ../build/netlist/lo_buffer.spice
.include ../ip/lo_coil.spice

vsup vdd 0 {vdd}

* enable and its complement, as lo_bias drives them
ven en_drv 0 {vdd}
ren en_drv en 500
venb enb_drv 0 0
renb enb_drv enb 500

* code 4 from the baseband's registers
vb2 b2_drv 0 {vdd}
rb2 b2_drv b2 500
vb1 b1_drv 0 0
rb1 b1_drv b1 500
vb0 b0_drv 0 0
rb0 b0_drv b0 500

* tail and buffer references with a mirror output's Norton resistance
itail vdd itail 200u
rtail vdd itail 1meg
vref ref 0 {vdd}
ibuf ref ibuf 100u
rbuf ref ibuf 1meg

* core, the coils' far ports on sources that carry the tail current alone
xcore vdd 0 tp tn itail en enb b2 b1 b0 lo_core
xcoilp tp coil_p 0 lo_coil
xcoiln tn coil_n 0 lo_coil
vcoil_p coil_p 0 {vdd}
vcoil_n coil_n 0 {vdd}

* buffer on its own supply, so that vbuf carries the load resistors alone
vbuf buf_vdd 0 {vdd}
xbuf buf_vdd 0 tp tn ibuf en enb lop lon lo_buffer
cloadp lop 0 200f
cloadn lon 0 200f
vhold xbuf.tail 0 0.3

* a free copy of the buffer gives the running voltage of its tail
vref_free ref_free 0 {vdd}
ibuf_free ref_free ibuf_free 100u
rbuf_free ref_free ibuf_free 1meg
xbuf_free vdd 0 tp tn ibuf_free en enb lop_free lon_free lo_buffer
cloadp_free lop_free 0 200f
cloadn_free lon_free 0 200f

.control
set num_threads=1

* a dead or unread output reads as a failing figure
let core_tail_compliance_pct = 100
let buffer_tail_compliance_pct = 100

* running point
op
let core_run_ma = -(i(vcoil_p) + i(vcoil_n))*1e3
let cs_run_v = v(xcore.cs)
let buffer_tail_run_v = v(xbuf_free.tail)
let supply = v(vdd)
set supply_v = $&supply
set core_i = $&core_run_ma
set cs_v = $&cs_run_v
set tail_v = $&buffer_tail_run_v

* the buffer's tail held at its running voltage
alter vhold dc = $tail_v
op
let buffer_run_ma = -(i(vbuf) + i(vhold))*1e3
print i(vbuf) i(vhold) buffer_run_ma v(xbuf.tail) v(xbuf_free.tail)
set buffer_i = $&buffer_run_ma

* the buffer's tail moved 0.1 V toward VSS
let moved = $tail_v - 0.1
alter vhold dc = moved
op
let buffer_moved_ma = -(i(vbuf) + i(vhold))*1e3
print i(vbuf) i(vhold) buffer_moved_ma
if ($buffer_i > 1) & (buffer_moved_ma > 0.5)
  let buffer_tail_compliance_pct = abs(buffer_moved_ma/$buffer_i - 1)*100
end
set buffer_pct = $&buffer_tail_compliance_pct

* the core's tail is judged at its cascoded output CS: the tank nodes move
* 0.1 V toward VSS and the pair carries CS down with them at constant current
let moved = $supply_v - 0.1
alter vcoil_p dc = moved
alter vcoil_n dc = moved
op
let core_moved_ma = -(i(vcoil_p) + i(vcoil_n))*1e3
let cs_moved_v = v(xcore.cs)
let cs_step_v = $cs_v - cs_moved_v
if ($core_i > 3) & (core_moved_ma > 1.5) & (cs_step_v > 0.05) & (cs_step_v < 0.15)
  let core_tail_compliance_pct = abs(core_moved_ma/$core_i - 1)*100*0.1/cs_step_v
end
let buffer_tail_compliance_pct = $buffer_pct

let both = vector(2)
let both[0] = core_tail_compliance_pct
let both[1] = buffer_tail_compliance_pct
let tail_compliance_pct = vecmax(both)
echo core_tail_ma = $core_i
echo cs_v = $cs_v
echo cs_step_v = $&cs_step_v
echo buffer_tail_ma = $buffer_i
echo buffer_tail_v = $tail_v
echo core_tail_compliance_pct = $&core_tail_compliance_pct
echo buffer_tail_compliance_pct = $&buffer_tail_compliance_pct
echo tail_compliance_pct = $&tail_compliance_pct
.endc
.end
