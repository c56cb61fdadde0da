* bias_op: operating point of the bias mirror with its real loads
.include ../ip/lo_top.spice
.include fixture.spice

ven en 0 {vdd}
iref iref 0 100u

* the code only moves the tank's capacitance
.param code=4

.control
set num_threads=1
op

* saturation margin, |vds| - |vdsat|
let mref_margin_v = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8[vdsat])
let mt1_margin_v = abs(@m.xdut.xbias.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
let mt2_margin_v = abs(@m.xdut.xbias.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
let mb_margin_v = abs(@m.xdut.xbias.xmb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmb.msky130_fd_pr__pfet_01v8[vdsat])
let mrefc_margin_v = abs(@m.xdut.xbias.xmrefc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmrefc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mtc1_margin_v = abs(@m.xdut.xbias.xmtc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmtc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mtc2_margin_v = abs(@m.xdut.xbias.xmtc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmtc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mbc_margin_v = abs(@m.xdut.xbias.xmbc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmbc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print mref_margin_v mt1_margin_v mt2_margin_v mb_margin_v
print mrefc_margin_v mtc1_margin_v mtc2_margin_v mbc_margin_v
let bottom = vector(4)
let bottom[0] = mref_margin_v
let bottom[1] = mt1_margin_v
let bottom[2] = mt2_margin_v
let bottom[3] = mb_margin_v
let bottom_margin_v = vecmin(bottom)
print bottom_margin_v

* tail current from lo_bias's cascodes: an extracted core renumbers its devices, so it is probed by nets only
let itail_ua = abs(@m.xdut.xbias.xmtc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmtc2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let ibuf_ua = abs(@m.xdut.xbias.xmbc.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let iref_pin_v = v(iref)
let ibuf_pin_v = v(xdut.ibuf)
let itail_pin_v = v(xdut.itail)
print itail_ua ibuf_ua iref_pin_v ibuf_pin_v itail_pin_v
.endc
.end
