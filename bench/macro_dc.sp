* macro_dc: the drawn macro (build/sqdemod.gds, signoff/macro.toml: the one cell sqdemod extracted
* Hazard: no spice/summer_wells.spice (the wells' part that extraction misses changes no DC figure).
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
