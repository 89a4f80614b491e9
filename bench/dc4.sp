* dc4: whole circuit, four-point DC gain at V1, V2 = +-100 mV (the dc bench's four corner points)
* Hazard: a .dc of four points; each may need gmin stepping (design notes, dc bench gmin stepping).
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn 0 sqdemod
co1 outp 0 1p
co2 outn 0 1p
.options reltol=1e-4
.control
set num_threads=1
dc vv1 -0.1 0.1 0.2 vv2 -0.1 0.1 0.2
let vo = v(outp) - v(outn)
if length(vo) = 4
  let gn = (vo[3] - vo[2] - vo[1] + vo[0]) / (4 * 0.01)
  echo "dc_gain = $&gn"
else
  echo "Error: dc4 grid has not 4 points"
end
.endc
.end
