* blk_core: block bench of core (quad and triode loads), driven as the summer drives it
* Hazard: vs comes from a bench servo (gain 300), not the cmfb; the defaults below are tt's.
.param f0=0.252 gg=0.465
.include bench/drive.inc
vdd vdd 0 {vdd}
xbias vdd 0 0 pdb vbn vbp vbl vcm bias
* the deck's parameters as node voltages, for the control block
vpf pf 0 {f0}
vpg pg 0 {gg}
* bench servo on vs, through a 0 V ammeter (the quad's current)
vvsb vsb 0 {vdd-0.3}
bocm ocm 0 v = (v(outp) + v(outn)) / 2
evs vs vsb vcm ocm 300
vmq vs vsq 0
vu u 0 0
vx1 x1 0 dc 0 ac 1
vx2 x2 0 0
* gate k = f0 + u + gg*(s1k*x1 + s2k*x2): signs of M1..M4 (+V1+V2), (-V1-V2), (+V1-V2), (-V1+V2)
bg1 g1 0 v = {f0} + v(u) + {gg}*( v(x1) + v(x2))
bg2 g2 0 v = {f0} + v(u) + {gg}*(-v(x1) - v(x2))
bg3 g3 0 v = {f0} + v(u) + {gg}*( v(x1) - v(x2))
bg4 g4 0 v = {f0} + v(u) + {gg}*(-v(x1) + v(x2))
xcore vsq g1 g2 g3 g4 vbl outp outn 0 core
co1 outp 0 1p
co2 outn 0 1p
xcmfb vdd 0 0 pdb outp outn vcm vbp vsc cmfb
evsc vsc 0 vs 0 1
* output holders at vcm (+ vdp on outp), switched in by resistance: 1 mOhm held, 1 TOhm free
vdp hq 0 0
ehp hp hq vcm 0 1
ehn hn 0 vcm 0 1
rhp hp outp r = {1e12}
rhn hn outn r = {1e12}
.control
set num_threads=1
* rest, servo on, outputs free
op
let vs0 = v(vs)
let vcmr = v(vcm)
let voc = (v(outp) + v(outn)) / 2
let ggv = v(pg)
let ud = ggv * 0.1
echo "vs_v = $&vs0"
echo "vcm_v = $&vcmr"
echo "voc_v = $&voc"
echo "ud_v = $&ud"
* figures kept as strings: vectors live in their plot, which the next analysis replaces
set vs0s = "$&vs0"
set uds = "$&ud"
* 3 x 3 grid at V = -0.1, 0, 0.1 (vx1 the inner sweep): gain, offset, feedthrough
dc vx1 -0.1 0.1 0.1 vx2 -0.1 0.1 0.1
let vo = v(outp) - v(outn)
if length(vo) = 9
  let gn = (vo[8] - vo[6] - vo[2] + vo[0]) / (4 * 0.01)
  let vos = vo[4] * 1e3
  let ft1 = (vo[5] - vo[3]) / 0.2
  let ft2 = (vo[7] - vo[1]) / 0.2
  echo "gain = $&gn"
  echo "vos_mv = $&vos"
  echo "ft1_v = $&ft1"
  echo "ft2_v = $&ft2"
else
  echo "Error: blk_core grid has not 9 points"
end
* vs held at rest, outputs held at vcm: the device law against a common gate move u
alter evs gain = 0
alter vvsb dc = $vs0s
alter rhp = 1e-3
alter rhn = 1e-3
let ud = $uds
let ulo = -2 * ud
let uhi = 2 * ud + ud / 8
let ust = ud / 4
dc vu $&ulo $&uhi $&ust
let iq = i(vmq) / 4
if length(iq) = 17
  let k = 0
  while k < 17
    let ik = iq[k] * 1e6
    if k < 10
      echo "iq_ua_0$&k = $&ik"
    else
      echo "iq_ua_$&k = $&ik"
    end
    let k = k + 1
  end
  let kc = (iq[12] + iq[4] - 2 * iq[8]) / ($uds^2) * 1e3
  let iq0 = iq[8] * 1e6
  echo "k_ma = $&kc"
  echo "iq_ua = $&iq0"
else
  echo "Error: blk_core gate sweep has not 17 points"
end
* the held outp moved by +-10 mV: output resistance a side, quad current held
dc vdp -0.01 0.01 0.02
let rl = 0.02 / (i(vdp)[0] - i(vdp)[1]) / 1e3
echo "rl_kohm = $&rl"
* output pole: servo back on, outputs free, V2 at 100 mV
alter evs gain = 300
alter rhp = 1e12
alter rhn = 1e12
alter vx2 dc = 0.1
ac dec 40 100k 1g
let mo = abs(v(outp) - v(outn))
let m3 = mo[0] / sqrt(2)
meas ac fo when mo=m3 fall=1
let fom = fo / 1e6
echo "fo_mhz = $&fom"
.endc
.end
