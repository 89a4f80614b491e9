* summer_ac: the drawn summer alone (extracted, C only), V1 swept, V2 held at +100 mV DC: -3 dB bandwidth
* from V1 to the quad gates' differential g1 - g2, from its 100 kHz level (bw_mhz through meas/sqmeas.py ac;
* the record's vector is named vout as that subcommand reads it, and holds v(g1) - v(g2)).
* signoff run signoff/summer.toml (row summer_bandwidth, ss_hot and ss_cold); any corner with
* signoff sim signoff/summer.toml summer_ac --corner X.
* Set-up as the summer's block bench (bench/blk_summer.sp), so that the gates see their next stage at each
* corner's operating point:
* - inputs at 0.78 V through 1 kOhm each line (bal1k, bench/drive.inc);
* - vbn, vbl and vcm from the bias block's schematic (build/xschem/bias.spice), pd low;
* - each gate loaded by the core's quad (the core's schematic, build/xschem/core.spice): its vs from a bench
*   servo, an ideal amplifier (gain 300) that holds the core's output common mode at vcm as the cmfb does at
*   DC, its outputs carrying 1 pF each. V1 alone leaves the output common mode still to first order, so the
*   servo does not touch the gate response.
* - the wells' junction capacitance that Magic's extraction misses (spice/summer_wells.spice: the p-well
*   sidewalls, and the area term beyond Magic's 0.12 fF/um^2), as the top level adds it; the extracted
*   summer carries the rest. Run with --schematic the summer lacks that rest (25 fF a gate), so the
*   figure reads a little high there.
* The core and the bias are not cells of signoff/summer.toml: their netlists are plain includes here.
.include bench/drive.inc
.include build/xschem/core.spice
.include build/xschem/bias.spice
.include spice/summer_wells.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 ac 1
vv2 a2 c dc 0.1
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xbias vdd 0 0 pdb vbn vbp vbl vcm bias
xdut vdd 0 in1p in1n in2p in2n vbn g1 g2 g3 g4 pdb summer
xwells vdd 0 g1 g2 g3 g4 summer_wells
* bench servo on vs: vs = vsb + 300 * (vcm - (v(outp) + v(outn))/2)
vvsb vsb 0 {vdd-0.3}
bocm ocm 0 v = (v(outp) + v(outn)) / 2
evs vs vsb vcm ocm 300
xcore vs g1 g2 g3 g4 vbl outp outn 0 core
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let f01 = v(g1)
let f02 = v(g2)
let vsr = v(vs)
echo "f01_v = $&f01"
echo "f02_v = $&f02"
echo "vs_v = $&vsr"
ac dec 40 10k 1g
let vout = v(g1) - v(g2)
wrdata summer_ac.txt vout
.endc
.end
