* flops_write: every flop writes 0, 1 and 0 on three rising edges of CLK
* D and CLK ramp in 20 ps and Q drives 5 fF. Each flop prints the worse of its two writes as a
* share of the swing: Q after the edge that writes 1, and VDD less Q after the edge that writes 0.

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0 3n 0 3.02n {vdd} 4n {vdd} 4.02n 0 5n 0 5.02n {vdd} 6n {vdd})
VD d 0 PWL(0 0 1.5n 0 1.52n {vdd} 3.5n {vdd} 3.52n 0)

Xtg d clk qtg vdd vss tgff_1
Xac d clk qac vdd vss acff_1
Xss d clk qss vdd vss acssff_1
Ctg qtg 0 5f
Cac qac 0 5f
Css qss 0 5f

.tran 2p 6n

.meas tran tg_one find v(qtg) at=3.95n
.meas tran tg_zero find v(qtg) at=5.95n
.meas tran ac_one find v(qac) at=3.95n
.meas tran ac_zero find v(qac) at=5.95n
.meas tran ss_one find v(qss) at=3.95n
.meas tran ss_zero find v(qss) at=5.95n
.meas tran tgff_1_write param='min(tg_one, vdd - tg_zero) / vdd'
.meas tran acff_1_write param='min(ac_one, vdd - ac_zero) / vdd'
.meas tran acssff_1_write param='min(ss_one, vdd - ss_zero) / vdd'
.end
