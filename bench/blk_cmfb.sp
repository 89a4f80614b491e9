* blk_cmfb: block bench of cmfb (output common-mode loop) loaded by the real summer and core
* Hazard: vbn, vbl and vcm are ideal sources at tt's levels, not the bias block.

.include spice/summer_wells.spice

* cmfb supply alone on vdd (block current + header current); summer, core and vbp diode on vdda
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* inputs at 0.78 V through 1 kOhm each
vin inx 0 0.78
rin1p inx in1p 1k
rin1n inx in1n 1k
rin2p inx in2p 1k
rin2n inx in2n 1k

* ideal bias of summer and core, and the vcm reference
vbn vbn 0 0.458
vbl vbl 0 0.771
vcm vcm 0 0.116
* vbp: the bias block's diode (pfet_01v8_lvt W=4 L=1 at 5 uA)
xdp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 5.6u

* summer and core; the core's vs through a 0 V ammeter (header current)
xsum vdda 0 in1p in1n in2p in2n vbn g1 g2 g3 g4 vdda summer
* the summer's well junctions, as the top level adds them (spice/summer_wells.spice)
xwells vdda 0 g1 g2 g3 g4 summer_wells
xcore vs_cs g1 g2 g3 g4 vbl outp outn 0 core
vmh vs vs_cs 0
cop outp 0 1p
con outn 0 1p

* loop-break sources (same AC stimulus on both sides: CM injection)
vjp outp_s outp dc 0 ac 1
vjn outn_s outn dc 0 ac 1

xcm vdd 0 0 vdd outp_s outn_s vcm vbp vs cmfb

.control
set num_threads=1
op
let cm_v = (v(outp)+v(outn))/2
let cm_err_mv = 1e3*(cm_v - v(vcm))
let vhg = v(xcm.hg)
let ih_ua = 1e6*i(vmh)
let hdrop_v = v(vdd) - v(vs)
let iblk_ua = -1e6*i(vdd) - ih_ua
print v(outp) v(outn) v(vs) vhg
echo "outp_v = $&v(outp)"
echo "outn_v = $&v(outn)"
echo "vs_v = $&v(vs)"
echo "hdr_gate_v = $&vhg"
echo "hdr_drop_v = $&hdrop_v"
echo "hdr_i_ua = $&ih_ua"
echo "cm_err_mv = $&cm_err_mv"
echo "iblk_ua = $&iblk_ua"

ac dec 40 1k 1g
let lg = -(v(outp)+v(outn))/(v(outp_s)+v(outn_s))
let lg_mag = abs(lg)
let lg_ph = 180/pi*cph(lg)
let lg_dc_db = db(lg_mag[0])
echo "lg_dc_db = $&lg_dc_db"
set wr_singlescale
set wr_vecnames
wrdata blk_cmfb_lg.txt lg_mag lg_ph
if lg_mag[0] > 1
  meas ac ugf when lg_mag=1 fall=1
  meas ac ph_u find lg_ph when lg_mag=1 fall=1
  let pm_deg = 180 + ph_u
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  meas ac f180 when lg_ph=-180 fall=1
  meas ac m180 find lg_mag at=f180
  let gm_db = -db(m180)
  echo "gm_db = $&gm_db"
else
  echo "pm_deg = nan (loop gain below 1 at all frequencies: loop saturated)"
  echo "ugf_mhz = nan"
end
.endc
.end
