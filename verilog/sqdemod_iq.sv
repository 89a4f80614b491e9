// sqdemod_iq: blackbox of the I/Q synchronous demodulator, two sqdemod channels (SKY130, 1.2 V).
// Hazard: every pin but pd is analog; ports in the order of `.subckt sqdemod_iq` (spice/sqdemod_iq.spice).
`default_nettype none
(* blackbox *)
module sqdemod_iq (
  inout wire vdd,    // supply, 1.14 .. 1.32 V
  inout wire vss,    // ground
  inout wire in1p,   // analog in: V1, sensor
  inout wire in1n,   // analog in: V1, sensor
  inout wire in2p,   // analog in: V2, in-phase carrier
  inout wire in2n,   // analog in: V2, in-phase carrier
  inout wire in3p,   // analog in: V3, quadrature carrier
  inout wire in3n,   // analog in: V3, quadrature carrier
  inout wire outip,  // analog out: I = G V1 V2
  inout wire outin,  // analog out: I = G V1 V2
  inout wire outqp,  // analog out: Q = G V1 V3
  inout wire outqn,  // analog out: Q = G V1 V3
  input wire pd      // power-down, active high
);
endmodule
`default_nettype wire
