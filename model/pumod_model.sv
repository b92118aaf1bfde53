//------------------------------------------------------------------------------
// pumod_model.sv  real-number model of the PUMOD modulator
//------------------------------------------------------------------------------
`timescale 1ns / 100fs

//------------------------------------------------------------------------------
// Integrator
//------------------------------------------------------------------------------
// Delaying SC integrator, differential voltages. In P2 the charge b*x moves
// from Cs to Ci, b = Cs/Ci. The OTA needs an input e(v) for an output v: its
// measured DC transfer e0(v), centred, plus its offset, of which the chopped
// part changes sign with the chop state m (+1 straight, -1 crossed):
//
//     e(v) = e0(v) + offset + m * offset_chopped
//
// The pair's gate capacitance Cg hangs on the virtual ground, c = Cg/Ci. A
// toggle between P1 and P2 hands each virtual ground the other's gate charge.
// Charge conservation at the virtual ground from the end of one P2 to the
// end of the next gives the settled output v+:
//
//     v+ + (1 + b + c) e+(v+) = v + (1 + s c) e(v) + b x
//
// with s = +1 if the state held and -1 if it toggled. A toggle thus raises
// the finite-gain leak from b/A to (b + 2c)/A and lets the unchopped offset
// in with weight 1 + 2c/b. g(v) = v + (1 + b + c) e0(v) is inverted once, on
// a uniform grid, at the start. The output then moves towards v+ for the
// integrate time, slewing at SR and settling with time constant tau, and
// never leaves the measured swing.
module pumod_model_integrator (
  input  logic clk,
  input  logic rst,
  input  logic crossed,
  input  real  x,
  output real  v
);

  localparam int GRID = 4001;

  real b, tau, slew, swing, t_int;
  real gate_ratio, offset, offset_chopped;
  real e_table[$];
  real v_table[$];
  real g_inverse[GRID];
  real g_low, g_high, g_step;

  // e(v): the OTA's input for output v, linear between measured points
  function automatic real measured_error(real out);
    int k;
    real share;
    if (out <= v_table[0]) return e_table[0];
    if (out >= v_table[v_table.size()-1]) return e_table[e_table.size()-1];
    k = 0;
    while (v_table[k+1] < out) k++;
    share = (out - v_table[k]) / (v_table[k+1] - v_table[k]);
    return e_table[k] + share * (e_table[k+1] - e_table[k]);
  endfunction

  // the same on a uniform grid over the swing, for the run
  real e_grid[GRID];
  real e_step;

  function automatic real error_of(real out);
    real position;
    int k;
    position = (out + swing) / e_step;
    if (position <= 0.0) return e_grid[0];
    k = int'($floor(position));
    if (k >= GRID - 1) return e_grid[GRID-1];
    return e_grid[k] + (position - k) * (e_grid[k+1] - e_grid[k]);
  endfunction

  function automatic real g_of(real out);
    return out + (1.0 + b + gate_ratio) * error_of(out);
  endfunction

  // offset in one chop state
  function automatic real offset_of(logic state);
    return state ? offset - offset_chopped : offset + offset_chopped;
  endfunction

  // g(v) is monotonic over the swing: bisection for each grid point
  task automatic build_inverse();
    real low, high, middle, target;
    e_step = 2.0 * swing / (GRID - 1);
    for (int i = 0; i < GRID; i++)
      e_grid[i] = measured_error(-swing + i * e_step);
    g_low  = g_of(-swing);
    g_high = g_of(swing);
    g_step = (g_high - g_low) / (GRID - 1);
    for (int i = 0; i < GRID; i++) begin
      target = g_low + i * g_step;
      low = -swing;
      high = swing;
      repeat (48) begin
        middle = 0.5 * (low + high);
        if (g_of(middle) < target) low = middle;
        else                       high = middle;
      end
      g_inverse[i] = 0.5 * (low + high);
    end
  endtask

  function automatic real settled(real target);
    real position;
    int k;
    if (target <= g_low)  return -swing;
    if (target >= g_high) return swing;
    position = (target - g_low) / g_step;
    k = int'($floor(position));
    if (k >= GRID - 1) return g_inverse[GRID-1];
    return g_inverse[k] + (position - k) * (g_inverse[k+1] - g_inverse[k]);
  endfunction

  // slewing, then linear settling, for t_int
  function automatic real transient(real start, real final_value);
    real step, t_slew;
    step = final_value - start;
    if ($abs(step) <= slew * tau)
      return final_value - step * $exp(-t_int / tau);
    t_slew = $abs(step) / slew - tau;
    if (t_slew >= t_int)
      return start + (step > 0 ? 1.0 : -1.0) * slew * t_int;
    return final_value - (step > 0 ? 1.0 : -1.0) * slew * tau * $exp(-(t_int - t_slew) / tau);
  endfunction

  // end of P2: one integrate phase in the state that P2 ran in; held is the
  // state of the phase before, in which the virtual ground's charge was left
  logic held;
  real carried;
  initial begin
    v = 0.0;
    held = 1'b0;
  end
  always @(posedge clk)
    if (rst) begin
      v <= 0.0;
      held <= 1'b0;
    end else begin
      carried = (1.0 + (crossed == held ? gate_ratio : -gate_ratio))
                * (error_of(v) + offset_of(held));
      v <= transient(v, settled(v + carried + b * x
                                - (1.0 + b + gate_ratio) * offset_of(crossed)));
      held <= crossed;
    end

endmodule

//------------------------------------------------------------------------------
// Modulator
//------------------------------------------------------------------------------
// Both integrators have the gain b = Cs/Ci = 1/2 and the DAC level VREFP - VREFN:
//
//     y[n]    = v2[n] + offset > 0
//     v1[n+1] = v1[n] + b (u[n]  + noise1 - d[n])
//     v2[n+1] = v2[n] + b (v1[n] + noise2 - d[n]),   d[n] = +vref if y[n] else -vref
//
// with the integrators' own gain, settling, slew, swing and offset. The first
// integrator's chopper toggles on every fall of CLK (P1's fall) and is held
// straight while RST is high; the second's is held straight. Parameters come
// from a file (+params=FILE) of `name value` lines written from the block runs
// at the corner; without one the loop is ideal and silent.
module pumod_model (
  input  logic CLK,
  input  logic PD,
  input  real  VIN,
  output logic DOUT,
  output logic DVALID
);

  localparam real PERIOD_NS = 390.625;

  real vref;
  real noise1_v2, noise2_v2;
  real cmp_offset;
  real cmp_decision_ns;
  integer seed;

  logic rst;
  logic y;
  logic crossed;
  real u1, u2;
  real v1, v2;

  pumod_model_integrator first  (.clk(CLK), .rst(rst), .crossed(crossed), .x(u1), .v(v1));
  pumod_model_integrator second (.clk(CLK), .rst(rst), .crossed(1'b0),    .x(u2), .v(v2));

  pumod_ctrl controller (.CLK(CLK), .PD(PD), .Y(y), .RST(rst), .DVALID(DVALID), .DOUT(DOUT));

  //----------------------------------------------------------------------------
  // Parameters
  //----------------------------------------------------------------------------
  task automatic set_both(string name, real value);
    // Icarus compares strings in if, not in case
    if      (name == "gain")       begin first.b = value;          second.b = value;          end
    else if (name == "tau_s")      begin first.tau = value;        second.tau = value;        end
    else if (name == "slew_v_s")   begin first.slew = value;       second.slew = value;       end
    else if (name == "swing_v")    begin first.swing = value;      second.swing = value;      end
    else if (name == "t_int_s")    begin first.t_int = value;      second.t_int = value;      end
    else if (name == "gate_ratio") begin first.gate_ratio = value; second.gate_ratio = value; end
    else $fatal(1, "pumod_model: unknown parameter %0s", name);
  endtask

  task automatic load(string path);
    integer fd, count, n;
    string name;
    real value, out, in;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pumod_model: cannot open %0s", path);
    first.v_table.delete();  first.e_table.delete();
    second.v_table.delete(); second.e_table.delete();
    forever begin
      n = $fscanf(fd, "%s", name);
      if (n != 1) break;
      if (name == "transfer") begin
        if ($fscanf(fd, "%d", count) != 1) $fatal(1, "pumod_model: transfer without a count");
        repeat (count) begin
          if ($fscanf(fd, "%f %f", out, in) != 2) $fatal(1, "pumod_model: short transfer table");
          first.v_table.push_back(out);  first.e_table.push_back(in);
          second.v_table.push_back(out); second.e_table.push_back(in);
        end
      end else begin
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "pumod_model: %0s has no value", name);
        if      (name == "vref_v")            vref = value;
        else if (name == "noise1_v2")         noise1_v2 = value;
        else if (name == "noise2_v2")         noise2_v2 = value;
        else if (name == "offset1_v")         first.offset = value;
        else if (name == "offset1_chopped_v") first.offset_chopped = value;
        else if (name == "offset2_v")         second.offset = value;
        else if (name == "cmp_offset_v")      cmp_offset = value;
        else if (name == "cmp_decision_s")    cmp_decision_ns = value * 1e9;
        else if (name == "seed")              seed = int'(value);
        else                                  set_both(name, value);
      end
    end
    $fclose(fd);
    if (first.v_table.size() < 2) $fatal(1, "pumod_model: %0s has no transfer table", path);
  endtask

  // the ideal loop, then the file
  initial begin
    string path;
    vref = 0.5;
    noise1_v2 = 0.0;
    noise2_v2 = 0.0;
    cmp_offset = 0.0;
    cmp_decision_ns = 1.0;
    seed = 1;
    set_both("gain", 0.5);
    set_both("tau_s", 1e-12);
    set_both("slew_v_s", 1e12);
    set_both("swing_v", 2.0);
    set_both("t_int_s", 190e-9);
    set_both("gate_ratio", 0.0);
    first.offset = 0.0;
    first.offset_chopped = 0.0;
    second.offset = 0.0;
    second.offset_chopped = 0.0;
    first.v_table = '{-2.0, 2.0};  first.e_table = '{0.0, 0.0};
    second.v_table = '{-2.0, 2.0}; second.e_table = '{0.0, 0.0};
    if ($value$plusargs("params=%s", path)) load(path);
    first.build_inverse();
    second.build_inverse();
  end

  //----------------------------------------------------------------------------
  // Loop
  //----------------------------------------------------------------------------
  // Gaussian samples (Box-Muller) from the seeded generator
  function automatic real gauss();
    real a, c;
    a = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    c = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(a)) * $cos(6.283185307179586 * c);
  endfunction

  // P1: the comparator decides on the held end-of-P2 output; the SR latch keeps Y through P2
  initial y = 1'b0;
  always @(posedge CLK) begin
    #(cmp_decision_ns);
    y = (v2 + cmp_offset > 0.0);
  end

  // chop state: toggled on P1's fall, straight through reset. The controller's
  // RST is unknown until its register has seen a clock edge (PD high from time
  // 0 gives Icarus no edge), so the state toggles only once RST is known low.
  initial crossed = 1'b0;
  always @(negedge CLK)
    crossed <= (rst === 1'b0) ? ~crossed : 1'b0;

  // end of P1: each Cs holds its input, and the DAC level follows Y in P2
  always @(negedge CLK) begin
    u1 = VIN + $sqrt(noise1_v2) * gauss() - (y ? vref : -vref);
    u2 = v1  + $sqrt(noise2_v2) * gauss() - (y ? vref : -vref);
  end

endmodule
