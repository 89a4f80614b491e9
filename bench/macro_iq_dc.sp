* macro_iq_dc: the drawn I/Q macro extracted (signoff/macro_iq.toml, C only), DC gain of each channel from four points
* Hazard: V3 = -V2 (xd3 swaps V2's halves): a carrier swapped reads a negative gain.
.include bench/drive.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3n in3p bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn 0 sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.control
set num_threads=1
dc vv1 -0.1 0.1 0.2 vv2 -0.1 0.1 0.2
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let v3 = -v2
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
if length(vouti) = 4
  let gain_i = mean(v1 * v2 * vouti) / (mean(v1 * v1) * mean(v2 * v2))
  let gain_q = mean(v1 * v3 * voutq) / (mean(v1 * v1) * mean(v3 * v3))
  print gain_i
  print gain_q
else
  echo "macro_iq_dc: the sweep gave a point count other than 4; no figure"
end
.endc
.end
