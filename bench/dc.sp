* dc: whole circuit, DC grid of V1 x V2 in -100..100 mV; four-point gain and nonlinearity
* Prints gain (1/V) and nl_pct (% of FS) through the post script meas/sqmeas.py dc.
* vcmi: both inputs' common mode, 0.78 V (interface requirement); records sweep it with --at.
* dcstep: the grid's step, 5 mV (41 x 41 points): the fit residual's worst point lies inside the
* range, and a 20 mV grid read it ~1.3 times low (design notes, nonlinearity grid).
* The grid is a settled staircase, each point held tplat = 500 ns and read tdel = 25 ns before the
* next step (V1 up one row and down the next, V2 one step a row, so every step is one dcstep), not
* a .dc sweep: with the extracted blocks ngspice's DC sweep needs gmin stepping at ~70 % of the
* points (Newton cycles in the cmfb's DDA closed in the CM loop) and took ~7 to 13 minutes a
* corner; the staircase takes ~1.5 minutes. Each point settles 475 ns, ~5 loop time constants of the
* CM loop's slowest (unity gain 1.8 MHz at ss_cold), with reltol 1e-4: at the five corners the
* 1,681 points agree with the .dc sweep's within 0.31 uV (ss_cold), the nonlinearity within
* 0.0004 % of FS and the gain within 3 ppm (design notes, dc bench: gmin stepping).
.param vcmi=0.78
.param dcstep=0.005
.param tplat=500n tdel=25n
* points an axis, and the staircase's length: the last point is read at its end
.param npts={floor(0.2/dcstep+0.5)+1}
.param tstop={(npts*npts-1)*tplat}
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vc c 0 {vcmi}
* point k = floor((t - tdel)/tplat) + 1 (0 from the operating point); row = floor(k/npts),
* col = k - npts*row; V1 runs col up on even rows and down on odd ones
bv1 a1 c v = -0.1 + {dcstep} * ((floor((time - {tdel})/{tplat}) + 1) - {npts}*floor((floor((time - {tdel})/{tplat}) + 1)/{npts})
+ + (floor((floor((time - {tdel})/{tplat}) + 1)/{npts}) - 2*floor(floor((floor((time - {tdel})/{tplat}) + 1)/{npts})/2))
+ * ({npts} - 1 - 2*((floor((time - {tdel})/{tplat}) + 1) - {npts}*floor((floor((time - {tdel})/{tplat}) + 1)/{npts}))))
bv2 a2 c v = -0.1 + {dcstep} * floor((floor((time - {tdel})/{tplat}) + 1)/{npts})
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn 0 sqdemod
co1 outp 0 1p
co2 outn 0 1p
* the staircase's length as a node voltage, for the control block
vstop st 0 {tstop}
.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stp = v(st)
set stps = "$&stp"
* the record's points every tplat from 0 (linearize takes the tran's step, 500 ns); tdel is over the
* largest time step (20 ns), so the two time points around each reading lie on its plateau
tran 500n $stps 0 20n
linearize v(a1) v(a2) v(c) v(outp) v(outn)
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let vout = v(outp) - v(outn)
wrdata dc.txt v1 v2 vout
.endc
.end
