inv_1 at tt with a 0.1 ns input slew and 5 fF, against the characterised figures
* A plain deck, written apart from hatch_sizer.characterise; the run folder holds the extracted
* netlist as inv_1.spice.

.lib cornerMOSlv.lib mos_tt
.include inv_1.spice
.temp 25

vvdd vdd 0 1.2
vvss vss 0 0

* 0.1 ns from 20% to 80% is a straight ramp of 1/6 ns from rail to rail
va a 0 pwl(0 0 1n 0 1.1666667n 1.2 4n 1.2 4.1666667n 0)
xdut a y vdd vss inv_1
cy y 0 5f

.control
set num_threads=1

* delay, and energy from VDD until the next edge, less C V^2 of the load when Y rises
tran 1p 7n
meas tran fall_s trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 > /dev/null
meas tran rise_s trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 > /dev/null
meas tran fall_charge integ i(vvdd) from=1n to=4n > /dev/null
meas tran rise_charge integ i(vvdd) from=4n to=7n > /dev/null
meas tran a_rise_charge integ i(va) from=1n to=4n > /dev/null
meas tran a_fall_charge integ i(va) from=4n to=7n > /dev/null
let fall_ns = fall_s * 1e9
let rise_ns = rise_s * 1e9
let fall_fj = -1.2 * fall_charge * 1e15
let rise_fj = (-1.2 * rise_charge - 5e-15 * 1.2 * 1.2) * 1e15
let rise_pf = -a_rise_charge / 1.2 * 1e12
let fall_pf = a_fall_charge / 1.2 * 1e12
echo "inv_1_cell_fall_ns = $&fall_ns"
echo "inv_1_cell_rise_ns = $&rise_ns"
echo "inv_1_fall_power_fj = $&fall_fj"
echo "inv_1_rise_power_fj = $&rise_fj"
echo "inv_1_a_rise_capacitance_pf = $&rise_pf"
echo "inv_1_a_fall_capacitance_pf = $&fall_pf"

* leakage at two operating points
alter @va[pwl] = [ 0 0 1 0 ]
op
let low_nw = -1.2 * i(vvdd) * 1e9
echo "inv_1_leakage_a0_nw = $&low_nw"
alter @va[pwl] = [ 0 1.2 1 1.2 ]
op
let high_nw = -1.2 * i(vvdd) * 1e9
echo "inv_1_leakage_a1_nw = $&high_nw"
.endc
.end
