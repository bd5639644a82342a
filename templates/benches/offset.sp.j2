{#- ---------------------------------------------------------------------------
    offset.sp.j2    Offset and hysteresis bench of the comparator
    --------------------------------------------------------------------------- -#}
{%- extends "decision.sp.j2" %}

{%- block title %}offset bench of the quantizer comparator{% endblock %}
{%- block description %}Offset and hysteresis by two bisections{% endblock %}

{%- block figures %}
  let offset_mv     = 1000*trip
  let hysteresis_mv = 1000*(trips[1] - trips[0])
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
{%- endblock %}
