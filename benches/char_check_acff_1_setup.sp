acff_1 setup for rising D at tt, 0.1 ns D and CLK slews and 0.5 fF on Q, against the characterised table
* A plain deck, written apart from hatch_sizer.characterise; the run folder holds the extracted
* netlist as acff_1.spice.

.lib cornerMOSlv.lib mos_tt
.include acff_1.spice
.temp 25
.param tsu = 3n

vvdd vdd 0 1.2
vvss vss 0 0

* CLK sets Q to 0 at 0.5 ns and samples D at 6 ns (50%); D rises tsu before that, 50% to 50%
vclk clk 0 pwl(0 0 0.5n 0 0.6666667n 1.2 2.5n 1.2 2.6666667n 0 5.9166667n 0 6.0833333n 1.2)
vd d 0 pwl(0 0 {5.9166667n - tsu} 0 {6.0833333n - tsu} 1.2)
xdut d clk q vdd vss acff_1
cq q 0 0.5f

.control
set num_threads=1

* Vectors belong to the plot of one run, so what the search carries from run to run
* is kept in variables.
tran 5p 8n
meas tran reference trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=1 > /dev/null
meas tran works_q find v(q) at=8n > /dev/null
set reference = $&reference
set works_q = $&works_q
alterparam tsu = 0
reset
tran 5p 8n
meas tran fails_q find v(q) at=8n > /dev/null
set fails_q = $&fails_q

* least tsu with Q high and at most 10% more clock-to-Q; 3 ns over 2^12 is 0.73 ps
set works = 3e-9
set fails = 0
repeat 12
  let middle = ($works + $fails) / 2
  set middle = $&middle
  alterparam tsu = $middle
  reset
  tran 5p 8n
  meas tran q_end find v(q) at=8n > /dev/null
  set good = 0
  if q_end > 1.08
    meas tran delay trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=last > /dev/null
    if delay <= 1.1 * $reference
      set good = 1
    end
  end
  if $good = 1
    set works = $middle
  else
    set fails = $middle
  end
end

let setup_ns = $works * 1e9
let reference_ns = $reference * 1e9
echo "acff_1_setup_rise_ns = $&setup_ns"
echo "acff_1_reference_c2q_ns = $&reference_ns"
echo "acff_1_works_end_q_v = $works_q"
echo "acff_1_fails_end_q_v = $fails_q"
.endc
.end
