`timescale 1ns / 1ps

module suipa_adder_tb;

  localparam real PERIOD = 20.0;
  localparam real SLICE = 2.5;
  localparam real WIDTH = 9.5;
  localparam real START = 20.0;
  localparam int PATHS = 8;
  localparam int MAX_SLICES = 1 << 16;
  localparam int REPORTED = 5;

  // the sum of cycle m, slices 8m - 4 to 8m + 3, is read at the third rising edge of ph1_0 after its path 0 strobe
  localparam int LATENCY = 3;

  logic [7:0] y = '0;
  logic [7:0] ph1;
  logic rst_n = 1'b0;
  logic [3:0] sum;

  int bits [MAX_SLICES];
  int delays_ps [MAX_SLICES];
  int expected [MAX_SLICES / PATHS];
  int slices;
  int cycles;
  int checks = 0;
  int failures = 0;
  int edge_count = 0;

  suipa_adder dut (.y(y), .ph1(ph1), .rst_n(rst_n), .sum(sum));

  // vectors
  initial begin
    string vector_path;
    string expected_path;
    int file;
    int value;

    if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("expected=%s", expected_path))
      $fatal(1, "give +vectors=FILE and +expected=FILE");

    file = $fopen(vector_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", vector_path);
    slices = 0;
    while ($fscanf(file, "%d %d\n", bits[slices], delays_ps[slices]) == 2) slices++;
    $fclose(file);

    file = $fopen(expected_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", expected_path);
    cycles = 0;
    while ($fscanf(file, "%d\n", value) == 1) begin
      expected[cycles] = value;
      cycles++;
    end
    $fclose(file);

    if (slices == 0 || slices % PATHS != 0 || cycles != slices / PATHS)
      $fatal(1, "%0d slices and %0d sums do not make whole cycles", slices, cycles);
  end

  suipa_phases #(.PERIOD(PERIOD), .SLICE(SLICE), .WIDTH(WIDTH), .START(START)) phases (.ph1(ph1));

  initial begin
    #(START / 2);
    rst_n = 1'b1;
  end

  // decisions, each after its own strobe on ph1_k falling
  for (genvar k = 0; k < PATHS; k++) begin : decision
    initial begin
      #1;
      for (int n = k; n < slices; n += PATHS) begin
        @(negedge ph1[k]);
        #(delays_ps[n] * 1ps);
        y[k] = bits[n][0];
      end
    end
  end

  // check
  always @(posedge ph1[0]) begin
    int m;
    m = edge_count - LATENCY;
    if (m >= 0 && m < cycles && expected[m] >= 0) begin
      checks++;
      if (sum !== expected[m][3:0]) begin
        failures++;
        if (failures <= REPORTED) $display("mismatch: cycle %0d sum %b, expected %0d", m, sum, expected[m]);
      end
    end
    edge_count++;
    if (edge_count > cycles + LATENCY) begin
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $finish;
    end
  end

endmodule
