// Real-number model of the gavel-hold clock-recovery PLL and of its coil.
`timescale 1s / 1fs

package model_settings;
  function automatic real setting(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "missing setting +%s", name);
    return value;
  endfunction

  // A delay cut at zero, for waits up to an absolute time.
  function automatic real nonnegative(input real delay);
    return delay > 0 ? delay : 0;
  endfunction

  function automatic string table_path(input string name);
    string path;
    if (!$value$plusargs({name, "=%s"}, path)) $fatal(1, "missing table +%s", name);
    return path;
  endfunction
endpackage

// COIL
// Q 30 tank tuned to the carrier: the peak follows the drive with tau = 2Q/w,
// and the voltage crosses zero on the carrier's grid whether driven or ringing.
module coil (
  input  logic step,
  input  logic drive,
  output real  amplitude,
  output logic positive    // carrier above its DC level
);
  import model_settings::*;
  real peak, carrier_hz, tau, t_on, t_last, held;

  initial begin
    peak = setting("amplitude");
    carrier_hz = setting("carrier_hz");
    tau = 2 * setting("q") / (2 * 3.141592653589793 * carrier_hz);
    t_on = setting("t_on");
    amplitude = 0;
    positive = 1'b0;
    t_last = 0;
    held = 0;

    // ENVELOPE
    forever @(step or drive) begin
      amplitude = held + (amplitude - held) * $exp(-($realtime - t_last) / tau);
      t_last = $realtime;
      held = drive ? peak : 0;
    end
  end

  // ZERO CROSSINGS
  initial begin : crossings
    longint half;
    #0;
    for (half = 0; ; half++) begin
      #(nonnegative(t_on + half * 0.5 / carrier_hz - $realtime));
      positive = (half % 2 == 0);
    end
  end
endmodule

// SLICER
module slicer (
  input  logic positive,
  input  real  amplitude,
  output logic ref_clk
);
  import model_settings::*;
  localparam int MAX_POINTS = 64;
  real level[MAX_POINTS], delay[MAX_POINTS];
  int points;
  logic high = 1'b0;    // last rising crossing made an edge

  initial begin : load
    int file;
    real a, d;
    ref_clk = 1'b0;
    file = $fopen(table_path("slicer_table"), "r");
    if (file == 0) $fatal(1, "slicer table unreadable");
    points = 0;
    while ($fscanf(file, "%g %g", a, d) == 2) begin
      if (points == MAX_POINTS) $fatal(1, "slicer table longer than %0d points", MAX_POINTS);
      level[points] = a;
      delay[points] = d;
      points++;
    end
    $fclose(file);
    if (points < 1) $fatal(1, "slicer table empty");
  end

  function automatic real delay_at(input real a);
    int i = 1;
    if (a >= level[points - 1]) return delay[points - 1];
    while (a > level[i]) i++;
    return delay[i - 1] + (delay[i] - delay[i - 1]) * (a - level[i - 1]) / (level[i] - level[i - 1]);
  endfunction

  // EDGES
  // The falling edge always follows a rising one, so a REF pulse is never cut.
  always @(posedge positive) begin
    high = amplitude >= level[0];
    if (high) ref_clk <= #(delay_at(amplitude)) 1'b1;
  end

  always @(negedge positive)
    if (high) ref_clk <= #(delay_at(amplitude > level[0] ? amplitude : level[0])) 1'b0;
endmodule

// ENVELOPE DETECTOR
module envelope (
  input  real  amplitude,
  output logic hold
);
  import model_settings::*;
  real assert_level, release_level, delay, release_delay, previous, t_previous;
  logic absent = 1'b1;    // comparator with hysteresis

  initial begin
    assert_level = setting("env_assert");
    release_level = setting("env_release");
    delay = setting("env_delay");
    release_delay = setting("env_release_delay");
    previous = 0;
    t_previous = 0;
    hold = 1'b1;

    forever @(amplitude) begin
      if (!absent && amplitude < assert_level) begin
        absent = 1'b1;
        hold <= #(nonnegative(crossing(assert_level) + delay - $realtime)) 1'b1;
      end else if (absent && amplitude >= release_level) begin
        absent = 1'b0;
        hold <= #(nonnegative(crossing(release_level) + release_delay - $realtime)) 1'b0;
      end
      previous = amplitude;
      t_previous = $realtime;
    end
  end

  function automatic real crossing(input real level);
    return t_previous + ($realtime - t_previous) * (previous - level) / (previous - amplitude);
  endfunction
endmodule

// PHASE-FREQUENCY DETECTOR
module pfd (
  input  logic ref_clk,
  input  logic feedback,
  input  logic hold,
  output logic up,
  output logic dn
);
  import model_settings::*;
  real reset_width;
  logic released = 1'b0;    // HOLD retimed to a falling REF edge
  logic overlap = 1'b0;     // UP and DN, after the reset width
  wire reset = overlap || !released;

  initial begin
    reset_width = setting("pfd_reset");
    up = 1'b0;
    dn = 1'b0;
  end

  // HOLD RETIMING
  always @(posedge hold or negedge ref_clk)
    released <= !hold;

  // REGISTERS
  always @(posedge ref_clk or posedge reset)
    up <= !reset;

  always @(posedge feedback or posedge reset)
    dn <= !reset;

  // RESET
  always @(up or dn)
    overlap <= #(reset_width) up && dn;
endmodule

// CHARGE PUMP
module charge_pump (
  input  logic up,
  input  logic dn,
  output real  current    // into VCTRL
);
  import model_settings::*;
  real icp_up, icp_dn, leak;

  function automatic real pump(input logic u, input logic d);
    return (u ? icp_up : 0) - (d ? icp_dn : 0) + (!u && !d ? leak : 0);
  endfunction

  initial begin
    icp_up = setting("icp_up");
    icp_dn = setting("icp_dn");
    leak = setting("leak");
    forever begin
      current = pump(up, dn);
      @(up or dn);
    end
  end
endmodule

// LOOP FILTER
// R1 in series with C1, and C2, from VCTRL to ground:
//   C1 dV1/dt = (V - V1)/R1
//   C2 dV/dt  = I - (V - V1)/R1
// solved exactly for the constant pump current between two events.
module loop_filter (
  input  logic step,
  input  real  current,
  output real  vctrl
);
  import model_settings::*;
  real r1, c1, c2, tau, v, v1, held, t_last;

  initial begin
    r1 = setting("r1");
    c1 = setting("c1");
    c2 = setting("c2");
    tau = r1 * c1 * c2 / (c1 + c2);
    v = setting("vctrl0");
    v1 = v;
    held = current;
    t_last = 0;
    vctrl = v;
    forever @(step or current) begin
      advance();
      held = current;
      vctrl = v;
    end
  end

  task automatic advance();
    real h, charge, split, settled;
    h = $realtime - t_last;
    charge = c1 * v1 + c2 * v + held * h;
    settled = held * r1 * c1 / (c1 + c2);
    split = settled + (v - v1 - settled) * $exp(-h / tau);
    v = (charge + c1 * split) / (c1 + c2);
    v1 = (charge - c2 * split) / (c1 + c2);
    t_last = $realtime;
  endtask

  // Moves both capacitors, for a frequency error forced at HOLD.
  task automatic shift(input real dv);
    advance();
    v = v + dv;
    v1 = v1 + dv;
    vctrl = v;
  endtask
endmodule

// VCO
// The frequency of the latest VCTRL holds until the next filter update, which
// lags the VCO by half a time step. The trapezoidal rule is not used: it would
// smear a VCTRL step over all the time since the last change, which is long
// while VCTRL sits still. A newer toggle prediction overrides a pending one.
module vco (
  input  real  vctrl,
  output logic clk
);
  import model_settings::*;
  localparam int MAX_POINTS = 64;
  real control[MAX_POINTS], frequency[MAX_POINTS];
  int points;
  real phase, f, t_last;    // cycles at t_last, frequency since then
  longint half;             // half cycles made
  int prediction, wake;

  initial begin : load
    int file;
    real v, fv;
    file = $fopen(table_path("vco_table"), "r");
    if (file == 0) $fatal(1, "vco table unreadable");
    points = 0;
    while ($fscanf(file, "%g %g", v, fv) == 2) begin
      if (points == MAX_POINTS) $fatal(1, "vco table longer than %0d points", MAX_POINTS);
      control[points] = v;
      frequency[points] = fv;
      points++;
    end
    $fclose(file);
    if (points < 2) $fatal(1, "vco table shorter than two points");
    clk = 1'b0;
    phase = 0;
    half = 0;
    t_last = 0;
    prediction = 0;
    #0;
    f = frequency_at(vctrl);
    predict();

    forever @(vctrl) begin
      phase = phase + f * ($realtime - t_last);
      f = frequency_at(vctrl);
      t_last = $realtime;
      predict();
    end
  end

  // Flat beyond both ends of the table.
  function automatic real frequency_at(input real v);
    int i = 1;
    if (v <= control[0]) return frequency[0];
    if (v >= control[points - 1]) return frequency[points - 1];
    while (v > control[i]) i++;
    return frequency[i - 1] + (frequency[i] - frequency[i - 1]) * (v - control[i - 1]) / (control[i] - control[i - 1]);
  endfunction

  function automatic real control_for(input real target);
    int i;
    for (i = 1; i < points; i++)
      if ((frequency[i - 1] - target) * (frequency[i] - target) <= 0 && frequency[i] != frequency[i - 1])
        return control[i - 1] + (control[i] - control[i - 1]) * (target - frequency[i - 1]) / (frequency[i] - frequency[i - 1]);
    $fatal(1, "%g Hz is outside the vco table", target);
  endfunction

  task automatic predict();
    real ahead, wait_time;
    ahead = phase + f * ($realtime - t_last);
    wait_time = ((half + 1) * 0.5 - ahead) / f;
    prediction++;
    wake <= #(wait_time > 0 ? wait_time : 0) prediction;
  endtask

  always @(wake)
    if (wake == prediction) begin
      clk = !clk;
      half++;
      predict();
    end
endmodule

// PLL
module gavel_hold (
  input  logic step,
  input  logic carrier_positive,
  input  real  carrier_amplitude,
  output logic clk_out,
  output logic hold
);
  logic ref_clk, up, dn;
  real current, vctrl;

  slicer slicer (.positive(carrier_positive), .amplitude(carrier_amplitude), .ref_clk);
  envelope envelope (.amplitude(carrier_amplitude), .hold);
  pfd pfd (.ref_clk, .feedback(clk_out), .hold, .up, .dn);
  charge_pump charge_pump (.up, .dn, .current);
  loop_filter loop_filter (.step, .current, .vctrl);
  vco vco (.vctrl, .clk(clk_out));
endmodule
