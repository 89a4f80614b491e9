* model_demod: the Verilog-A model (model/sqdemod.va) demodulating a 10 MHz carrier
* Driven as bench/demod.sp drives the transistors: V1 and V2 at 100 mV each, in phase, each line
* through 1 kOhm, 1 pF on each output. 220 carrier periods: 20 to settle, 200 averaged.
* The model bench (meas/modelbench.py) writes the corner's .temp and vdd and the .model card of
* the corner's parameters (sqm, in sqdemod_model.inc) beside it; ngspice loads the OSDI file.
* The model's power-down pin pd (its last port) is tied to ground: awake, as without the pin.
.include bench/drive.inc
.include sqdemod_model.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 sin(0 0.1 10meg 0 0 0)
vv2 a2 c dc 0 sin(0 0.1 10meg 0 0 0)
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
ndut vdd 0 in1p in1n in2p in2n outp outn 0 sqm
co1 outp 0 1p
co2 outn 0 1p
.save v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 22u 0 0.5n
let vout = v(outp) - v(outn)
wrdata model_demod.txt vout
.endc
.end
