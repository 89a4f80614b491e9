* blk_bias: block bench of bias (beta-multiplier reference, vbn vbp vbl vcm)
* Hazard: schematic only (--schematic): a device probe reads the start-up device MS3's threshold.
vsup vsup 0 DC {vdd} PWL(0 0 10u {vdd})
* 0 V sense source: supply current of the bias block only (the loads hang on vsup / ideal sources)
vmeas vsup vdd 0
xbias vdd 0 0 pdb vbn vbp vbl vcm bias

* vbn load: 4 follower sinks nfet_01v8_lvt W=248 L=1.5 in 10 fingers, drains at 0.2 V; sink 1 sensed by vsk1
vsk sk 0 0.2
vsk1 sk sk1 0
xk1 sk1 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=248 nf=10 ad=35.96 as=43.15 pd=250.9 ps=301.08
xk2 sk vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=248 nf=10 ad=35.96 as=43.15 pd=250.9 ps=301.08
xk3 sk vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=248 nf=10 ad=35.96 as=43.15 pd=250.9 ps=301.08
xk4 sk vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=248 nf=10 ad=35.96 as=43.15 pd=250.9 ps=301.08

* vbp load: the two cmfb tails pfet_01v8_lvt W=8 L=1 into a 0.7 V node
vtl tl 0 0.7
xt tl vbp vsup vsup sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 tl vbp vsup vsup sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbl load: the core's triode loads, two fingers nfet_01v8_lvt W=8 L=4 a side, drains held at
* vcm (the output common mode the cmfb sets); side 1 carries the ac sense source for rl_kohm
eld ld0 0 vcm 0 1
vac ld ld0 DC 0 AC 1
xl1a ld vbl 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1b ld vbl 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2a ld0 vbl 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2b ld0 vbl 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm load: two cmfb PMOS gates, ~20 fF
ccm vcm 0 20f

.control
set num_threads=1
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbl_v = v(vbl)
let vcm_v = v(vcm)
let i_sink_ua = i(vsk1)*1e6
let ibias_ua = i(vmeas)*1e6
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbl_v = $&vbl_v"
echo "vcm_v = $&vcm_v"
echo "i_sink_ua = $&i_sink_ua"
* ibias_ua: supply current of the bias block from the operating point
echo "ibias_ua = $&ibias_ua"
* su_mv: the start-up sense node at rest; su_margin_mv: how far it sits below the threshold of the
* start-up device MS3 (its gate), from the device's own vth at this operating point
let su_mv = 1000*v(xbias.su)
let su_margin_mv = 1000*@m.xbias.xms3.msky130_fd_pr__nfet_01v8_lvt[vth] - su_mv
echo "su_mv = $&su_mv"
echo "su_margin_mv = $&su_margin_mv"
* rl_kohm: small-signal Vds/Id of load 1 at Vds = vcm, gate vbl (1 V ac on its drain)
ac lin 1 1k 1k
let rl_kohm = -1/real(i(vac))/1000
echo "rl_kohm = $&rl_kohm"
* start-up: vdd ramp 0 -> {vdd} in 10 us from a zero initial state, record to 100 us;
* i_final_ua = mean supply current of the block over 90..100 us;
* t_ready_us = last time the current is outside +-10 % of i_final_ua (from the ramp start);
* no t_ready_us line if the reference did not start (i_final_ua < 5 uA)
tran 20n 100u
meas tran ifin avg i(vmeas) from=90u to=100u
let i_final_ua = ifin*1e6
* ripple_pct: peak-to-peak of the block's current over 90..100 us against its mean (a start-up
* that does not let go shows here as a relaxation of the reference, tens of percent)
meas tran imx max i(vmeas) from=90u to=100u
meas tran imn min i(vmeas) from=90u to=100u
let ripple_pct = 100*abs(imx - imn)/abs(ifin)
echo "ripple_pct = $&ripple_pct"
let bad = abs(i(vmeas)-ifin) gt 0.1*abs(ifin)
let t_ready_us = vecmax(bad*time)*1e6
echo "i_final_ua = $&i_final_ua"
if i_final_ua > 5
  echo "t_ready_us = $&t_ready_us"
else
  echo "start-up: reference did not start"
end
.endc
.end
