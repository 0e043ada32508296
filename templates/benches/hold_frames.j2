{#- Clocks, input and read-out of the hold transients: a start-up track, then -FS, +FS (read at ph2's fall), -FS
    and +FS again with a hold four times as long, the final value of the same history. Times in ns at 50 % of
    each edge; linear edges of 62.5 ps are 50 ps from 10 to 90 %.
    From the operating point the start-up track is one frame, rst high in its first half. A cold start (cold)
    takes 600 ns: fc_ota's vbp (the gates of M3, M4 and MB5, some 14 pF) charges from MB1's 20 uA, and
    extracted at ss_1v62_m40 settle_err_mv moves by 29 mV from a 400 ns start-up to a 600 ns one, and by
    0.002 mV from 600 to 900 ns. -#}
{%- set edge = 0.0625 %}
{%- set hold_ns = 11.1 %}
{%- set track_ns = 1.2 %}
{%- set gap_ns = 0.1 %}
{%- set lead_ns = 0.1 %}
{%- set startup_ns = startup_track_ns | default(600 if cold | default(false) else 2 * 6.2) %}
{%- set rst_ns = 6.2 %}
{%- set frames = namespace(t=0.0, ph1=[], ph1e=[], ph2=[], vind=[], read_ns=0.0, final_ns=0.0) %}
{%- for sign, hold in ((-1, hold_ns), (1, hold_ns), (-1, hold_ns), (1, 4 * hold_ns)) %}
{%- set start = frames.t %}
{%- set stop = start + (startup_ns if loop.first else track_ns) %}
{%- set frames.ph1 = frames.ph1 + [(start, stop)] %}
{%- set frames.ph1e = frames.ph1e + [(start, stop - lead_ns)] %}
{%- set frames.ph2 = frames.ph2 + [(stop + gap_ns, stop + gap_ns + hold)] %}
{%- set frames.vind = frames.vind + [(start - gap_ns / 2, sign)] %}
{%- set frames.t = stop + 2 * gap_ns + hold %}
{%- if loop.index == 2 %}{% set frames.read_ns = stop + gap_ns + hold %}{% endif %}
{%- if loop.last %}{% set frames.final_ns = stop + gap_ns + hold %}{% endif %}
{%- endfor %}

{%- macro ns(time) %}{{ '%.6gn' % time }}{% endmacro %}

{%- macro level(sign) %}{{ '{vfs}' if sign > 0 else '{-vfs}' }}{% endmacro %}

{%- macro pwl(spans) -%}
pwl(
{%- for start, stop in spans %}
{%- if start <= 0 %}0 1{% else %}{{ '0 0' if loop.first }} {{ ns(start - edge / 2) }} 0 {{ ns(start + edge / 2) }} 1{% endif %}
{{- ' ' ~ ns(stop - edge / 2) }} 1 {{ ns(stop + edge / 2) }} 0
{%- endfor %})
{%- endmacro %}

{%- macro sources() -%}
* CLOCKS AND INPUT
* The clocks are 0 to 1 V logic levels that set the switches' conductance, not supplies.
Vph1 ph1 0 {{ pwl(frames.ph1) }}
Vph1e ph1e 0 {{ pwl(frames.ph1e) }}
Vph2 ph2 0 {{ pwl(frames.ph2) }}
Vrst rst 0 {{ pwl([(0, rst_ns)]) }}
Vind vind 0 pwl(
{%- for time, sign in frames.vind %}
{%- if time <= 0 %}0 {{ level(sign) }}{% else %} {{ ns(time - edge / 2) }} {{ level(-sign) }} {{ ns(time + edge / 2) }} {{ level(sign) }}{% endif %}
{%- endfor %})
Einp vinp 0 vol='vin_cm + v(vind)/2'
Einn vinn 0 vol='vin_cm - v(vind)/2'
{%- endmacro %}

{#- Both reads fall at the 50 % point of ph2's fall, so the flip switch's opening moves them alike. A failed
    measure leaves its vector undefined, and the lines that use it stop the run instead of printing a number. -#}
{%- macro measures(step_ps, method) -%}
save v(outp) v(outn) i(vdd)
option method={{ method }}
tran {{ step_ps }}p {{ ns(frames.final_ns + gap_ns) }} 0 {{ step_ps }}p{{ ' uic' if cold | default(false) }}
let outd = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn))/2
meas tran hold_vd find outd at={{ ns(frames.read_ns) }}
meas tran final_vd find outd at={{ ns(frames.final_ns) }}
meas tran final_cm_v find out_cm at={{ ns(frames.final_ns) }}
meas tran idd_a avg i(vdd) from={{ ns(frames.read_ns - 12.5) }} to={{ ns(frames.read_ns) }}
let settle_err_mv = 1e3*abs(hold_vd - final_vd)
let idd_ma = -1e3*idd_a
let sim_ns = 1e9*time[length(time) - 1]
print settle_err_mv
print idd_ma
print sim_ns
{%- endmacro %}
