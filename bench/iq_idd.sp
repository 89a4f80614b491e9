* iq_idd: I/Q top level, quiescent supply current from a transient, inputs at their common mode
* mean over 30..40 us (meas/sqmeas.py idd)
.include bench/drive.inc
.include spice/sqdemod_iq.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3p in3n bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn 0 sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.save i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 40u
let idd = -i(vdd)
wrdata iq_idd.txt idd
.endc
.end
