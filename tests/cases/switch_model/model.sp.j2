* switch_model: an ideal resistor switched by ck into a capacitor, through switch_track's measures
{% import "switch_measures.j2" as measure -%}
.param r={{ r }} c={{ c }} vfrom={{ vfrom }} vto={{ vto }}
Vto to 0 {vto}
Vm to sw 0
Vck ck 0 pwl(0 0 3.96875n 0 4.03125n 1 5.96875n 1 6.03125n 0)
Vpre pre 0 pwl(0 1 3.76875n 1 3.83125n 0)
Vfrom from 0 {vfrom}
Bsw sw out i=(v(sw) - v(out))*(1e-12 + v(ck)/r)
Bpre out from i=(v(out) - v(from))*(1e-12 + v(pre)/10)
C1 out 0 {c}
Iprobe out 0 pwl(0 0 5.175n 0 5.225n 100u)
.control
tran 1p 7n 0 1p
{{ measure.settle("model", "abs(v(out) - v(to))", 4) }}
{{ measure.vi("model", "to", "out", "vm", 5.15, 5.8) }}
let tau_ps = 1e12*tau_model
print tau_ps
print ron_model
.endc
.end
