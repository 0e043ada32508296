* loop_gain_model: a two-pole differential stage with flip-around feedback in place of sample_hold
.subckt sample_hold vdd vss vinp vinn voutp voutn fbp fbn vcm vcmi ph1 ph1e ph2 rst trim0 trim1 trim2 xp xn cmfb
+ gflipp gflipn gcmh gcmap gcman ibias
* STAGE, XP INVERTING
Ep1 ap 0 vol='-a/2*(v(xp) - v(xn))'
Rp1 ap bp 1k
Cp1 bp 0 {c1}
Ep2 cp 0 bp 0 1
Rp2 cp dp 1k
Cp2 dp 0 {c2}
Ep3 ep 0 vol='v(dp) + v(cmo)'
Rpo ep voutp {ro}
En1 an 0 vol='a/2*(v(xp) - v(xn))'
Rn1 an bn 1k
Cn1 bn 0 {c1}
En2 cn 0 bn 0 1
Rn2 cn dn 1k
Cn2 dn 0 {c2}
En3 en 0 vol='v(dn) + v(cmo)'
Rno en voutn {ro}

* OUTPUT COMMON MODE
Ecmo cmo 0 vol='0.9 - (v(cmfb) - 0.7)'
Vcmi0 cmi 0 0.7
Rcmi cmi cmfb 1meg

Rbias ibias vss 10k

* FLIP-AROUND FEEDBACK
* each flip resistor conducts gflip (v(gate) - vtflip), so a gate left at 0 V opens the loop
Bfp fbp fbpi i='gflip*max(v(gflipp) - vtflip, 1e-6)*(v(fbp) - v(fbpi))'
Csp fbpi xp {cs}
Cxp xp 0 {cx}
Bfn fbn fbni i='gflip*max(v(gflipn) - vtflip, 1e-6)*(v(fbn) - v(fbni))'
Csn fbni xn {cs}
Cxn xn 0 {cx}

* FLIP GATES, HIGH IN HOLD
Egp gsp 0 vol='v(ph2) > 0.5*v(vdd) ? gate_p : 0'
Rgp gsp gflipp 1meg
Egn gsn 0 vol='v(ph2) > 0.5*v(vdd) ? gate_n : 0'
Rgn gsn gflipn 1meg

* SC_CMFB'S HOLD GATES, HIGH IN HOLD; no part of the loop
Egh gsh 0 vol='v(ph2) > 0.5*v(vdd) ? gate_cmh : 0'
Rgh gsh gcmh 1meg
Egap gsap 0 vol='v(ph2) > 0.5*v(vdd) ? gate_cmap : 0'
Rgap gsap gcmap 1meg
Egan gsan 0 vol='v(ph2) > 0.5*v(vdd) ? gate_cman : 0'
Rgan gsan gcman 1meg
.ends sample_hold
