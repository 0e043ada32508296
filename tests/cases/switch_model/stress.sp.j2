* stress_model: one nfet whose terminals are driven to known peaks, through switch_track's stress measure
{% import "switch_measures.j2" as measure -%}
.subckt one d g s
Xm d g s 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends one
Vd d 0 pwl(0 0 0.9n 0 1n {{ d }} 1.1n 0)
Vg g 0 pwl(0 0 2.9n 0 3n {{ g }} 3.1n 0)
Vs s 0 pwl(0 0 4.9n 0 5n {{ s }} 5.1n 0)
Xone d g s one
.control
tran 10p 7n
let worst_v = 0
{{ measure.stress("one", terms, "worst_v") }}
print worst_v
.endc
.end
