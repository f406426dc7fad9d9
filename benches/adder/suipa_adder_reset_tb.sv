`timescale 1ns / 1ps

module suipa_adder_reset_tb;

  localparam real PERIOD = 20.0;
  localparam real SLICE = 2.5;
  localparam real WIDTH = 9.5;
  localparam real START = 20.0;
  localparam int PATHS = 8;
  localparam int HELD = 3;
  localparam int FOLLOWING = 12;
  localparam real STEP = 0.25;

  logic [7:0] y = '0;
  logic [7:0] ph1;
  logic rst_n;
  logic [3:0] sum;

  int unknown_outputs = 0;
  int samples = 0;

  suipa_adder dut (.y(y), .ph1(ph1), .rst_n(rst_n), .sum(sum));

  suipa_phases #(.PERIOD(PERIOD), .SLICE(SLICE), .WIDTH(WIDTH), .START(START)) phases (.ph1(ph1));

  // decisions of a fixed seeded stream, 1.2 ns after each strobe
  for (genvar k = 0; k < PATHS; k++) begin : decision
    initial begin
      int seed = k + 1;
      forever begin
        @(negedge ph1[k]);
        #1.2;
        y[k] = $random(seed) & 1;
      end
    end
  end

  // reset held over the first cycles, then released between edges
  initial begin
    #1 rst_n = 1'b0;
    #(START + HELD * PERIOD - 1.0);
    #(PERIOD / 4);
    rst_n = 1'b1;
  end

  // every output bit, every 0.25 ns from the end of the first held cycle
  initial begin
    #(START + PERIOD);
    repeat (int'((HELD + FOLLOWING - 1) * PERIOD / STEP)) begin
      samples++;
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if ($isunknown(sum[bit_index])) unknown_outputs++;
      #(STEP);
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
