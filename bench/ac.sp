* ac: whole circuit, V2 held at +100 mV DC, V1 small-signal swept; -3 dB bandwidth from the 100 kHz level
* 1 pF on each output; inputs through 1 kOhm. bw_mhz from meas/sqmeas.py ac.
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
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
let vout = v(outp) - v(outn)
wrdata ac.txt vout
.endc
.end
