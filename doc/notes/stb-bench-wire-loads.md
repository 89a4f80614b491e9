# stb bench: its copy of the top level kept the first wire estimates

**Seen:** bench/stb.sp builds the top level of spice/sqdemod.spice again with the CM loop broken at
the DDA's sense inputs. Its header said "wire loads as in the top level", but it still carried the
first floor-plan estimates (5 fF a gate net, 6 fF an output, 15 fF on vbn, no pdb load) after the
top level took the drawn macro's extracted wiring (`make wireload`: 13.5 .. 14.1 fF a gate net,
24.0 / 24.4 fF on the outputs, 33.6 fF on vbn, 16.0 fF on pdb). The phase margin row
(cmfb_phase_margin) therefore read the loop with lighter outputs than every other row.

**Cause:** a bench that copies the top level is not updated by `make wireload`, which reports the
top level's estimates only; the copy was missed when the top level's loads were replaced.

**Fix:** bench/stb.sp carries the top level's loads (the same values as spice/sqdemod.spice, with
pdb's); bench/iq_stb.sp likewise carries spice/sqdemod_iq.spice's. After the cmfb's mirror and
pull-down change the macro's outputs, vcm, vbp and pd runs moved by 0.5 .. 0.7 fF
(`make wireload`), and both top levels and both benches took the new values. At tt the row reads
75.06 deg, 41.39 dB, unity gain 2.03 MHz (`signoff sim signoff/sqdemod.toml stb --corner tt -j 1`,
every block extracted). The block bench cmfb_stb keeps its own estimates: it is the drawn cmfb's
row with the other blocks as schematics, as its configuration states.
