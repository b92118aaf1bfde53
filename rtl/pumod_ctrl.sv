//------------------------------------------------------------------------------
// pumod_ctrl.sv  wake-up controller of the modulator
//------------------------------------------------------------------------------
module pumod_ctrl (
  input  logic CLK,
  input  logic PD,
  input  logic Y,
  output logic RST,
  output logic DVALID,
  output logic DOUT
);

  logic [3:0] wake;

  // release synchroniser and start-up mask
  always_ff @(posedge CLK or posedge PD)
    if (PD) wake <= '0;
    else    wake <= {wake[2:0], 1'b1};

  assign RST    = ~wake[2];
  assign DVALID = wake[3];

  // bit output
  always_ff @(negedge CLK or posedge PD)
    if (PD) DOUT <= 1'b0;
    else    DOUT <= Y & wake[3];

endmodule
