* iq_wake: I/Q top level, wake-up from power-down with the 10 MHz carriers running; both channels
* V1, V2 and V3 at 100 mV in phase; pd falls at 1 us (10 ns edge); record to 31 us (meas/iqmeas.py wake)
.include bench/drive.inc
.include spice/sqdemod_iq.spice
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vc c 0 0.78
vv1 a1 c dc 0 sin(0 0.1 10meg 0 0 0)
vv2 a2 c dc 0 sin(0 0.1 10meg 0 0 0)
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3p in3n bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn pd sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.save v(outip) v(outin) v(outqp) v(outqn) v(pd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 31u 0 1n
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
let vpd = v(pd)
wrdata iq_wake.txt vouti voutq vpd
.endc
.end
