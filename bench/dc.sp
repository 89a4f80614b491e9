* dc: whole circuit, DC grid of V1 x V2 in -100..100 mV; four-point gain and nonlinearity
* Hazard: a settled staircase, not a .dc sweep (which needs gmin stepping on the extracted blocks).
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
