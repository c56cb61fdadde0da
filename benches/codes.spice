* bank and fine codes from the baseband's registers
vb2 b2_drv 0 {vdd*floor(code/4)}
rb2 b2_drv b2 500
vb1 b1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drv b1 500
vb0 b0_drv 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drv b0 500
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
