* comparator noise, decisions with windowed noise sources at the gates
* ----------------------------------------------------------------------------
* noise_count.sp.j2    Decisions at five input levels for the noise bench
* ----------------------------------------------------------------------------
.include "{{ parameters }}"

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vclk clk 0 pulse(0 {vdd} {{ clock.rise }} {{ clock.edge }} {{ clock.edge }} {{ clock.width }} {{ clock.period }})
vsw sw 0 pulse(1 0 {{ clock.open }} {{ clock.edge }} {{ clock.edge }} {{ clock.open_width }} {{ clock.period }})
.model hold sw vt=0.5 vh=0 ron={{ ron }} roff=1e12

* a breakpoint at every corner of the noise sources
vgrid grid 0 {{ grid }}
{% for level in levels %}
* input {{ loop.index0 }}, {{ "%.4f" | format(level * 1e3) }} mV
v{{ loop.index0 }}p s{{ loop.index0 }}p cm dc {{ level / 2 }}
v{{ loop.index0 }}n s{{ loop.index0 }}n cm dc {{ -level / 2 }}
s{{ loop.index0 }}p s{{ loop.index0 }}p h{{ loop.index0 }}p sw 0 hold
s{{ loop.index0 }}n s{{ loop.index0 }}n h{{ loop.index0 }}n sw 0 hold
c{{ loop.index0 }}p h{{ loop.index0 }}p 0 {chold}
c{{ loop.index0 }}n h{{ loop.index0 }}n 0 {chold}
bn{{ loop.index0 }}p g{{ loop.index0 }}p h{{ loop.index0 }}p {{ sources[loop.index0][0] }}
bn{{ loop.index0 }}n g{{ loop.index0 }}n h{{ loop.index0 }}n {{ sources[loop.index0][1] }}
x{{ loop.index0 }} g{{ loop.index0 }}p g{{ loop.index0 }}n clk o{{ loop.index0 }}p o{{ loop.index0 }}n vdd vss comparator
c{{ loop.index0 }}lp o{{ loop.index0 }}p 0 {cload}
c{{ loop.index0 }}ln o{{ loop.index0 }}n 0 {cload}
{% endfor %}
* outputs are kept once a period only, at the period boundary
.option interp

.control
save {% for level in levels %}o{{ loop.index0 }}p o{{ loop.index0 }}n {% endfor %}
tran {{ clock.period }} {{ stop }} 0 {{ tmax }}
wrdata decisions.txt {% for level in levels %}v(o{{ loop.index0 }}p) v(o{{ loop.index0 }}n) {% endfor %}
.endc
