* blk_core: block bench of core (quad and triode loads), driven as the summer drives it
* Models, the corner and the cells come from signoff sim:
* signoff sim bench/crossings.toml blk_core --corner tt --schematic (`make blocks`).
* A tt bench: F0 and the header drop below are tt figures (at another corner vs would be wrong).
* Gates from ideal sources at the level F0 = 0.252 V (summer at tt, bench blk_summer) plus
* g*(+-V1 +-V2) with g = 0.46; vbl from the real bias block; vs from an ideal source 0.296 V under
* vdd (the header's drop at tt, bench op). Loaded by its next stage: 1 pF on each output plus the
* cmfb's sense pair, stood in for by its gate capacitance (~0.05 pF a side, small against 1 pF).
* Prints (echo "name = value"):
*   k_ma   curvature of one quad device's current against its gate, mA/V^2:
*          [I(F0+d) + I(F0-d) - 2 I(F0)] / d^2 / 4 from the vs current with all four gates moved
*          together by d = g*0.1 = 46 mV, outputs held at 0.116 V (the model's K, design review R6)
*   iq_ua  quad current a device at rest, outputs held at 0.116 V
*   rl_kohm small-signal load resistance at 0.116 V (quad current held, load alone)
*   gain   four-point Vout/(V1*V2) of the core alone at V1 = V2 = +-100 mV, outputs free, 1/V
*   voc_v  output common mode at rest, outputs free (no cmfb: set by vs and the loads)
*   fo_mhz output pole: -3 dB of Vout against V1 at V2 = 100 mV, outputs free
.param f0=0.252 gg=0.46
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vbl vcm bias
vvs vs 0 {vdd-0.296}
vu u 0 0
vx1 x1 0 dc 0 ac 1
vx2 x2 0 0
* gate k = F0 + u + g*(s1k*x1 + s2k*x2): signs of M1..M4 (+V1+V2), (-V1-V2), (+V1-V2), (-V1+V2)
bg1 g1 0 v = {f0} + v(u) + {gg}*( v(x1) + v(x2))
bg2 g2 0 v = {f0} + v(u) + {gg}*(-v(x1) - v(x2))
bg3 g3 0 v = {f0} + v(u) + {gg}*( v(x1) - v(x2))
bg4 g4 0 v = {f0} + v(u) + {gg}*(-v(x1) + v(x2))
xcore vs g1 g2 g3 g4 vbl outp outn 0 core
co1 outp 0 1.05p
co2 outn 0 1.05p
* output holders, switched in by resistance: 1 mOhm (held) or 1 TOhm (free)
vop hp 0 0.116
von hn 0 0.116
rhp hp outp r = {1e-3}
rhn hn outn r = {1e-3}
.control
set num_threads=1
* held outputs: K and the rest current
dc vu -0.046 0.046 0.046
let iq = -i(vvs)
let k = (iq[0] + iq[2] - 2*iq[1]) / (0.046^2) / 4 * 1e3
let iq0 = iq[1] / 4 * 1e6
echo "k_ma = $&k"
echo "iq_ua = $&iq0"
* load alone: current of the held output against its voltage, quad current unchanged
dc vop 0.106 0.126 0.02
let rl = 0.02 / (i(vop)[0] - i(vop)[1]) / 1e3
echo "rl_kohm = $&rl"
* free outputs
alter rhp = 1e12
alter rhn = 1e12
dc vx1 -0.1 0.1 0.2 vx2 -0.1 0.1 0.2
let vo = v(outp) - v(outn)
let gn = (vo[3] - vo[2] - vo[1] + vo[0]) / (4 * 0.01)
echo "gain = $&gn"
op
let voc = (v(outp) + v(outn)) / 2
echo "voc_v = $&voc"
alter vx2 dc = 0.1
ac dec 40 100k 1g
let mo = abs(v(outp) - v(outn))
let m3 = mo[0] / sqrt(2)
meas ac fo when mo=m3 fall=1
let fom = fo / 1e6
echo "fo_mhz = $&fom"
.endc
.end
