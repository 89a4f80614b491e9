* startup: whole circuit, supply ramp 0 -> {vdd} in 10 us, record to 100 us
* The reference current is the drain current of the beta multiplier's diode MN1 (bias is kept as
* a schematic, so its device names stand). final = its mean over 90..100 us; t_ready = the last
* time it was outside +-10 % of final, from the ramp's start; no value when final is under 30 %
* of the typical design current (5.3 uA at tt): meas/sqmeas.py startup. The input common mode
* ramps with the supply (0 -> 0.78 V in 10 us), as the sensor channel's bias does.
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 pwl(0 0 10u {vdd})
vc c 0 pwl(0 0 10u 0.78)
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn 0 sqdemod
co1 outp 0 1p
co2 outn 0 1p
.save @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 100u 0 20n
let iref = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata startup.txt iref
.endc
.end
