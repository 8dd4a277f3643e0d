// Reset test of the control register: no pin may be X or Z once reset is asserted.
`timescale 1ns / 1ps

module eismixer_ctrl_reset_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       load = 1'bx;
  logic [1:0] addr = 2'bxx;
  logic [4:0] data = 5'bxxxxx;
  logic       range_o;
  logic [4:0] trim_o;
  logic [5:0] pins;

  int unknown = 0;
  int checks = 0;
  bit armed = 1'b0;                        // set once reset has been asserted

  eismixer_ctrl dut (.*);

  assign pins = {range_o, trim_o};

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  function automatic void check(string moment);
    if (!armed) return;
    checks++;
    for (int index = 0; index < 6; index++)
      if ($isunknown(pins[index])) begin
        unknown++;
        $display("unknown pin at %0t ns %s: RANGE %b TRIM %b", $time, moment, range_o, trim_o);
      end
  endfunction

  always @(posedge clk) begin
    #1;
    check("after the rising edge");
  end

  always @(negedge clk) check("at the falling edge");

  // STIMULUS
  // Every input is X for a few edges first, so the flip-flops hold X until the reset
  // itself clears them.
  initial begin
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 armed = 1'b1;
    check("as reset is asserted");

    repeat (2) @(posedge clk);
    @(negedge clk);
    load = 1'b0;
    rst_n = 1'b1;

    repeat (4) @(posedge clk);
    @(negedge clk);
    load = 1'b1;
    addr = 2'd2;
    data = 5'b00110;
    @(negedge clk);
    addr = 2'd0;
    data = 5'd1;
    @(negedge clk);
    addr = 2'd1;
    data = 5'b11001;
    @(negedge clk);
    load = 1'b0;
    addr = 2'bxx;
    data = 5'bxxxxx;
    repeat (4) @(posedge clk);

    $display("checks: %0d", checks);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
