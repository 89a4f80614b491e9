// sqdemod: blackbox of the 1.2 V square-law four-quadrant multiplier (SKY130) for a chip's netlist.
// Hazard: every pin but pd is analog; ports in the order of `.subckt sqdemod` (spice/sqdemod.spice).
`default_nettype none
(* blackbox *)
module sqdemod (
  inout wire vdd,    // supply, 1.14 .. 1.32 V
  inout wire vss,    // ground
  inout wire in1p,   // analog in: V1, sensor
  inout wire in1n,   // analog in: V1, sensor
  inout wire in2p,   // analog in: V2, carrier
  inout wire in2n,   // analog in: V2, carrier
  inout wire outp,   // analog out: G V1 V2
  inout wire outn,   // analog out: G V1 V2
  input wire pd      // power-down, active high
);
endmodule
`default_nettype wire
