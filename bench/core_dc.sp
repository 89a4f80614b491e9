* core_dc: the drawn core alone (extracted), DC grid of V1 x V2 in -100..100 mV, 20 mV steps
* Hazard: reltol 1e-5; at ngspice's default the nonlinearity reads 0.53 % for 0.46 % at tt.
.options reltol=1e-5
.param f0=0.252 gg=0.46 rf=2.35k vcmo=0.116 vblb=0.771
vv1 x1 0 0
vv2 x2 0 0
bs1 s1 0 v = {f0} + {gg}*( v(x1) + v(x2))
bs2 s2 0 v = {f0} + {gg}*(-v(x1) - v(x2))
bs3 s3 0 v = {f0} + {gg}*( v(x1) - v(x2))
bs4 s4 0 v = {f0} + {gg}*(-v(x1) + v(x2))
rf1 s1 g1 {rf}
rf2 s2 g2 {rf}
rf3 s3 g3 {rf}
rf4 s4 g4 {rf}
vbl vbl 0 {vblb}
vdd vdd 0 {vdd}
vvs0 vs0 0 {vdd-0.296}
vcmr cmr 0 {vcmo}
bcm cm 0 v = (v(outp) + v(outn)) / 2
esv vs vs0 cmr cm 1000
xdut vs g1 g2 g3 g4 vbl outp outn 0 core
co1 outp 0 1p
co2 outn 0 1p
xsp dsp outp tsp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xsn dsn outn tsn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
itp 0 tsp 4.7u
itn 0 tsn 4.7u
vdp dsp 0 0.41
vdn dsn 0 0.41
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vv1 -0.1 0.1 0.02 vv2 -0.1 0.1 0.02
let v1 = v(x1)
let v2 = v(x2)
let vout = v(outp) - v(outn)
wrdata core_dc.txt v1 v2 vout
op
let vsr = v(vs)
let drop = v(vdd) - v(vs)
let ocm = (v(outp) + v(outn)) / 2
echo "vs_v = $&vsr"
echo "drop_v = $&drop"
echo "ocm_v = $&ocm"
.endc
.end
