* opening_model: gates falling past their outputs at set times, through switch_track's opening and margin measures
{% import "switch_measures.j2" as measure -%}
{#- each gate falls linearly from 1.4 V over its output to 0.1 V under it, crossing 0.4 V over at its time;
    a time of none leaves the gate high -#}
{%- for label, out, at_ns in (("inu", 1.3, inu_ns), ("topu", 1.09, topu_ns), ("ind", 0.5, ind_ns), ("topd", 1.09, topd_ns)) %}
Vout{{ label }} out{{ label }} 0 {{ out }}
{%- if at_ns is none %}
Vg{{ label }} g{{ label }} 0 {{ '%.6g' % (out + 1.4) }}
{%- else %}
Vg{{ label }} g{{ label }} 0 pwl(0 {{ '%.6g' % (out + 1.4) }} {{ '%.6gn' % (at_ns - 0.1) }} {{ '%.6g' % (out + 1.4) }} {{ '%.6gn' % (at_ns + 0.05) }} {{ '%.6g' % (out - 0.1) }})
{%- endif %}
{%- endfor %}
.control
tran 1p 7n 0 1p
{%- for label, fall_ns in (("inu", 6), ("ind", 6), ("topu", 5.9), ("topd", 5.9)) %}
{{ measure.opening(label, "g" ~ label, "out" ~ label, fall_ns) }}
{%- endfor %}
{{ measure.open_margin((("up", "inu", "topu"), ("down", "ind", "topd"))) }}
print open_margin_ps
print open_margin_up_ps
print open_margin_down_ps
.endc
.end
