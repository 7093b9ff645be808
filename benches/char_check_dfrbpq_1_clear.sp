sg13g2_dfrbpq_1 clear at tt, 0.1 ns RESET_B slew and 5 fF on Q, in four (CLK, D) states
* A plain deck, written apart from hatch_sizer.characterise; the run folder holds the extracted
* netlist as sg13g2_dfrbpq_1.spice.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbpq_1.spice
.temp 25

vvdd vdd 0 1.2
vvss vss 0 0

* Q is captured at 1 before each RESET_B fall: CLK and D end in the states 11, 01, 00 and 10
vclk clk 0 pwl(0 0 1n 0 1.1666667n 1.2 6n 1.2 6.1666667n 0 7n 0 7.1666667n 1.2 8n 1.2 8.1666667n 0
+ 13n 0 13.1666667n 1.2 14n 1.2 14.1666667n 0 20n 0 20.1666667n 1.2)
vd d 0 pwl(0 1.2 14.5n 1.2 14.6666667n 0 19n 0 19.1666667n 1.2 21n 1.2 21.1666667n 0)
vreset_b reset_b 0 pwl(0 1.2 3n 1.2 3.1666667n 0 5n 0 5.1666667n 1.2 10n 1.2 10.1666667n 0 12n 0 12.1666667n 1.2
+ 16n 1.2 16.1666667n 0 18n 0 18.1666667n 1.2 23n 1.2 23.1666667n 0)
xdut q clk d reset_b vdd vss sg13g2_dfrbpq_1
cq q 0 5f

.control
set num_threads=1
tran 2p 25n
meas tran clear_11 trig v(reset_b) val=0.6 fall=1 targ v(q) val=0.6 fall=1
meas tran clear_01 trig v(reset_b) val=0.6 fall=2 targ v(q) val=0.6 fall=2
meas tran clear_00 trig v(reset_b) val=0.6 fall=3 targ v(q) val=0.6 fall=3
meas tran clear_10 trig v(reset_b) val=0.6 fall=4 targ v(q) val=0.6 fall=4
meas tran q_before_min min v(q) from=2.9n to=3n
let slowest = max(max(clear_11, clear_01), max(clear_00, clear_10)) * 1e9
let fastest = min(min(clear_11, clear_01), min(clear_00, clear_10)) * 1e9
echo "dfrbpq_1_clear_slowest_ns = $&slowest"
echo "dfrbpq_1_clear_fastest_ns = $&fastest"
echo "dfrbpq_1_q_before_v = $&q_before_min"
.endc
.end
