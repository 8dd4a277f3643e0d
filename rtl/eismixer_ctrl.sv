// Configuration register that drives the mixer's RANGE and TRIM pins.
`timescale 1ns / 1ps

module eismixer_ctrl (
  input  logic       clk,
  input  logic       rst_n,      // asynchronous, active low
  input  logic       load,       // write strobe, sampled on the rising edge
  input  logic [1:0] addr,
  input  logic [4:0] data,
  output logic       range_o,    // RANGE pin, 1 = linearity range
  output logic [4:0] trim_o      // TRIM[4:0] pins
);

  localparam logic [1:0] ADDR_CTRL     = 2'd0;
  localparam logic [1:0] ADDR_TRIM_HG  = 2'd1;
  localparam logic [1:0] ADDR_TRIM_LIN = 2'd2;
  localparam logic [4:0] TRIM_MIDSCALE = 5'b10000;

  logic [4:0] trim_hg;             // word used in the high-gain range
  logic [4:0] trim_lin;            // word used in the linearity range
  logic       range_next;
  logic [4:0] trim_hg_next;
  logic [4:0] trim_lin_next;

  // REGISTER WRITES
  always_comb begin
    range_next    = range_o;
    trim_hg_next  = trim_hg;
    trim_lin_next = trim_lin;
    if (load) begin
      case (addr)
        ADDR_CTRL:     range_next    = data[0];
        ADDR_TRIM_HG:  trim_hg_next  = data;
        ADDR_TRIM_LIN: trim_lin_next = data;
        default:       ;
      endcase
    end
  end

  // The pin word is selected from the next state, not from the stored range, so that
  // RANGE and TRIM change on the same edge and never show a mixed pair.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_o  <= 1'b0;
      trim_hg  <= TRIM_MIDSCALE;
      trim_lin <= TRIM_MIDSCALE;
      trim_o   <= TRIM_MIDSCALE;
    end else begin
      range_o  <= range_next;
      trim_hg  <= trim_hg_next;
      trim_lin <= trim_lin_next;
      trim_o   <= range_next ? trim_lin_next : trim_hg_next;
    end
  end

endmodule
