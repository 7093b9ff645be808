* acff_1 study schematic writes under MOS mismatch at ss, fixed seeds
*
* Run it with run_deck.sh, which puts acff_1_study.sp beside it.

.lib cornerMOSlv.lib mos_ss_mismatch
.include acff_1_study.sp
.param vsup = 1.08
.temp 125

.param ramp = 20p
.param cload = 5f
.param mismatch = 0

vvdd vdd 0 {vsup}
vvss vss 0 0

* same stimulus as acff_1_write.sp
vclk clk 0 pwl(0 0 1n 0 '1n+ramp' {vsup})
vd1 d1 0 pwl(0 0 0.5n 0 '0.5n+ramp' {vsup})
vd0 d0 0 pwl(0 {vsup} 0.5n {vsup} '0.5n+ramp' 0)

xw1 d1 clk q1 vdd vss acff_1_study mm={mismatch}
xw0 d0 clk q0 vdd vss acff_1_study mm={mismatch}
cq1 q1 0 {cload}
cq0 q0 0 {cload}

.ic v(xw1.s)=0 v(xw1.sb)={vsup} v(xw0.s)={vsup} v(xw0.sb)=0

.control
set num_threads=1
let samples = 50
let seed_first = 1

* The marginal point grows both AC devices from the base width of 0.15 um in
* 0.01 um steps up to the last width that writes nominally. backoff5 and
* backoff10 are 0.05 and 0.10 um narrower, and minpass has the base AC
* devices with 0.15 um master pass devices.
foreach point 0 1 2 3 4

  * nominal writes, and for the marginal point the AC width search
  alterparam mismatch = 0
  if $point eq 0
    set sizing = base
    let width_step = 0
    let width_last = 0
  end
  if $point eq 1
    set sizing = marginal
    let width_step = 15
    let width_last = 71
  end
  if $point eq 2
    set sizing = backoff5
    let width_step = $marginal_step - 5
    let width_last = width_step
  end
  if $point eq 3
    set sizing = backoff10
    let width_step = $marginal_step - 10
    let width_last = width_step
  end
  if $point eq 4
    set sizing = minpass
    alterparam acff_1_study wp_write = 0.15u
    let width_step = 15
    let width_last = width_step
  end
  set width_ok = none
  set width_fail = none
  while width_step le width_last
    if width_step gt 0
      let width = width_step * 1e-8
      alterparam acff_1_study wn_ac = $&width
      alterparam acff_1_study wp_ac = $&width
    end
    reset
    tran 1p 2n
    let swing = v(vdd)[0]
    meas tran q1_start find v(q1) at=0.4n > /dev/null
    meas tran q1_end find v(q1) at=1.9n > /dev/null
    meas tran q0_start find v(q0) at=0.4n > /dev/null
    meas tran q0_end find v(q0) at=1.9n > /dev/null
    let ok = (q1_start lt 0.1 * swing) and (q1_end gt 0.9 * swing) and (q0_start gt 0.9 * swing) and (q0_end lt 0.1 * swing)
    meas tran mb1_edge find v(xw1.mb) at=0.99n > /dev/null
    meas tran m0_edge find v(xw0.m) at=0.99n > /dev/null
    set nominal_ok = "$&ok"
    set nominal_mb1_edge = "$&mb1_edge"
    set nominal_m0_edge = "$&m0_edge"
    if ok
      set pass_mb1_edge = "$&mb1_edge"
      set pass_m0_edge = "$&m0_edge"
      set width_ok = "$&width_step"
      let width_step = width_step + 1
    else
      set width_fail = "$&width_step"
      let width_step = width_last + 1
    end
    destroy all
  end

  * the search stops one step past the marginal width, so step back
  if $point eq 1
    set marginal_step = "$width_ok"
    let width = $width_ok * 1e-8
    alterparam acff_1_study wn_ac = $&width
    alterparam acff_1_study wp_ac = $&width
    let first_failing_um = $width_fail / 100
    echo "ac_width_um_first_failing = $&first_failing_um"
    set nominal_ok = 1
    set nominal_mb1_edge = "$pass_mb1_edge"
    set nominal_m0_edge = "$pass_m0_edge"
  end
  echo "nominal_write_ok_$sizing = $nominal_ok"
  echo "nominal_write1_mb_at_edge_v_$sizing = $nominal_mb1_edge"
  echo "nominal_write0_m_at_edge_v_$sizing = $nominal_m0_edge"
  if $point gt 0
    let width_um = $width_ok / 100
    echo "ac_width_um_$sizing = $&width_um"
  end

  * Monte Carlo. The kit draws mismatch when the netlist is read, so sample
  * k is drawn by setseed k and mc_source, and every sizing sees the same
  * normalised draws.
  alterparam mismatch = 1
  set fail_write1 = 0
  set fail_write0 = 0
  set fail_any = 0
  set bad_start = 0
  set worst_q1 = 10
  set worst_q0 = -10
  set failing = ""
  set delvto_low = 1
  set delvto_high = -1
  let seed = seed_first
  while seed lt seed_first + samples
    setseed $&seed
    mc_source
    tran 1p 2n
    let swing = v(vdd)[0]
    meas tran q1_start find v(q1) at=0.4n > /dev/null
    meas tran q1_end find v(q1) at=1.9n > /dev/null
    meas tran q0_start find v(q0) at=0.4n > /dev/null
    meas tran q0_end find v(q0) at=1.9n > /dev/null
    if (q1_start gt 0.1 * swing) or (q0_start lt 0.9 * swing)
      let count = $bad_start + 1
      set bad_start = "$&count"
    end
    let ok1 = q1_end gt 0.9 * swing
    let ok0 = q0_end lt 0.1 * swing
    if ok1 eq 0
      let count = $fail_write1 + 1
      set fail_write1 = "$&count"
    end
    if ok0 eq 0
      let count = $fail_write0 + 1
      set fail_write0 = "$&count"
    end
    if (ok1 eq 0) or (ok0 eq 0)
      let count = $fail_any + 1
      set fail_any = "$&count"
      set failing = "$failing $&seed"
    end
    let delvto = @n.xw1.xpw2.nsg13_lv_pmos[delvto]
    if delvto lt $delvto_low
      set delvto_low = "$&delvto"
    end
    if delvto gt $delvto_high
      set delvto_high = "$&delvto"
    end
    if q1_end lt $worst_q1
      set worst_q1 = "$&q1_end"
    end
    if q0_end gt $worst_q0
      set worst_q0 = "$&q0_end"
    end
    let seed = seed + 1
    destroy all
  end

  echo "samples_$sizing = $&samples"
  echo "fail_write1_$sizing = $fail_write1"
  echo "fail_write0_$sizing = $fail_write0"
  echo "fail_any_$sizing = $fail_any"
  echo "bad_start_$sizing = $bad_start"
  echo "worst_q_after_write1_v_$sizing = $worst_q1"
  echo "worst_q_after_write0_v_$sizing = $worst_q0"
  let delvto_low_mv = 1000 * $delvto_low
  let delvto_high_mv = 1000 * $delvto_high
  echo "xw1_xpw2_delvto_min_mv_$sizing = $&delvto_low_mv"
  echo "xw1_xpw2_delvto_max_mv_$sizing = $&delvto_high_mv"
  echo "failing seeds at $sizing sizes:$failing"
end
.endc
.end
