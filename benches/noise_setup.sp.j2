* comparator noise, trip point, integration time and gain
* ----------------------------------------------------------------------------
* noise_setup.sp.j2    Trip point, integration time and gain for the noise bench
* ----------------------------------------------------------------------------
.include "{{ parameters }}"

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vclk clk 0 pulse(0 {vdd} {{ clock.rise }} {{ clock.edge }} {{ clock.edge }} {{ clock.width }} {{ clock.period }})
vsw sw 0 pulse(1 0 {{ clock.open }} {{ clock.edge }} {{ clock.edge }} {{ clock.open_width }} {{ clock.period }})
.model hold sw vt=0.5 vh=0 ron={{ ron }} roff=1e12

* bisection copy
vdiff diff 0 dc 0
ebp bp cm diff 0 0.5
ebn bn cm diff 0 -0.5
sbp bp bhp sw 0 hold
sbn bn bhn sw 0 hold
cbp bhp 0 {chold}
cbn bhn 0 {chold}
xbis bhp bhn clk bop bon vdd vss comparator
cbop bop 0 {cload}
cbon bon 0 {cload}

* timing copies, a decision of the other sign and then trip +/- delta
vtrip trip 0 dc 0
vup up trip pwl(0 {{ -prior }} {{ change }} {{ -prior }} {{ change + clock.edge }} {{ delta }})
vdn dn trip pwl(0 {{ prior }} {{ change }} {{ prior }} {{ change + clock.edge }} {{ -delta }})
{%- for copy in ("up", "dn") %}
e{{ copy }}p {{ copy }}p cm {{ copy }} 0 0.5
e{{ copy }}n {{ copy }}n cm {{ copy }} 0 -0.5
s{{ copy }}p {{ copy }}p {{ copy }}hp sw 0 hold
s{{ copy }}n {{ copy }}n {{ copy }}hn sw 0 hold
c{{ copy }}p {{ copy }}hp 0 {chold}
c{{ copy }}n {{ copy }}hn 0 {chold}
x{{ copy }} {{ copy }}hp {{ copy }}hn clk {{ copy }}op {{ copy }}on vdd vss comparator
c{{ copy }}op {{ copy }}op 0 {cload}
c{{ copy }}on {{ copy }}on 0 {cload}
{%- endfor %}

* latch input device alone, for abs(Vtp)
xvtp vtd vtg vdd vdd {{ pmos[1] }} {% for key, value in pmos[2].items() %}{{ key }}={{ value }} {% endfor %}
vtg vtg 0 {vdd/2}
vtd vtd 0 {vdd/2}

.control
op
let supply = v(vdd)
let vtp = abs(@m.xvtp.m{{ pmos[1] }}[vth])
print supply
print vtp
save bop bon

* bisection, each trial a single decision from the operating point
* Both outputs are printed, and the bench refuses a trial off its rails.
set lo = {{ low }}
set hi = {{ high }}
foreach level $lo $hi
  alter vdiff dc = $level
  tran 10p {{ stop }} 0 {{ trial_tmax }}
  meas tran outp_trial find v(bop) at={{ sample }}
  meas tran outn_trial find v(bon) at={{ sample }}
  echo "trial_level = $level"
  echo "trial_outp = $&outp_trial"
  echo "trial_outn = $&outn_trial"
end
repeat {{ halvings }}
  let middle = ($lo + $hi) / 2
  set level = "$&middle"
  alter vdiff dc = $level
  tran 10p {{ stop }} 0 {{ trial_tmax }}
  meas tran outp_trial find v(bop) at={{ sample }}
  meas tran outn_trial find v(bon) at={{ sample }}
  echo "trial_level = $level"
  echo "trial_outp = $&outp_trial"
  echo "trial_outn = $&outn_trial"
  if outp_trial > outn_trial
    set hi = "$level"
  else
    set lo = "$level"
  end
end
let trip = ($lo + $hi) / 2
set tripv = "$&trip"
echo "trip = $tripv"

* timing copies at the trip point
alter vtrip dc = $tripv
save clk xup.tail xup.dip xup.din xup.xp xup.xn xup.lp xup.ln upop upon
save xdn.tail xdn.dip xdn.din xdn.xp xdn.xn xdn.lp xdn.ln dnop dnon
tran 1p {{ stop_timing }} 0 {{ tmax }}
wrdata timing_up.txt v(clk) v(xup.tail) v(xup.dip) v(xup.din) v(xup.xp) v(xup.xn) v(xup.lp) v(xup.ln) v(upop) v(upon)
wrdata timing_dn.txt v(clk) v(xdn.tail) v(xdn.dip) v(xdn.din) v(xdn.xp) v(xdn.xn) v(xdn.lp) v(xdn.ln) v(dnop) v(dnon)
.endc
