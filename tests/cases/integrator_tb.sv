//------------------------------------------------------------------------------
// integrator_tb.sv  the model's integrator alone, linear OTA
//------------------------------------------------------------------------------
`timescale 1ns / 100fs

// The OTA needs e(v) = v / gain; the chopper toggles on every fall of CLK when
// +toggle=1. The input is +first for the first cycle and 0 after it. The
// output at the end of each P2 is printed, one line a cycle.
module integrator_tb;

  real gain, ratio, offset, chopped, first, x;
  integer cycles, toggle;
  logic clk = 1'b0;
  logic rst = 1'b1;
  logic crossed = 1'b0;
  real v;

  pumod_model_integrator dut (.clk(clk), .rst(rst), .crossed(crossed), .x(x), .v(v));

  initial begin
    if (!$value$plusargs("gain=%f", gain)) $fatal(1, "+gain is missing");
    if (!$value$plusargs("ratio=%f", ratio)) $fatal(1, "+ratio is missing");
    if (!$value$plusargs("offset=%f", offset)) $fatal(1, "+offset is missing");
    if (!$value$plusargs("chopped=%f", chopped)) $fatal(1, "+chopped is missing");
    if (!$value$plusargs("first=%f", first)) $fatal(1, "+first is missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "+cycles is missing");
    if (!$value$plusargs("toggle=%d", toggle)) $fatal(1, "+toggle is missing");
    dut.b = 0.5;
    dut.tau = 1e-12;
    dut.slew = 1e12;
    dut.swing = 2.0;
    dut.t_int = 190e-9;
    dut.gate_ratio = ratio;
    dut.offset = offset;
    dut.offset_chopped = chopped;
    dut.v_table = '{-2.0, 2.0};
    dut.e_table = '{-2.0 / gain, 2.0 / gain};
    dut.build_inverse();
    x = first;

    // one reset cycle, then the run; the state toggles on each fall of CLK
    #100 clk = 1'b1;
    #100 rst = 1'b0;
    repeat (cycles) begin
      clk = 1'b0;
      if (toggle != 0) crossed = ~crossed;
      #100 clk = 1'b1;
      #1 $display("v %.12e", v);
      x = 0.0;
      #99;
    end
    $finish;
  end

endmodule
