* model_demod_iq: two instances of the Verilog-A model (model/sqdemod.va) as the I/Q demodulator, 10 MHz carriers
* Hazard: the model bench writes .temp, vdd and the .model card beside it; alone it has none.
.include bench/drive.inc
.include sqdemod_model.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 sin(0 0.1 10meg 0 0 0)
vv2 a2 c dc 0 sin(0 0.1 10meg 0 0 0)
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3p in3n bal1k
ndut_i vdd 0 in1p in1n in2p in2n outip outin 0 sqm
ndut_q vdd 0 in1p in1n in3p in3n outqp outqn 0 sqm
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.save v(outip) v(outin) v(outqp) v(outqn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 22u 0 0.5n
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
wrdata model_demod_iq.txt vouti voutq
.endc
.end
