# model: four-point DC gain 3.1 % above the core bench's

**Seen:** the first model (square law with mobility term and moderate-inversion tail fitted to the
core bench's gate sweep, the output resistance, one gate pole) gave a four-point DC gain of
3.968 /V at tt against 3.848 /V from bench blk_core (+3.1 %), over the 2 % that the model's test
allows (model bench, `signoff sim` of bench model at tt, extracted core, other blocks schematic).

**Cause:** at V1 = V2 = 100 mV the quad's total current rises (each device's curvature adds to it),
and the common-mode loop lowers the quad's source until the total is back at its rest value. In
the core bench a servo does what the cmfb does at DC, so the bench's gain is taken at the lower
overdrive; the model held the overdrive fixed. With the fitted law the source falls ~7 mV at the
demodulator's level, and the curvature falls with it (the mobility term and the tail).

**Fix:** the model carries the loop: an internal node moves the four overdrives together until
the total is 4 I(vov0), through a first-order loop of the CM loop's bandwidth (3.8 MHz, bench stb
at tt). Four-point gain against the core bench then 0.04..0.85 % at the five corners (dc_err_pct
of the model bench in `signoff run signoff/sqdemod.toml`).
