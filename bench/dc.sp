* dc: whole circuit, DC grid of V1 x V2 in -100..100 mV; four-point gain and nonlinearity
* Prints gain (1/V) and nl_pct (% of FS) through the post script meas/sqmeas.py dc.
* vcmi: both inputs' common mode, 0.78 V (interface requirement); records sweep it with --at.
* dcstep: the grid's step, 5 mV (41 x 41 points): the fit residual's worst point lies inside the
* range, and a 20 mV grid read it ~1.3 times low (design notes, nonlinearity grid).
.param vcmi=0.78
.param dcstep=0.005
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vc c 0 {vcmi}
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn 0 sqdemod
co1 outp 0 1p
co2 outn 0 1p
* the grid's step as a node voltage, for the control block
vstep st 0 {dcstep}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stp = v(st)
set stps = "$&stp"
dc vv1 -0.1 0.1 $stps vv2 -0.1 0.1 $stps
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let vout = v(outp) - v(outn)
wrdata dc.txt v1 v2 vout
.endc
.end
