{#- ---------------------------------------------------------------------------
    kickback.sp.j2    Input kickback bench of the comparator
    --------------------------------------------------------------------------- -#}
{%- extends "decision.sp.j2" %}
{%- from "decision.sp.j2" import trial, read, expect with context %}

{%- block title %}kickback bench of the quantizer comparator{% endblock %}
{%- block description %}Disturbance of the held inputs by a decision{% endblock %}

{%- block parameters %}

* The window ends window_margin before the switch closes again, and the input
* loaded then differs by reload_step from the one decided. The self-test
* sets reload_step to show that the reload stays out of the window.
.param reload_step   = 0
.param window_margin = 1n
.csparam reload_step   = {reload_step}
.csparam window_margin = {window_margin}
{%- endblock %}

{%- block variables %}
let kicks      = vector(4)
let entry      = 0
let opened     = 0
let closing    = 0
let ending     = 0
let settled    = 0
{%- endblock %}

{%- block measure %}

  * --------------------------------------------------------------------------
  * Kickback at small and large inputs about the trip point
  * --------------------------------------------------------------------------
  * Each input is decided after one of the opposite sign, and the window runs
  * from the switch opening before the edge to just before it closes again.

  let edge    = 2*tlow + thigh
  let opened  = edge - 1n + 50p
  let closing = edge + thigh + tlow/2
  let ending  = closing - window_margin
  let settled = closing + 10n
  foreach input 1m -1m 200m -200m
    {{ trial("(trip - ($input))/2", "(trip + ($input))/2", "(trip + ($input) + reload_step)/2") | indent(4) }}
    {{ read("tread") | indent(4) }}
    {{ expect("($input gt 0)") | indent(4) }}

    let points = length(time)
    let index  = floor(mean(time le opened)*points + 0.5) - 1
    let inside = (time ge opened)*(time le ending)
    let kick_p = vecmax(abs(v(hp) - v(hp)[index])*inside)
    let kick_n = vecmax(abs(v(hn) - v(hn)[index])*inside)
    let kicks[entry] = 1000*kick_p
    if kick_n gt kick_p
      let kicks[entry] = 1000*kick_n
    end
    let entry = entry + 1
  end
{%- endblock %}

{%- block figures %}
  echo "trip_mv = $&trip_mv"
  let entry = 0
  while entry lt 4
    let kickback_mv = kicks[entry]
    echo "kickback_mv = $&kickback_mv"
    let entry = entry + 1
  end
{%- endblock %}
