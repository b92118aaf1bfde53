//------------------------------------------------------------------------------
// pumod_ctrl_tb.sv  self-checking controller bench around the model
//------------------------------------------------------------------------------
`timescale 1ns / 100fs

module pumod_ctrl_tb;

  localparam real PERIOD_NS = 390.625;
  localparam real HALF_NS   = PERIOD_NS / 2;
  localparam real VIN_V     = 0.125;       // +0.25 FS, both bit values frequent
  localparam real SETTLE_NS = 0.001;       // read-back after a zero-delay change
  localparam real READ_NS   = 2.0;         // read-back after a clock edge
  localparam real LIMIT_NS  = 1.0e6;       // simulated-time watchdog

  logic CLK        = 1'b0;
  logic PD;                                // X until the first assertion
  logic clock_on   = 1'b0;
  real  VIN        = VIN_V;
  logic DOUT, DVALID;
  logic RST;

  pumod_model dut (.CLK(CLK), .PD(PD), .VIN(VIN), .DOUT(DOUT), .DVALID(DVALID));

  assign RST = dut.rst;

  //----------------------------------------------------------------------------
  // Clock
  //----------------------------------------------------------------------------
  // A period, once begun, is finished: clearing clock_on holds CLK low after
  // the next falling edge, and setting it gives a rising edge at once.
  initial forever begin
    wait (clock_on);
    CLK = 1'b1;
    #(HALF_NS) CLK = 1'b0;
    #(HALF_NS);
  end

  //----------------------------------------------------------------------------
  // Check bookkeeping
  //----------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  function automatic void fail(string what);
    failures++;
    $display("FAIL at %0.3f ns: %0s", $realtime, what);
  endfunction

  function automatic void expect_bit(string what, logic actual, logic wanted);
    checks++;
    if (actual !== wanted) fail($sformatf("%0s is %b, expected %b", what, actual, wanted));
  endfunction

  function automatic void expect_reset(string label);
    expect_bit({label, ": RST"}, RST, 1'b1);
    expect_bit({label, ": DVALID"}, DVALID, 1'b0);
    expect_bit({label, ": DOUT"}, DOUT, 1'b0);
  endfunction

  //----------------------------------------------------------------------------
  // Edge times
  //----------------------------------------------------------------------------
  realtime clock_rise = -1.0;
  realtime clock_fall = -1.0;
  realtime pd_rise    = -1.0;
  realtime pd_fall    = -1.0;

  always @(posedge CLK) clock_rise = $realtime;
  always @(negedge CLK) clock_fall = $realtime;
  always @(posedge PD)  pd_rise    = $realtime;
  always @(negedge PD)  pd_fall    = $realtime;

  // CLK rising edges since PD last fell
  int rises_since_release = 0;
  always @(negedge PD)  rises_since_release = 0;
  always @(posedge CLK) if (PD === 1'b0) rises_since_release++;

  // Every output change must fall on the event that may cause it. The
  // controller's registers update in the nonblocking region, after these
  // times were taken in the same time step.
  function automatic void expect_cause(string what, realtime cause, string cause_name);
    checks++;
    if ($realtime != cause)
      fail($sformatf("%0s not on a %0s (last one at %0.3f ns)", what, cause_name, cause));
  endfunction

  always @(RST)
    if (pd_rise >= 0.0)
      case (RST)
        1'b1:    expect_cause("RST rose", pd_rise, "PD rising edge");
        1'b0:    expect_cause("RST fell", clock_rise, "CLK rising edge");
        default: fail("RST went unknown");
      endcase

  always @(DVALID)
    if (pd_rise >= 0.0)
      case (DVALID)
        1'b1:    expect_cause("DVALID rose", clock_rise, "CLK rising edge");
        1'b0:    expect_cause("DVALID fell", pd_rise, "PD rising edge");
        default: fail("DVALID went unknown");
      endcase

  // DOUT falls at once with PD; otherwise it moves only on CLK falling edges
  always @(DOUT)
    if (pd_rise >= 0.0) begin
      if (DOUT !== 1'b0 && DOUT !== 1'b1)
        fail("DOUT went unknown");
      else if (DOUT === 1'b0 && $realtime == pd_rise)
        checks++;
      else
        expect_cause($sformatf("DOUT moved to %b", DOUT), clock_fall, "CLK falling edge");
      if (DOUT === 1'b1) expect_bit("DVALID while DOUT rises", DVALID, 1'b1);
    end

  //----------------------------------------------------------------------------
  // Bit output against the comparator
  //----------------------------------------------------------------------------
  // DOUT must be the comparator's decision held at the falling edge while
  // DVALID is high, and 0 before. A PD edge inside the read-back window voids
  // that sample, because PD clears DOUT by itself.
  int ones_seen  = 0;
  int zeros_seen = 0;

  always @(negedge CLK) begin : bit_check
    logic    decision, valid;
    realtime edge_time;
    decision  = dut.y;
    valid     = DVALID;
    edge_time = $realtime;
    #(READ_NS);
    if (PD === 1'b0 && pd_rise < edge_time && pd_fall < edge_time) begin
      if (valid === 1'b1) begin
        expect_bit("DOUT against the comparator's decision", DOUT, decision);
        if (decision === 1'b1) ones_seen++;
        else                   zeros_seen++;
      end else begin
        expect_bit("DOUT before DVALID", DOUT, 1'b0);
      end
    end
  end

  //----------------------------------------------------------------------------
  // Sequences
  //----------------------------------------------------------------------------
  // Called right after PD falls: nothing may move on the fall itself, and the
  // k-th CLK rising edge after it sets RST = (k < 3) and DVALID = (k >= 4).
  // The count is waited on, not the edge, because a restarted clock rises in
  // the same time step as the call.
  task automatic release_count(string label);
    #(SETTLE_NS);
    expect_reset({label, ", PD just fallen"});
    for (int k = 1; k <= 6; k++) begin
      wait (rises_since_release >= k);
      #(READ_NS);
      expect_bit($sformatf("%0s, rising edge %0d after PD fell: RST", label, k), RST, k < 3);
      expect_bit($sformatf("%0s, rising edge %0d after PD fell: DVALID", label, k), DVALID, k >= 4);
    end
  endtask

  // PD is high: RST, DVALID and DOUT stay in reset through every CLK edge
  task automatic held_in_reset(string label, int periods);
    repeat (periods) begin
      @(posedge CLK);
      #(READ_NS);
      expect_reset({label, ", after a rising edge"});
      @(negedge CLK);
      #(READ_NS);
      expect_reset({label, ", after a falling edge"});
    end
  endtask

  // PD rising: the outputs drop in the same time step, whatever CLK does
  task automatic assert_pd(string label);
    PD = 1'b1;
    #(SETTLE_NS);
    expect_reset({label, ", PD just risen"});
  endtask

  // wait until DOUT is 1, so that its drop on PD can be seen
  task automatic until_dout_high(string label);
    int periods;
    periods = 0;
    do begin
      @(negedge CLK);
      #(READ_NS);
      periods++;
    end while (DOUT !== 1'b1 && periods < 32);
    checks++;
    if (DOUT !== 1'b1) fail({label, ": DOUT stayed 0 for 32 periods"});
  endtask

  // wait to a phase of CLK: offset_ns after the next rising edge (may be negative)
  task automatic to_phase(real offset_ns);
    @(posedge CLK);
    #(PERIOD_NS + offset_ns);
  endtask

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------
  // PD glitches: width and start against the CLK rising edge
  real glitch_widths_ns[8] = '{20.0, 20.0, 20.0, 20.0, 100.0, 100.0, 100.0, 100.0};
  real glitch_starts_ns[8] = '{-10.0, 60.0, HALF_NS - 10.0, HALF_NS + 60.0,
                               -50.0, 40.0, HALF_NS - 50.0, HALF_NS + 40.0};

  // PD falling edge against the CLK rising edge
  real release_phases_ns[8] = '{-1.0, -0.1, 0.1, 1.0, 100.0, HALF_NS - 1.0, HALF_NS + 1.0, -100.0};

  // mid-conversion assertions: PD rising edge against the CLK rising edge
  real assert_phases_ns[4] = '{0.5, 100.0, HALF_NS + 0.5, -0.5};

  initial begin
    // power-up with PD high, the clock held low
    #10.0;
    assert_pd("power-up");
    #1000.0;
    expect_reset("power-up, CLK held low for 1 us");

    // clock running in power-down
    clock_on = 1'b1;
    held_in_reset("power-down, CLK running", 4);

    // the clock is stopped: PD falling alone moves nothing
    clock_on = 1'b0;
    #(PERIOD_NS);
    PD = 1'b0;
    #(3 * PERIOD_NS);
    expect_reset("PD low, CLK held low for 3 periods");

    // first rising edge half a period after the stopped clock restarts
    clock_on = 1'b1;
    release_count("first release, CLK restarted");
    repeat (32) @(posedge CLK);

    // the convert bench's order: CLK held low in power-down, the first rising
    // edge half a period after PD falls
    to_phase(HALF_NS + 10.0);
    assert_pd("convert timing");
    clock_on = 1'b0;
    #(PERIOD_NS);
    expect_reset("convert timing, CLK held low");
    PD = 1'b0;
    #(HALF_NS);
    clock_on = 1'b1;
    release_count("convert timing");
    repeat (16) @(posedge CLK);

    // PD asserted in mid-conversion, at several phases, then released
    foreach (assert_phases_ns[i]) begin
      string label;
      label = $sformatf("PD asserted %0.1f ns from a rising edge", assert_phases_ns[i]);
      until_dout_high(label);
      to_phase(assert_phases_ns[i]);
      assert_pd(label);
      held_in_reset(label, 2);
      to_phase(120.0);
      PD = 1'b0;
      release_count(label);
      repeat (8) @(posedge CLK);
    end

    // PD glitches shorter than a period
    foreach (glitch_widths_ns[i]) begin
      string label;
      label = $sformatf("PD glitch of %0.0f ns from %0.1f ns against a rising edge",
                        glitch_widths_ns[i], glitch_starts_ns[i]);
      until_dout_high(label);
      to_phase(glitch_starts_ns[i]);
      assert_pd(label);
      #(glitch_widths_ns[i] - SETTLE_NS);
      PD = 1'b0;
      release_count(label);
      repeat (8) @(posedge CLK);
    end

    // PD falling just before and after a rising edge, and elsewhere
    foreach (release_phases_ns[i]) begin
      string label;
      label = $sformatf("PD released %0.1f ns from a rising edge", release_phases_ns[i]);
      to_phase(HALF_NS + 20.0);
      assert_pd(label);
      to_phase(release_phases_ns[i]);
      PD = 1'b0;
      release_count(label);
      repeat (8) @(posedge CLK);
    end

    // comparator stuck at 1 through a release, as an offset on the reset loop
    // can make it: the mask alone keeps DOUT at 0 until DVALID
    to_phase(HALF_NS + 20.0);
    assert_pd("comparator held at 1");
    force dut.y = 1'b1;
    to_phase(150.0);
    PD = 1'b0;
    release_count("comparator held at 1");
    repeat (4) @(posedge CLK);
    release dut.y;
    repeat (8) @(posedge CLK);

    // the DOUT comparison saw both decisions
    checks++;
    if (ones_seen == 0 || zeros_seen == 0)
      fail($sformatf("DOUT compared with only one decision value (%0d ones, %0d zeros)",
                     ones_seen, zeros_seen));

    $display("pumod_ctrl_tb: %0d checks, %0d DOUT samples against the comparator",
             checks, ones_seen + zeros_seen);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $fatal(1, "pumod_ctrl_tb: not finished after %0.0f ns of simulated time", LIMIT_NS);
  end

endmodule
