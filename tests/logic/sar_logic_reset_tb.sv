`timescale 1ns/1ps

module sar_logic_reset_tb;

  localparam real HALF = 208.333;
  localparam int  PULSES = 300;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        tm = 1'b0;
  logic        cmp = 1'b0;
  logic [47:0] o;

  sar_logic_cosim dut (.i({clk, rst_n, tm, cmp}), .o_high(o[47:24]), .o_low(o[23:0]));

  // fixed-seed generator
  logic [31:0] state = 32'h1f12_3bb5;

  function automatic logic [31:0] next_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * real'(next_random()) / 4294967296.0;
  endfunction

  // The clock starts only after the first reset, which must act without it.
  bit clock_on = 1'b0;

  initial begin
    #50;
    clock_on = 1'b1;
    forever #(HALF) clk = !clk;
  end

  logic [31:0] noise;

  always @(negedge clk) begin
    #5;
    noise = next_random();
    cmp = noise[0];
  end

  // unknown outputs after the first reset
  bit          armed = 1'b0;
  int          checks = 0;
  int          reports = 0;
  logic [47:0] unknown = '0;

  task automatic check(input string when);
    if (!armed) return;
    checks++;
    for (int index = 0; index < 48; index++) begin
      if ($isunknown(o[index])) begin
        unknown[index] = 1'b1;
        if (reports < 20) $display("unknown output o[%0d] = %b %s at %0t", index, o[index], when, $realtime);
        reports++;
      end
    end
  endtask

  always @(negedge rst_n) begin
    #0.1 check("just after reset");
  end

  always @(posedge clk) #1 check("after a rising edge");
  always @(negedge clk) #1 check("after a falling edge");
  always @(o) #0.01 check("after an output change");

  initial begin
    $timeformat(-9, 2, " ns", 12);

    #13.7 rst_n = 1'b0;
    armed = 1'b1;
    #(5 * HALF) rst_n = 1'b1;

    for (int pulse = 0; pulse < PULSES; pulse++) begin
      #(uniform(0.3, 60.0 * HALF));
      if (next_random() % 3 == 0) tm = !tm;
      #(uniform(0.3, 30.0 * HALF));
      rst_n = 1'b0;
      #(uniform(0.3, 8.0 * HALF));
      rst_n = 1'b1;
    end
    #(40 * HALF);

    if (checks < 10 * PULSES) $fatal(1, "only %0d checks made", checks);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
