characterisation points of {{ cell }} at {{ corner }} ({{ vdd }} V, {{ temp }} C)
* Rendered by hatch_sizer.characterise.measure. Every point writes its waveforms to its own table.

.lib cornerMOSlv.lib {{ library }}
.include {{ include }}
.temp {{ temp }}

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}

xdut {{ ports }} {{ cell }}
{% for pin in outputs %}
c{{ pin }} {{ pin }} 0 1f
{% endfor %}

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{% for point in points %}

* {{ point.name }}
{% for pin, pwl in point.sources.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for pin, load in point.loads.items() %}
alter c{{ pin }} = {{ load }}
{% endfor %}
option method={{ point.method }}
tran {{ point.step }} {{ point.stop }}
wrdata {{ point.table }} {{ vectors }}
destroy all
{% endfor %}
.endc
.end
