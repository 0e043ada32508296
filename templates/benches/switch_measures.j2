{#- Measures of switch_track, shared with tests/cases/switch_model. Times in ns. A failed measure leaves its
    vector undefined, and the lines that use it stop the run instead of printing a number. -#}

{#- tau of an error's fall from 20 to 2 mV after the close -#}
{%- macro settle(label, error, close_ns) -%}
let e_{{ label }} = {{ error }}
meas tran t20_{{ label }} when e_{{ label }}=20m fall=1 td={{ close_ns }}n
meas tran t2_{{ label }} when e_{{ label }}=2m fall=1 td={{ close_ns }}n
let tau_{{ label }} = (t2_{{ label }} - t20_{{ label }})/ln(10)
{%- endmacro %}

{#- Ron as the change of the voltage across over the change of the meter's current, across a probe step -#}
{%- macro vi(label, plus, minus, meter, before_ns, read_ns) -%}
let across_{{ label }} = v({{ plus }}) - v({{ minus }})
meas tran va0_{{ label }} find across_{{ label }} at={{ before_ns }}n
meas tran va1_{{ label }} find across_{{ label }} at={{ read_ns }}n
meas tran ia0_{{ label }} find i({{ meter }}) at={{ before_ns }}n
meas tran ia1_{{ label }} find i({{ meter }}) at={{ read_ns }}n
let ron_{{ label }} = abs((va1_{{ label }} - va0_{{ label }})/(ia1_{{ label }} - ia0_{{ label }}))
{%- endmacro %}

{#- worst |Vgs|, |Vgd|, |Vds| of each transistor of one instance; terms from benches.stress_terms -#}
{%- macro stress(label, terms, total) -%}
{%- for device, pair in terms %}
let stress_{{ label }}_{{ device }}_v = max(max(vecmax(abs({{ pair[0] }})), vecmax(abs({{ pair[1] }}))), vecmax(abs({{ pair[2] }})))
let {{ total }} = max({{ total }}, stress_{{ label }}_{{ device }}_v)
{%- endfor %}
{%- endmacro %}

{#- when a switch opens: its gate within 0.4 V of its output, the first time after after_ns -#}
{%- macro opening(label, gate, out, after_ns) -%}
let over_{{ label }} = v({{ gate }}) - v({{ out }})
meas tran open_{{ label }} when over_{{ label }}=0.4 fall=1 td={{ after_ns }}n
{%- endmacro %}

{#- the input switch's opening less the top-plate switch's in ps, a level each (level, input, top), and the least
    in one expression, so that one failed opening leaves it undefined -#}
{%- macro open_margin(levels) -%}
{%- set least = namespace(expression="open_margin_" ~ levels[-1][0] ~ "_ps") %}
{%- for level, input, top in levels[:-1] | reverse %}
{%- set least.expression = "min(open_margin_" ~ level ~ "_ps, " ~ least.expression ~ ")" %}
{%- endfor %}
{%- for level, input, top in levels -%}
let open_margin_{{ level }}_ps = 1e12*(open_{{ input }} - open_{{ top }})
{% endfor -%}
let open_margin_ps = {{ least.expression }}
{%- endmacro %}
