module ronspire_retimer_model (
  input  logic ck,
  input  logic div,
  input  logic en,
  output logic fire,
  output logic sample
);
  timeunit 1ps;
  timeprecision 1fs;

  logic div_seen;
  logic fired;

  initial {div_seen, fire, fired, sample} = '0;

  always @(posedge ck or negedge en) begin
    if (!en) begin
      {div_seen, fire, fired, sample} <= '0;
    end else begin
      div_seen <= div;
      fire <= div && !div_seen;
      fired <= fire;
      sample <= fired;
    end
  end

endmodule
