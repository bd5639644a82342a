{#- ---------------------------------------------------------------------------
    delay.sp.j2    Clock to output delay bench of the comparator
    --------------------------------------------------------------------------- -#}
{%- extends "decision.sp.j2" %}
{%- from "decision.sp.j2" import trial, read, expect with context %}

{%- set edges = (("outp_rise", "outp", "rise"), ("outn_fall", "outn", "fall"),
                 ("outp_fall", "outp", "fall"), ("outn_rise", "outn", "rise")) %}

{%- block title %}delay bench of the quantizer comparator{% endblock %}
{%- block description %}Clock to output delay at 1 mV overdrive{% endblock %}

{%- block variables %}
let start      = 0
let delays     = vector(4)
{%- endblock %}

{%- block measure %}

  * --------------------------------------------------------------------------
  * Delay of both outputs either side of the trip point
  * --------------------------------------------------------------------------
  * Each output is timed to its last crossing of half the supply before the
  * read, so the settled edge counts and not a glitch before it.

  let start = 2*tlow + thigh - 1n
  foreach sign 1 -1
    if (valid eq 1) and (stopped eq 0) and (wrong eq 0)
      {{ trial("(trip - ($sign)*0.1)/2", "(trip + ($sign)*1m)/2") | indent(6) }}
      {{ read("tread") | indent(6) }}
      {{ expect("($sign gt 0)") | indent(6) }}
      if (valid eq 1) and (stopped eq 0) and (wrong eq 0)
        if $sign gt 0
          {%- for name, output, sense in edges[:2] %}
          meas tran {{ name }} trig v(clk) val=$&half td=$&start rise=1 targ v({{ output }}) val=$&half td=$&start {{ sense }}=last > /dev/null
          let delays[{{ loop.index0 }}] = {{ name }}
          {%- endfor %}
        else
          {%- for name, output, sense in edges[2:] %}
          meas tran {{ name }} trig v(clk) val=$&half td=$&start rise=1 targ v({{ output }}) val=$&half td=$&start {{ sense }}=last > /dev/null
          let delays[{{ loop.index0 + 2 }}] = {{ name }}
          {%- endfor %}
        end
      end
    end
  end
{%- endblock %}

{%- block figures %}
  echo "trip_mv = $&trip_mv"
  {%- for name, output, sense in edges %}
  let delay_ns = 1e9*delays[{{ loop.index0 }}]
  echo "delay_ns = $&delay_ns"
  {%- endfor %}
{%- endblock %}
