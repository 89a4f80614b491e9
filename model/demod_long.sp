* model_demod_long: the Verilog-A model (model/sqdemod.va) demodulating a 10 MHz carrier, long record
* Hazard: meas/records.py writes .temp, vdd, tstop and tmax after this title line; alone it has none.
.include bench/drive.inc
.include sqdemod_model.inc
.csparam tstop={tstop}
.csparam tmax={tmax}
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
tran $&tmax $&tstop 0 $&tmax
let vout = v(outp) - v(outn)
wrdata demod_long.txt vout
.endc
.end
