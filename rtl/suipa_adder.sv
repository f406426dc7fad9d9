`timescale 1ns / 1ps

module suipa_adder (
    input  logic [7:0] y,
    input  logic [7:0] ph1,
    input  logic       rst_n,
    output logic [3:0] sum
);

  logic [7:0] first;
  logic [7:0] second;

  // first rank, each path on its own phase
  for (genvar k = 0; k < 8; k++) begin : path
    logic bit_q;

    always_ff @(posedge ph1[k] or negedge rst_n)
      if (!rst_n) bit_q <= 1'b0;
      else bit_q <= y[k];

    assign first[k] = bit_q;
  end

  // second rank and sum
  always_ff @(negedge ph1[0] or negedge rst_n)
    if (!rst_n) begin
      second <= '0;
      sum <= '0;
    end else begin
      second <= first;
      sum <= 4'($countones(second));
    end

endmodule
