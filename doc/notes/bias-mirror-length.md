# bias: supply and mismatch sensitivity of the reference with L=1 mirrors

**Symptom.** With PMOS mirror units pfet_01v8_lvt W=4 L=1 and reference NMOS W=1 L=2, vcm moved
0.173 -> 0.193 V and the sink current 29.0 -> 32.6 uA for vdd 1.14 -> 1.32 V at tt, and a 40-run
mismatch-only Monte Carlo at tt gave sigma(ibias) = 8.2 %, sigma(vcm) = 8.0 %.

**Cause.** MP1 and MP2 work at different Vsd (vdd - na vs. the diode's Vsg), so channel-length
modulation sets the mirror ratio, and the positive-feedback loop doubles any mirror-ratio error
in the current (I ~ (sqrt(k) - 1/2)^2 for ratio k). Small NMOS area adds Vt mismatch on
dVgs = 0.13 V.

**Fix.** PMOS units W=16 L=3 (same Vov ~0.14 V, keeps vdd - vbl headroom at 1.14 V), NMOS
units W=2 L=4. Now vcm 0.175 -> 0.183 V and sink current 29.7 -> 31.1 uA over 1.14..1.32 V at
tt; 60-run mismatch at tt: sigma(ibias) 4.5 %, sigma(vcm) 4.7 %, sigma(rl) 1.7 %,
sigma(i_sink) 6.2 %.
