acff_1 hold for rising D at tt, 0.1 ns D and CLK slews and 0.5 fF on Q, against the characterised table
* A plain deck, written apart from hatch_sizer.characterise; the run folder holds the extracted
* netlist as acff_1.spice.

.lib cornerMOSlv.lib mos_tt
.include acff_1.spice
.temp 25
.param th = 1.9n

vvdd vdd 0 1.2
vvss vss 0 0

* CLK sets Q to 1 at 0.5 ns, D falls at 3 ns, CLK samples it at 6 ns (50%) and D rises th later
vclk clk 0 pwl(0 0 0.5n 0 0.6666667n 1.2 2.5n 1.2 2.6666667n 0 5.9166667n 0 6.0833333n 1.2)
vd d 0 pwl(0 1.2 3n 1.2 3.1666667n 0 {5.9166667n + th} 0 {6.0833333n + th} 1.2)
xdut d clk q vdd vss acff_1
cq q 0 0.5f

.control
set num_threads=1

* Vectors belong to the plot of one run, so what the search carries is kept in variables.
* D rising 1.9 ns after the clock, long after Q has settled, gives the reference
tran 5p 8n
meas tran reference trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1 td=5n > /dev/null
set reference = $&reference
alterparam th = 1n
reset
tran 5p 8n
meas tran works_q find v(q) at=8n > /dev/null
set works_q = $&works_q
alterparam th = -1n
reset
tran 5p 8n
meas tran fails_q find v(q) at=8n > /dev/null
set fails_q = $&fails_q

* Least th with Q low, at most 10% more clock-to-Q, and no rise past 10% of VDD once Q has
* come within 5% of ground. 2 ns over 2^11 is 0.98 ps.
set works = 1e-9
set fails = -1e-9
repeat 11
  let middle = ($works + $fails) / 2
  set middle = $&middle
  alterparam th = $middle
  reset
  tran 5p 8n
  meas tran q_end find v(q) at=8n > /dev/null
  set good = 0
  if q_end < 0.12
    meas tran delay trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=last > /dev/null
    meas tran low when v(q)=0.06 fall=1 td=5.9n > /dev/null
    meas tran peak max v(q) from=$&low to=8n > /dev/null
    if delay <= 1.1 * $reference
      if peak <= 0.12
        set good = 1
      end
    end
  end
  if $good = 1
    set works = $middle
  else
    set fails = $middle
  end
end

let hold_ns = $works * 1e9
let reference_ns = $reference * 1e9
echo "acff_1_hold_rise_ns = $&hold_ns"
echo "acff_1_reference_c2q_ns = $&reference_ns"
echo "acff_1_works_end_q_v = $works_q"
echo "acff_1_fails_end_q_v = $fails_q"
.endc
.end
