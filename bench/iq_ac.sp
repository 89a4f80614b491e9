* iq_ac: I/Q top level, V2 = V3 = +100 mV DC, V1 small-signal swept; -3 dB bandwidth of each channel
* 1 pF on each output; meas/iqmeas.py ac from the 100 kHz level
.include bench/drive.inc
.include spice/sqdemod_iq.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 ac 1
vv2 a2 c dc 0.1
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3p in3n bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn 0 sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
wrdata iq_ac.txt vouti voutq
.endc
.end
