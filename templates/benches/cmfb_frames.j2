{#- Clocks and read-out of cmfb_step: a start-up track with rst high, then frames of hold and track with zero
    input. ph1 and rst rise once the supply is up (wake_ns), so that their boosters start from a charged boost
    capacitor: raised with the supply, the rst switch's gate sat at 0.86 V at ss, -40 C and cmfb never reached
    vb_cm. Each disturbance raises rst and the output clamp from the track before one hold to the end of that
    hold, so C1 keeps the clamp level's charge when both fall. Times in ns at 50 % of each edge. -#}
{%- import "hold_frames.j2" as hold with context %}
{%- set hold_ns = 11.1 %}
{%- set track_ns = 1.2 %}
{%- set gap_ns = 0.1 %}
{%- set lead_ns = 0.1 %}
{%- set frame_ns = hold_ns + track_ns + 2 * gap_ns %}
{%- set startup = startup_ns | default(600) %}
{%- set first = 2 %}
{%- set settled = settled_frames | default(6) %}
{%- set order = disturbances | default([("low", 0.7), ("high", 1.1)]) %}
{%- set count = first + (settled + 1) * order | length %}
{%- set hold_ends = namespace(at=[]) %}
{%- for k in range(count) %}{% set hold_ends.at = hold_ends.at + [startup + gap_ns + hold_ns + k * frame_ns] %}{% endfor %}
{%- set ends = hold_ends.at %}

{%- set wake = wake_ns | default(2) %}
{%- set spans = namespace(ph1=[(wake, startup)], ph1e=[(wake, startup - lead_ns)], ph2=[], clamp=[], steps=[], reads=[]) %}
{%- for stop in ends %}
{%- set spans.ph2 = spans.ph2 + [(stop - hold_ns, stop)] %}
{%- set spans.ph1 = spans.ph1 + [(stop + gap_ns, stop + gap_ns + track_ns)] %}
{%- set spans.ph1e = spans.ph1e + [(stop + gap_ns, stop + gap_ns + track_ns - lead_ns)] %}
{%- endfor %}
{%- for name, level in order %}
{%- set k = first + loop.index0 * (settled + 1) %}
{%- set release = ends[k] + gap_ns / 2 %}
{%- set spans.clamp = spans.clamp + [(release - frame_ns, release)] %}
{%- set spans.steps = spans.steps + [(release - 1.5 * frame_ns, level)] %}
{%- set spans.reads = spans.reads + [(name, ends[k + 2], ends[k + settled])] %}
{%- endfor %}
{%- set end_ns = ends[-1] + gap_ns %}

{%- macro sources() -%}
* CLOCKS AND CLAMP
* 0 to 1 V logic levels: the bench switches' conductance, and the cell's clocks once scaled by v(vdd).
Vph1 ph1 0 {{ hold.pwl(spans.ph1) }}
Vph1e ph1e 0 {{ hold.pwl(spans.ph1e) }}
Vph2 ph2 0 {{ hold.pwl(spans.ph2) }}
Vrst rst 0 {{ hold.pwl([(wake, startup)] + spans.clamp) }}
Vclamp clamp 0 {{ hold.pwl(spans.clamp) }}
* the clamp's level moves half a frame before each disturbance, while the clamp is open
Vlevel level 0 pwl(0 {{ spans.steps[0][1] }}
{%- for time, level in spans.steps[1:] %} {{ hold.ns(time - 0.05) }} {{ spans.steps[loop.index0][1] }} {{ hold.ns(time) }} {{ level }}{% endfor %})
{%- endmacro %}

{#- A failed FIND leaves its vector undefined, so the lines that use it stop the run and no figure prints. -#}
{%- macro measures(step_ps, method, vocm=0.9, saved=()) -%}
save v(outp) v(outn){% for node in saved %} {{ node }}{% endfor %}
option method={{ method }}
tran {{ step_ps }}p {{ hold.ns(end_ns) }} 0 {{ step_ps }}p uic
let out_cm = (v(outp) + v(outn))/2
{%- for name, two, later in spans.reads %}
meas tran cm_{{ name }}_2f find out_cm at={{ hold.ns(two) }}
meas tran cm_{{ name }}_settled find out_cm at={{ hold.ns(later) }}
let cm_err_{{ name }}_2f_mv = 1e3*abs(cm_{{ name }}_2f - {{ vocm }})
let settled_{{ name }}_mv = 1e3*abs(cm_{{ name }}_settled - {{ vocm }})
{%- endfor %}
{%- set names = spans.reads | map("first") | list %}
* The worst of a and b is (a + b + |a - b|)/2. Every step takes a new name: a `let` whose right side is
* undefined keeps the old value, and a failed FIND must leave no figure behind.
let settled_0_mv = settled_{{ names[0] }}_mv
{%- for name in names[1:] %}
let settled_{{ loop.index }}_mv = (settled_{{ loop.index0 }}_mv + settled_{{ name }}_mv + abs(settled_{{ loop.index0 }}_mv - settled_{{ name }}_mv))/2
{%- endfor %}
let cm_err_settled_mv = settled_{{ names | length - 1 }}_mv
let worst_0_mv = cm_err_settled_mv
{%- for name in names %}
let worst_{{ loop.index }}_mv = (worst_{{ loop.index0 }}_mv + cm_err_{{ name }}_2f_mv + abs(worst_{{ loop.index0 }}_mv - cm_err_{{ name }}_2f_mv))/2
{%- endfor %}
let cm_err_mv = worst_{{ names | length }}_mv
print cm_err_mv
{%- for name in names %}
print cm_err_{{ name }}_2f_mv
{%- endfor %}
print cm_err_settled_mv
{%- endmacro %}
