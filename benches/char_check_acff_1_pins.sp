acff_1 input pins at tt with 0.1 ns slews and 5 fF, against the characterised energy and capacitance
* A plain deck, written apart from hatch_sizer.characterise; the run folder holds the extracted
* netlist as acff_1.spice.

.lib cornerMOSlv.lib mos_tt
.include acff_1.spice
.temp 25

vvdd vdd 0 1.2
vvss vss 0 0

* CLK toggles with D equal to Q, and D toggles with CLK high and with CLK low, so Q never moves
* during a measured edge:
*   2.5 ns CLK falls, D = 0       4.5 ns CLK rises, D = 0
*   6.5 ns D rises, CLK = 1       9.5 ns D falls, CLK = 1
*  14.5 ns D rises, CLK = 0      19.5 ns CLK falls, D = 1
*  21.5 ns CLK rises, D = 1      25.5 ns D falls, CLK = 0
vclk clk 0 pwl(0 0 0.5n 0 0.6666667n 1.2 2.5n 1.2 2.6666667n 0 4.5n 0 4.6666667n 1.2
+ 12.5n 1.2 12.6666667n 0 17.5n 0 17.6666667n 1.2 19.5n 1.2 19.6666667n 0
+ 21.5n 0 21.6666667n 1.2 23.5n 1.2 23.6666667n 0)
vd d 0 pwl(0 0 6.5n 0 6.6666667n 1.2 9.5n 1.2 9.6666667n 0 14.5n 0 14.6666667n 1.2
+ 25.5n 1.2 25.6666667n 0)
xdut d clk q vdd vss acff_1
cq q 0 5f

.control
set num_threads=1
tran 2p 28.5n

* Each edge's energy is what VDD delivers until the next edge, and its charge what its own source
* delivers. Leakage over those windows is below 0.01 fJ and stays in. Each figure is the mean of
* its two states.
meas tran e_clk_fall_0 integ i(vvdd) from=2.5n to=4.5n > /dev/null
meas tran e_clk_rise_0 integ i(vvdd) from=4.5n to=6.5n > /dev/null
meas tran e_d_rise_1 integ i(vvdd) from=6.5n to=9.5n > /dev/null
meas tran e_d_fall_1 integ i(vvdd) from=9.5n to=12.5n > /dev/null
meas tran e_d_rise_0 integ i(vvdd) from=14.5n to=17.5n > /dev/null
meas tran e_clk_fall_1 integ i(vvdd) from=19.5n to=21.5n > /dev/null
meas tran e_clk_rise_1 integ i(vvdd) from=21.5n to=23.5n > /dev/null
meas tran e_d_fall_0 integ i(vvdd) from=25.5n to=28.5n > /dev/null

meas tran q_clk_fall_0 integ i(vclk) from=2.5n to=4.5n > /dev/null
meas tran q_clk_rise_0 integ i(vclk) from=4.5n to=6.5n > /dev/null
meas tran q_clk_fall_1 integ i(vclk) from=19.5n to=21.5n > /dev/null
meas tran q_clk_rise_1 integ i(vclk) from=21.5n to=23.5n > /dev/null
meas tran q_d_rise_1 integ i(vd) from=6.5n to=9.5n > /dev/null
meas tran q_d_fall_1 integ i(vd) from=9.5n to=12.5n > /dev/null
meas tran q_d_rise_0 integ i(vd) from=14.5n to=17.5n > /dev/null
meas tran q_d_fall_0 integ i(vd) from=25.5n to=28.5n > /dev/null

meas tran q_low_min min v(q) from=2.5n to=17.5n > /dev/null
meas tran q_low_max max v(q) from=2.5n to=17.5n > /dev/null
meas tran q_high_min min v(q) from=19.5n to=28.5n > /dev/null

let clk_rise_fj = -1.2 * (e_clk_rise_0 + e_clk_rise_1) / 2 * 1e15
let clk_fall_fj = -1.2 * (e_clk_fall_0 + e_clk_fall_1) / 2 * 1e15
let d_rise_fj = -1.2 * (e_d_rise_0 + e_d_rise_1) / 2 * 1e15
let d_fall_fj = -1.2 * (e_d_fall_0 + e_d_fall_1) / 2 * 1e15
let clk_rise_pf = -(q_clk_rise_0 + q_clk_rise_1) / 2 / 1.2 * 1e12
let clk_fall_pf = (q_clk_fall_0 + q_clk_fall_1) / 2 / 1.2 * 1e12
let d_rise_pf = -(q_d_rise_0 + q_d_rise_1) / 2 / 1.2 * 1e12
let d_fall_pf = (q_d_fall_0 + q_d_fall_1) / 2 / 1.2 * 1e12
echo "acff_1_clk_rise_power_fj = $&clk_rise_fj"
echo "acff_1_clk_fall_power_fj = $&clk_fall_fj"
echo "acff_1_d_rise_power_fj = $&d_rise_fj"
echo "acff_1_d_fall_power_fj = $&d_fall_fj"
echo "acff_1_clk_rise_capacitance_pf = $&clk_rise_pf"
echo "acff_1_clk_fall_capacitance_pf = $&clk_fall_pf"
echo "acff_1_d_rise_capacitance_pf = $&d_rise_pf"
echo "acff_1_d_fall_capacitance_pf = $&d_fall_pf"
echo "acff_1_q_low_min_v = $&q_low_min"
echo "acff_1_q_low_max_v = $&q_low_max"
echo "acff_1_q_high_min_v = $&q_high_min"
.endc
.end
