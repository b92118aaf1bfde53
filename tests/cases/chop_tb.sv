//------------------------------------------------------------------------------
// chop_tb.sv  the model's chop state through wake-up
//------------------------------------------------------------------------------
`timescale 1ns / 100fs

// Prints RST and the chop state at the end of each P2 (just before each rising
// CLK edge) from PD's fall on. PD rises from 0 so that the controller resets.
module chop_tb;

  localparam real PERIOD_NS = 390.625;

  logic CLK = 1'b0;
  logic PD = 1'b0;
  real VIN = 0.0;
  logic DOUT, DVALID;

  pumod_model dut (.CLK(CLK), .PD(PD), .VIN(VIN), .DOUT(DOUT), .DVALID(DVALID));

  initial begin
    #10 PD = 1'b1;
    #90 PD = 1'b0;
    #(PERIOD_NS / 2);
    repeat (12) begin
      $display("p2 %0d %0d", dut.rst, dut.crossed);
      CLK = 1'b1;
      #(PERIOD_NS / 2) CLK = 1'b0;
      #(PERIOD_NS / 2);
    end
    $finish;
  end

endmodule
