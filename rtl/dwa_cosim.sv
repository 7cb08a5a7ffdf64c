// Averaging logic for co-simulation

`timescale 1ns / 1ps
`default_nettype none

// d_cosim maps one input vector and one output vector; port order is not kept otherwise.
// The outputs are inverted because the modulator drives the DAC through one inverter a bit,
// the output stage of the logic's last gate.
module dwa_cosim (
    input  logic [17:0] pins,
    output logic [14:0] sel_b
);

  logic [14:0] sel;

  assign sel_b = ~sel;

  dwa logic_core (
      .clk(pins[17]),
      .rst_n(pins[16]),
      .en(pins[15]),
      .therm(pins[14:0]),
      .sel(sel)
  );

endmodule

`default_nettype wire
