* demod: whole circuit demodulating a 10 MHz carrier; V1 and V2 at 100 mV, in phase
* gain = 2*mean(Vout)/(A1*A2) over whole periods after 20 periods of settling (meas/sqmeas.py demod).
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 sin(0 0.1 10meg 0 0 0)
vv2 a2 c dc 0 sin(0 0.1 10meg 0 0 0)
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn 0 sqdemod
co1 outp 0 1p
co2 outn 0 1p
.save v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 4u 0 0.5n
let vout = v(outp) - v(outn)
wrdata demod.txt vout
.endc
.end
