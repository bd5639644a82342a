{#- ---------------------------------------------------------------------------
    energy.sp.j2    Energy per decision bench of the comparator
    --------------------------------------------------------------------------- -#}
{%- extends "decision.sp.j2" %}
{%- from "decision.sp.j2" import read, expect, void with context %}

{%- block title %}energy bench of the quantizer comparator{% endblock %}
{%- block description %}Supply and clock energy per decision at the application clock{% endblock %}

{%- block parameters %}
.csparam fclk   = {fclk}
{%- endblock %}

{%- block variables %}
let missed     = 0
let toggles    = 0
{%- endblock %}

{%- block measure %}

  * --------------------------------------------------------------------------
  * Energy over four periods at the application clock
  * --------------------------------------------------------------------------
  * Five decisions alternate at 1 mV either side of the trip point. The first
  * sets the latch, and the window holds the four after it. It starts a
  * quarter of the reset phase before the second rising edge.

  destroy all
  let clock   = 1/fclk
  let width   = clock/2 - 50p
  let shut    = clock/2 + tlow/2 + 1n - 50p
  alter @vclk[pulse] = [ 0 $&supply $&tlow 50p 50p $&width $&clock ]
  alter @vhold[pulse] = [ 1 0 $&opening 50p 50p $&shut $&clock ]

  * inputs change at each falling edge, while the switch is open
  let wave  = vector(18)
  let level = -1m
  let wave[1] = (trip + level)/2
  let step = 1
  while step lt 5
    let change = tlow + (step - 1)*clock + clock/2
    let wave[4*step - 2] = change
    let wave[4*step - 1] = (trip + level)/2
    let level = -level
    let wave[4*step] = change + 1n
    let wave[4*step + 1] = (trip + level)/2
    let step = step + 1
  end
  alter @vdiff[pwl] = [ $&wave ]

  let from  = tlow + clock - tlow/4
  let until = from + 4*clock
  let stop  = until + 100n
  tran 10p $&stop 0 $&tmax

  * each decision of the window read 1 ns before the clock falls
  let step = 1
  while step lt 5
    let tread = tlow + step*clock + clock/2 - 1n
    {{ read("tread") | indent(4) }}
    {{ expect("(step - 2*floor(step/2))") | indent(4) }}
    let step = step + 1
  end

  * one output toggle in each period of the window
  let above  = v(outp) gt half
  let points = length(above)
  let flips  = abs(above[1,points - 1] - above[0,points - 2])
  let later  = time[1,points - 1]
  let step = 0
  while step lt 4
    let begin  = from + step*clock
    let inside = (later gt begin)*(later le begin + clock)
    let count  = floor(mean(flips*inside)*(points - 1) + 0.5)
    if count ne 1
      let missed = missed + 1
    end
    let toggles = toggles + count
    let step = step + 1
  end

  * The charges are summed by the trapezoidal rule over the simulated
  * points. meas integ reads up to 20 % off at the coarse steps of the idle
  * phases. Each step's sum is exact for a capacitor under the trapezoidal
  * method, although the current rings from step to step in the idle phases,
  * so no sum may clip the current. The clock source counts as a driver from
  * vdd would, by the charge that it sends into clk from the middle of the
  * reset before each rising edge to the middle of the high phase after it.
  let earlier = time[0,points - 2]
  let window  = (earlier ge from)*(later le until)
  let current = i(vdd)
  let segment = (current[1,points - 1] + current[0,points - 2])*(later - earlier)/2
  let charge  = -mean(segment*window)*(points - 1)
  let current = i(vclk)
  let segment = (current[1,points - 1] + current[0,points - 2])*(later - earlier)/2
  let clocked = 0
  let step = 1
  while step lt 5
    let rise    = tlow + step*clock
    let rising  = (earlier ge rise - tlow/2)*(later le rise + clock/4)
    let clocked = clocked - mean(segment*rising)*(points - 1)
    let step = step + 1
  end
  let clock_fj  = 1e15*supply*clocked/4
  let energy_fj = 1e15*supply*(charge + clocked)/4
{%- endblock %}

{%- block checks %}
if (printing eq 1) and (missed gt 0)
  {{ void("missed_toggle", "the output did not toggle at every decision") | indent(2) }}
  let printing = 0
end
{%- endblock %}

{%- block figures %}
  echo "trip_mv = $&trip_mv"
  echo "toggles = $&toggles"
  echo "clock_fj = $&clock_fj"
  echo "energy_fj = $&energy_fj"
{%- endblock %}
