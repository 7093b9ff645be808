* acff_1 study schematic writes 0 and 1 on one rising CLK edge
*
* Run it with run_deck.sh, which puts corner.sp and acff_1_study.sp beside it.

.include corner.sp
.include acff_1_study.sp

.param ramp = 20p
.param cload = 5f

vvdd vdd 0 {vsup}
vvss vss 0 0

* D changes 0.5 ns before the only rising edge
vclk clk 0 pwl(0 0 1n 0 '1n+ramp' {vsup})
vd1 d1 0 pwl(0 0 0.5n 0 '0.5n+ramp' {vsup})
vd0 d0 0 pwl(0 {vsup} 0.5n {vsup} '0.5n+ramp' 0)

* xw1 writes 1 over Q = 0, xw0 writes 0 over Q = 1
xw1 d1 clk q1 vdd vss acff_1_study
xw0 d0 clk q0 vdd vss acff_1_study
cq1 q1 0 {cload}
cq0 q0 0 {cload}

* starting states, released after the operating point
.ic v(xw1.s)=0 v(xw1.sb)={vsup} v(xw0.s)={vsup} v(xw0.sb)=0

.control
set num_threads=1
tran 1p 2n
let swing = v(vdd)[0]
let half = swing / 2

* meas prints its own line, which is kept out of the figures
meas tran q1_start find v(q1) at=0.4n > /dev/null
meas tran q0_start find v(q0) at=0.4n > /dev/null
meas tran q1_end find v(q1) at=1.9n > /dev/null
meas tran q0_end find v(q0) at=1.9n > /dev/null
meas tran m1_edge find v(xw1.m) at=0.99n > /dev/null
meas tran mb1_edge find v(xw1.mb) at=0.99n > /dev/null
meas tran m0_edge find v(xw0.m) at=0.99n > /dev/null
meas tran mb0_edge find v(xw0.mb) at=0.99n > /dev/null
meas tran c2q_rise trig v(clk) val=$&half rise=1 targ v(q1) val=$&half rise=1 > /dev/null
meas tran c2q_fall trig v(clk) val=$&half rise=1 targ v(q0) val=$&half fall=1 > /dev/null

let write1 = (q1_start lt 0.1 * swing) and (q1_end gt 0.9 * swing)
let write0 = (q0_start gt 0.9 * swing) and (q0_end lt 0.1 * swing)
let c2q_rise_ps = c2q_rise * 1e12
let c2q_fall_ps = c2q_fall * 1e12

echo "vsup_v = $&swing"
echo "write1_q_start_v = $&q1_start"
echo "write1_m_at_edge_v = $&m1_edge"
echo "write1_mb_at_edge_v = $&mb1_edge"
echo "write1_q_end_v = $&q1_end"
echo "write0_q_start_v = $&q0_start"
echo "write0_m_at_edge_v = $&m0_edge"
echo "write0_mb_at_edge_v = $&mb0_edge"
echo "write0_q_end_v = $&q0_end"
echo "c2q_rise_ps = $&c2q_rise_ps"
echo "c2q_fall_ps = $&c2q_fall_ps"
echo "write1_ok = $&write1"
echo "write0_ok = $&write0"
.endc
.end
