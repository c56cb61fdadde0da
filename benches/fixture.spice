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

* reference sink with its Norton resistance
rnorton iref 0 1meg

xdut vdd 0 en b2 b1 b0 iref lop lon idiv lo_top

* mixer lo input
cloadp lop 0 200f
cloadn lon 0 200f
