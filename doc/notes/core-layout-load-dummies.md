# core layout: the loads' end dummies cannot share the loads' diffusion

**Seen:** planning the loads' row in layout/core.tcl: ML1 and ML2 interdigitated A B B A on one
generated nfet_01v8_lvt cell of shared diffusion, with a dummy finger added at each end of the same
cell. Working out the strips: the strip between an A and a B finger is shared by both devices, so it
must be their common net, vss; the strip between the two B fingers is ML2's drain (outn); the row's
two end strips are then ML1's drains (outp). An end dummy on that diffusion would have one terminal
on outp: not a shorted dummy that LVS drops (gate, source and drain on one net), but a device between
outp and vss that the schematic does not have (or, with its gate also on outp, a load on outp alone).

**Cause:** with two fingers a device and A B B A on shared diffusion the outer strips are drains
(unlike the quad, whose drain strips are each shared by two fingers of one output, which leaves
sources at the ends).

**Fix:** the active A B B A row is one generated cell of 4 fingers; each dummy is its own one-finger
cell on its own diffusion, 0.6 um strip to strip from the row's end (diffusion spacing 0.27 um kept),
its gate, both strips and the track over it on vss. DRC zero, LVS matched (the dummies are dropped),
`signoff run signoff/core.toml`.
