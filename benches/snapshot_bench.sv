// one harness in manual mode, started in lock at the state that the plusargs give; +snapshot_edges names the
// file of divider edges in lock
module snapshot_bench;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real RunLength = 100.0e-6;
  localparam real ResetRelease = 20.0e-9;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;

  // a reference edge at time zero resets the controller, as in the model bench
  initial ref_clk = 1'b1;
  always #5000 ref_clk = !ref_clk;

  loop_harness #(.Manual(1'b1), .Snapshot(1'b1)) snapshot (.ref_clk(ref_clk), .rst_n(rst_n));

  // each divider edge in lock: its time, the reference edge before it, p of the edge (the modulator's
  // phase_next at the edge before, as its early flag takes it), the oscillator edges since the divider edge
  // before and the modulus applied over them
  int  edges = 0;
  real reference_edge = 0.0, coming_phase = 0.0;
  int  oscillator_edges = 0, flag_cycles = 0;

  always @(posedge ref_clk) begin
    reference_edge = $realtime;
    if (snapshot.track_high || snapshot.track_low) flag_cycles++;
  end
  always @(posedge snapshot.ck) oscillator_edges++;

  always @(posedge snapshot.div_clk) begin
    real now, phase;
    int  counted;
    now = $realtime;
    phase = coming_phase;
    counted = oscillator_edges;
    oscillator_edges = 0;
    coming_phase = real'(snapshot.ctrl.modulator.phase_next) / 16777216.0;
    if (snapshot.lock && edges != 0)
      $fdisplay(edges, "%.3f %.3f %.8f %0d %0d", now, reference_edge, phase, counted, snapshot.mod);
  end

  initial begin
    string path;
    if (!$value$plusargs("snapshot_edges=%s", path)) $fatal(1, "snapshot run: +snapshot_edges is needed");
    edges = $fopen(path, "w");
    if (edges == 0) $fatal(1, "snapshot run: cannot open %s", path);
    #(ResetRelease / Picosecond) rst_n = 1'b1;
    #(RunLength / Picosecond - $realtime);
    $fclose(edges);
    edges = 0;
    $display("snapshot lock_us = %.4f", snapshot.lock_time < 0.0 ? -1.0 : snapshot.lock_time * 1.0e6);
    $display("snapshot close_us = %.4f", snapshot.release_time * 1.0e6);
    $display("snapshot lock_falls = %0d", snapshot.lock_falls);
    $display("snapshot restarts = %0d", snapshot.restarts);
    $display("snapshot flag_cycles = %0d", flag_cycles);
    $display("snapshot cal_fail = %0d", snapshot.cal_fail);
    $display("snapshot end_c1 = %.6f", snapshot.v_c1);
    $display("snapshot end_vtrack = %.6f", snapshot.vtrack);
    $display("snapshot run_us = %.4f", RunLength * 1.0e6);
    $finish;
  end

endmodule
