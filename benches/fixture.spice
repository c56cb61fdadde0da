* supply through the bond wire
vsup vsupply 0 {vdd}
lbond vsupply vdd_r 1n
rbond vdd_r vdd 0.2

.include codes.spice

* reference sink with its Norton resistance
rnorton iref 0 1meg

xdut vdd 0 en b2 b1 b0 f5 f4 f3 f2 f1 f0 iref lop lon idiv lo_top

* mixer lo input
cloadp lop 0 200f
cloadn lon 0 200f
