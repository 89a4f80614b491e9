* noise: input-referred noise density at 100 kHz (an estimate from .noise; ngspice has no periodic
* Hazard: the carrier is held as DC (V2 = +100 mV; no periodic noise analysis); default solver
* (KLU breaks .noise).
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
.control
set num_threads=1
noise v(outp,outn) vv1 lin 1 100k 100k
setplot noise1
let vn = 2e9 * inoise_spectrum
let von = 1e9 * onoise_spectrum
echo "vn_nv = $&vn"
echo "onoise_nv = $&von"
.endc
.end
