* core_dc: the drawn core alone (extracted), DC grid of V1 x V2 in -100..100 mV, 20 mV steps
* Prints gain (1/V), nl_pct (% of FS) and fs_mv through the post script meas/sqmeas.py dc, and at rest
* (V1 = V2 = 0) the servo's vs and the header drop vdd - vs that it asks for (drop_v, V; the cmfb's
* header needs >= 0.03 V) and the output common mode (ocm_v, V).
* The core is driven as the summer drives it and loaded as the cmfb and the outputs load it:
* - gates: gk = F0 + g*(+-V1 +-V2), signs of M1..M4 (+V1+V2), (-V1-V2), (+V1-V2), (-V1+V2), each
*   from an ideal source through the followers' output resistance 1/gm_f: 2.35 kOhm at tt, 1.93
*   (ff_cold) to 2.96 kOhm (ss_cold) over the five corners, measured once with a 1 kHz test current
*   into g1 on the summer block bench's set-up (summer and bias schematics, quad gates attached,
*   outputs held then at 0.18 V). At DC it carries only gate leakage, so the figure does not hang on
*   its value. F0 = 0.252 V (the gate level at tt, bench blk_summer); g = 0.46
*   a input (architecture, Budgets: 1/2 x 0.95 input attenuation x 0.97 follower gain).
* - vs: an ideal supply at vdd - 0.296 V (the header's drop at tt, bench op) plus a bench servo, a
*   VCVS of gain 1000 that moves vs, as the cmfb does through the header, so that the output common
*   mode sits at vcm, 0.116 V at tt (bench blk_bias); the differential output stays free.
* - vbl: a bench source at 0.771 V (the reference's vbl diode at tt, bench blk_bias).
* - each output: 1 pF and one sense device of the cmfb (pfet_01v8_lvt W=10 L=1, its source and well
*   its source on its own tail fed 4.7 uA, its n-well on vdd, its drain at 0.41 V, near the sense
*   diodes' level at tt).
* reltol 1e-5: the residuals are ~0.1 % of a 35 mV full scale; with ngspice's default (1e-3, ~1 mV
* on vs) the same deck read nl_pct 0.53 % for 0.46 % at tt, from up to 33 uV of solver error in Vout.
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
