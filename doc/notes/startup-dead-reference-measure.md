# Start-up measure: a dead reference was an error, not a failing figure

**Seen:** planted fault 1 (tests/faults/startup_never_fires.patch: the start-up device's gate on vss)
left the reference at 1e-11 uA, and `signoff run signoff/sqdemod.toml` reported the faults check as
failed: "no item of spec:startup went from pass to fail". meas/sqmeas.py stopped with an error when the
final current was under 30 % of the typical one, so the row had no value, which signoff counts as a
run that could not be judged, not as a caught fault.

**Cause:** the measure treated "the reference never started" as an unreadable record. It is a valid
record with a known answer: the reference was ready nowhere in it.

**Fix:** a final current under 30 % of typical now gives t_ready_us = the record's end (100 us, over the
20 us limit) and started = 0; a short, late-starting or garbled record still fails as an error. Tests
in tests/meas cover the dead case (1 nA and 2.9 uA against 10 uA typical) and the edge (3.1 uA).
Same run after the fix: faults 1 of 1 passed; the start-up row at every corner unchanged (7.68..8.50 us).
