# I/Q macro layout: floor plan (layout/sqdemod_iq.tcl)

The text that opened layout/sqdemod_iq.tcl, moved here so that the script opens with its title
line and its hazard (design review, D4). The I/Q macro is 499.6 x 189.1 um.

```text
Floor plan (um; u = distance from the mirror axis x = xA, Q channel at +u, I channel its mirror):
  u  0 .. 52      gap: the bias (centred, y 11 .. 84), the input lines across it at the summers'
                  port heights, the sensor and carrier columns up to the top edge, a twin array
                  of each channel's carrier pins above the lines; vbn, vdd, vss columns at its edges
  u 52 .. 132.7   summer (I: flipped in x), its input edge to the axis
  u 132.7 .. 157.1 channel: S g1 S g2 S g3 S g4 S, pdb pd vbp vcm vbl, vdd vss, S out+ out- S
  u 157.1 ..      core (flipped in y) under the cmfb (flipped in y), the core on the header's vs plate
  y 0 .. 10       runs under everything: vss, vdd, then vbn vbl vcm vbp pd pdb from the bias's trunks
Pins: top edge in2n in2p in1p in1n in3p in3n (at the axis), outip outin, outqp outqn (channel
columns); bottom edge vdd vss (4 um met3 strips), pd (the bias's trunk).
```
