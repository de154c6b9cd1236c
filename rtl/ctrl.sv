// Power-down and test-mode gating for the bias core.
module ctrl (
  input  logic pd,
  input  logic tm,
  output logic en,
  output logic tm_on
);

  assign en    = ~pd;
  assign tm_on = tm & ~pd;

endmodule
