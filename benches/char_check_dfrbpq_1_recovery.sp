sg13g2_dfrbpq_1 recovery at tt, 0.1 ns RESET_B and CLK slews and 0.5 fF on Q, against the characterised table
* A plain deck, written apart from hatch_sizer.characterise; the run folder holds the extracted
* netlist as sg13g2_dfrbpq_1.spice.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbpq_1.spice
.temp 25
.param trec = 3n

vvdd vdd 0 1.2
vvss vss 0 0

* D stays at 1 and RESET_B holds Q at 0 until it rises trec before CLK rises at 6 ns (50% to 50%)
vclk clk 0 pwl(0 0 5.9166667n 0 6.0833333n 1.2)
vd d 0 dc 1.2
vreset_b reset_b 0 pwl(0 0 {5.9166667n - trec} 0 {6.0833333n - trec} 1.2)
xdut q clk d reset_b vdd vss sg13g2_dfrbpq_1
cq q 0 0.5f

.control
set num_threads=1

tran 5p 8n
meas tran reference trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1 > /dev/null
meas tran works_q find v(q) at=8n > /dev/null
set reference = $&reference
set works_q = $&works_q
alterparam trec = -0.5n
reset
tran 5p 8n
meas tran fails_q find v(q) at=8n > /dev/null
set fails_q = $&fails_q

* latest release with Q high and at most 10% more clock-to-Q; 3.5 ns over 2^13 is 0.43 ps
set works = 3e-9
set fails = -0.5e-9
repeat 13
  let middle = ($works + $fails) / 2
  set middle = $&middle
  alterparam trec = $middle
  reset
  tran 5p 8n
  meas tran q_end find v(q) at=8n > /dev/null
  set good = 0
  if q_end > 1.08
    meas tran delay trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=last > /dev/null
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

let recovery_ns = $works * 1e9
echo "dfrbpq_1_recovery_ns = $&recovery_ns"
echo "dfrbpq_1_works_end_q_v = $works_q"
echo "dfrbpq_1_fails_end_q_v = $fails_q"
.endc
.end
