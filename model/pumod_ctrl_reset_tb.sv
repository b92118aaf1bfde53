//------------------------------------------------------------------------------
// pumod_ctrl_reset_tb.sv  unknown-output test of the controller's reset
//------------------------------------------------------------------------------
`timescale 1ns / 100fs

// The RTL (pumod_ctrl) and its gate netlist (pumod_ctrl_gates, the same
// synthesis renamed) run side by side on the same inputs. Icarus starts every
// register at X, so an output that the reset does not reach stays unknown.
module pumod_ctrl_reset_tb;

  localparam real PERIOD_NS = 390.625;
  localparam real HALF_NS   = PERIOD_NS / 2;
  localparam real READ_NS   = 5.0;

  logic CLK = 1'b0;
  logic PD;                                // X until the first assertion
  logic Y;                                 // X: comparator state unknown

  logic rtl_rst, rtl_dvalid, rtl_dout;
  logic gate_rst, gate_dvalid, gate_dout;

  pumod_ctrl rtl (
    .CLK(CLK), .PD(PD), .Y(Y), .RST(rtl_rst), .DVALID(rtl_dvalid), .DOUT(rtl_dout)
  );

  pumod_ctrl_gates gates (
    .CLK(CLK), .PD(PD), .Y(Y), .RST(gate_rst), .DVALID(gate_dvalid), .DOUT(gate_dout)
  );

  //----------------------------------------------------------------------------
  // Samples
  //----------------------------------------------------------------------------
  int unknown = 0;
  int samples = 0;

  function automatic int unknown_count(logic a, logic b, logic c);
    return int'($isunknown(a)) + int'($isunknown(b)) + int'($isunknown(c));
  endfunction

  function automatic void sample(string label);
    int rtl_unknown, gate_unknown;
    rtl_unknown  = unknown_count(rtl_rst, rtl_dvalid, rtl_dout);
    gate_unknown = unknown_count(gate_rst, gate_dvalid, gate_dout);
    samples += 2;
    unknown += rtl_unknown + gate_unknown;
    if (rtl_unknown + gate_unknown > 0)
      $display("UNKNOWN at %0.3f ns, %0s: RTL RST DVALID DOUT %b%b%b, gates %b%b%b",
               $realtime, label, rtl_rst, rtl_dvalid, rtl_dout,
               gate_rst, gate_dvalid, gate_dout);
  endfunction

  task automatic clock_periods(string label, int periods);
    repeat (periods) begin
      CLK = 1'b1;
      #(READ_NS) sample({label, ", after a rising edge"});
      #(HALF_NS - READ_NS) CLK = 1'b0;
      #(READ_NS) sample({label, ", after a falling edge"});
      Y = (Y === 1'b1) ? 1'b0 : 1'b1;
      #(HALF_NS - READ_NS);
    end
  endtask

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------
  initial begin
    // the test needs registers that start unknown
    #1.0;
    if (unknown_count(rtl_rst, rtl_dvalid, rtl_dout) != 3 ||
        unknown_count(gate_rst, gate_dvalid, gate_dout) != 3)
      $fatal(1, "pumod_ctrl_reset_tb: outputs known before the reset (RTL %b%b%b, gates %b%b%b)",
             rtl_rst, rtl_dvalid, rtl_dout, gate_rst, gate_dvalid, gate_dout);

    // reset with CLK still and Y unknown
    #19.0 PD = 1'b1;
    #(READ_NS) sample("PD just risen, CLK still");
    #1000.0 sample("PD high, CLK still for 1 us");

    // reset with CLK toggling, Y unknown and then toggling
    clock_periods("PD high, CLK toggling, Y unknown", 2);
    Y = 1'b0;
    clock_periods("PD high, CLK toggling, Y toggling", 2);

    // release with Y unknown until the mask opens; Y is set again just after
    // the fourth rising edge, as the comparator decides
    Y = 1'bx;
    #100.0 PD = 1'b0;
    #(READ_NS) sample("PD just fallen");
    for (int k = 1; k <= 4; k++) begin
      CLK = 1'b1;
      #(READ_NS) sample($sformatf("rising edge %0d after the release", k));
      if (k == 4) Y = 1'b1;
      #(HALF_NS - READ_NS) CLK = 1'b0;
      #(READ_NS) sample($sformatf("falling edge %0d after the release", k));
      #(HALF_NS - READ_NS);
    end
    clock_periods("converting", 4);

    // reset again in mid-conversion, CLK high, then released
    CLK = 1'b1;
    #100.0 PD = 1'b1;
    #(READ_NS) sample("PD risen with CLK high");
    #(HALF_NS - 100.0 - READ_NS) CLK = 1'b0;
    #(HALF_NS);
    clock_periods("PD high again, CLK toggling", 2);
    #100.0 PD = 1'b0;
    #(READ_NS) sample("PD fallen again");
    clock_periods("second release", 6);

    $display("pumod_ctrl_reset_tb: %0d samples of RST, DVALID and DOUT, RTL and gates", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
