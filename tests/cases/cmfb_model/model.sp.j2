* cmfb_model: a first-order CM loop, out_cm relaxing to 0.9 V with time constant rm*cm after each clamp
{% import "cmfb_frames.j2" as frames with context -%}
.param rm=30k cm=1p rclamp=10 goff=1e-12
Vocm vocm 0 0.9
Rm cm vocm {rm}
Cm cm 0 {cm}
{{ frames.sources() }}
Bclamp cm level i=(v(cm) - v(level))*(goff + v(clamp)/rclamp)
Eoutp outp 0 vol='v(cm)'
Eoutn outn 0 vol='v(cm)'
.control
{{ frames.measures(step_ps, "gear") }}
.endc
