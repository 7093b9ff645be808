* flops: timing, energy per cycle, pin capacitance and leakage of tgff_1, acff_1 and acssff_1
* benches/flops_post.py reads flops_table.txt and flops_energy_q.txt for setup, hold, D-to-Q and the ratios.

.param part=1 cell=1
.param ramp=20p

* part 1: six copies of one cell and a reference copy, CLK and D set by the search below
.if (part == 1)
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 1n 0)
VDR dr 0 PWL(0 0 1n 0)
VD0 d0 0 PWL(0 0 1n 0)
VD1 d1 0 PWL(0 0 1n 0)
VD2 d2 0 PWL(0 0 1n 0)
VD3 d3 0 PWL(0 0 1n 0)
VD4 d4 0 PWL(0 0 1n 0)
VD5 d5 0 PWL(0 0 1n 0)
CQR qr 0 5f
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
.if (cell == 1)
XR dr clk qr vdd 0 tgff_1
X0 d0 clk q0 vdd 0 tgff_1
X1 d1 clk q1 vdd 0 tgff_1
X2 d2 clk q2 vdd 0 tgff_1
X3 d3 clk q3 vdd 0 tgff_1
X4 d4 clk q4 vdd 0 tgff_1
X5 d5 clk q5 vdd 0 tgff_1
.elseif (cell == 2)
XR dr clk qr vdd 0 acff_1
X0 d0 clk q0 vdd 0 acff_1
X1 d1 clk q1 vdd 0 acff_1
X2 d2 clk q2 vdd 0 acff_1
X3 d3 clk q3 vdd 0 acff_1
X4 d4 clk q4 vdd 0 acff_1
X5 d5 clk q5 vdd 0 acff_1
.else
XR dr clk qr vdd 0 acssff_1
X0 d0 clk q0 vdd 0 acssff_1
X1 d1 clk q1 vdd 0 acssff_1
X2 d2 clk q2 vdd 0 acssff_1
X3 d3 clk q3 vdd 0 acssff_1
X4 d4 clk q4 vdd 0 acssff_1
X5 d5 clk q5 vdd 0 acssff_1
.endif

.elseif (part == 2)
* driver inputs: CLK rises at 1 ns and every 2 ns after, D moves 0.5 ns after a rising CLK, on
* every cycle (100%), every tenth cycle from 13.5 ns (10%) or never (0%)
VCKIN ckin 0 PULSE({vdd} 0 {1n-ramp/2} {ramp} {ramp} {1n-ramp} 2n)
VDIN0 din0 0 {vdd}
VDIN10 din10 0 PULSE({vdd} 0 {13.5n-ramp/2} {ramp} {ramp} {20n-ramp} 40n)
VDIN100 din100 0 PULSE({vdd} 0 {3.5n-ramp/2} {ramp} {ramp} {2n-ramp} 4n)

* drivers with nothing attached
VBARE0 bare0 0 {vdd}
XBCK0 ckin bck0 bare0 0 inv_1
XBD0 din0 bd0 bare0 0 inv_1
VBARE10 bare10 0 {vdd}
XBCK10 ckin bck10 bare10 0 inv_1
XBD10 din10 bd10 bare10 0 inv_1
VBARE100 bare100 0 {vdd}
XBCK100 ckin bck100 bare100 0 inv_1
XBD100 din100 bd100 bare100 0 inv_1

* each flop with its own supply and drivers
VF0tgff_1 f0tgff_1 0 {vdd}
VR0tgff_1 r0tgff_1 0 {vdd}
XCK0tgff_1 ckin ck0tgff_1 r0tgff_1 0 inv_1
XD0tgff_1 din0 d0tgff_1 r0tgff_1 0 inv_1
XF0tgff_1 d0tgff_1 ck0tgff_1 q0tgff_1 f0tgff_1 0 tgff_1
CQ0tgff_1 q0tgff_1 0 5f
VF10tgff_1 f10tgff_1 0 {vdd}
VR10tgff_1 r10tgff_1 0 {vdd}
XCK10tgff_1 ckin ck10tgff_1 r10tgff_1 0 inv_1
XD10tgff_1 din10 d10tgff_1 r10tgff_1 0 inv_1
XF10tgff_1 d10tgff_1 ck10tgff_1 q10tgff_1 f10tgff_1 0 tgff_1
CQ10tgff_1 q10tgff_1 0 5f
VF100tgff_1 f100tgff_1 0 {vdd}
VR100tgff_1 r100tgff_1 0 {vdd}
XCK100tgff_1 ckin ck100tgff_1 r100tgff_1 0 inv_1
XD100tgff_1 din100 d100tgff_1 r100tgff_1 0 inv_1
XF100tgff_1 d100tgff_1 ck100tgff_1 q100tgff_1 f100tgff_1 0 tgff_1
CQ100tgff_1 q100tgff_1 0 5f

VF0acff_1 f0acff_1 0 {vdd}
VR0acff_1 r0acff_1 0 {vdd}
XCK0acff_1 ckin ck0acff_1 r0acff_1 0 inv_1
XD0acff_1 din0 d0acff_1 r0acff_1 0 inv_1
XF0acff_1 d0acff_1 ck0acff_1 q0acff_1 f0acff_1 0 acff_1
CQ0acff_1 q0acff_1 0 5f
VF10acff_1 f10acff_1 0 {vdd}
VR10acff_1 r10acff_1 0 {vdd}
XCK10acff_1 ckin ck10acff_1 r10acff_1 0 inv_1
XD10acff_1 din10 d10acff_1 r10acff_1 0 inv_1
XF10acff_1 d10acff_1 ck10acff_1 q10acff_1 f10acff_1 0 acff_1
CQ10acff_1 q10acff_1 0 5f
VF100acff_1 f100acff_1 0 {vdd}
VR100acff_1 r100acff_1 0 {vdd}
XCK100acff_1 ckin ck100acff_1 r100acff_1 0 inv_1
XD100acff_1 din100 d100acff_1 r100acff_1 0 inv_1
XF100acff_1 d100acff_1 ck100acff_1 q100acff_1 f100acff_1 0 acff_1
CQ100acff_1 q100acff_1 0 5f

VF0acssff_1 f0acssff_1 0 {vdd}
VR0acssff_1 r0acssff_1 0 {vdd}
XCK0acssff_1 ckin ck0acssff_1 r0acssff_1 0 inv_1
XD0acssff_1 din0 d0acssff_1 r0acssff_1 0 inv_1
XF0acssff_1 d0acssff_1 ck0acssff_1 q0acssff_1 f0acssff_1 0 acssff_1
CQ0acssff_1 q0acssff_1 0 5f
VF10acssff_1 f10acssff_1 0 {vdd}
VR10acssff_1 r10acssff_1 0 {vdd}
XCK10acssff_1 ckin ck10acssff_1 r10acssff_1 0 inv_1
XD10acssff_1 din10 d10acssff_1 r10acssff_1 0 inv_1
XF10acssff_1 d10acssff_1 ck10acssff_1 q10acssff_1 f10acssff_1 0 acssff_1
CQ10acssff_1 q10acssff_1 0 5f
VF100acssff_1 f100acssff_1 0 {vdd}
VR100acssff_1 r100acssff_1 0 {vdd}
XCK100acssff_1 ckin ck100acssff_1 r100acssff_1 0 inv_1
XD100acssff_1 din100 d100acssff_1 r100acssff_1 0 inv_1
XF100acssff_1 d100acssff_1 ck100acssff_1 q100acssff_1 f100acssff_1 0 acssff_1
CQ100acssff_1 q100acssff_1 0 5f

.else
* one flop of each cell on its own supply and inputs
VFtgff_1 ftgff_1 0 {vdd}
Xtgff_1 dtgff_1 cktgff_1 qtgff_1 ftgff_1 0 tgff_1
CQtgff_1 qtgff_1 0 5f
VFacff_1 facff_1 0 {vdd}
Xacff_1 dacff_1 ckacff_1 qacff_1 facff_1 0 acff_1
CQacff_1 qacff_1 0 5f
VFacssff_1 facssff_1 0 {vdd}
Xacssff_1 dacssff_1 ckacssff_1 qacssff_1 facssff_1 0 acssff_1
CQacssff_1 qacssff_1 0 5f

.if (part == 3)
* pin edges on whole ns: CLK with D equal to Q, D with CLK high and with CLK low
VCKtgff_1 cktgff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 0.99n {vdd} 1.01n 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0 8.99n 0 9.01n {vdd} 9.99n {vdd} 10.01n 0)
VCKacff_1 ckacff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 0.99n {vdd} 1.01n 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0 8.99n 0 9.01n {vdd} 9.99n {vdd} 10.01n 0)
VCKacssff_1 ckacssff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 0.99n {vdd} 1.01n 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0 8.99n 0 9.01n {vdd} 9.99n {vdd} 10.01n 0)
VDtgff_1 dtgff_1 0 PWL(0 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 5.99n 0 6.01n {vdd} 10.99n {vdd} 11.01n 0)
VDacff_1 dacff_1 0 PWL(0 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 5.99n 0 6.01n {vdd} 10.99n {vdd} 11.01n 0)
VDacssff_1 dacssff_1 0 PWL(0 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 5.99n 0 6.01n {vdd} 10.99n {vdd} 11.01n 0)
.else
* the four static states, 5 us each: !D CLK, !D !CLK, D CLK, D !CLK
VCKtgff_1 cktgff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 5.1u {vdd} {5.1u+ramp} 0 10.2u 0 {10.2u+ramp} {vdd} 15.2u {vdd} {15.2u+ramp} 0)
VCKacff_1 ckacff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 5.1u {vdd} {5.1u+ramp} 0 10.2u 0 {10.2u+ramp} {vdd} 15.2u {vdd} {15.2u+ramp} 0)
VCKacssff_1 ckacssff_1 0 PWL(0 0 0.09n 0 0.11n {vdd} 5.1u {vdd} {5.1u+ramp} 0 10.2u 0 {10.2u+ramp} {vdd} 15.2u {vdd} {15.2u+ramp} 0)
VDtgff_1 dtgff_1 0 PWL(0 0 10.1u 0 {10.1u+ramp} {vdd})
VDacff_1 dacff_1 0 PWL(0 0 10.1u 0 {10.1u+ramp} {vdd})
VDacssff_1 dacssff_1 0 PWL(0 0 10.1u 0 {10.1u+ramp} {vdd})
.endif
.endif

.control
set noinit
set wr_singlescale
set wr_vecnames
echo table flops > flops_table.txt
let ncopy = 6
let passes = 4

* timeline of part 1 (s): CLK rises at 0.1 ns to preset Q, falls at 0.6 ns and rises again at
* tclock; D settles 2 ns ahead for the reference and for hold
let tclock = 2.3e-9
let tsettled = tclock - 2e-9
let tbefore = tclock - 100e-12
let tstop = 3.3e-9
let tend = tstop - 10e-12
let ramp = 20e-12

* setup (hold 0) and hold (hold 1) of each D edge, a coarse pass and three finer ones each; the
* copies' D moves from dstart to dnew offset ps before CLK (setup) or 2 ns before CLK and back to
* dstart offset ps after it (hold), and Q must take dnew
let cellindex = 0
foreach cell tgff_1 acff_1 acssff_1
  let cellindex = cellindex + 1
  alterparam part=1
  alterparam cell=$&cellindex
  reset
  let supply = @vdd[dc]
  let half = supply/2
  let ta = tclock - ramp/2
  let tb = ta + ramp
  alter vclk pwl = [ 0 0 0.1e-9 0 0.12e-9 $&supply 0.6e-9 $&supply 0.62e-9 0 $&ta 0 $&tb $&supply ]
  foreach hold 0 1
    foreach up 1 0
      if $hold = 0
        set check = setup
        let base = -400
        let step = 400
      else
        set check = hold
        let base = -500
        let step = 180
      end
      if $up = 1
        set edge = rise
      else
        set edge = fall
      end
      let dstart = supply*($hold*$up + (1 - $hold)*(1 - $up))
      let dnew = supply - dstart
      let ta = tsettled - ramp/2
      let tb = tsettled + ramp/2
      alter vdr pwl = [ 0 $&dstart $&ta $&dstart $&tb $&dnew ]
      let low = -1e9
      let high = 1e9
      let pass = 1
      while pass <= passes
        let k = 0
        while k < ncopy
          let offset = base + k*step
          if $hold = 0
            let ta = tclock - offset*1e-12 - ramp/2
            let tb = ta + ramp
            alter vd$&k pwl = [ 0 $&dstart $&ta $&dstart $&tb $&dnew ]
          else
            let tc = tclock + offset*1e-12 - ramp/2
            let td = tc + ramp
            alter vd$&k pwl = [ 0 $&dstart $&ta $&dstart $&tb $&dnew $&tc $&dnew $&td $&dstart ]
          end
          let k = k + 1
        end
        tran 10p $&tstop 0 20p
        meas tran refdelay trig v(clk) val=$&half rise=2 targ v(qr) val=$&half cross=LAST > flops_meas.log
        let reference = refdelay*1e12
        echo reference $cell $check $edge $&pass $&reference >> flops_table.txt
        if pass = 1 & $hold = 0
          echo {$cell}_c2q_{$edge}_ps = $&reference
        end
        let k = 0
        while k < ncopy
          let offset = base + k*step
          meas tran qbefore find v(q$&k) at=$&tbefore > flops_meas.log
          meas tran qend find v(q$&k) at=$&tend > flops_meas.log
          let works = 0
          if abs(qend - dnew) <= 0.1*supply
            meas tran delay trig v(clk) val=$&half rise=2 targ v(q$&k) val=$&half cross=LAST > flops_meas.log
            let delayps = delay*1e12
            if delay <= 1.1*refdelay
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
        let pass = pass + 1
      end
    end
  end
end

* energy per cycle over 100 cycles from 4.5 ns, drivers included and bare drivers subtracted
alterparam part=2
reset
tran 100p 205n 0 100p
let from = 4.5e-9
let to = 204.5e-9
meas tran supply find v(f0tgff_1) at=$&from > flops_meas.log
echo window $&from $&to >> flops_table.txt
echo supply $&supply >> flops_table.txt
wrdata flops_energy_q.txt v(q0tgff_1) v(q10tgff_1) v(q100tgff_1) v(q0acff_1) v(q10acff_1) v(q100acff_1) v(q0acssff_1) v(q10acssff_1) v(q100acssff_1)
foreach activity 0 10 100
  meas tran bare integ i(vbare{$activity}) from=$&from to=$&to > flops_meas.log
  foreach cell tgff_1 acff_1 acssff_1
    meas tran flop integ i(vf{$activity}{$cell}) from=$&from to=$&to > flops_meas.log
    meas tran drivers integ i(vr{$activity}{$cell}) from=$&from to=$&to > flops_meas.log
    let energy = -supply*(flop + drivers - bare)/100*1e15
    if $activity = 10
      echo {$cell}_energy_fj = $&energy
    else
      echo {$cell}_energy{$activity}_fj = $&energy
    end
  end
end

* pin capacitance, charge over swing, each edge over 0.9 ns from the start of its ramp
alterparam part=3
reset
tran 10p 12n 0 20p
foreach cell tgff_1 acff_1 acssff_1
  meas tran supply find v(f{$cell}) at=1n > flops_meas.log
  meas tran rise0 integ i(vck{$cell}) from=1.99n to=2.9n > flops_meas.log
  meas tran rise1 integ i(vck{$cell}) from=8.99n to=9.9n > flops_meas.log
  meas tran fall0 integ i(vck{$cell}) from=0.99n to=1.9n > flops_meas.log
  meas tran fall1 integ i(vck{$cell}) from=7.99n to=8.9n > flops_meas.log
  let clkpin = (fall0 + fall1 - rise0 - rise1)/4/supply*1e15
  meas tran rise0 integ i(vd{$cell}) from=2.99n to=3.9n > flops_meas.log
  meas tran rise1 integ i(vd{$cell}) from=5.99n to=6.9n > flops_meas.log
  meas tran fall0 integ i(vd{$cell}) from=3.99n to=4.9n > flops_meas.log
  meas tran fall1 integ i(vd{$cell}) from=10.99n to=11.9n > flops_meas.log
  let dpin = (fall0 + fall1 - rise0 - rise1)/4/supply*1e15
  echo {$cell}_clk_pin_ff = $&clkpin
  echo {$cell}_d_pin_ff = $&dpin
end

* leakage: each state held 5 us and read over its last 2 us; trapezoidal steps ring over such
* holds by more than the leakage, so this part integrates with gear
alterparam part=4
reset
option method=gear
tran 1u 20.2u 0 1u
foreach cell tgff_1 acff_1 acssff_1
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
