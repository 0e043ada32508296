* hold_step_model: a first-order hold in place of sample_hold, its gain error and time constant set by the input's sign
{% import "block_frames.j2" as block with context -%}
{%- set fs = 0.6 %}
{%- set long = 4 * frames.HOLD_NS %}
{%- set stretched = 2 * frames.TRACK_NS %}
{%- set cases = [("setup", -fs, 0.8, 0, frames.HOLD_NS)] %}
{%- for track, tag in ((frames.TRACK_NS, ""), (stretched, "s")) %}
{%- for cm, cm_tag in ((1.0, "10"), (0.8, "08")) %}
{%- set _ = cases.append(("p" ~ cm_tag ~ tag, fs, cm, track, long)) %}
{%- set _ = cases.append(("n" ~ cm_tag ~ tag, -fs, cm, track, long)) %}
{%- endfor %}
{%- endfor %}
{%- set _ = cases.append(("zero0", 0.0, 0.9, frames.TRACK_NS, frames.HOLD_NS)) %}
{%- set _ = cases.append(("zero", 0.0, 0.9, frames.TRACK_NS, frames.HOLD_NS)) %}
{%- set plan = schedule(cases) %}
.param gp={{ gp }} gn={{ gn }} vos={{ vos }} rp={{ taup_ns }}k rn={{ taun_ns }}k cm=1p gshort=1
Vdd vdd 0 1.8
Rdd vdd 0 1.8k
{{ block.sources(plan, frames.EDGE_NS) }}

* MODEL
* A zero input takes the positive side's gain and resistor.
Bdrv drv 0 v='v(ph2)*((1 - (v(vind) < 0 ? gn : gp))*v(vind) + vos)'
Bm drv od i='(v(drv) - v(od))/(v(vind) < 0 ? rn : rp)'
Cm od 0 {cm}
Bshort od 0 i='gshort*v(ph1)*v(od)'
Eoutp outp 0 vol='0.9 + v(od)/2'
Eoutn outn 0 vol='0.9 - v(od)/2'

.control
save v(outp) v(outn) i(vdd)
option method=gear
tran {{ step_ps }}p {{ block.ns(plan.end_ns) }} 0 {{ step_ps }}p
{{ block.hold_measures(plan, cases[1:-2] | map("first") | list, "zero") }}
print settle_err_mv
print full_scale_err_mv
print idd_ma
.endc
