//------------------------------------------------------------------------------
// pumod_model_tb.sv  model bench: tone or DC in, bit stream out
//------------------------------------------------------------------------------
`timescale 1ns / 100fs

// The convert bench's timing: PD falls at 100 ns and the first CLK rising edge
// comes half a period later. The input is VIN = dc + amplitude sin(2 pi f t),
// in volts differential; the bits of DOUT from the first CLK rising edge after
// DVALID rises are written as a bit stream (+out=FILE, +bits=N), and the
// largest differential output of each integrator over them is printed.
module pumod_model_tb;

  localparam real PERIOD_NS = 390.625;
  localparam real RELEASE_NS = 100.0;

  logic CLK = 1'b0;
  logic PD = 1'b1;
  real VIN = 0.0;
  logic DOUT, DVALID;

  real dc_v, amplitude_v, frequency_hz;
  real peak1_v = 0.0, peak2_v = 0.0;
  integer bits, written, fd;
  string path, line;

  pumod_model dut (.CLK(CLK), .PD(PD), .VIN(VIN), .DOUT(DOUT), .DVALID(DVALID));

  // stimulus
  initial begin
    if (!$value$plusargs("dc=%f", dc_v)) dc_v = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude_v)) amplitude_v = 0.0;
    if (!$value$plusargs("frequency=%f", frequency_hz)) frequency_hz = 0.0;
    if (!$value$plusargs("bits=%d", bits)) $fatal(1, "pumod_model_tb: +bits=N is missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "pumod_model_tb: +out=FILE is missing");
    #(RELEASE_NS) PD = 1'b0;
    #(PERIOD_NS / 2);
    forever begin
      CLK = 1'b1;
      #(PERIOD_NS / 2) CLK = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  always @(CLK)
    VIN = dc_v + amplitude_v * $sin(6.283185307179586 * frequency_hz * $realtime * 1e-9);

  // largest integrator outputs while the bits are written
  always @(negedge CLK)
    if (DVALID) begin
      if ($abs(dut.v1) > peak1_v) peak1_v = $abs(dut.v1);
      if ($abs(dut.v2) > peak2_v) peak2_v = $abs(dut.v2);
    end

  // DOUT changes on falling edges: read it at the rising ones
  initial begin
    @(posedge DVALID);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "pumod_model_tb: cannot write %0s", path);
    $fdisplay(fd, "# pumod bit stream");
    $fdisplay(fd, "fs_hz %0d", 2560000);
    $fdisplay(fd, "bits %0d", bits);
    line = "";
    for (written = 0; written < bits; written++) begin
      @(posedge CLK);
      line = {line, DOUT ? "1" : "0"};
      if (line.len() == 64) begin
        $fdisplay(fd, "%0s", line);
        line = "";
      end
    end
    if (line.len() > 0) $fdisplay(fd, "%0s", line);
    $fclose(fd);
    $display("integrator peaks %.6f %.6f V", peak1_v, peak2_v);
    $finish;
  end

endmodule
