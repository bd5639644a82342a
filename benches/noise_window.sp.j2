* comparator noise, slowest decisions reversed at the window end
* ----------------------------------------------------------------------------
* noise_window.sp.j2    Decisions must not follow an input change after the window
* ----------------------------------------------------------------------------
.include "{{ parameters }}"

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vclk clk 0 pulse(0 {vdd} {{ clock.rise }} {{ clock.edge }} {{ clock.edge }} {{ clock.width }} {{ clock.period }})
vsw sw 0 pulse(1 0 {{ clock.open }} {{ clock.edge }} {{ clock.edge }} {{ clock.open_width }} {{ clock.period }})
.model hold sw vt=0.5 vh=0 ron={{ ron }} roff=1e12

* a decision of the other sign, then trip +/- delta, reversed at the window end
vtrip trip 0 dc {{ trip }}
{%- for copy, sign in (("up", 1), ("dn", -1)) %}
v{{ copy }} {{ copy }} trip pwl(0 {{ -sign * prior }} {{ clock.change }} {{ -sign * prior }} {{ clock.change + clock.edge }} {{ sign * delta }})
e{{ copy }}p {{ copy }}p cm {{ copy }} 0 0.5
e{{ copy }}n {{ copy }}n cm {{ copy }} 0 -0.5
s{{ copy }}p {{ copy }}p {{ copy }}hp sw 0 hold
s{{ copy }}n {{ copy }}n {{ copy }}hn sw 0 hold
c{{ copy }}p {{ copy }}hp 0 {chold}
c{{ copy }}n {{ copy }}hn 0 {chold}
vr{{ copy }}p {{ copy }}gp {{ copy }}hp pwl(0 0 {{ close }} 0 {{ close + clock.grid }} {{ -sign * reversal / 2 }})
vr{{ copy }}n {{ copy }}gn {{ copy }}hn pwl(0 0 {{ close }} 0 {{ close + clock.grid }} {{ sign * reversal / 2 }})
x{{ copy }} {{ copy }}gp {{ copy }}gn clk {{ copy }}op {{ copy }}on vdd vss comparator
c{{ copy }}op {{ copy }}op 0 {cload}
c{{ copy }}on {{ copy }}on 0 {cload}
{%- endfor %}

.control
save upop upon dnop dnon
tran {{ clock.period }} {{ stop }} 0 {{ tmax }}
{%- for copy in ("up", "dn") %}
meas tran {{ copy }}_outp find v({{ copy }}op) at={{ sample }}
meas tran {{ copy }}_outn find v({{ copy }}on) at={{ sample }}
{%- endfor %}
.endc
