`timescale 1ns / 1ps

module dwa_tb;

  localparam int  ELEMENTS     = 7;
  localparam int  RANDOM_CODES = 1500;
  localparam real HALF_PERIOD  = 162.76;  // ns, 3.072 MHz
  localparam real SETTLE       = 10.0;    // ns from an input change to a check

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [6:0] therm = 7'd0;
  logic [6:0] sel;
  logic [2:0] dout;

  // REFERENCE MODEL
  int pointer = 0;
  int expected_dout = 0;

  int errors = 0;
  int checks = 0;
  int seed = 1433;

  dwa dut (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .sel   (sel),
    .dout  (dout)
  );

  function automatic logic [6:0] expected_sel(input int start, input int count);
    for (int j = 0; j < ELEMENTS; j++)
      expected_sel[j] = ((j - start + ELEMENTS) % ELEMENTS) < count;
  endfunction

  function automatic logic [6:0] thermometer(input int count);
    thermometer = 7'd0;
    for (int i = 0; i < count; i++)
      thermometer[i] = 1'b1;
  endfunction

  // CHECKS
  task automatic report(input string what, input logic [6:0] seen, input logic [6:0] wanted);
    errors++;
    if (errors <= 10)
      $display("mismatch at %0t ps: %s %b, expected %b (therm %b, pointer %0d)",
               $time, what, seen, wanted, therm, pointer);
  endtask

  task automatic check_sel();
    logic [6:0] wanted;
    wanted = expected_sel(pointer, $countones(therm));
    checks++;
    if (sel !== wanted)
      report("sel", sel, wanted);
  endtask

  task automatic check_dout();
    checks++;
    if (dout !== 3'(expected_dout))
      report("dout", 7'(dout), 7'(expected_dout));
  endtask

  // STIMULUS
  // One clock period: a new code in the low phase, then the p1e edge. sel is checked again
  // after the edge because the pointer moves under an unchanged code.
  task automatic cycle(input logic [6:0] code);
    therm = code;
    #(SETTLE) check_sel();
    #(HALF_PERIOD - SETTLE) clk = 1'b1;
    expected_dout = $countones(therm);
    pointer = (pointer + expected_dout) % ELEMENTS;
    #(SETTLE) check_dout();
    check_sel();
    #(HALF_PERIOD - SETTLE) clk = 1'b0;
  endtask

  // Reset is asynchronous, so the outputs are checked before any clock edge.
  task automatic reset();
    rst_n = 1'b0;
    pointer = 0;
    expected_dout = 0;
    #(SETTLE) check_dout();
    check_sel();
    #(SETTLE) rst_n = 1'b1;
    #(SETTLE);
  endtask

  logic [6:0] code;
  int         draw;

  initial begin
    reset();

    // EVERY COUNT AT EVERY POINTER
    // The third code is one-hot, so its select shows where the pointer went.
    for (int start = 0; start < ELEMENTS; start++)
      for (int count = 0; count <= 7; count++) begin
        reset();
        cycle(thermometer(start));
        cycle(thermometer(count));
        cycle(thermometer(1));
      end

    // WRAP
    reset();
    repeat (15) cycle(thermometer(1));
    repeat (15) cycle(thermometer(6));
    repeat (4) cycle(thermometer(7));
    repeat (10) cycle(thermometer(3));

    // EVERY INPUT PATTERN
    // Bubbles in the comparator outputs are counted as ones.
    for (int pattern = 0; pattern < 128; pattern++)
      cycle(7'(pattern));

    // SEEDED RANDOM CODES
    for (int n = 0; n < RANDOM_CODES; n++) begin
      draw = $random(seed);
      if (draw[9:4] == 6'd0)
        reset();
      if (draw[0])
        code = draw[22:16];
      else
        code = thermometer(int'(draw[18:16]));
      cycle(code);
    end

    $display("errors = %0d", errors);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
