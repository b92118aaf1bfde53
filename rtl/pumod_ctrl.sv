//------------------------------------------------------------------------------
// pumod_ctrl.sv  wake-up controller of the modulator
//------------------------------------------------------------------------------
// After PD falls, RST is released on the 3rd CLK rising edge and DVALID rises
// on the 4th; DOUT is the comparator's decision Y, registered on the falling
// edge and held at 0 until DVALID.
//
// The release count is a three-bit Johnson sequence that stops at its fifth
// state: 000, 001, 011, 111, 110, 110, ... Each step changes one bit, so the
// decoded DVALID (wake[2] & ~wake[0]) has no glitch, and wake[0], which
// samples a constant 1 after the asynchronous release, with wake[1] behind it,
// is the release synchroniser. Three flip-flops in place of a four-stage shift
// register: each flip-flop is 32 transistors, simulated in every
// whole-circuit run (design review, R18).
module pumod_ctrl (
  input  logic CLK,
  input  logic PD,
  input  logic Y,
  output logic RST,
  output logic DVALID,
  output logic DOUT
);

  logic [2:0] wake;

  // release synchroniser and start-up count
  always_ff @(posedge CLK or posedge PD)
    if (PD) wake <= '0;
    else    wake <= {wake[1], wake[0] | wake[2], ~wake[2]};

  assign RST    = ~wake[2];
  assign DVALID = wake[2] & ~wake[0];

  // bit output
  always_ff @(negedge CLK or posedge PD)
    if (PD) DOUT <= 1'b0;
    else    DOUT <= Y & DVALID;

endmodule
