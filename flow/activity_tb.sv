`timescale 1ns/1ps

// switching activity of the routed netlist: conversions of a full-scale 19 kHz sine at 2.4 MHz
module activity_tb;

  localparam real HALF = 208.333;
  localparam int  CONVERSIONS = 48;
  localparam real LSB = 2.0 / 1024.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        tm = 1'b0;
  logic        cmp = 1'b0;
  logic        s_in, s_top, cen, valid;
  logic [33:0] ctl_b;
  logic [9:0]  dout;

  sar_logic dut (.*);

  always #(HALF) clk = !clk;

  // dac: units of each side's switched halves, as in the architecture's split array
  function automatic int side_units(input logic [16:0] side);
    int units = side[0];
    for (int index = 1; index <= 16; index++)
      if (side[index]) units += 1 << (((index + 1) >> 1) - 1);
    return units;
  endfunction

  function automatic int ideal_code(input real vin);
    real position = (vin + 1.0) / LSB;
    if (position <= 0.0) return 0;
    if (position >= 1024.0) return 1023;
    return int'($ceil(position)) - 1;
  endfunction

  real vin, held, sampled;
  always @(negedge s_top) held = vin;

  // comparator decides 5 ns after the falling edge
  logic [33:0] ctl;
  assign ctl = ~ctl_b;
  always @(negedge clk) begin
    #5;
    if (cen) cmp = held > real'(side_units(ctl[33:17]) - side_units(ctl[16:0])) / 512.0;
  end

  always @(posedge clk) vin = 0.98 * $sin(2.0 * 3.141592653589793 * 19.0e3 * $realtime * 1.0e-9);

  int conversions = 0, code_errors = 0;
  bit pending = 1'b0;
  always @(negedge s_top) begin
    sampled = vin;
    pending = 1'b1;
  end
  always @(posedge clk) begin
    #1;
    if (valid && pending) begin
      conversions++;
      if (dout != ideal_code(sampled)) code_errors++;
    end
    if (valid) pending = 1'b0;
  end

  initial begin
    #(3.3 * 2.0 * HALF) rst_n = 1'b1;
    repeat (40) @(posedge clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    while (conversions < CONVERSIONS) @(posedge clk);
    $dumpoff;
    $display("conversions = %0d", conversions);
    $display("code_errors = %0d", code_errors);
    if (code_errors != 0) $fatal(1, "the routed netlist converted %0d codes wrongly", code_errors);
    $finish;
  end

endmodule
