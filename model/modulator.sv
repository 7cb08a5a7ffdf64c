// Modulator real-number model

`timescale 1ns / 1ps
`default_nettype none

module modulator_model (
    input  real         vip,
    input  real         vin,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dwa_en,
    output logic [14:0] dout
);

  localparam int ELEMENTS = 15;
  localparam real PERIOD = 25.0;
  localparam real INPUT_FULL_SCALE = 0.5;
  localparam real QUANTIZER_FULL_SCALE = 0.3;
  localparam int STEPS = 16;

  // loop filter (a1 s + a0) / (s^2 + b1 s + b0) / (1 + s tau), s and tau normalised to the clock
  real a1, a0, b1, b0, tau;
  // direct path and timing
  real k0, comparator_delay, dac_delay;
  // comparator offsets, feedback and ELD element values, each normalised
  real offset[ELEMENTS];
  real unit_fb[ELEMENTS];
  real unit_eld[ELEMENTS];
  // input noise (V rms a cycle, differential), DAC reference noise (relative) through a low-pass
  real noise_rms, reference_rms, reference_pole;
  integer seed;

  // state: z'' + b1 z' + b0 z = e, y = a1 z' + a0 z, tau w' = y - w
  // Reset holds it at zero, as the transistor reset shorts the filter's state.
  real z, dz, w;
  real feedback, eld, input_noise, reference_noise;
  real last_time;

  logic [14:0] therm;
  logic [14:0] sel;
  logic [14:0] latched;

  dwa averaging (
      .clk(clk),
      .rst_n(rst_n),
      .en(dwa_en),
      .therm(therm),
      .sel(sel)
  );

  // Read the parameters that the model bench wrote for this corner and sample, as assignments
  // to the variables above (a1 = 1.66; offset[3] = 0.004; ...).
  initial begin : load
    seed = 1;
`include "model_params.svh"
    if (tau * STEPS < 0.5) $fatal(1, "model: the lag of %f periods is too short for the integration step", tau);
  end

  // draw a unit Gaussian sample
  function automatic real gaussian();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // filter input, with the noise held over the cycle
  function automatic real filter_input();
    return (vip - vin + input_noise) / INPUT_FULL_SCALE - feedback * (1.0 + reference_noise);
  endfunction

  // derivatives of the state
  task automatic slope(input real e, input real z_in, input real dz_in, input real w_in,
                       output real z_dot, output real dz_dot, output real w_dot);
    z_dot = dz_in;
    dz_dot = e - b1 * dz_in - b0 * z_in;
    w_dot = (a1 * dz_in + a0 * z_in - w_in) / tau;
  endtask

  // advance the state to now by fourth-order Runge-Kutta, the input held
  task automatic advance();
    real h, e;
    real z1, d1, w1, z2, d2, w2, z3, d3, w3, z4, d4, w4;
    h = ($realtime - last_time) / PERIOD;
    if (h > 0.0) begin
      e = filter_input();
      slope(e, z, dz, w, z1, d1, w1);
      slope(e, z + 0.5 * h * z1, dz + 0.5 * h * d1, w + 0.5 * h * w1, z2, d2, w2);
      slope(e, z + 0.5 * h * z2, dz + 0.5 * h * d2, w + 0.5 * h * w2, z3, d3, w3);
      slope(e, z + h * z3, dz + h * d3, w + h * w3, z4, d4, w4);
      z = z + h / 6.0 * (z1 + 2.0 * z2 + 2.0 * z3 + z4);
      dz = dz + h / 6.0 * (d1 + 2.0 * d2 + 2.0 * d3 + d4);
      w = w + h / 6.0 * (w1 + 2.0 * w2 + 2.0 * w3 + w4);
    end
    if (!rst_n) begin
      z = 0.0;
      dz = 0.0;
      w = 0.0;
    end
    last_time = $realtime;
  endtask

  // quantizer input: filter output less the ELD step
  function automatic real quantizer_input();
    return w - k0 * eld;
  endfunction

  // DAC outputs for a selection, each element with its own value
  task automatic convert(input logic [14:0] bits);
    feedback = 0.0;
    eld = 0.0;
    for (int k = 0; k < ELEMENTS; k++) begin
      feedback += unit_fb[k] * (bits[k] ? 1.0 : -1.0) / ELEMENTS;
      eld += unit_eld[k] * (bits[k] ? 1.0 : -1.0) / ELEMENTS;
    end
  endtask

  // start from rest with the reset pattern, eight elements on
  initial begin
    z = 0.0;
    dz = 0.0;
    w = 0.0;
    input_noise = 0.0;
    reference_noise = 0.0;
    last_time = 0.0;
    therm = 15'b0;
    latched = 15'b101010101010101;
    #0 convert(latched);
  end

  // integrate between events
  always begin
    #(PERIOD / STEPS);
    advance();
  end

  // Compare on the rising edge; the flash's SR latches present the code after their delay.
  always @(posedge clk) begin : compare
    real q;
    logic [14:0] decision;
    advance();
    q = quantizer_input();
    for (int j = 0; j < ELEMENTS; j++)
      decision[j] = q > ((j - 7) * 2.0 / ELEMENTS + offset[j]);
    input_noise = noise_rms * gaussian();
    reference_noise += reference_pole * (reference_rms * gaussian() - reference_noise);
    therm <= #(comparator_delay) decision;
  end

  assign dout = therm;

  // Latch sel on the falling edge; both DACs switch after the flip-flop's delay.
  always @(negedge clk) begin : capture
    logic [14:0] taken;
    taken = rst_n ? sel : 15'b101010101010101;
    #(dac_delay);
    advance();
    latched = taken;
    convert(latched);
  end

endmodule

`default_nettype wire
