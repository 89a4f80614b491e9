* iq_dc: I/Q top level, DC grid of V1 x V2 in -100..100 mV with V3 = -V2; gain and nonlinearity of each channel
* Hazard: V3 is V2 with its halves swapped (xd3), so a Q channel fed from the in-phase carrier reads -G.
.param vcmi=0.78
.param dcstep=0.005
.param tplat=500n tdel=25n
.param npts={floor(0.2/dcstep+0.5)+1}
.param tstop={(npts*npts-1)*tplat}
.include bench/drive.inc
.include spice/sqdemod_iq.spice
vdd vdd 0 {vdd}
vc c 0 {vcmi}
bv1 a1 c v = -0.1 + {dcstep} * ((floor((time - {tdel})/{tplat}) + 1) - {npts}*floor((floor((time - {tdel})/{tplat}) + 1)/{npts})
+ + (floor((floor((time - {tdel})/{tplat}) + 1)/{npts}) - 2*floor(floor((floor((time - {tdel})/{tplat}) + 1)/{npts})/2))
+ * ({npts} - 1 - 2*((floor((time - {tdel})/{tplat}) + 1) - {npts}*floor((floor((time - {tdel})/{tplat}) + 1)/{npts}))))
bv2 a2 c v = -0.1 + {dcstep} * floor((floor((time - {tdel})/{tplat}) + 1)/{npts})
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3n in3p bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn 0 sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
vstop st 0 {tstop}
.options reltol=1e-4
.save v(st) v(a1) v(a2) v(c) v(outip) v(outin) v(outqp) v(outqn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stp = v(st)
set stps = "$&stp"
tran 500n $stps 0 20n
linearize v(a1) v(a2) v(c) v(outip) v(outin) v(outqp) v(outqn)
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let v3 = -v2
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
wrdata iq_dc.txt v1 v2 v3 vouti voutq
.endc
.end
