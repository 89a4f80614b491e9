# Carrier frequency: the gate response does not set the demodulated gain's curve

**Seen:** `make fcurve` (doc/records/carrier_frequency.md; every block extracted) at the five
corners: from 1 to 20 MHz the transistors' demodulated gain rises 0.2 .. 1.0 % to its top at 5 or
10 MHz (1.8 .. 2.0 % over the four-point DC gain at 10 MHz) and then falls, -1.0 % (ff_cold) to
-16.0 % (ss_cold) at 20 MHz against 1 MHz. |H(f)|^2 of the summer bench's gate response rises all the
way: +4.0 .. +6.6 % at 10 MHz, +14.6 .. +18.6 % at 20 MHz. At 20 MHz the transistors sit 13 .. 26 %
under |H|^2 x G_dc. The model, whose gates are that linear response, follows |H|^2 (+14.9 ..
+18.8 % at 20 MHz) and reads 16 .. 39 % high there; from 15 MHz up at four corners it is outside
the model row's 10 %.

**Cause:** the source followers rectify. Each follower drives its quad gate's capacitance, so its
current carries a part proportional to f, and its Vgs, a concave function of its current, falls
on average by a part proportional to f^2: the gates that carry the signal sit higher on average
than the gates at rest. Measured at tt and ss_cold with a scratch copy of the run's demod decks
that records g1..g4 and vs (not committed): with V1 = V2 in phase, g1 and g2 carry the signal and
g3, g4 stay at rest; the mean of g1 and g2 over that of g3 and g4 is 0.10 / 0.65 / 2.66 mV at 1 /
10 / 20 MHz at tt and 0.10 / 1.08 / 4.52 mV at ss_cold. The quad devices on those gates lose
that overdrive, and their current is what the output takes. A square law applied to the recorded
gate and source waveforms (overdrive at rest from the corner's vov0) gives the gain at 20 MHz
against 1 MHz as 0.900 at tt and 0.823 at ss_cold (transistors 0.953 and 0.840); with the gates'
means removed it gives 1.153 and 1.119, close to |H|^2. The shift grows as f^2 and is largest
where the followers are weakest (ss_cold, high R and C), which is the order of the corners' falls.
The summer bench sees none of it: its response is small-signal, about the gates' rest level.

**Fix:** none to the circuit in this change: the 10 MHz demodulated gain row is met with the
rectification in it, and the curve is what the datasheet now gives (section Curves), with |H|^2
beside it as the gates' linear part. The model's 10 MHz figure holds its row; above 10 MHz the
datasheet names the transistors' curve, not the model's. Not tried: a rectification term in the
model (a mean shift of each gate that goes as the square of its rate of change, fitted from the
summer bench run at two carrier frequencies), and followers with more current against the
supply-current row.

**Since:** the model has the rectification term (design notes, model: the followers'
rectification): within 7.4 % of the transistors from 1 to 20 MHz at the five corners.
