* idd: whole circuit, quiescent supply current from a transient, inputs at their common mode
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn 0 sqdemod
co1 outp 0 1p
co2 outn 0 1p
.save i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 40u
let idd = -i(vdd)
wrdata idd.txt idd
.endc
.end
