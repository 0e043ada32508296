* offset_model: a first-order hold with an injected output offset in place of sample_hold
.subckt sample_hold vdd vss vinp vinn voutp voutn fbp fbn vcm vcmi ph1 ph1e ph2 rst trim0 trim1 trim2 xp xn cmfb
+ gflipp gflipn gcmh gcmap gcman ibias
Rbias ibias vss 10k
* HOLD
* od relaxes towards the input plus vos through tau_ns while ph2 is high and is shorted while ph1 is high
Bdrv drv 0 v='(v(ph2) > 0.5*v(vdd)) ? v(vinp) - v(vinn) + vos : 0'
Rm drv od {tau_ns*1e3}
Cm od 0 1p
Bshort od 0 i='(v(ph1) > 0.5*v(vdd)) ? v(od) : 0'
Eoutp voutp 0 vol='0.9 + v(od)/2'
Eoutn voutn 0 vol='0.9 - v(od)/2'
.ends sample_hold
