* model_dc4: the Verilog-A model's four-point DC gain, as bench blk_core measures the core's
* Hazard: the model bench writes .temp, vdd and the .model card beside it; alone it has none.
.include bench/drive.inc
.include sqdemod_model.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0
vv2 a2 c dc 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
ndut vdd 0 in1p in1n in2p in2n outp outn 0 sqm
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
dc vv1 -0.1 0.1 0.1 vv2 -0.1 0.1 0.1
let vo = v(outp) - v(outn)
if length(vo) = 9
  let gn = (vo[8] - vo[6] - vo[2] + vo[0]) / (4 * 0.01)
  echo "model_dc_gain = $&gn"
else
  echo "Error: model_dc4 grid has not 9 points"
end
.endc
.end
