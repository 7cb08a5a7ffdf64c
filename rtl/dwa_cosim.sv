// Averaging logic for co-simulation

`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector; port order is not kept otherwise.
module dwa_cosim (
    input  logic [17:0] pins,
    output logic [14:0] sel
);

  dwa logic_core (
      .clk(pins[17]),
      .rst_n(pins[16]),
      .en(pins[15]),
      .therm(pins[14:0]),
      .sel(sel)
  );

endmodule
