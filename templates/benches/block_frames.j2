{#- Clocks, input and read-out of sample_hold's benches, from a schedule of frames (tolerant_fold/frames.py). -#}

{%- macro ns(time) %}{{ '%.6gn' % time }}{% endmacro %}

{%- macro pwl(spans, edge) -%}
pwl(
{%- for start, stop in spans %}
{%- if start <= 0 %}0 1{% else %}{{ '0 0' if loop.first }} {{ ns(start - edge / 2) }} 0 {{ ns(start + edge / 2) }} 1{% endif %}
{{- ' ' ~ ns(stop - edge / 2) }} 1 {{ ns(stop + edge / 2) }} 0
{%- endfor %})
{%- endmacro %}

{%- macro steps(points, edge) -%}
pwl(0 {{ '%.6g' % points[0][1] }}
{%- for time, level in points[1:] %} {{ ns(time - edge / 2) }} {{ '%.6g' % points[loop.index0][1] }} {{ ns(time + edge / 2) }} {{ '%.6g' % level }}{% endfor %})
{%- endmacro %}

{#- The clocks are 0 to 1 V logic levels; the cell's clock ports take them scaled by v(vdd). dc: each clock's level
    in an operating point outside the transient (op, ac), where a bench holds a phase static. -#}
{%- macro sources(plan, edge, dc=None) -%}
* CLOCKS AND INPUT
{%- for clock in ("ph1", "ph1e", "ph2", "rst") %}
V{{ clock }} {{ clock }} 0 {{ 'dc %g ' % dc[clock] if dc }}{{ pwl(plan.spans(clock), edge) }}
E{{ clock }} ck_{{ clock }} 0 vol='v(vdd)*v({{ clock }})'
{%- endfor %}
{%- set vind, vincm = [], [] %}
{%- for time, difference, common in plan.inputs() %}{% set _ = vind.append((time, difference)) %}{% set _ = vincm.append((time, common)) %}{% endfor %}
Vind vind 0 {{ 'dc %g ' % vind[0][1] if dc }}{{ steps(vind, edge) }}
Vincm vincm 0 {{ 'dc %g ' % vincm[0][1] if dc }}{{ steps(vincm, edge) }}
Einp vinp 0 vol='v(vincm) + v(vind)/2'
Einn vinn 0 vol='v(vincm) - v(vind)/2'
{%- endmacro %}

{#- worst(out, names): out takes the greatest of the vectors name_mv. The worst of a and b is (a + b + |a - b|)/2.
    Every step takes a new name: a `let` whose right side is undefined keeps the old value, and a failed FIND
    must leave no figure behind. -#}
{%- macro worst(out, names) -%}
let {{ out }}_0 = {{ names[0] }}
{%- for name in names[1:] %}
let {{ out }}_{{ loop.index }} = ({{ out }}_{{ loop.index0 }} + {{ name }} + abs({{ out }}_{{ loop.index0 }} - {{ name }}))/2
{%- endfor %}
let {{ out }} = {{ out }}_{{ names | length - 1 }}
{%- endmacro %}

{#- hold_step: each full-scale frame read HOLD_NS into its hold against the end of the same hold (its final), the
    full-scale check against the zero-input frame's held output, and the supply current over that frame. Every
    hold is read with ph2 still high, so that the edge moves none of the reads. -#}
{%- macro hold_measures(plan, full_scale, zero) -%}
let outd = v(outp) - v(outn)
{%- set z = plan.frame(zero) %}
meas tran vd_{{ z.name }} find outd at={{ ns(z.final_ns) }}
{%- for name in full_scale %}
{%- set f = plan.frame(name) %}
meas tran vd_{{ f.name }} find outd at={{ ns(f.read_ns) }}
meas tran final_{{ f.name }} find outd at={{ ns(f.final_ns) }}
let settle_{{ f.name }}_mv = 1e3*abs(vd_{{ f.name }} - final_{{ f.name }})
let fs_{{ f.name }}_mv = 1e3*abs(final_{{ f.name }} - ({{ '%.6g' % f.vind }}) - vd_{{ z.name }})
{%- endfor %}
{%- set settles = [] %}{% set checks = [] %}
{%- for name in full_scale %}{% set _ = settles.append("settle_" ~ name ~ "_mv") %}{% set _ = checks.append("fs_" ~ name ~ "_mv") %}{% endfor %}
{{ worst("settle_err_mv", settles) }}
{{ worst("full_scale_err_mv", checks) }}
meas tran idd_a avg i(vdd) from={{ ns(z.start - plan.gap_ns / 2) }} to={{ ns(z.hold_end + plan.gap_ns / 2) }}
let idd_ma = -1e3*idd_a
{%- endmacro %}

{#- cm_step: the output CM at the end of every hold after the set-up frame. -#}
{%- macro cm_measures(plan, vocm) -%}
let out_cm = (v(outp) + v(outn))/2
{%- set errors = [] %}
{%- for f in plan.frames[1:] %}
meas tran cm_{{ f.name }} find out_cm at={{ ns(f.hold_end) }}
let cm_{{ f.name }}_mv = 1e3*abs(cm_{{ f.name }} - {{ vocm }})
{%- set _ = errors.append("cm_" ~ f.name ~ "_mv") %}
{%- endfor %}
{{ worst("cm_err_mv", errors) }}
{%- endmacro %}
