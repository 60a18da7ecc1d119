module ronspire_filter_model #(
  parameter real   CS          = 3.0e-12,
  parameter real   C2          = 1.0e-12,
  parameter real   R1          = 4.0e3,
  parameter real   C1          = 330.0e-12,
  parameter real   R3          = 1.0e3,
  parameter real   C3          = 0.5e-12,
  parameter real   FORCE_RATIO = 0.125,
  parameter real   VDD         = 0.7,
  parameter real   RSCALE      = 1.0,
  parameter real   CSCALE      = 1.0,
  parameter real   V_START     = 0.35,
  parameter real   STEP        = 20.0e-12,
  parameter real   LEAKAGE     = 0.0,
  parameter string PLUSARG     = ""
) (
  input  real        i_in,
  input  logic       sample,
  input  logic       cal_force,
  input  logic [5:0] level,
  output real        vctrl,
  output real        v_cs,
  output real        v_c1
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;

  real rscale = ronspire_model_settings::setting(PLUSARG, "rscale", RSCALE);
  real cscale = ronspire_model_settings::setting(PLUSARG, "cscale", CSCALE);
  real cs = ronspire_model_settings::setting(PLUSARG, "cs", CS) * cscale;
  real c2 = ronspire_model_settings::setting(PLUSARG, "c2", C2) * cscale;
  real r1 = ronspire_model_settings::setting(PLUSARG, "r1", R1) * rscale;
  real c1 = ronspire_model_settings::setting(PLUSARG, "c1", C1) * cscale;
  real r3 = ronspire_model_settings::setting(PLUSARG, "r3", R3) * rscale;
  real c3 = ronspire_model_settings::setting(PLUSARG, "c3", C3) * cscale;
  real r_force = ronspire_model_settings::setting(PLUSARG, "force_ratio", FORCE_RATIO) * r1;
  real vdd = ronspire_model_settings::setting(PLUSARG, "vdd", VDD);
  real v_start = ronspire_model_settings::setting(PLUSARG, "v_start", V_START);
  real step = ronspire_model_settings::setting(PLUSARG, "step", STEP);
  real leakage = ronspire_model_settings::setting(PLUSARG, "leakage", LEAKAGE);

  real  v_sample;
  real  v_c2;
  real  v_c3;
  real  i_held;
  real  v_force;
  real  t_state;
  real  now;
  logic joined;
  logic forced;
  logic tick;

  // advance every node from t_state to t_next: Cs charge exactly, the rest by one trapezoidal step;
  // leakage is a constant current into Cs, as the forcing network's off drivers leak
  task automatic advance(input real t_next);
    real h, charge, c_node, a1, a3, af, d1, d3, r1_rhs, r3_rhs, rhs, diagonal;
    h = t_next - t_state;
    if (h <= 0.0) return;
    charge = (i_held + leakage) * h;
    if (!joined) v_sample = v_sample + charge / cs;

    c_node = joined ? c2 + cs : c2;
    a1 = h / (2.0 * r1);
    a3 = h / (2.0 * r3);
    af = forced ? h / (2.0 * r_force) : 0.0;
    d1 = c1 + a1;
    d3 = c3 + a3;
    r1_rhs = (c1 - a1) * v_c1 + a1 * v_c2;
    r3_rhs = (c3 - a3) * v_c3 + a3 * v_c2;
    rhs = (c_node - a1 - a3 - af) * v_c2 + a1 * v_c1 + a3 * v_c3 + 2.0 * af * v_force
        + (joined ? charge : 0.0);
    diagonal = c_node + a1 + a3 + af - a1 * a1 / d1 - a3 * a3 / d3;
    v_c2 = (rhs + a1 * r1_rhs / d1 + a3 * r3_rhs / d3) / diagonal;
    v_c1 = (r1_rhs + a1 * v_c2) / d1;
    v_c3 = (r3_rhs + a3 * v_c2) / d3;
    if (joined) v_sample = v_c2;
    t_state = t_next;
  endtask

  // delays come from parameters or plusargs at run time and are never zero
  /* verilator lint_off ZERODLY */
  initial begin
    tick = 1'b0;
    forever #(step / Picosecond) tick = !tick;
  end
  /* verilator lint_on ZERODLY */

  initial begin
    v_sample = v_start;
    v_c2 = v_start;
    v_c1 = v_start;
    v_c3 = v_start;
    i_held = 0.0;
    t_state = 0.0;
    joined = 1'b0;
    forced = 1'b0;
    v_force = vdd * $itor(level) / 64.0;
    forever begin
      vctrl = v_c3 < 0.0 ? 0.0 : v_c3 > vdd ? vdd : v_c3;
      v_cs = v_sample;
      @(i_in or sample or cal_force or level or tick);
      // read $realtime alone: Verilator truncates it to whole picoseconds inside a product
      now = $realtime;
      advance(now * Picosecond);
      // closing the switch shares charge between Cs and C2 at once
      if ((sample || cal_force) && !joined) begin
        v_c2 = (cs * v_sample + c2 * v_c2) / (cs + c2);
        v_sample = v_c2;
      end
      joined = sample || cal_force;
      forced = cal_force;
      v_force = vdd * $itor(level) / 64.0;
      i_held = i_in;
    end
  end

endmodule
