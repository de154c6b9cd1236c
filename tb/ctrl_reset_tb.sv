// Power-down reset testbench for ctrl: no output may stay unknown once PD is high.
`timescale 1ns / 10ps

module ctrl_reset_tb;

  logic pd;
  logic tm;
  wire  en;
  wire  tm_on;

  integer checks   = 0;
  integer unknowns = 0;

  ctrl dut (
    .pd   (pd),
    .tm   (tm),
    .en   (en),
    .tm_on(tm_on)
  );

  // CHECK
  task automatic check(input string label);
    #10;
    checks = checks + 1;
    if ($isunknown(en) || $isunknown(tm_on)) begin
      unknowns = unknowns + $isunknown(en) + $isunknown(tm_on);
      $display("unknown output (%s): pd=%b tm=%b gave en=%b tm_on=%b", label, pd, tm, en, tm_on);
    end
  endtask

  initial begin
    // POWER-UP
    // Both inputs start unknown, as at supply ramp, and nothing is checked until PD is driven.
    pd = 1'bx;
    tm = 1'bx;
    #10;

    // POWER-DOWN WITH TM ANY
    pd = 1'b1;
    check("PD high, TM unknown");
    tm = 1'bz;
    check("PD high, TM floating");
    tm = 1'b0;
    check("PD high, TM low");
    tm = 1'b1;
    check("PD high, TM high");
    tm = 1'bx;
    check("PD high, TM unknown again");

    // RELEASE
    tm = 1'b0;
    check("PD high, TM low before release");
    pd = 1'b0;
    check("PD low, TM low");

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
