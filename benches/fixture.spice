* supply through the bond wire
vsup vsupply 0 {vdd}
lbond vsupply vdd_r 1n
rbond vdd_r vdd 0.2

* code from the baseband's registers
vb2 b2_drv 0 {vdd*floor(code/4)}
rb2 b2_drv b2 500
vb1 b1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drv b1 500
vb0 b0_drv 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drv b0 500

* fine code, likewise
vf5 f5_drv 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
rf5 f5_drv f5 500
vf4 f4_drv 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
rf4 f4_drv f4 500
vf3 f3_drv 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
rf3 f3_drv f3 500
vf2 f2_drv 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
rf2 f2_drv f2 500
vf1 f1_drv 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
rf1 f1_drv f1 500
vf0 f0_drv 0 {vdd*(fine-2*floor(fine/2))}
rf0 f0_drv f0 500

* reference sink with its Norton resistance
rnorton iref 0 1meg

xdut vdd 0 en b2 b1 b0 f5 f4 f3 f2 f1 f0 iref lop lon lo_top

* mixer lo input
cloadp lop 0 200f
cloadn lon 0 200f
