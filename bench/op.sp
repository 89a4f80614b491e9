* op: operating point and headroom margins of the whole circuit, at rest and at full scale
* Hazard: schematic only (--schematic): the device probes need the schematic's device names.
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
.control
set num_threads=1
op
let f0 = 1000*(v(xdut.g1) + v(xdut.g2) + v(xdut.g3) + v(xdut.g4))/4
let vs0 = 1000*v(xdut.vs)
let hdr0 = 1000*(v(vdd) - v(xdut.vs))
let voc = 1000*(v(outp) + v(outn))/2
let vcm0 = 1000*v(xdut.vcm)
let hg0 = 1000*v(xdut.xcmfb.hg)
let vdsat = 1000*@m.xdut.xsum.xmk1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "f0_mv = $&f0"
echo "vs_mv = $&vs0"
echo "hdr_mv = $&hdr0"
echo "voc_mv = $&voc"
echo "vcm_mv = $&vcm0"
echo "hdr_gate_mv = $&hg0"
echo "vdsat_sink_mv = $&vdsat"
* margins at rest
let k1 = @m.xdut.xsum.xmk1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsum.xmk1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let k2 = @m.xdut.xsum.xmk2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsum.xmk2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let k3 = @m.xdut.xsum.xmk3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsum.xmk3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let k4 = @m.xdut.xsum.xmk4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsum.xmk4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sinkm = 1000*min(min(k1, k2), min(k3, k4))
let i1 = @m.xdut.xcmfb.xmi1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcmfb.xmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let i2 = @m.xdut.xcmfb.xmi2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcmfb.xmi2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let i3 = @m.xdut.xcmfb.xmi3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcmfb.xmi3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let i4 = @m.xdut.xcmfb.xmi4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcmfb.xmi4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cmfbm = 1000*min(min(i1, i2), min(i3, i4))
let la = @m.xdut.xbias.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let lb = @m.xdut.xbias.xmp4b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmp4b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vblm = 1000*min(la, lb)
let su = 1000*v(xdut.xbias.su)
echo "sink_margin_mv = $&sinkm"
echo "cmfb_in_margin_mv = $&cmfbm"
echo "vbl_mir_margin_mv = $&vblm"
echo "su_mv = $&su"
alter vv1 dc = 0.1
alter vv2 dc = 0.1
op
let o1 = 1000*(v(xdut.vs) - v(xdut.g1) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vth]))
let o2 = 1000*(v(xdut.vs) - v(xdut.g2) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vth]))
let o3 = 1000*(v(xdut.vs) - v(xdut.g3) - abs(@m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]))
let o4 = 1000*(v(xdut.vs) - v(xdut.g4) - abs(@m.xdut.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]))
let omin = min(min(o1, o2), min(o3, o4))
let omax = max(max(o1, o2), max(o3, o4))
let gmin = 1000*min(min(v(xdut.g1), v(xdut.g2)), min(v(xdut.g3), v(xdut.g4)))
let hdrfs = 1000*(v(vdd) - v(xdut.vs))
let vocfs = 1000*(v(outp) + v(outn))/2
echo "ovq_min_mv = $&omin"
echo "ovq_max_mv = $&omax"
echo "vds_sink_min_mv = $&gmin"
echo "hdr_fs_mv = $&hdrfs"
echo "voc_fs_mv = $&vocfs"
* margins at full scale
let k1 = @m.xdut.xsum.xmk1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsum.xmk1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let k2 = @m.xdut.xsum.xmk2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsum.xmk2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let k3 = @m.xdut.xsum.xmk3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsum.xmk3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let k4 = @m.xdut.xsum.xmk4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsum.xmk4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sinkm = 1000*min(min(k1, k2), min(k3, k4))
let i1 = @m.xdut.xcmfb.xmi1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcmfb.xmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let i2 = @m.xdut.xcmfb.xmi2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcmfb.xmi2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let i3 = @m.xdut.xcmfb.xmi3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcmfb.xmi3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let i4 = @m.xdut.xcmfb.xmi4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcmfb.xmi4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cmfbm = 1000*min(min(i1, i2), min(i3, i4))
let la = @m.xdut.xbias.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let lb = @m.xdut.xbias.xmp4b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmp4b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vblm = 1000*min(la, lb)
let su = 1000*v(xdut.xbias.su)
echo "sink_margin_fs_mv = $&sinkm"
echo "cmfb_in_margin_fs_mv = $&cmfbm"
echo "vbl_mir_margin_fs_mv = $&vblm"
echo "su_fs_mv = $&su"
.endc
.end
