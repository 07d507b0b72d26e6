`timescale 1ns/1ps

// switching activity of the routed netlist: conversions of a full-scale 19 kHz sine at 2.4 MHz
module activity_tb;

  localparam real HALF = 208.333;
  localparam int  CONVERSIONS = 48;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        tm = 1'b0;
  logic        cmp = 1'b0;
  logic        s_in, s_top, cen, valid;
  logic [33:0] ctl_b;
  logic [9:0]  dout;

  sar_logic dut (.*);

  always #(HALF) clk = !clk;

  `include "adc_model.svh"

  real vin, held, sampled;
  always @(negedge s_top) held = vin;

  // comparator decides 5 ns after the falling edge
  logic [33:0] ctl;
  assign ctl = ~ctl_b;
  always @(negedge clk) begin
    #5;
    if (cen) cmp = held > dac_level(ctl);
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
