* model_dc_surface: the Verilog-A model's DC transfer surface, V1 and V2 in -100..+100 mV, 5 mV steps
* 41 x 41 points (V2 the outer sweep), each line through 1 kOhm, 1 pF loads, as bench/dc.sp drives
* the transistors (whose grid, 20 mV steps, is a subset of this one). meas/records.py writes after
* this title line the corner's .temp and vdd and the inputs' common mode `.param vcmi=...`, and
* runs it in a folder holding the corner's .model card (sqm, sqdemod_model.inc) and the .spiceinit
* that loads the OSDI file. Writes dc_surface.txt (v1, v2, vout) for meas/sqmeas.py's dc_figures.
* The model's power-down pin pd (its last port) is tied to ground: awake, as without the pin.
.include bench/drive.inc
.include sqdemod_model.inc
vdd vdd 0 {vdd}
vc c 0 {vcmi}
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
ndut vdd 0 in1p in1n in2p in2n outp outn 0 sqm
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vv1 -0.1 0.1 0.005 vv2 -0.1 0.1 0.005
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let vout = v(outp) - v(outn)
wrdata dc_surface.txt v1 v2 vout
.endc
.end
