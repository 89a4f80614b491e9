# Model: the equations, block by block

The text that opened model/sqdemod.va, moved here so that the model opens with its title line and
its hazard (design review, D4); the datasheet's section on the Verilog-A model summarises it.

```text
Ports as the IP: vdd vss in1p in1n (V1, sensor) in2p in2n (V2, carrier) outp outn pd
(power-down, active high, CMOS levels of vdd; the architecture plan, Beyond the first release,
power-down).
It reads as the circuit's equations, block by block:
  summer  each pin sees two poly resistors rin to the summing nodes s1..s4 (s1 = (in1p+in2p)/2,
          s2 = (in1n+in2n)/2, s3 = (in1p+in2n)/2, s4 = (in1n+in2p)/2); a source follower of
          gain gf moves each quad gate to gk = f0k + gf*(sk - vcmi0) through the gate response
          H(s) = (1 + s/wz) / ((1 + s/(w0*q) + s^2/w0^2) * (1 + s/wp)): the follower's output
          impedance rises with frequency (its gate is fed from the resistors), so with the quad's
          gates it peaks; the drawn summing resistors, two segments in series with their
          capacitance to the substrate at the middle, and the drawn wiring add the real pole wp
          (fitted on the summer bench loaded by the quad, from 100 kHz to 150 MHz; a record that
          needs no pole holds wp at 100 times the band's top, 15 GHz, meas/sqmodel.py);
          each follower rectifies: its Vgs is concave in its current Isink + Cg dg/dt, so each
          gate is gk = pk + kr*(dyk/dt)^2, pk the response's output, dyk/dt its rate before the
          real pole (from the states a, b), kr = (Vov_f/8)*(Cg/Isink)^2 in strong inversion,
          fitted on the summer's circuit run large-signal at 2 and 20 MHz (design notes, model:
          the followers' rectification); zero at DC;
  core    each quad device carries I = kp/2*xe^2*(1 + theta*xe), xe the overdrive
          x = vov0 - (gk - f0) + dvs through a smooth moderate-inversion tail
          xe = 2*n*Vt*ln(1 + exp(x/(2*n*Vt))); M1, M2 (gates g1, g2) feed outp, M3, M4 feed outn;
          the triode loads are the output resistance rout at the operating point;
  cmfb    moves the quad's source (dvs, common to the four overdrives) until the quad's total
          current is its rest value 4*I(vov0), with a first-order loop of bandwidth fcm: at DC
          the output common mode stays at vocm, at the carrier's second harmonic it ripples;
  outputs Norton form: each output is rout to vocm + rout*(its two devices' current less half
          the rest total) in parallel with cint, so the output pole is
          1/(2*pi*rout*(cint + external load));
  static  output offset vos, and a feedthrough term per input (ft1, ft2: output volts per volt of
          the gate difference that carries V1 or V2), the core's own asymmetry;
  supply  a constant current idd from vdd to vss;
  pd      the pin's switches: spd = 0 below vdd/2 - vpdw, 1 above vdd/2 + vpdw, a smooth step
          between (C1, so the solver sees no kink); with pd high the supply current is the
          leakage idd_pd and both outputs go to vss through rout (their target is scaled by
          the wake state en, held at 0); after pd falls en rises first-order with tau_wake
          (the bias's start-up and the CM loop's settling seen at the output), so the whole
          output, common mode and demodulated signal, settles as 1 - exp(-t/tau_wake).
          With pd low (spd = 0 exactly) en = 1 at the operating point and everything is as
          without the pin.
ddt and plain expressions only: OpenVAF is continuous-time (no transition, cross, timer,
absdelay or idtmod).
Parameters come from the block benches at the same corner (meas/sqmodel.py, run by the model
bench meas/modelbench.py); the defaults are the typical corner's (model bench at tt, every block
extracted), except fcm, idd, idd_pd and tau_wake (see their lines).
```
