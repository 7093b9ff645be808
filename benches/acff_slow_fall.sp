* acff_1 study schematic holds Q through slow falling CLK edges
*
* Run it with run_deck.sh, which puts corner.sp and acff_1_study.sp beside it.

.include corner.sp
.include acff_1_study.sp

.param ramp = 20p
.param cload = 5f
.param fall_ps = 20

vvdd vdd 0 {vsup}
vvss vss 0 0

* D changes under a high CLK, then CLK falls rail to rail in fall_ps
vclk clk 0 pwl(0 0 1n 0 '1n+ramp' {vsup} 3n {vsup} '3n+fall_ps*1p' 0)
vd0 d0 0 pwl(0 0 2n 0 '2n+ramp' {vsup})
vd1 d1 0 pwl(0 {vsup} 2n {vsup} '2n+ramp' 0)

* xq0 holds Q = 0, xq1 holds Q = 1
xq0 d0 clk q0 vdd vss acff_1_study
xq1 d1 clk q1 vdd vss acff_1_study
cq0 q0 0 {cload}
cq1 q1 0 {cload}

.control
set num_threads=1

* base sizes, then the widest single-finger pass devices
foreach strong 0 1
  if $strong eq 1
    set tag = "_strongpass"
    alterparam acff_1_study wp_write = 1.07u
    alterparam acff_1_study wn_transfer = 0.71u
  else
    set tag = "_base"
  end
  set fails = 0

  foreach fall 20 100 300 1000 3000 10000 30000
    alterparam fall_ps = $fall
    reset
    let tstop = 5e-9 + $fall * 1e-12
    tran 1p $&tstop 0 2p
    let swing = v(vdd)[0]

    * held levels: xq0 has Q = 0, s = 0, sb = 1, and xq1 the opposite
    * meas prints its own line, which is kept out of the figures
    meas tran q0_before max v(q0) from=2n to=3n > /dev/null
    meas tran q0_after max v(q0) from=3n to=$&tstop > /dev/null
    meas tran s0_after max v(xq0.s) from=3n to=$&tstop > /dev/null
    meas tran sb0_after min v(xq0.sb) from=3n to=$&tstop > /dev/null
    meas tran m0_end find v(xq0.m) at=$&tstop > /dev/null
    meas tran q1_before min v(q1) from=2n to=3n > /dev/null
    meas tran q1_after min v(q1) from=3n to=$&tstop > /dev/null
    meas tran s1_after min v(xq1.s) from=3n to=$&tstop > /dev/null
    meas tran sb1_after max v(xq1.sb) from=3n to=$&tstop > /dev/null
    meas tran m1_end find v(xq1.m) at=$&tstop > /dev/null
    let half = swing / 2
    meas tran m0_mid when v(xq0.m)=$&half rise=1 td=3n > /dev/null
    meas tran m1_mid when v(xq1.m)=$&half fall=1 td=3n > /dev/null
    meas tran clk_m0_mid find v(clk) at=$&m0_mid > /dev/null
    meas tran clk_m1_mid find v(clk) at=$&m1_mid > /dev/null

    let q0_before_mv = 1000 * q0_before
    let q0_q_mv = 1000 * q0_after
    let q0_s_mv = 1000 * s0_after
    let q0_sb_mv = 1000 * (swing - sb0_after)
    let q0_q_pct = 100 * q0_after / swing
    let q0_holds = q0_q_pct lt 10
    let q1_before_mv = 1000 * (swing - q1_before)
    let q1_q_mv = 1000 * (swing - q1_after)
    let q1_s_mv = 1000 * (swing - s1_after)
    let q1_sb_mv = 1000 * sb1_after
    let q1_q_pct = 100 * (swing - q1_after) / swing
    let q1_holds = q1_q_pct lt 10
    let fails_now = $fails + (1 - q0_holds) + (1 - q1_holds)
    set fails = "$&fails_now"

    if $fall eq 20
      echo "q0_before_edge_mv$tag = $&q0_before_mv"
      echo "q1_before_edge_mv$tag = $&q1_before_mv"
    end
    echo "q0_q_mv_fall$fall$tag = $&q0_q_mv"
    echo "q0_q_pct_fall$fall$tag = $&q0_q_pct"
    echo "q0_s_mv_fall$fall$tag = $&q0_s_mv"
    echo "q0_sb_mv_fall$fall$tag = $&q0_sb_mv"
    echo "q0_m_end_v_fall$fall$tag = $&m0_end"
    echo "q0_holds_fall$fall$tag = $&q0_holds"
    echo "q0_clk_v_at_m_mid_fall$fall$tag = $&clk_m0_mid"
    echo "q1_q_mv_fall$fall$tag = $&q1_q_mv"
    echo "q1_q_pct_fall$fall$tag = $&q1_q_pct"
    echo "q1_s_mv_fall$fall$tag = $&q1_s_mv"
    echo "q1_sb_mv_fall$fall$tag = $&q1_sb_mv"
    echo "q1_m_end_v_fall$fall$tag = $&m1_end"
    echo "q1_holds_fall$fall$tag = $&q1_holds"
    echo "q1_clk_v_at_m_mid_fall$fall$tag = $&clk_m1_mid"
    destroy all
  end

  echo "failing_cases$tag = $fails"
end
.endc
.end
