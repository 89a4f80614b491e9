* wake: wake-up from power-down with the 10 MHz carrier running, V1 and V2 at 100 mV in phase.
* pd is high from the start (the operating point is the power-down state) and falls at 1 us
* (10 ns edge); the record runs to 31 us. meas/sqmeas.py wake: each whole carrier period's mean of
* Vout from pd falling; settled = the mean over the last 5 us; t_wake_us = the end of the last
* period whose mean is outside +-1 % of settled, from pd falling (no value if that period lies in
* the settled window itself, or if the settled demodulated gain is under 1 /V: it never woke).
* Also writes the reference current (the diode MN1 of the bias block) for the datasheet's plot.
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vc c 0 0.78
vv1 a1 c dc 0 sin(0 0.1 10meg 0 0 0)
vv2 a2 c dc 0 sin(0 0.1 10meg 0 0 0)
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn pd sqdemod
co1 outp 0 1p
co2 outn 0 1p
.save v(outp) v(outn) v(pd) @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 31u 0 1n
let vout = v(outp) - v(outn)
let iref = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let vpd = v(pd)
wrdata wake.txt vout iref vpd
.endc
.end
