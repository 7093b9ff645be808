write check of {{ cell }} at {{ corner }} ({{ vdd }} V, {{ temp }} C)
* Rendered by hatch_sizer.write, which fills in the cell and its port order,
* the corner and, for a sweep, the steps of swept_width in 0.01 um (one size
* of the cell).
*
* Each input change starts a 2 ns state, and Q is read 50 ps before the
* state ends. The first rising edge presets Q to 0, so that the write of 1
* is a real change. The figures are vdd_v and <point>_q_v, with _s<step>
* added in a sweep.
*
*  from   D  CLK  point       Q
*  0 ns   0   0
*  2 ns   0   1   (preset)
*  4 ns   0   0
*  6 ns   1   0   start_10    0
*  8 ns   1   1   write1_11   1
* 10 ns   0   1   hold1_01    1
* 12 ns   0   0   hold1_00    1
* 14 ns   1   0   hold1_10    1
* 16 ns   0   0   ready0_00   1
* 18 ns   0   1   write0_01   0
* 20 ns   1   1   hold0_11    0
* 22 ns   1   0   hold0_10    0
* 24 ns   0   0   hold0_00    0

.lib cornerMOSlv.lib {{ library }}
.include {{ include }}
.temp {{ temp }}

.param vsup = {{ vdd }}
.param cload = 5f
{% if steps %}
.param swept_width = {{ steps[0] / 100 }}u
{% endif %}

vvdd vdd 0 {vsup}
vvss vss 0 0
vclk clk 0 pwl(0 0
+ 2n 0 2.02n {vsup} 4n {vsup} 4.02n 0
+ 8n 0 8.02n {vsup} 12n {vsup} 12.02n 0
+ 18n 0 18.02n {vsup} 22n {vsup} 22.02n 0)
vd d 0 pwl(0 0
+ 6n 0 6.02n {vsup} 10n {vsup} 10.02n 0
+ 14n 0 14.02n {vsup} 16n {vsup} 16.02n 0
+ 20n 0 20.02n {vsup} 24n {vsup} 24.02n 0)

xdut {{ ports }} {{ cell }}
cq q 0 {cload}

.control
set num_threads=1
save v(q) v(vdd)

foreach step {{ steps | join(" ") if steps else "nominal" }}
{% if steps %}
  let width = $step * 1e-8
  alterparam swept_width = $&width
  reset
{% endif %}
  tran 5p 26n

  * meas prints its own line, which is kept out of the figures
  meas tran vdd_level find v(vdd) at=0.95n > /dev/null
  meas tran start_10 find v(q) at=7.95n > /dev/null
  meas tran write1_11 find v(q) at=9.95n > /dev/null
  meas tran hold1_01 find v(q) at=11.95n > /dev/null
  meas tran hold1_00 find v(q) at=13.95n > /dev/null
  meas tran hold1_10 find v(q) at=15.95n > /dev/null
  meas tran ready0_00 find v(q) at=17.95n > /dev/null
  meas tran write0_01 find v(q) at=19.95n > /dev/null
  meas tran hold0_11 find v(q) at=21.95n > /dev/null
  meas tran hold0_10 find v(q) at=23.95n > /dev/null
  meas tran hold0_00 find v(q) at=25.95n > /dev/null

  echo "vdd_v{{ suffix }} = $&vdd_level"
  echo "start_10_q_v{{ suffix }} = $&start_10"
  echo "write1_11_q_v{{ suffix }} = $&write1_11"
  echo "hold1_01_q_v{{ suffix }} = $&hold1_01"
  echo "hold1_00_q_v{{ suffix }} = $&hold1_00"
  echo "hold1_10_q_v{{ suffix }} = $&hold1_10"
  echo "ready0_00_q_v{{ suffix }} = $&ready0_00"
  echo "write0_01_q_v{{ suffix }} = $&write0_01"
  echo "hold0_11_q_v{{ suffix }} = $&hold0_11"
  echo "hold0_10_q_v{{ suffix }} = $&hold0_10"
  echo "hold0_00_q_v{{ suffix }} = $&hold0_00"
  destroy all
end
.endc
.end
