* model_ac: the Verilog-A model's small-signal response, as bench/ac.sp drives the transistors
* Hazard: the model bench writes .temp, vdd and the .model card beside it; alone it has none.
.include bench/drive.inc
.include sqdemod_model.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 ac 1
vv2 a2 c dc 0.1
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
ndut vdd 0 in1p in1n in2p in2n outp outn 0 sqm
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
let vout = v(outp) - v(outn)
wrdata model_ac.txt vout
.endc
.end
