* cm_step_model: an output CM relaxing to a level that follows the input CM, in place of sample_hold
{% import "block_frames.j2" as block with context -%}
{%- set cases = [("setup", 0.0, 0.9, 0, frames.HOLD_NS)] %}
{%- for cm, tag in ((0.9, "09"), (1.0, "10"), (0.8, "08")) %}
{%- for k in range(2) %}
{%- set _ = cases.append(("cm" ~ tag ~ "_" ~ k, 0.0, cm, frames.TRACK_NS, frames.HOLD_NS)) %}
{%- endfor %}
{%- endfor %}
{%- set plan = schedule(cases) %}
.param kup={{ kup }} kdown={{ kdown }} vocm=0.9 rm={{ tau_ns }}k cm=1p
Vdd vdd 0 1.8
{{ block.sources(plan, frames.EDGE_NS) }}

* MODEL
Blevel level 0 v='vocm + (v(vincm) > vocm ? kup : kdown)*(v(vincm) - vocm)'
Rm level cm {rm}
Ccm cm 0 {cm}
Eoutp outp 0 vol='v(cm)'
Eoutn outn 0 vol='v(cm)'

.control
save v(outp) v(outn)
option method=gear
tran {{ step_ps }}p {{ block.ns(plan.end_ns) }} 0 {{ step_ps }}p
{{ block.cm_measures(plan, 0.9) }}
print cm_err_mv
.endc
