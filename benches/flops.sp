* flops: timing, energy per cycle, pin capacitance and leakage of tgff_1, acff_1, acssff_1 and the kit's sg13g2_dfrbpq_1 and sg13g2_dfrbp_1
* benches/flops_post.py reads flops_table.txt and flops_energy_q*.txt for setup, hold, D-to-Q and the ratios.

.param part=1 cell=1
.param ramp=20p

* part 1: three copies of one cell, CLK and D set by the search below. The kit's flops have
* RESET_B tied to their supply and Q_N unloaded.
.if (part == 1)
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 1n 0)
VD0 d0 0 PWL(0 0 1n 0)
VD1 d1 0 PWL(0 0 1n 0)
VD2 d2 0 PWL(0 0 1n 0)
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
.if (cell == 1)
X0 d0 clk q0 vdd 0 tgff_1
X1 d1 clk q1 vdd 0 tgff_1
X2 d2 clk q2 vdd 0 tgff_1
.elseif (cell == 2)
X0 d0 clk q0 vdd 0 acff_1
X1 d1 clk q1 vdd 0 acff_1
X2 d2 clk q2 vdd 0 acff_1
.elseif (cell == 3)
X0 d0 clk q0 vdd 0 acssff_1
X1 d1 clk q1 vdd 0 acssff_1
X2 d2 clk q2 vdd 0 acssff_1
.elseif (cell == 4)
X0 q0 clk d0 vdd vdd 0 sg13g2_dfrbpq_1
X1 q1 clk d1 vdd vdd 0 sg13g2_dfrbpq_1
X2 q2 clk d2 vdd vdd 0 sg13g2_dfrbpq_1
.else
X0 q0 q0n clk d0 vdd vdd 0 sg13g2_dfrbp_1
X1 q1 q1n clk d1 vdd vdd 0 sg13g2_dfrbp_1
X2 q2 q2n clk d2 vdd vdd 0 sg13g2_dfrbp_1
.endif

.elseif (part == 2)
* CLK rises at 1 ns and every 2 ns after. The control section sets D for each activity.
VCKIN ckin 0 PULSE({vdd} 0 {1n-ramp/2} {ramp} {ramp} {1n-ramp} 2n)
VDIN din 0 PULSE({vdd} 0 1u {ramp} {ramp} 1u 2u)

* drivers with nothing attached
VBARE bare 0 {vdd}
XBCK ckin bck bare 0 inv_1
XBD din bd bare 0 inv_1

* each flop with its own supply and drivers
VFtgff_1 ftgff_1 0 {vdd}
VRtgff_1 rtgff_1 0 {vdd}
XCKtgff_1 ckin cktgff_1 rtgff_1 0 inv_1
XDtgff_1 din dtgff_1 rtgff_1 0 inv_1
XFtgff_1 dtgff_1 cktgff_1 qtgff_1 ftgff_1 0 tgff_1
CQtgff_1 qtgff_1 0 5f
VFacff_1 facff_1 0 {vdd}
VRacff_1 racff_1 0 {vdd}
XCKacff_1 ckin ckacff_1 racff_1 0 inv_1
XDacff_1 din dacff_1 racff_1 0 inv_1
XFacff_1 dacff_1 ckacff_1 qacff_1 facff_1 0 acff_1
CQacff_1 qacff_1 0 5f
VFacssff_1 facssff_1 0 {vdd}
VRacssff_1 racssff_1 0 {vdd}
XCKacssff_1 ckin ckacssff_1 racssff_1 0 inv_1
XDacssff_1 din dacssff_1 racssff_1 0 inv_1
XFacssff_1 dacssff_1 ckacssff_1 qacssff_1 facssff_1 0 acssff_1
CQacssff_1 qacssff_1 0 5f
VFsg13g2_dfrbpq_1 fsg13g2_dfrbpq_1 0 {vdd}
VRsg13g2_dfrbpq_1 rsg13g2_dfrbpq_1 0 {vdd}
XCKsg13g2_dfrbpq_1 ckin cksg13g2_dfrbpq_1 rsg13g2_dfrbpq_1 0 inv_1
XDsg13g2_dfrbpq_1 din dsg13g2_dfrbpq_1 rsg13g2_dfrbpq_1 0 inv_1
XFsg13g2_dfrbpq_1 qsg13g2_dfrbpq_1 cksg13g2_dfrbpq_1 dsg13g2_dfrbpq_1 fsg13g2_dfrbpq_1 fsg13g2_dfrbpq_1 0 sg13g2_dfrbpq_1
CQsg13g2_dfrbpq_1 qsg13g2_dfrbpq_1 0 5f
VFsg13g2_dfrbp_1 fsg13g2_dfrbp_1 0 {vdd}
VRsg13g2_dfrbp_1 rsg13g2_dfrbp_1 0 {vdd}
XCKsg13g2_dfrbp_1 ckin cksg13g2_dfrbp_1 rsg13g2_dfrbp_1 0 inv_1
XDsg13g2_dfrbp_1 din dsg13g2_dfrbp_1 rsg13g2_dfrbp_1 0 inv_1
XFsg13g2_dfrbp_1 qsg13g2_dfrbp_1 qsg13g2_dfrbp_1n cksg13g2_dfrbp_1 dsg13g2_dfrbp_1 fsg13g2_dfrbp_1 fsg13g2_dfrbp_1 0 sg13g2_dfrbp_1
CQsg13g2_dfrbp_1 qsg13g2_dfrbp_1 0 5f

.else
* One flop of each cell on its own supply and inputs, with pin edges on whole ns: CLK with D equal
* to Q, D with CLK high and with CLK low. The leakage run alters these sources.
VFtgff_1 ftgff_1 0 {vdd}
Xtgff_1 dtgff_1 cktgff_1 qtgff_1 ftgff_1 0 tgff_1
CQtgff_1 qtgff_1 0 5f
VFacff_1 facff_1 0 {vdd}
Xacff_1 dacff_1 ckacff_1 qacff_1 facff_1 0 acff_1
CQacff_1 qacff_1 0 5f
VFacssff_1 facssff_1 0 {vdd}
Xacssff_1 dacssff_1 ckacssff_1 qacssff_1 facssff_1 0 acssff_1
CQacssff_1 qacssff_1 0 5f
VFsg13g2_dfrbpq_1 fsg13g2_dfrbpq_1 0 {vdd}
Xsg13g2_dfrbpq_1 qsg13g2_dfrbpq_1 cksg13g2_dfrbpq_1 dsg13g2_dfrbpq_1 fsg13g2_dfrbpq_1 fsg13g2_dfrbpq_1 0 sg13g2_dfrbpq_1
CQsg13g2_dfrbpq_1 qsg13g2_dfrbpq_1 0 5f
VFsg13g2_dfrbp_1 fsg13g2_dfrbp_1 0 {vdd}
Xsg13g2_dfrbp_1 qsg13g2_dfrbp_1 qsg13g2_dfrbp_1n cksg13g2_dfrbp_1 dsg13g2_dfrbp_1 fsg13g2_dfrbp_1 fsg13g2_dfrbp_1 0 sg13g2_dfrbp_1
CQsg13g2_dfrbp_1 qsg13g2_dfrbp_1 0 5f
VCKtgff_1 cktgff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 0.99n {vdd} 1.01n 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0 8.99n 0 9.01n {vdd} 9.99n {vdd} 10.01n 0)
VCKacff_1 ckacff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 0.99n {vdd} 1.01n 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0 8.99n 0 9.01n {vdd} 9.99n {vdd} 10.01n 0)
VCKacssff_1 ckacssff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 0.99n {vdd} 1.01n 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0 8.99n 0 9.01n {vdd} 9.99n {vdd} 10.01n 0)
VCKsg13g2_dfrbpq_1 cksg13g2_dfrbpq_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 0.99n {vdd} 1.01n 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0 8.99n 0 9.01n {vdd} 9.99n {vdd} 10.01n 0)
VCKsg13g2_dfrbp_1 cksg13g2_dfrbp_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 0.99n {vdd} 1.01n 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0 8.99n 0 9.01n {vdd} 9.99n {vdd} 10.01n 0)
VDtgff_1 dtgff_1 0 PWL(0 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 5.99n 0 6.01n {vdd} 10.99n {vdd} 11.01n 0)
VDacff_1 dacff_1 0 PWL(0 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 5.99n 0 6.01n {vdd} 10.99n {vdd} 11.01n 0)
VDacssff_1 dacssff_1 0 PWL(0 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 5.99n 0 6.01n {vdd} 10.99n {vdd} 11.01n 0)
VDsg13g2_dfrbpq_1 dsg13g2_dfrbpq_1 0 PWL(0 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 5.99n 0 6.01n {vdd} 10.99n {vdd} 11.01n 0)
VDsg13g2_dfrbp_1 dsg13g2_dfrbp_1 0 PWL(0 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 5.99n 0 6.01n {vdd} 10.99n {vdd} 11.01n 0)
.endif

.control
set noinit
set wr_singlescale
set wr_vecnames
echo table flops > flops_table.txt
let ncopy = 3

* timeline of part 1 (s): CLK rises at 0.1 ns to preset Q, falls at 0.6 ns and rises again at
* tclock; D settles 2 ns ahead for the reference and for hold
let tclock = 2.3e-9
let tsettled = tclock - 2e-9
let tbefore = tclock - 100e-12
let tstop = 3.3e-9
let tend = tstop - 10e-12
let ramp = 20e-12
let supply = @vdd[dc]
let half = supply/2
let reference = 0
let refrise = 0
let reffall = 0
let from = 4.5e-9
let to = 204.5e-9

* Setup (hold 0) and hold (hold 1) of each D edge. The copies' D moves from dstart to dnew offset
* ps before CLK (setup), or 2 ns before CLK and back to dstart offset ps after it (hold), and Q
* must take dnew. A transient costs about the same per copy whatever the number of copies, so
* three copies with more passes cost less than six copies with four passes. Each pass after the
* coarse one splits the bracket in four. In the coarse setup pass copy 0 is the reference, with D
* settled 2 ns ahead. It takes the new value by definition, so it closes the bracket at 2000 ps.
* A hold search is judged against the setup reference with the same Q edge, because their
* stimulus is the same.
let cellindex = 0
foreach cell tgff_1 acff_1 acssff_1 sg13g2_dfrbpq_1 sg13g2_dfrbp_1
  let cellindex = cellindex + 1
  if cellindex > 1
    alterparam cell=$&cellindex
    reset
  end
  let ta = tclock - ramp/2
  let tb = ta + ramp
  alter vclk pwl = [ 0 0 0.1e-9 0 0.12e-9 $&supply 0.6e-9 $&supply 0.62e-9 0 $&ta 0 $&tb $&supply ]
  let tsa = tsettled - ramp/2
  let tsb = tsettled + ramp/2
  foreach hold 0 1
    foreach up 1 0
      if $up = 1
        set edge = rise
      else
        set edge = fall
      end
      let low = -1e9
      if $hold = 0
        set check = setup
        * coarse copies at -400 and 800 ps, bracket at most 1200 ps, 1.17 ps after five more passes
        let base = -400
        let step = 1200
        let passes = 6
        let high = 2000
        let first = 1
      else
        set check = hold
        * coarse copies at -500, -50 and 400 ps, 1.76 ps after four more passes
        let base = -500
        let step = 450
        let passes = 5
        let high = 1e9
        let first = 0
        if $up = 1
          let reference = reffall
        else
          let reference = refrise
        end
        echo reference $cell $check $edge $&reference >> flops_table.txt
      end
      let dstart = supply*($hold*$up + (1 - $hold)*(1 - $up))
      let dnew = supply - dstart
      let pass = 1
      while pass <= passes
        let k = 0
        while k < ncopy
          let offset = base + (k - first)*step
          if k < first
            alter vd$&k pwl = [ 0 $&dstart $&tsa $&dstart $&tsb $&dnew ]
          else
            if $hold = 0
              let ta = tclock - offset*1e-12 - ramp/2
              let tb = ta + ramp
              alter vd$&k pwl = [ 0 $&dstart $&ta $&dstart $&tb $&dnew ]
            else
              let tc = tclock + offset*1e-12 - ramp/2
              let td = tc + ramp
              alter vd$&k pwl = [ 0 $&dstart $&tsa $&dstart $&tsb $&dnew $&tc $&dnew $&td $&dstart ]
            end
          end
          let k = k + 1
        end
        tran 10p $&tstop 0 20p
        if first = 1
          meas tran refdelay trig v(clk) val=$&half rise=2 targ v(q0) val=$&half cross=LAST > flops_meas.log
          let reference = refdelay*1e12
          if $up = 1
            let refrise = reference
          else
            let reffall = reference
          end
          echo reference $cell $check $edge $&reference >> flops_table.txt
          echo {$cell}_c2q_{$edge}_ps = $&reference
        end
        let k = first
        while k < ncopy
          let offset = base + (k - first)*step
          meas tran qbefore find v(q$&k) at=$&tbefore > flops_meas.log
          meas tran qend find v(q$&k) at=$&tend > flops_meas.log
          let works = 0
          if abs(qend - dnew) <= 0.1*supply
            meas tran delay trig v(clk) val=$&half rise=2 targ v(q$&k) val=$&half cross=LAST > flops_meas.log
            let delayps = delay*1e12
            if delayps <= 1.1*reference
              let works = 1
            end
            if $hold = 1
              * Q must come within 5% of its value, then stay within 10% of it
              let entry = dnew + 0.05*(dstart - dnew)
              meas tran top max v(q$&k) from=$&tclock to=$&tend > flops_meas.log
              meas tran bottom min v(q$&k) from=$&tclock to=$&tend > flops_meas.log
              if ($up = 0 & top >= entry) | ($up = 1 & bottom <= entry)
                meas tran tentry when v(q$&k)=$&entry cross=1 td=$&tclock > flops_meas.log
                meas tran top max v(q$&k) from=$&tentry to=$&tend > flops_meas.log
                meas tran bottom min v(q$&k) from=$&tentry to=$&tend > flops_meas.log
                let excursion = abs(top - dnew)
                if abs(bottom - dnew) > excursion
                  let excursion = abs(bottom - dnew)
                end
                if excursion > 0.1*supply
                  let works = 0
                end
                echo copy $cell $check $edge $&pass $&k $&offset $&qbefore $&qend $&delayps $&excursion >> flops_table.txt
              else
                let works = 0
                echo copy $cell $check $edge $&pass $&k $&offset $&qbefore $&qend $&delayps none >> flops_table.txt
              end
            else
              echo copy $cell $check $edge $&pass $&k $&offset $&qbefore $&qend $&delayps none >> flops_table.txt
            end
          else
            echo copy $cell $check $edge $&pass $&k $&offset $&qbefore $&qend none none >> flops_table.txt
          end
          if works = 1
            if offset < high
              let high = offset
            end
          else
            if offset > low
              let low = offset
            end
          end
          let k = k + 1
        end
        * the next pass spreads the copies evenly between the last failing and the first working offset
        if low < -1e8 | high > 1e8 | low >= high
          echo unbracketed $cell $check $edge $&pass >> flops_table.txt
          break
        end
        let step = (high - low)/(ncopy + 1)
        let base = low + step
        let first = 0
        let pass = pass + 1
      end
    end
  end
end

* Energy per cycle over 100 cycles from 4.5 ns, drivers included and bare drivers subtracted. Each
* activity is a run of its own, because in one run every flop would take the small steps of the
* 100% flops' D edges. D moves 0.5 ns after a rising CLK on every cycle (100%), on every tenth
* cycle from 13.5 ns (10%) or, with its first edge past the run, never (0%).
alterparam part=2
reset
echo window $&from $&to >> flops_table.txt
foreach activity 0 10 100
  if $activity = 0
    alter vdin pulse = [ $&supply 0 1e-6 $&ramp $&ramp 1e-6 2e-6 ]
  end
  if $activity = 10
    let td = 13.5e-9 - ramp/2
    let width = 20e-9 - ramp
    alter vdin pulse = [ $&supply 0 $&td $&ramp $&ramp $&width 40e-9 ]
  end
  if $activity = 100
    let td = 3.5e-9 - ramp/2
    let width = 2e-9 - ramp
    alter vdin pulse = [ $&supply 0 $&td $&ramp $&ramp $&width 4e-9 ]
  end
  tran 100p 205n 0 100p
  meas tran supply find v(ftgff_1) at=$&from > flops_meas.log
  if $activity = 0
    echo supply $&supply >> flops_table.txt
  end
  wrdata flops_energy_q{$activity}.txt v(qtgff_1) v(qacff_1) v(qacssff_1) v(qsg13g2_dfrbpq_1) v(qsg13g2_dfrbp_1)
  meas tran bare integ i(vbare) from=$&from to=$&to > flops_meas.log
  foreach cell tgff_1 acff_1 acssff_1 sg13g2_dfrbpq_1 sg13g2_dfrbp_1
    meas tran flop integ i(vf{$cell}) from=$&from to=$&to > flops_meas.log
    meas tran drivers integ i(vr{$cell}) from=$&from to=$&to > flops_meas.log
    let energy = -supply*(flop + drivers - bare)/100*1e15
    if $activity = 10
      echo {$cell}_energy_fj = $&energy
    else
      echo {$cell}_energy{$activity}_fj = $&energy
    end
  end
  destroy all
end

* pin capacitance, charge over swing, each edge over 1 ns from 0.1 ns before its ramp. A window
* that opens on the ramp's first point loses the charge of the first time step, about 7% of it.
alterparam part=3
reset
tran 10p 12n 0 20p
foreach cell tgff_1 acff_1 acssff_1 sg13g2_dfrbpq_1 sg13g2_dfrbp_1
  meas tran supply find v(f{$cell}) at=1n > flops_meas.log
  meas tran rise0 integ i(vck{$cell}) from=1.89n to=2.9n > flops_meas.log
  meas tran rise1 integ i(vck{$cell}) from=8.89n to=9.9n > flops_meas.log
  meas tran fall0 integ i(vck{$cell}) from=0.89n to=1.9n > flops_meas.log
  meas tran fall1 integ i(vck{$cell}) from=7.89n to=8.9n > flops_meas.log
  let clkpin = (fall0 + fall1 - rise0 - rise1)/4/supply*1e15
  meas tran rise0 integ i(vd{$cell}) from=2.89n to=3.9n > flops_meas.log
  meas tran rise1 integ i(vd{$cell}) from=5.89n to=6.9n > flops_meas.log
  meas tran fall0 integ i(vd{$cell}) from=3.89n to=4.9n > flops_meas.log
  meas tran fall1 integ i(vd{$cell}) from=10.89n to=11.9n > flops_meas.log
  let dpin = (fall0 + fall1 - rise0 - rise1)/4/supply*1e15
  echo {$cell}_clk_pin_ff = $&clkpin
  echo {$cell}_d_pin_ff = $&dpin
end

* Leakage on the same circuit: the four static states (!D CLK, !D !CLK, D CLK, D !CLK), each held
* 5 us and read over its last 2 us. Trapezoidal steps ring over such holds by more than the
* leakage, so this run integrates with gear. The edges end 20 ps after they start, written out in
* full: $& prints six digits, which turned 10.2e-6 + 20 ps into 10.2e-6 and dropped the edge.
foreach cell tgff_1 acff_1 acssff_1 sg13g2_dfrbpq_1 sg13g2_dfrbp_1
  alter vck{$cell} pwl = [ 0 0 0.09e-9 0 0.11e-9 $&supply 5.1e-6 $&supply 5.10002e-6 0 10.2e-6 0 10.20002e-6 $&supply 15.2e-6 $&supply 15.20002e-6 0 ]
  alter vd{$cell} pwl = [ 0 0 10.1e-6 0 10.10002e-6 $&supply ]
end
option method=gear
tran 1u 20.2u 0 1u
foreach cell tgff_1 acff_1 acssff_1 sg13g2_dfrbpq_1 sg13g2_dfrbp_1
  meas tran supply find v(f{$cell}) at=1u > flops_meas.log
  meas tran state0 avg i(vf{$cell}) from=3.1u to=5.1u > flops_meas.log
  meas tran state1 avg i(vf{$cell}) from=8.1u to=10.1u > flops_meas.log
  meas tran state2 avg i(vf{$cell}) from=13.2u to=15.2u > flops_meas.log
  meas tran state3 avg i(vf{$cell}) from=18.2u to=20.2u > flops_meas.log
  let leak = -supply*(state0 + state1 + state2 + state3)/4*1e9
  echo {$cell}_leak_nw = $&leak
end
.endc

.end
