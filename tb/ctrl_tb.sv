// Self-checking sequence testbench for ctrl, against a truth table of its own.
`timescale 1ns / 10ps

module ctrl_tb;

  logic pd;
  logic tm;
  wire  en;
  wire  tm_on;

  integer steps    = 0;
  integer failures = 0;

  ctrl dut (
    .pd   (pd),
    .tm   (tm),
    .en   (en),
    .tm_on(tm_on)
  );

  // REFERENCE
  // Expected {en, tm_on} for each {pd, tm}, written out as a table rather than as gates.
  function automatic logic [1:0] expected(input logic [1:0] inputs);
    case (inputs)
      2'b00:   expected = 2'b10;  // awake, test mode off
      2'b01:   expected = 2'b11;  // awake, test mode on
      2'b10:   expected = 2'b00;  // power-down
      2'b11:   expected = 2'b00;  // power-down overrides TM
      default: expected = 2'bxx;
    endcase
  endfunction

  // STEP
  task automatic apply(input logic [1:0] inputs, input string label);
    logic [1:0] wanted;
    wanted   = expected(inputs);
    {pd, tm} = inputs;
    #10;
    steps = steps + 1;
    if ({en, tm_on} !== wanted) begin
      failures = failures + 1;
      $display("mismatch at step %0d (%s): pd=%b tm=%b gave en=%b tm_on=%b, expected en=%b tm_on=%b",
               steps, label, pd, tm, en, tm_on, wanted[1], wanted[0]);
    end
  endtask

  task automatic walk(input logic [1:0] first, input logic [1:0] second, input logic [1:0] third,
                      input string label);
    apply(first, label);
    apply(second, label);
    apply(third, label);
  endtask

  initial begin
    // NAMED SEQUENCES
    walk(2'b10, 2'b11, 2'b01, "TM raised before PD falls");
    walk(2'b01, 2'b11, 2'b01, "TM held while PD rises and falls");
    walk(2'b00, 2'b11, 2'b00, "PD and TM together");
    walk(2'b01, 2'b10, 2'b01, "PD and TM crossing");
    walk(2'b11, 2'b10, 2'b00, "TM falls before PD");
    walk(2'b00, 2'b01, 2'b11, "PD rises in test mode");

    // EVERY ORDER
    // Every walk of three steps from every state, so each input edge, and both edges together,
    // is seen from every state and followed by every other.
    for (int first = 0; first < 4; first++)
      for (int second = 0; second < 4; second++)
        for (int third = 0; third < 4; third++)
          walk(first[1:0], second[1:0], third[1:0], "every order");

    $display("steps = %0d", steps);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
