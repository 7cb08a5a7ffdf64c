// Data-weighted averaging

`timescale 1ns / 1ps
`default_nettype none

module dwa (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [14:0] therm,
    output logic [14:0] sel
);

  logic [3:0] pointer;
  logic [3:0] next_pointer;
  logic [3:0] count;
  logic [4:0] sum;
  logic [29:0] rotated;

  // count the code's ones; a bubble in the thermometer still counts once
  always_comb begin
    count = 4'd0;
    for (int i = 0; i < 15; i++) count = count + {3'd0, therm[i]};
  end

  // advance mod 15
  assign sum = {1'b0, pointer} + {1'b0, count};

  // rotate the code so that its first unit is the one after the last used
  assign rotated = {therm, therm} << pointer;
  assign sel = en ? rotated[29:15] : therm;

  // The next pointer is taken on the DAC's capture edge and applied at the following rising
  // edge, so that sel holds from the comparators' decision until the DAC has latched it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) next_pointer <= 4'd0;
    else if (!en) next_pointer <= 4'd0;
    else if (sum >= 5'd15) next_pointer <= 4'(sum - 5'd15);
    else next_pointer <= sum[3:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pointer <= 4'd0;
    else if (!en) pointer <= 4'd0;
    else pointer <= next_pointer;
  end

endmodule

`default_nettype wire
