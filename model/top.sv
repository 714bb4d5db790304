// Scenario bench of the gavel-hold model: carrier, pause, hold error and edge records.
`timescale 1s / 1fs

module top;
  import model_settings::*;
  real t_on, t_pause, pause_len, t_stop, dt, hold_error;
  logic step = 1'b0;
  logic drive = 1'b0;
  logic carrier_positive, clk_out, hold;
  real carrier_amplitude;
  real up_start, dn_start;
  int clk_file, ref_file, hold_file, release_file, up_file, dn_file;

  coil coil (.step, .drive, .amplitude(carrier_amplitude), .positive(carrier_positive));
  gavel_hold pll (.step, .carrier_positive, .carrier_amplitude, .clk_out, .hold);

  // SCENARIO
  initial begin
    t_on = setting("t_on");
    t_pause = setting("t_pause");
    pause_len = setting("pause_len");
    t_stop = setting("t_stop");
    dt = setting("dt");
    hold_error = setting("hold_error");
    if (!(dt > 0) || t_on < 0 || t_pause < t_on || pause_len < 0 || !(t_stop > t_on))
      $fatal(1, "scenario times out of order");
    clk_file = open("clk.txt");
    ref_file = open("ref.txt");
    hold_file = open("hold.txt");
    release_file = open("release.txt");
    up_file = open("up.txt");
    dn_file = open("dn.txt");

    #(nonnegative(t_on - $realtime)) drive = 1'b1;
    if (pause_len > 0) begin
      #(nonnegative(t_pause - $realtime)) drive = 1'b0;
      #(nonnegative(t_pause + pause_len - $realtime)) drive = 1'b1;
    end
  end

  function automatic int open(input string name);
    open = $fopen(name, "w");
    if (open == 0) $fatal(1, "cannot write %s", name);
  endfunction

  // TIME STEP
  initial begin
    #0;
    forever #(dt) step = !step;
  end

  // STOP
  initial begin
    #0;
    #(nonnegative(t_stop - $realtime));
    $fclose(clk_file);
    $fclose(ref_file);
    $fclose(hold_file);
    $fclose(release_file);
    $fclose(up_file);
    $fclose(dn_file);
    $display("model finished at %.9e", $realtime);
    $finish;
  end

  // HOLD ERROR
  // A step on both capacitors that moves the VCO by the signed fraction
  // hold_error, at the instant HOLD asserts.
  always @(posedge hold)
    if ($realtime > 0 && hold_error != 0) begin
      real v;
      pll.loop_filter.advance();
      v = pll.loop_filter.v;
      pll.loop_filter.shift(pll.vco.control_for(pll.vco.frequency_at(v) * (1 + hold_error)) - v);
    end

  // RECORDS
  always @(posedge clk_out) $fwrite(clk_file, "%.15e\n", $realtime);

  always @(posedge pll.ref_clk) $fwrite(ref_file, "%.15e\n", $realtime);

  always @(hold) $fwrite(hold_file, "%.15e %0d\n", $realtime, hold);

  always @(pll.pfd.released) $fwrite(release_file, "%.15e %0d\n", $realtime, pll.pfd.released);

  always @(posedge pll.up) up_start = $realtime;
  always @(negedge pll.up) $fwrite(up_file, "%.15e %.6e\n", up_start, $realtime - up_start);

  always @(posedge pll.dn) dn_start = $realtime;
  always @(negedge pll.dn) $fwrite(dn_file, "%.15e %.6e\n", dn_start, $realtime - dn_start);
endmodule
