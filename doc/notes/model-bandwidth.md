# model: the small-signal bandwidth reads 8 to 10 % high

**Seen:** the model bench prints both -3 dB bandwidths (V1 swept, V2 at 100 mV, 1 pF a side, as
bench ac): model 36.0 / 30.7 / 31.6 / 43.1 / 31.2 MHz against the transistors' 32.9 / 28.1 / 28.8 /
39.2 / 28.8 MHz at tt / ss_hot / ss_cold / ff_cold / ff_cold_rhigh (+8.3 .. +10.1 %; `signoff sim
signoff/sqdemod.toml model` at each corner, extracted core, other blocks schematic). The gain row
is not touched: the model's 10 MHz demodulated gain is within 1.3 .. 4.5 %.

**Cause:** two interactions between blocks that neither block bench holds, both measured at tt with
scratch variants of the benches (not committed):
- The gates' response depends on each gate's level. With V2 at 100 mV the devices that V2 turns
  on carry the signal; their gates sit lower, hold more charge and answer slower (fitted natural
  frequency 38.6 MHz on g2 and g3 against 42.5 MHz on g1 and g4, 40.3 MHz at rest), and the quad's
  difference current, which takes the difference of the two, falls through -3 dB at 43.9 MHz,
  not at the 51.8 MHz of one gate at rest (bench blk_summer with the outputs AC-shorted through
  ammeters and each gate's response recorded).
- The output node is slower in place: the differential output impedance of the whole circuit has
  its pole at 30.15 MHz against 31.35 MHz for the core alone with ideal gate sources (core bench),
  from the quad's gate-drain capacitance into gates that the followers hold only through their
  output impedance.

**Fix:** none in the model for now. Two forms were run and dropped: a gate response sped up or
slowed with its level (time-scaled) raised the 10 MHz demodulated gain from 4.15 to 4.23 /V at tt
(transistors 4.04); the same in charge form could not fit the measured difference current (worst
error 40 %), since the measured natural frequency moves while q and the zero barely do. The
datasheet gives the model's bandwidth error beside its gain error; bandwidth figures of the IP
come from the transistors (bench ac, extracted core).
