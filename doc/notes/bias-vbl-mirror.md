# bias: vbl mirror out of saturation at hot, low-supply corners

**Symptom.** At ss, 1.14 V, 70 C, low R the vbl mirror MP4a/b had 113 mV of Vsd against a Vdsat of
179 mV, and the vbl branch ran 24 % short: vbl then followed vdd rather than the reference, and RL
stopped tracking Rs. A working copy of bench op read -82 mV of margin at fs, 1.14 V, 70 C, low R.

**Cause.** vbl = Vt + Vov_L with Vov_L ~0.45 V at tt, and the reference current (and so Vov_L and the
mirror's Vdsat) grows as 1/(mu_n Rs^2) at hot, low-R corners: vbl reached 1.02 V under a 1.14 V supply.

**Fix.** Both sides of the margin:
- a lower vbl: with the output common mode lowered to 0.116 V at tt (note on the CM loop at sf), the
  loads need less overdrive for the same RL; the vbl diode MN4 W=1 L=2 (was L=4.6) and the loads 9/2
  give Vov_L ~0.3 V, vbl 0.77 V at tt, and RL 4.5 kOhm (bench blk_bias);
- every PMOS unit of the bias mirror 32/3 (was 16/3), halving the current density, so Vdsat ~ 1/sqrt(2).
Least vbl mirror margin over the 60 crossings: 90 mV, at fs, 1.14 V, 70 C, low R (doc/crossings.md,
op.vbl_mir_margin_fs_mv). vcm and Vov_L still both scale as 1/(mu_n Rs), so RL tracks the poly.
