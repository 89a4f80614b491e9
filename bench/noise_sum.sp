* noise_sum: every noise generator's share of the output noise at 100 kHz (a record, no row).
* Hazard: default solver (KLU breaks .noise).
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 ac 1
vv2 a2 c dc 0.1
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn 0 sqdemod
co1 outp 0 1p
co2 outn 0 1p
ipp 0 outp dc 0 ac 0
ipn outn 0 dc 0 ac 0
ipg1 0 xdut.g1 dc 0 ac 0
ipg2 0 xdut.g2 dc 0 ac 0
ipg3 0 xdut.g3 dc 0 ac 0
ipg4 0 xdut.g4 dc 0 ac 0
.control
set num_threads=1
noise v(outp,outn) vv1 lin 1 100k 100k 1
setplot noise1
set filetype=ascii
write noise_sum.raw all
let vn = 2e9 * inoise_spectrum
let von = 1e9 * onoise_spectrum
echo "vn_nv = $&vn"
echo "onoise_nv = $&von"
op
let vddv = v(vdd)
let idd = -1e6 * i(vdd)
let iq = 1e6 * abs(@m.xdut.xcmfb.xmh.msky130_fd_pr__pfet_01v8_lvt[id])
let vop = 1e3 * v(outp)
let voun = 1e3 * v(outn)
let v2 = 1e3 * (v(a2) - v(c))
let rsrc = @r.xd1.rp[resistance]
let tc = @r.xdut.xsum.xr1.rbody[temp]
let rs = @r.xdut.xsum.xr1.rbody[resistance] + @r.xdut.xsum.xr1.rhead[resistance]
let gmf = 1e6 * (@m.xdut.xsum.xmf1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xsum.xmf2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xsum.xmf3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xsum.xmf4.msky130_fd_pr__nfet_01v8_lvt[gm]) / 4
let gdsf = 1e6 * (@m.xdut.xsum.xmf1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xsum.xmf2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xsum.xmf3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xsum.xmf4.msky130_fd_pr__nfet_01v8_lvt[gds]) / 4
let gmk = 1e6 * (@m.xdut.xsum.xmk1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xsum.xmk2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xsum.xmk3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xsum.xmk4.msky130_fd_pr__nfet_01v8_lvt[gm]) / 4
let idf = 1e6 * (@m.xdut.xsum.xmf1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmf2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmf3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmf4.msky130_fd_pr__nfet_01v8_lvt[id]) / 4
let gdsk = 1e6 * (@m.xdut.xsum.xmk1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xsum.xmk2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xsum.xmk3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xsum.xmk4.msky130_fd_pr__nfet_01v8_lvt[gds]) / 4
echo "vdd_v = $&vddv"
echo "idd_ua = $&idd"
echo "iq_ua = $&iq"
echo "voutp_mv = $&vop"
echo "voutn_mv = $&voun"
echo "v2_mv = $&v2"
echo "r_src_ohm = $&rsrc"
echo "temp_c = $&tc"
echo "r_sum_ohm = $&rs"
echo "gm_f_us = $&gmf"
echo "gds_f_us = $&gdsf"
echo "id_f_ua = $&idf"
echo "gm_k_us = $&gmk"
echo "gds_k_us = $&gdsk"
ac lin 1 100k 100k
let gain = abs(v(outp) - v(outn))
let gs = (abs(v(xdut.g1)) + abs(v(xdut.g2)) + abs(v(xdut.g3)) + abs(v(xdut.g4))) / 4
let af = (abs(v(xdut.g1)/v(xdut.xsum.s1)) + abs(v(xdut.g2)/v(xdut.xsum.s2)) + abs(v(xdut.g3)/v(xdut.xsum.s3)) + abs(v(xdut.g4)/v(xdut.xsum.s4))) / 4
echo "gain_v1 = $&gain"
echo "g_sum = $&gs"
echo "a_f = $&af"
alter vv1 acmag = 0
alter ipp acmag = 1
alter ipn acmag = 1
ac lin 1 100k 100k
let rside = real(v(outp) - v(outn)) / 2
echo "r_side_ohm = $&rside"
alter ipp acmag = 0
alter ipn acmag = 0
foreach k 1 2 3 4
  alter ipg$k acmag = 1
  ac lin 1 100k 100k
  let ag = abs((v(outp) - v(outn)) / v(xdut.g$k))
  let zg = abs(v(xdut.g$k))
  echo "a_g$k = $&ag"
  echo "z_g$k = $&zg"
  alter ipg$k acmag = 0
end
.endc
.end
