# cmfb: output CM low at sf_cold (core headroom, not regulation)

**Seen:** bench/blk_cmfb.sp at sf_cold (sf, 1.14 V, 0 C): header gate at 0.027 V (pull-down in triode, header
fully on), header drop 16 mV at 108 uA, vs = 1.124 V, output CM 0.120 V: -60 mV against the +-10 mV row.
No CM loop crossover (loop gain -35 dB at DC, the loop is saturated).

**Cause:** the summer+core stand-in needs vs = 1.163 V at sf_cold to put its outputs at 0.18 V (ideal vs swept
on the stand-in alone, 146 uA; dCM/dvs ~2), more than the 1.14 V supply. sf raises the quad's |Vt| and lowers the
followers' Vt, so the quad needs more source voltage. For reference, with ideal vs the stand-in needs 0.983 V (tt),
0.965 (ss_hot), 1.102 (ss_cold), 0.972 (ff_cold), 0.828 (ff_hot).

**Fix:** none inside cmfb: the header already passes the current with 16 mV. The row needs more headroom in the
core/summer (quad |Vt| or gate drive, load overdrive via vbl); re-run this bench with the final core.
