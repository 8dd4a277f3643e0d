// Self-checking testbench of the control register against a reference model.
`timescale 1ns / 1ps

module eismixer_ctrl_tb;

  localparam real PERIOD = 20.0;
  localparam int  RANDOM_CYCLES = 4000;
  localparam int  SHOWN = 20;              // mismatches printed in full

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [4:0] data = 5'd0;
  logic       range_o;
  logic [4:0] trim_o;

  int failures = 0;
  int checks = 0;
  int writes [2][4];                       // loads seen, by range and address
  int seed = 7;

  eismixer_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  logic       model_range;
  logic [4:0] model_hg;
  logic [4:0] model_lin;

  function automatic logic [4:0] model_trim();
    return model_range ? model_lin : model_hg;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_range = 1'b0;
      model_hg    = 5'b10000;
      model_lin   = 5'b10000;
    end else if (load) begin
      writes[model_range][addr]++;
      case (addr)
        2'd0: model_range = data[0];
        2'd1: model_hg    = data;
        2'd2: model_lin   = data;
        default: ;
      endcase
    end
  end

  // CHECKS
  function automatic void check(string moment);
    checks++;
    if (range_o !== model_range || trim_o !== model_trim()) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0t ns %s: RANGE %b TRIM %b, model RANGE %b TRIM %b",
                 $time, moment, range_o, trim_o, model_range, model_trim());
    end
  endfunction

  always @(posedge clk) begin
    #1;
    check("after the rising edge");
  end

  always @(negedge clk) check("before the falling edge drive");

  always @(negedge rst_n) begin
    #1;
    check("after reset");
  end

  // STIMULUS
  // Inputs change on the falling edge, so every task call is one clock cycle and
  // consecutive calls load on consecutive rising edges.
  task automatic drive(logic strobe, logic [1:0] where, logic [4:0] value);
    @(negedge clk);
    load = strobe;
    addr = where;
    data = value;
  endtask

  task automatic write(logic [1:0] where, logic [4:0] value);
    drive(1'b1, where, value);
  endtask

  task automatic idle(int cycles);
    repeat (cycles) drive(1'b0, 2'($urandom(seed)), 5'($urandom(seed)));
  endtask

  // Reset is asserted 3 ns after the falling edge, mid-cycle, and held over one rising edge.
  task automatic reset_midcycle(logic [1:0] where, logic [4:0] value);
    drive(1'b1, where, value);
    #3 rst_n = 1'b0;
    drive(1'b1, where, ~value);
    #3 rst_n = 1'b1;
  endtask

  initial begin
    // RESET
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    idle(2);

    // EVERY LOAD IN BOTH RANGES
    for (int range = 0; range < 2; range++) begin
      write(2'd1, 5'b00101);
      write(2'd2, 5'b11010);
      write(2'd0, 5'(range));
      for (int where = 0; where < 4; where++)
        for (int value = 0; value < 32; value++) begin
          write(2'(where), 5'(value));
          if (where == 0) write(2'd0, 5'(range));
        end
    end

    // RANGE CHANGES, UPPER CTRL BITS IGNORED
    write(2'd1, 5'b00011);
    write(2'd2, 5'b11100);
    for (int turn = 0; turn < 8; turn++) begin
      write(2'd0, {4'(turn * 5), turn[0]});
      idle(1);
    end

    // BACK-TO-BACK LOADS
    write(2'd0, 5'd0);
    write(2'd2, 5'b01110);
    write(2'd0, 5'd1);
    write(2'd2, 5'b10001);
    write(2'd1, 5'b11111);
    write(2'd0, 5'd0);
    write(2'd1, 5'b00000);
    write(2'd3, 5'b10101);
    write(2'd0, 5'd1);
    write(2'd0, 5'd0);
    write(2'd0, 5'd1);
    write(2'd1, 5'b01010);
    idle(1);

    // RESET IN THE MIDDLE OF A LOAD SEQUENCE
    write(2'd2, 5'b00111);
    write(2'd0, 5'd1);
    reset_midcycle(2'd2, 5'b01001);
    write(2'd1, 5'b11000);
    write(2'd0, 5'd1);
    reset_midcycle(2'd0, 5'd0);
    idle(2);

    // RANDOM SEQUENCES, FIXED SEED
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if ($urandom(seed) % 400 == 0)
        reset_midcycle(2'($urandom(seed)), 5'($urandom(seed)));
      else
        drive(1'($urandom(seed) % 3 != 0), 2'($urandom(seed)), 5'($urandom(seed)));
    end
    idle(2);

    // COVERAGE
    for (int range = 0; range < 2; range++)
      for (int where = 0; where < 4; where++)
        if (writes[range][where] == 0) begin
          failures++;
          $display("no load to address %0d in range %0d", where, range);
        end

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 100000);
    $fatal(1, "testbench did not finish");
  end

endmodule
