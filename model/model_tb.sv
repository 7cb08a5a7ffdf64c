// Modulator model testbench

`timescale 1ns / 1ps
`default_nettype none

module model_tb;

  localparam real PERIOD = 25.0;
  localparam real CM = 0.35;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dwa_en = 1'b1;
  logic [14:0] dout;
  real vip, vin;
  real amplitude_dbfs, frequency, phase_deg, start;
  integer cycles, handle, ones;
  string record;

  modulator_model dut (
      .vip(vip),
      .vin(vin),
      .clk(clk),
      .rst_n(rst_n),
      .dwa_en(dwa_en),
      .dout(dout)
  );

  // read the run's settings
  initial begin
    if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) amplitude_dbfs = -3.0;
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_tb: +frequency is required");
    if (!$value$plusargs("phase=%f", phase_deg)) phase_deg = 0.0;
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: +cycles is required");
    if (!$value$plusargs("record=%s", record)) record = "model_codes.txt";
    if (!$value$plusargs("dwa_en=%d", ones)) ones = 1;
    dwa_en = ones[0];
  end

  // clock with rising edges at k * 25 ns, reset for the first two of them
  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end
  initial #55 rst_n = 1'b1;

  // drive the sine around the input common mode
  always begin
    real half;
    half = 0.25 * $pow(10.0, amplitude_dbfs / 20.0)
           * $sin(6.283185307179586 * frequency * $realtime * 1e-9 + phase_deg * 3.141592653589793 / 180.0);
    vip = CM + half;
    vin = CM - half;
    #(PERIOD / 64);
  end

  // write one code a cycle, read 3/8 of a cycle after the rising edge
  initial begin
    handle = $fopen(record, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", record);
    for (int cycle = 1; cycle <= cycles + 2; cycle++) begin
      #(cycle * PERIOD + 0.375 * PERIOD - $realtime);
      ones = 0;
      for (int k = 0; k < 15; k++) ones += dout[k];
      $fdisplay(handle, "%0d", ones);
    end
    $fclose(handle);
    $display("model_tb: %0d cycles written to %s", cycles + 2, record);
    $finish;
  end

endmodule

`default_nettype wire
