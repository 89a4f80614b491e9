* noise_res: does the kit's res_high_po make thermal noise in .noise? (a record, no row)
* One sky130_fd_pr__res_high_po of the summer's size (W = 2.85, L = 171, body on ground) alone,
* between node a and ground, fed by an ideal (noiseless) current source. Its R is measured at the
* operating point (1 uA: r_ohm = V(a)/1 uA, head and body together); its .noise output at node a
* at 100 kHz (where the kit's poly-to-substrate capacitance of the resistor, tens of fF, is
* megohms against its ~20 kOhm) is set against the thermal noise of that R, sqrt(4kTR) at the
* run's temperature (temp_c, the resistor body's own instance temperature in C). Prints r_ohm,
* temp_c, onoise_nv, thermal_nv (sqrt(4kTR), nV/rtHz), ratio = onoise / thermal (1 when the
* kit's resistor is a thermal-noise resistor, 0 when it is silent), and the body's and the
* head's own parts.
xr a 0 0 sky130_fd_pr__res_high_po w=2.85 l=171
iin 0 a dc 1u ac 1
.control
set num_threads=1
op
let r_ohm = v(a)/1e-6
let temp_c = @r.xr.rbody[temp]
echo "r_ohm = $&r_ohm"
echo "temp_c = $&temp_c"
noise v(a) iin lin 1 100k 100k 1
setplot noise1
let onoise_nv = 1e9 * onoise_spectrum
let thermal_nv = 1e9 * sqrt(4 * 1.380649e-23 * (op1.temp_c + 273.15) * op1.r_ohm)
let ratio = onoise_nv / thermal_nv
let body_nv = 1e9 * onoise_r.xr.rbody
let body_thermal_nv = 1e9 * onoise_r.xr.rbody_thermal
let head_nv = 1e9 * onoise_r.xr.rhead
echo "onoise_nv = $&onoise_nv"
echo "thermal_nv = $&thermal_nv"
echo "ratio = $&ratio"
echo "body_nv = $&body_nv"
echo "body_thermal_nv = $&body_thermal_nv"
echo "head_nv = $&head_nv"
.endc
.end
