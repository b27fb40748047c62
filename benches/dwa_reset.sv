`timescale 1ns / 1ps

module dwa_reset;

  localparam real HALF_PERIOD = 162.76;  // ns, 3.072 MHz
  localparam real SETTLE      = 10.0;    // ns from an input change to a check
  localparam int  CYCLES      = 16;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [6:0] therm = 7'bx;
  logic [6:0] sel;
  logic [2:0] dout;

  int unknown_bits = 0;
  int checked_bits = 0;
  int seed = 2711;
  int draw;

  dwa dut (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .sel   (sel),
    .dout  (dout)
  );

  // CHECKS
  task automatic check_dout();
    for (int i = 0; i < 3; i++)
      if ($isunknown(dout[i])) unknown_bits++;
    checked_bits += 3;
  endtask

  task automatic check_sel();
    for (int i = 0; i < 7; i++)
      if ($isunknown(sel[i])) unknown_bits++;
    checked_bits += 7;
  endtask

  initial begin
    // POWER-UP
    // rst_n starts unknown and falls later, so the reset edge comes after every process
    // has started and can't be lost in a time-zero race.
    #(SETTLE) rst_n = 1'b0;
    #(SETTLE) check_dout();

    // UNKNOWN CLOCK UNDER RESET
    // 0 to X and X to 1 are rising edges, so the reset must hold the registers against them.
    repeat (3) begin
      #(HALF_PERIOD) clk = 1'b0;
      #(HALF_PERIOD) clk = 1'bx;
      #(SETTLE) check_dout();
      #(HALF_PERIOD) clk = 1'b1;
      #(SETTLE) check_dout();
      #(HALF_PERIOD) clk = 1'bx;
      therm = 7'bz;
      #(SETTLE) check_dout();
      therm = 7'bx;
    end

    // RELEASE
    // The clock falls as the inputs become known, which is no rising edge.
    #(HALF_PERIOD);
    clk = 1'b0;
    therm = 7'b0000111;
    rst_n = 1'b1;
    #(SETTLE) check_dout();
    check_sel();

    // CYCLES WITH KNOWN INPUTS
    for (int n = 0; n < CYCLES; n++) begin
      draw = $random(seed);
      #(HALF_PERIOD - SETTLE) clk = 1'b1;
      #(SETTLE) check_dout();
      check_sel();
      #(HALF_PERIOD - SETTLE) clk = 1'b0;
      therm = draw[6:0];
      #(SETTLE) check_dout();
      check_sel();
    end

    $display("checked %0d output bits", checked_bits);
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
