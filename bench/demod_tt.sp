* demod_tt: whole circuit, 10 MHz carrier, long record: in phase, then the carrier at 90 deg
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
tran 0.5n 22u 0 0.5n
let vout = v(outp) - v(outn)
wrdata demod_i.txt vout
reset
alter @vv2[sin] = [ 0 0.1 10meg 0 0 90 ]
tran 0.5n 22u 0 0.5n
let vout = v(outp) - v(outn)
wrdata demod_q.txt vout
.endc
.end
