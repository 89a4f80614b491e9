# core_dc: ngspice's default tolerance reads a false nonlinearity

**Seen:** bench/core_dc.sp on the extracted core at tt: signoff gave nl_pct 0.465 %; the same deck and
netlist run by plain ngspice (default options) read 0.533 %, with Vout(0, 0) at 2.4 uV instead of
~0 and the grid up to 33 uV off the symmetric result.

**Cause:** the residual of the bilinear fit is ~0.1 % of a 35 mV full scale, ~35 uV; with the default
reltol (1e-3) Newton stops while vs, which the bench servo (gain 1000) sets, can still be ~1 mV off,
which is tens of uV at the outputs. The sign-off runs use ngspice settings of their own (their log names
another compatibility mode) and read the tight value, so the figure depended on who ran the deck.

**Fix:** `.options reltol=1e-5` in the deck. Plain ngspice with reltol 1e-4, 1e-5 or 1e-6 then reads
0.4648 % at tt, and `signoff sim signoff/core.toml core_dc` reads 0.4648 % at tt, 0.5388 % at ss_cold.
