* macro_dc: the drawn macro (build/sqdemod.gds, signoff/macro.toml: the one cell sqdemod extracted
* with all the wiring between its blocks, C only), DC gain from four points.
* gain (1/V): the four-point figure of bench dc and meas/sqmeas.py dc (meas/README.md, dc),
*   [Vout(+,+) - Vout(+,-) - Vout(-,+) + Vout(-,-)] / (4 V1max V2max), Vout = V(outp) - V(outn),
* taken here from the four corners alone, V1 and V2 = +-100 mV: on that 2 x 2 grid it equals
*   mean(V1 V2 Vout) / (mean(V1^2) mean(V2^2)),
* which needs no point order (checked: exactly four points, else no figure). V1 and V2 are the
* amplitudes of each input's balanced halves, each line through 1 kOhm (bench/drive.inc, bal1k),
* common mode 0.78 V (interface requirement); pd tied low; 1 pF on each output, as bench dc.
* Four points, not bench dc's 41 x 41 grid: the row reads only the gain, and four points take
* seconds.
* No spice/summer_wells.spice: the part of the summer's well junctions that the extraction misses
* is a capacitance on internal nets (g1..g4 to vdd), which changes no DC figure.
.include bench/drive.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn 0 sqdemod
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
dc vv1 -0.1 0.1 0.2 vv2 -0.1 0.1 0.2
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let vout = v(outp) - v(outn)
if length(vout) = 4
  let gain = mean(v1 * v2 * vout) / (mean(v1 * v1) * mean(v2 * v2))
  print gain
else
  echo "macro_dc: the sweep gave a point count other than 4; no figure"
end
.endc
.end
