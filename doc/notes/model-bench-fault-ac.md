# model bench: a bandwidth step in the row's command hid planted fault 2

**Seen:** with the model's and the transistors' -3 dB bandwidth added to the model bench's command,
`signoff run signoff/sqdemod.toml` ended SIGNOFF FAIL: fault 2 (the core's load gates on vcm)
was no longer caught, "no item of spec:model_gain went from pass to fail": at four corners the
command exited 1 ("|vout| never falls 3.0103 dB below its level at 100000 Hz") and gave no
gain_err_pct at all.

**Cause:** with the loads off, the faulted circuit's response has no -3 dB point below 1 GHz; the
bandwidth step failed, and a failing step voids the whole command, row figure included. A fault
must move the row's figure past its limit, not stop the bench.

**Fix:** the row's command measures only what the row needs (the model's and the transistors'
10 MHz demodulated gain, and the DC check); the bandwidth comparison is its own bench, model_ac
(`python3 meas/modelbench.py --ac`, in bench/crossings.toml), run by `make datasheet`. The next
`signoff run` caught fault 2 at all five corners (gain error 3.96e4 .. 3.19e6 %).
