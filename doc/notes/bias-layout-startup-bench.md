# bias layout: reading the reference current of the extracted block

**Problem:** bench startup reads the reference as the drain current of the diode MN1
(@m.xdut.xbias.xmn1...[id]). Once the block is extracted its devices are renumbered and that probe
no longer exists. The block's own supply current is not the reference alone (every mirror, MN3's
8.4 uA, MP6's branch), and no port carries a branch current to the outside: vbn, vbl, vbp and vcm
drive gates only; the vbl diode MN4 is inside the block.

**Choice (bench/bias_startup.sp):** vcm. The vcm mirror MP5a/b is two units, like MP1a/b that feed
MN1, with the same gate nb and source vdd; its current flows into Rcm (5 units) to vss. The bench
copies v(vcm) with a unity VCVS onto a replica of Rcm (the same kit model, corner and temperature)
and senses that replica's current with a 0 V source, so iref = v(vcm)/Rcm = I(MP5a/b). Extracted,
Rcm is 5 x sky130_fd_pr__res_high_po_1p41 l=16; the schematic's sky130_fd_pr__res_high_po W=1.41
L=16 gave the same resistance in the check below (19.814 kOhm at tt). It differs from MN1's current
by the mirror's channel-length modulation: MP5 works at |Vds| = vdd - vcm (~1.08 V at tt), MP1 at
vdd - Vgs(MN1) (~0.6 V).

**Check** (signoff sim with the MN1 probe added in a scratch configuration, schematic of bias):
operating point, iref / I(MN1): tt 1.041, ss_hot 1.043, ss_cold 1.052, ff_cold 1.038,
ff_cold_rhigh 1.041. The 100 us ramp, meas/sqmeas.py startup on both records:

| corner | t_ready replica (us) | t_ready MN1 (us) | final replica (uA) | final MN1 (uA) |
|---|---|---|---|---|
| tt | 7.94 | 8.11 | 5.85 | 5.62 |
| ss_hot | 8.28 | 8.45 | 5.35 | 5.13 |
| ss_cold | 8.15 | 8.28 | 4.16 | 3.95 |
| ff_cold | 7.55 | 7.71 | 7.06 | 6.80 |
| ff_cold_rhigh | 7.40 | 7.53 | 4.31 | 4.14 |

The replica reads the final current 3.8..5.2 % high and the ready time 0.13..0.17 us early (vcm
follows the mirror at once, MN1's current settles a little later in the ramp); both stand far from
the row's 20 us, and the dead-reference test (final under 30 % of 5.3 uA) is unaffected by a 5 %
scale. The extracted block (signoff run signoff/bias.toml) reads 7.29..8.25 us.
