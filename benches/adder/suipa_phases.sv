`timescale 1ns / 1ps

module suipa_phases #(
  parameter real PERIOD = 20.0,
  parameter real SLICE = 2.5,
  parameter real WIDTH = 9.5,
  parameter real START = 20.0
) (
  output logic [7:0] ph1
);

  initial ph1 = '0;

  for (genvar k = 0; k < 8; k++) begin : phase
    initial begin
      #(START + SLICE * k - 0.75);
      forever begin
        ph1[k] = 1'b1;
        #(WIDTH);
        ph1[k] = 1'b0;
        #(PERIOD - WIDTH);
      end
    end
  end

endmodule
