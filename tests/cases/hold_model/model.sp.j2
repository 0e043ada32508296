* hold_model: a first-order hold loop, out_d relaxing to the held input with time constant rm*cm
{% import "hold_frames.j2" as hold with context -%}
.param vin_cm=1.0 vfs={{ vfs }} vocm=0.9 rm=2k cm=1p
Vdd vdd 0 1.8
Rdd vdd 0 1.8k
{{ hold.sources() }}
Edrv drv 0 vol='v(vind)*v(ph2)'
Rm drv od {rm}
Cm od 0 {cm}
Bshort od 0 i=v(od)*v(ph1)
Eoutp outp 0 vol='vocm + v(od)/2'
Eoutn outn 0 vol='vocm - v(od)/2'
.control
{{ hold.measures(step_ps, "gear") }}
.endc
