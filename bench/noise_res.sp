* noise_res: does the kit's res_high_po make thermal noise in .noise? (a record, no row)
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
