// Averaging logic testbench

`timescale 1ns / 1ps

module dwa_tb;

  parameter int CYCLE_LIMIT = 20000;

  localparam int UNITS = 15;
  localparam real HALF_PERIOD = 12.5;
  localparam int RESET_RUN = 64;
  localparam int RANDOM_RUN = 2000;
  localparam int MIXED_RUN = 600;
  localparam int REPORTED = 20;

  logic clk;
  logic rst_n;
  logic en;
  logic [14:0] therm;
  logic [14:0] sel;

  dwa dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .therm(therm),
      .sel(sel)
  );

  // reference model and tallies
  int model_pointer;
  int wraps;
  int uses[UNITS];
  bit balanced;
  bit counting_unknown;
  int seed;
  int cycles;
  int checks;
  int failures;
  int unknown_bits;

  function automatic logic [14:0] thermometer(input int code);
    logic [14:0] result;
    for (int i = 0; i < UNITS; i++) result[i] = (i < code);
    return result;
  endfunction

  function automatic int ones(input logic [14:0] code);
    int count;
    count = 0;
    for (int i = 0; i < UNITS; i++) if (code[i] === 1'b1) count++;
    return count;
  endfunction

  function automatic bit is_thermometer(input logic [14:0] code);
    return code === thermometer(ones(code));
  endfunction

  // unit i takes the code's bit (i - pointer) mod 15
  function automatic logic [14:0] rotate(input logic [14:0] code, input int by);
    logic [14:0] result;
    for (int i = 0; i < UNITS; i++) result[i] = code[(i - by + UNITS) % UNITS];
    return result;
  endfunction

  function automatic int random_code();
    return $unsigned($random(seed)) % 16;
  endfunction

  task automatic clear_uses();
    for (int i = 0; i < UNITS; i++) uses[i] = 0;
    balanced = 1'b1;
  endtask

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("dwa_tb: FAIL at cycle %0d: %s", cycles, what);
    if (failures == REPORTED) $display("dwa_tb: further failures are counted, not printed");
  endtask

  task automatic check_uses();
    int low;
    int high;
    low = uses[0];
    high = uses[0];
    for (int i = 1; i < UNITS; i++) begin
      if (uses[i] < low) low = uses[i];
      if (uses[i] > high) high = uses[i];
    end
    checks++;
    if (high - low > 1) fail($sformatf("unit use counts spread from %0d to %0d", low, high));
  endtask

  // One cycle: drive 1 ns after the rising edge, compare 0.5 ns before the falling edge, and
  // check that sel still holds 0.5 ns after it. reset holds rst_n low through the cycle; late_reset pulses it low
  // after the falling edge instead, which must clear the pointer already taken.
  task automatic step(input logic [14:0] code, input logic enable, input bit reset, input bit late_reset);
    logic [14:0] expected;
    logic [14:0] captured;

    @(posedge clk);
    #1;
    therm = code;
    en = enable;
    rst_n = !reset;
    if (reset) model_pointer = 0;
    expected = enable ? rotate(code, model_pointer) : code;

    // compare before the capture edge
    #(HALF_PERIOD - 1.5);
    checks++;
    captured = sel;
    if (sel !== expected)
      fail($sformatf("code %b, pointer %0d, en %b: sel %b, expected %b", code, model_pointer, enable, sel, expected));
    if (counting_unknown)
      for (int i = 0; i < UNITS; i++) if (sel[i] === 1'bx || sel[i] === 1'bz) unknown_bits++;

    // sel must still hold just after the capture edge
    #1;
    checks++;
    if (sel !== captured) fail($sformatf("sel moved at the capture edge from %b to %b", captured, sel));

    if (late_reset) begin
      #2 rst_n = 1'b0;
      #2 rst_n = 1'b1;
    end

    // advance the model
    if (reset || late_reset || !enable) begin
      model_pointer = 0;
      clear_uses();
    end else begin
      if (!is_thermometer(code)) balanced = 1'b0;
      if (balanced) begin
        for (int i = 0; i < UNITS; i++) if (sel[i] === 1'b1) uses[i]++;
        check_uses();
      end
      if (model_pointer + ones(code) >= UNITS) wraps++;
      model_pointer = (model_pointer + ones(code)) % UNITS;
    end
  endtask

  task automatic run(input logic [14:0] code, input int count);
    repeat (count) step(code, 1'b1, 1'b0, 1'b0);
  endtask

  task automatic reset_cycle();
    step(thermometer(random_code()), 1'b1, 1'b1, 1'b0);
  endtask

  task automatic expect_sel(input logic [14:0] wanted, input string what);
    checks++;
    if (sel !== wanted) fail($sformatf("%s: sel %b, expected %b", what, sel, wanted));
  endtask

  task automatic progress(input string what);
    $display("dwa_tb: %s (cycle %0d, %0d checks, %0d failures)", what, cycles, checks, failures);
  endtask

  // clock, unknown until the reset is asserted
  initial begin
    clk = 1'bx;
    #20 clk = 1'b0;
    forever #(HALF_PERIOD) clk = ~clk;
  end

  // stop a run that does not end
  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("dwa_tb: stopped at the limit of %0d cycles", CYCLE_LIMIT);
      $finish;
    end
  end

  initial begin
    int code;
    logic enable;

    seed = 1517;
    cycles = 0;
    checks = 0;
    failures = 0;
    unknown_bits = 0;
    wraps = 0;
    counting_unknown = 1'b0;
    model_pointer = 0;
    clear_uses();

    // Reset test: every input and the pointer start unknown, and rst_n is asserted before the
    // clock has a level, because the asynchronous clear must not need a clock edge.
    clk = 1'bx;
    rst_n = 1'bx;
    en = 1'bx;
    therm = 15'bx;
    #10 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    progress("reset test");
    counting_unknown = 1'b1;
    repeat (RESET_RUN) step(thermometer(random_code()), 1'b1, 1'b0, 1'b0);
    counting_unknown = 1'b0;
    progress($sformatf("reset test: %0d unknown bits on sel over %0d cycles", unknown_bits, RESET_RUN));

    // R1: pointer 0, code 7 then code 9
    reset_cycle();
    step(thermometer(7), 1'b1, 1'b0, 1'b0);
    expect_sel(15'b000_0000_0111_1111, "code 7 from pointer 0 must use units 0 to 6");
    step(thermometer(9), 1'b1, 1'b0, 1'b0);
    expect_sel(15'b111_1111_1000_0001, "code 9 from pointer 7 must use units 7 to 14 and 0");
    progress("case R1");

    // every code, in each direction and from a moved pointer
    reset_cycle();
    for (int code = 0; code <= 15; code++) step(thermometer(code), 1'b1, 1'b0, 1'b0);
    for (int code = 15; code >= 0; code--) step(thermometer(code), 1'b1, 1'b0, 1'b0);
    for (int code = 0; code <= 15; code++) step(thermometer(code), 1'b0, 1'b0, 1'b0);
    progress("codes 0 to 15");

    // wrap-around of the pointer, including sums of exactly 15 and of 29
    reset_cycle();
    run(thermometer(14), 1);
    expect_sel(15'b011_1111_1111_1111, "code 14 from pointer 0");
    run(thermometer(1), 1);
    expect_sel(15'b100_0000_0000_0000, "code 1 from pointer 14");
    run(thermometer(3), 1);
    expect_sel(15'b000_0000_0000_0111, "code 3 from pointer 0 after the wrap");
    run(thermometer(12), 1);
    expect_sel(15'b111_1111_1111_1000, "code 12 from pointer 3");
    run(thermometer(15), 1);
    run(thermometer(14), 1);
    run(thermometer(15), 1);
    expect_sel(15'b111_1111_1111_1111, "code 15 from pointer 14");
    run(thermometer(2), 1);
    expect_sel(15'b100_0000_0000_0001, "code 2 from pointer 14");
    progress("pointer wrap-around");

    // long runs of one code
    reset_cycle();
    run(thermometer(1), 31);
    run(thermometer(7), 30);
    run(thermometer(14), 30);
    run(thermometer(15), 8);
    run(thermometer(0), 8);
    run(thermometer(8), 45);
    progress("long runs of one code");

    // bubbled codes, which still advance the pointer by their count of ones
    reset_cycle();
    step(15'b000_0000_0001_1101, 1'b1, 1'b0, 1'b0);
    step(15'b000_0001_0111_1111, 1'b1, 1'b0, 1'b0);
    step(15'b000_0000_0000_0010, 1'b1, 1'b0, 1'b0);
    step(15'b011_1111_1111_1011, 1'b1, 1'b0, 1'b0);
    step(15'b000_0000_1101_1111, 1'b1, 1'b0, 1'b0);
    run(thermometer(5), 4);
    progress("bubbled codes");

    // en toggled mid-run
    reset_cycle();
    run(thermometer(6), 5);
    step(thermometer(4), 1'b0, 1'b0, 1'b0);
    step(thermometer(9), 1'b0, 1'b0, 1'b0);
    run(thermometer(7), 1);
    expect_sel(15'b000_0000_0111_1111, "code 7 after en = 0 must start at unit 0");
    run(thermometer(11), 3);
    step(thermometer(3), 1'b0, 1'b0, 1'b0);
    run(thermometer(3), 3);
    progress("en toggled");

    // rst_n asserted mid-run, for a whole cycle and after the capture edge
    run(thermometer(6), 3);
    step(thermometer(5), 1'b1, 1'b1, 1'b0);
    step(thermometer(5), 1'b1, 1'b1, 1'b0);
    run(thermometer(9), 2);
    step(thermometer(4), 1'b1, 1'b0, 1'b1);
    run(thermometer(7), 1);
    expect_sel(15'b000_0000_0111_1111, "code 7 after a late reset must start at unit 0");
    run(thermometer(10), 3);
    progress("rst_n asserted mid-run");

    // random thermometer codes with averaging on
    reset_cycle();
    for (int cycle = 0; cycle < RANDOM_RUN; cycle++) begin
      run(thermometer(random_code()), 1);
      if (cycle % 500 == 499) progress($sformatf("random codes, %0d of %0d", cycle + 1, RANDOM_RUN));
    end

    // random codes with en, rst_n and late resets
    for (int cycle = 0; cycle < MIXED_RUN; cycle++) begin
      code = random_code();
      enable = ($unsigned($random(seed)) % 16) != 0;
      case ($unsigned($random(seed)) % 40)
        0: step(thermometer(code), enable, 1'b1, 1'b0);
        1: step(thermometer(code), enable, 1'b0, 1'b1);
        default: step(thermometer(code), enable, 1'b0, 1'b0);
      endcase
    end
    progress($sformatf("random codes with en and rst_n, %0d pointer wraps in all", wraps));

    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", unknown_bits);
    $display("dwa_tb: done, %0d checks over %0d cycles", checks, cycles);
    $finish;
  end

endmodule
