dq_reach setup and clock-to-Q of {{ cell }} at {{ corner }} ({{ vdd }} V, {{ temp }} C)
* Rendered by hatch_sizer.study.dq_reach with one subcircuit per size vector, all run in
* this one ngspice process. The timeline, ramps, load and push-out follow the setup search of
* the flops bench. The copies of both D edges share one transient, and the table
* dq_reach_table.txt holds every reference and copy for hatch_sizer.flops to judge.

.lib cornerMOSlv.lib {{ library }}
.include {{ include }}
.temp {{ temp }}
.param vdd = {{ vdd }}
.param vector = 0

VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 1n 0)
VRISE drise 0 PWL(0 0 1n 0)
VFALL dfall 0 PWL(0 0 1n 0)
CQRISE qrise 0 5f
CQFALL qfall 0 5f
{% for k in range(copies) %}
VR{{ k }} dr{{ k }} 0 PWL(0 0 1n 0)
VF{{ k }} df{{ k }} 0 PWL(0 0 1n 0)
CQR{{ k }} qr{{ k }} 0 5f
CQF{{ k }} qf{{ k }} 0 5f
{% endfor %}

{% for name in subcircuits %}
.{{ "if" if loop.first else "elseif" }} (vector == {{ loop.index0 }})
XRISE drise clk qrise vdd 0 {{ name }}
XFALL dfall clk qfall vdd 0 {{ name }}
{% for k in range(copies) %}
XR{{ k }} dr{{ k }} clk qr{{ k }} vdd 0 {{ name }}
XF{{ k }} df{{ k }} clk qf{{ k }} vdd 0 {{ name }}
{% endfor %}
{% endfor %}
.endif

.control
set noinit
echo table dq_reach > {{ table }}
let ncopy = {{ copies }}
let passes = {{ passes }}

* CLK presets Q at 0.1 ns, falls at 0.6 ns and rises again at tclock
let tclock = 2.3e-9
let tsettled = tclock - 2e-9
let tbefore = tclock - 100e-12
let tstop = 3.3e-9
let tend = tstop - 10e-12
let ramp = 20e-12

foreach vector {{ range(subcircuits | length) | join(" ") }}
  alterparam vector = $vector
  reset
  let supply = @vdd[dc]
  let half = supply/2
  echo supply $vector $&supply >> {{ table }}
  let ta = tclock - ramp/2
  let tb = ta + ramp
  alter vclk pwl = [ 0 0 0.1e-9 0 0.12e-9 $&supply 0.6e-9 $&supply 0.62e-9 0 $&ta 0 $&tb $&supply ]

  * references settle 2 ns ahead of CLK
  let ta = tsettled - ramp/2
  let tb = tsettled + ramp/2
  alter vrise pwl = [ 0 0 $&ta 0 $&tb $&supply ]
  alter vfall pwl = [ 0 $&supply $&ta $&supply $&tb 0 ]
  let lowrise = -1e9
  let highrise = 1e9
  let lowfall = -1e9
  let highfall = 1e9
  let baserise = {{ base }}
  let basefall = {{ base }}
  let steprise = {{ step }}
  let stepfall = {{ step }}
  let pass = 1
  let open = 1
  while pass <= passes & open = 1
    let k = 0
    while k < ncopy
      let offset = baserise + k*steprise
      let ta = tclock - offset*1e-12 - ramp/2
      let tb = ta + ramp
      alter vr$&k pwl = [ 0 0 $&ta 0 $&tb $&supply ]
      let offset = basefall + k*stepfall
      let ta = tclock - offset*1e-12 - ramp/2
      let tb = ta + ramp
      alter vf$&k pwl = [ 0 $&supply $&ta $&supply $&tb 0 ]
      let k = k + 1
    end
    tran 10p $&tstop 0 20p

{% for edge, up in (("rise", 1), ("fall", 0)) %}
    let dstart = supply*{{ 1 - up }}
    let dnew = supply - dstart

    * a reference that does not switch on the CLK edge ends the vector, with none in the table
    meas tran qclock find v(q{{ edge }}) at=$&tclock > {{ meas }}
    meas tran qend find v(q{{ edge }}) at=$&tend > {{ meas }}
    if abs(qclock - dstart) <= 0.1*supply & abs(qend - dnew) <= 0.1*supply
      meas tran refdelay trig v(clk) val=$&half rise=2 targ v(q{{ edge }}) val=$&half cross=LAST > {{ meas }}
      let reference = refdelay*1e12
      echo reference $vector {{ edge }} $&pass $&reference >> {{ table }}
    else
      let refdelay = 0
      let open = 0
      echo reference $vector {{ edge }} $&pass none >> {{ table }}
    end

    let k = 0
    while k < ncopy & open = 1
      let offset = base{{ edge }} + k*step{{ edge }}
      meas tran qbefore find v(q{{ edge[0] }}$&k) at=$&tbefore > {{ meas }}
      meas tran qclock find v(q{{ edge[0] }}$&k) at=$&tclock > {{ meas }}
      meas tran qend find v(q{{ edge[0] }}$&k) at=$&tend > {{ meas }}
      let works = 0

      * Q still at its old value at the CLK midpoint, so its last crossing follows the trigger
      if abs(qclock - dstart) <= 0.1*supply & abs(qend - dnew) <= 0.1*supply
        meas tran delay trig v(clk) val=$&half rise=2 targ v(q{{ edge[0] }}$&k) val=$&half cross=LAST > {{ meas }}
        let delayps = delay*1e12
        if delay <= 1.1*refdelay
          let works = 1
        end
        echo copy $vector {{ edge }} $&pass $&k $&offset $&qbefore $&qend $&delayps >> {{ table }}
      else
        echo copy $vector {{ edge }} $&pass $&k $&offset $&qbefore $&qend none >> {{ table }}
      end
      if works = 1
        if offset < high{{ edge }}
          let high{{ edge }} = offset
        end
      else
        if offset > low{{ edge }}
          let low{{ edge }} = offset
        end
      end
      let k = k + 1
    end

{% endfor %}
    * the next pass spreads the copies evenly between the last failing and the first working offset
{% for edge in ("rise", "fall") %}
    if open = 1
      if low{{ edge }} < -1e8 | high{{ edge }} > 1e8 | low{{ edge }} >= high{{ edge }}
        echo unbracketed $vector {{ edge }} $&pass >> {{ table }}
        let open = 0
      else
        let step{{ edge }} = (high{{ edge }} - low{{ edge }})/(ncopy + 1)
        let base{{ edge }} = low{{ edge }} + step{{ edge }}
      end
    end
{% endfor %}
    let pass = pass + 1
  end
  destroy all
end
echo done >> {{ table }}
.endc
.end
