// Control register on one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module mode_ctrl (
  input  logic [9:0] pins_in,   // clk rst_n load addr[1:0] data[4:0], first listed is the MSB
  output logic [5:0] pins_out   // range trim[4:0]
);
  logic       clk, rst_n, load;
  logic [1:0] addr;
  logic [4:0] data;

  assign {clk, rst_n, load, addr, data} = pins_in;

  eismixer_ctrl ctrl (
    .clk, .rst_n, .load, .addr, .data,
    .range_o (pins_out[5]),
    .trim_o  (pins_out[4:0])
  );
endmodule
