`timescale 1ns/1ps

module sar_logic_tb;

  // half period on the 1 ps grid, so that edges never drift against the stimulus
  localparam real HALF = 208.333;
  localparam real PERIOD = 2.0 * HALF;
  localparam int  CYCLES = 12;
  localparam int  RANDOM_CONVERSIONS = 3000;
  localparam logic [16:0] MID = 17'b1_0101_0101_0101_0100;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        tm = 1'b0;
  logic        cmp = 1'b0;
  logic        s_in, s_top, cen, valid;
  logic [33:0] ctl_b, ctl;
  logic [9:0]  dout;

  sar_logic dut (.*);

  assign ctl = ~ctl_b;

  always #(HALF) clk = !clk;

  int failures = 0;
  int conversions = 0;
  int valids = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("FAIL %0t: %s", $realtime, message);
  endtask

  // fixed-seed generator
  logic [31:0] state = 32'h2545_f491;

  function automatic logic [31:0] next_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * real'(next_random()) / 4294967296.0;
  endfunction

  `include "adc_model.svh"

  // sampling network and comparator
  real vin = 0.0;
  real held = 0.0;
  real held_for_check = 0.0;
  bit  sample_pending = 1'b0;

  always @(negedge s_top) begin
    held = vin;
    held_for_check = vin;
    sample_pending = 1'b1;
  end

  logic [31:0] noise;

  always @(negedge clk) begin
    #5;
    if (cen && s_top) begin
      noise = next_random();
      cmp = noise[0];
    end else if (cen) begin
      cmp = held > dac_level(ctl);
    end
  end

  // expected state
  // The frame logic sees tm and the release of rst_n two rising edges late.
  int  release_edges = 0;
  bit  tm_seen[2] = '{1'b0, 1'b0};
  bit  in_reset = 1'b1;
  bit  test = 1'b1;
  int  cycle = 0;
  bit  expect_valid = 1'b0;
  bit  decisions[10];

  always @(negedge rst_n) begin
    in_reset = 1'b1;
    release_edges = 0;
    expect_valid = 1'b0;
    sample_pending = 1'b0;
    #1 check_outputs(1'b1);
  end

  bit tm_now, frame_end;

  always @(posedge clk) begin
    tm_now = tm_seen[1];

    if (cycle >= 2 && cycle <= 11 && !in_reset && !test) decisions[11 - cycle] = cmp;

    if (!rst_n) begin
      release_edges = 0;
    end else if (in_reset) begin
      release_edges++;
      if (release_edges == 3) begin
        in_reset = 1'b0;
        test = tm_now;
        cycle = 0;
        expect_valid = 1'b0;
      end
    end else begin
      frame_end = !test && tm_now == test && cycle == CYCLES - 1;
      expect_valid = frame_end;
      if (tm_now != test) begin
        test = tm_now;
        cycle = 0;
      end else if (test || frame_end) begin
        cycle = 0;
      end else begin
        cycle++;
      end
    end

    tm_seen[1] = tm_seen[0];
    tm_seen[0] = tm;
  end

  // expected outputs
  function automatic logic [33:0] expected_ctl();
    logic [16:0] p = MID;
    logic [16:0] n = MID;
    for (int step = 3; step <= cycle; step++) begin
      int pair = 11 - step;
      bit decision = decisions[12 - step];
      if (pair >= 1) begin
        if (decision) begin
          p[2 * pair - 1] = 1'b1;
          n[2 * pair] = 1'b0;
        end else begin
          p[2 * pair] = 1'b0;
          n[2 * pair - 1] = 1'b1;
        end
      end else if (decision) begin
        p[0] = 1'b1;
      end else begin
        n[0] = 1'b1;
      end
    end
    return {p, n};
  endfunction

  task automatic compare(input string name, input logic [33:0] seen, input logic [33:0] wanted);
    if (seen !== wanted)
      fail($sformatf("%s = %h, expected %h (reset %0d, test %0d, cycle %0d)", name, seen, wanted, in_reset,
                     test, cycle));
  endtask

  task automatic check_outputs(input bit clock_high);
    if (in_reset) begin
      compare("s_in", s_in, 0);
      compare("s_top", s_top, 1);
      compare("cen", cen, 0);
      compare("ctl", ctl, {MID, MID});
      compare("valid", valid, 0);
      compare("dout", dout, 0);
      if (dac_level(ctl) != 0.0) fail("dac not at mid level in reset");
    end else if (test) begin
      compare("s_in", s_in, 0);
      compare("s_top", s_top, 1);
      compare("cen", cen, 1);
      compare("ctl", ctl, {MID, MID});
      compare("valid", valid, 0);
      if (dac_level(ctl) != 0.0) fail("dac not at mid level in test mode");
    end else begin
      compare("s_in", s_in, cycle <= 1);
      compare("s_top", s_top, cycle == 0 || (cycle == 1 && clock_high));
      compare("cen", cen, cycle >= 2);
      compare("ctl", ctl, expected_ctl());
      compare("valid", valid, expect_valid && cycle == 0);
    end
  endtask

  always @(posedge clk) #(PERIOD / 4.0) check_outputs(1'b1);
  always @(negedge clk) #(PERIOD / 4.0) check_outputs(1'b0);

  // conversion results
  always @(posedge clk) begin
    #1;
    if (valid) begin
      valids++;
      if (!sample_pending) begin
        fail("valid without a sampled input");
      end else begin
        conversions++;
        if (dout != ideal_code(held_for_check))
          fail($sformatf("vin %.6f V gave code %0d, ideal %0d", held_for_check, dout, ideal_code(held_for_check)));
      end
      sample_pending = 1'b0;
    end
  end

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #10;
  endtask

  task automatic convert(input real value);
    int valids_before = valids;
    vin = value;
    for (int edge_count = 0; edge_count < 3 * CYCLES && valids == valids_before; edge_count++) @(posedge clk);
    #2;
    if (valids == valids_before) fail($sformatf("no valid for vin %.6f V", value));
  endtask

  task automatic align_to_frame_start();
    for (int edge_count = 0; edge_count < 3 * CYCLES && !valid; edge_count++) begin
      @(posedge clk);
      #2;
    end
    if (!valid) fail("no frame start found");
  endtask

  // Stimulus edges are kept 1 ns or more away from clock edges, so that bench and design sample alike.
  real last_edge = 0.0;

  always @(clk) last_edge = $realtime;

  task automatic clear_of_edges();
    if ($realtime - last_edge < 1.0 || last_edge + HALF - $realtime < 1.0) #2;
  endtask

  int expected_conversions = 0;
  int valids_before;

  initial begin
    $timeformat(-9, 1, " ns", 12);
    rst_n = 1'b0;
    #(3.3 * PERIOD) rst_n = 1'b1;
    wait_edges(3 * CYCLES);
    align_to_frame_start();

    // ramp through every code centre and both sides of every seventh transition
    for (int code = 0; code < 1024; code++) begin
      convert(-1.0 + (code + 0.5) * LSB);
      expected_conversions++;
    end
    for (int code = 1; code < 1024; code += 7) begin
      convert(-1.0 + code * LSB - 1.0e-6);
      convert(-1.0 + code * LSB + 1.0e-6);
      expected_conversions += 2;
    end

    // beyond full scale and random inputs
    convert(-1.3);
    convert(1.3);
    expected_conversions += 2;
    for (int count = 0; count < RANDOM_CONVERSIONS; count++) begin
      convert(uniform(-1.05, 1.05));
      expected_conversions++;
    end

    // tm restarts the frame at every cycle position
    // tm set in cycle q restarts the frame at the rising edge q + 3; position 0 is the frame's own last edge.
    for (int position = 0; position < CYCLES; position++) begin
      align_to_frame_start();
      valids_before = valids;
      wait_edges(CYCLES - 3 + position);
      #(PERIOD / 8.0) tm = 1'b1;
      wait_edges(4 + position);
      #(PERIOD / 3.0) tm = 1'b0;
      wait_edges(14);
      if (valids - valids_before != (position >= 1 ? 1 : 0))
        fail($sformatf("%0d valids up to a tm restart in cycle %0d", valids - valids_before, position));
      wait_edges(1);
      if (valids - valids_before != (position >= 1 ? 2 : 1))
        fail($sformatf("no valid from the first frame after tm left (restart in cycle %0d)", position));
      convert(uniform(-1.0, 1.0));
      expected_conversions++;
    end

    // tm pulse shorter than a cycle, across one rising edge
    align_to_frame_start();
    valids_before = valids;
    wait_edges(5);
    #(0.75 * PERIOD) tm = 1'b1;
    #(PERIOD / 2.0) tm = 1'b0;
    wait_edges(CYCLES);
    if (valids != valids_before) fail("valid from a frame interrupted by a short tm pulse");

    // reset mid-frame at every cycle position, in and out of test mode
    for (int mode = 0; mode < 2; mode++) begin
      for (int position = 0; position < CYCLES; position++) begin
        align_to_frame_start();
        tm = mode[0];
        wait_edges(position);
        #(uniform(1.0, PERIOD - 20.0));
        clear_of_edges();
        rst_n = 1'b0;
        valids_before = valids;
        #(uniform(0.5, 3.0 * PERIOD));
        clear_of_edges();
        rst_n = 1'b1;
        wait_edges(2);
        tm = 1'b0;
        wait_edges(CYCLES);
        if (valids != valids_before) fail($sformatf("valid from a frame interrupted by reset in cycle %0d", position));
        convert(uniform(-1.0, 1.0));
        expected_conversions++;
      end
    end

    // long reset and test mode
    #(PERIOD / 8.0) rst_n = 1'b0;
    tm = 1'b1;
    wait_edges(20);
    rst_n = 1'b1;
    wait_edges(40);
    tm = 1'b0;
    wait_edges(5);
    convert(0.3);
    convert(-0.7);
    expected_conversions += 2;

    if (conversions < expected_conversions)
      fail($sformatf("%0d conversions checked, %0d expected", conversions, expected_conversions));
    $display("conversions_checked = %0d", conversions);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
