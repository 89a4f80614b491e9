* model_dc_surface: the Verilog-A model's DC transfer surface, V1 and V2 in -100..+100 mV, 5 mV steps
* Hazard: meas/records.py writes .temp, vdd and vcmi after this title line; alone it has none.
.include bench/drive.inc
.include sqdemod_model.inc
vdd vdd 0 {vdd}
vc c 0 {vcmi}
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
ndut vdd 0 in1p in1n in2p in2n outp outn 0 sqm
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vv1 -0.1 0.1 0.005 vv2 -0.1 0.1 0.005
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let vout = v(outp) - v(outn)
wrdata dc_surface.txt v1 v2 vout
.endc
.end
