* flops_fall: Q holds through a slow falling CLK while D is already opposite to Q
* Each flop runs twice, holding 0 and holding 1. CLK rises in 20 ps to write, D turns over while
* CLK is high, then CLK falls in 3 ns. Each flop prints the larger move of Q from its held level
* during and after the fall, as a share of the swing.

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 6n 0 9n 0)
VD0 d0 0 PWL(0 0 2n 0 2.02n {vdd})
VD1 d1 0 PWL(0 {vdd} 2n {vdd} 2.02n 0)

Xtg0 d0 clk qtg0 vdd vss tgff_1
Xtg1 d1 clk qtg1 vdd vss tgff_1
Xac0 d0 clk qac0 vdd vss acff_1
Xac1 d1 clk qac1 vdd vss acff_1
Xss0 d0 clk qss0 vdd vss acssff_1
Xss1 d1 clk qss1 vdd vss acssff_1
Ctg0 qtg0 0 5f
Ctg1 qtg1 0 5f
Cac0 qac0 0 5f
Cac1 qac1 0 5f
Css0 qss0 0 5f
Css1 qss1 0 5f

.tran 5p 9n

.meas tran tg0_move max v(qtg0) from=3n to=9n
.meas tran tg1_low min v(qtg1) from=3n to=9n
.meas tran ac0_move max v(qac0) from=3n to=9n
.meas tran ac1_low min v(qac1) from=3n to=9n
.meas tran ss0_move max v(qss0) from=3n to=9n
.meas tran ss1_low min v(qss1) from=3n to=9n
.meas tran tgff_1_fall_move param='max(tg0_move, vdd - tg1_low) / vdd'
.meas tran acff_1_fall_move param='max(ac0_move, vdd - ac1_low) / vdd'
.meas tran acssff_1_fall_move param='max(ss0_move, vdd - ss1_low) / vdd'
.end
