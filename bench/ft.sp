* ft: whole circuit with mismatch; feedthrough of each input with the other at zero, offset removed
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
* the row's limit, carried into the data file as a constant column
vftmax ftm 0 {ftmax}
rftmax ftm 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vv1 -0.1 0.1 0.1 vv2 -0.1 0.1 0.1
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let vout = v(outp) - v(outn)
let ftmax = v(ftm)
wrdata ft.txt v1 v2 vout ftmax
.endc
.end
