`timescale 1ns/1ps

module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tm,
    input  logic        cmp,
    output logic        s_in,
    output logic        s_top,
    output logic        cen,
    output logic [33:0] ctl_b,
    output logic [9:0]  dout,
    output logic        valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;
  localparam logic [16:0] MID = 17'b1_0101_0101_0101_0100;

  // reset synchroniser
  logic rst_meta, rst_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // test mode synchroniser
  // It resets into test mode, so a tm held high through reset never lets a sampling cycle through.
  logic tm_meta, tm_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {tm_sync, tm_meta} <= 2'b11;
    else        {tm_sync, tm_meta} <= {tm_meta, tm};

  // frame state
  logic        test;
  logic [3:0]  cycle;
  logic [16:0] ctl_p, ctl_n;
  logic        open_rise, open_fall;

  logic        restart, frame_end;
  logic [3:0]  cycle_next;
  logic [3:0]  pair;

  assign restart    = tm_sync != test;
  assign frame_end  = !restart && !test && cycle == LAST_CYCLE;
  assign cycle_next = (restart || test || frame_end) ? 4'd0 : cycle + 4'd1;
  assign pair       = 4'd10 - cycle;

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      test      <= 1'b1;
      cycle     <= 4'd0;
      s_in      <= 1'b0;
      cen       <= 1'b0;
      open_rise <= 1'b0;
      ctl_p     <= MID;
      ctl_n     <= MID;
      dout      <= 10'd0;
      valid     <= 1'b0;
    end else begin
      test      <= tm_sync;
      cycle     <= cycle_next;
      s_in      <= !tm_sync && cycle_next <= 4'd1;
      cen       <= tm_sync || cycle_next >= 4'd2;
      open_rise <= !tm_sync && cycle_next >= 4'd1;
      valid     <= frame_end;

      // d9..d1 are held in the p side's lower halves and b0
      if (frame_end)
        dout <= {ctl_p[15], ctl_p[13], ctl_p[11], ctl_p[9], ctl_p[7],
                 ctl_p[5], ctl_p[3], ctl_p[1], ctl_p[0], cmp};

      // split switching
      if (restart || test || cycle_next == 4'd0) begin
        ctl_p <= MID;
        ctl_n <= MID;
      end else if (cycle >= 4'd2 && cycle <= 4'd9) begin
        if (cmp) begin
          ctl_p[2*pair-1] <= 1'b1;
          ctl_n[2*pair]   <= 1'b0;
        end else begin
          ctl_p[2*pair]   <= 1'b0;
          ctl_n[2*pair-1] <= 1'b1;
        end
      end else if (cycle == 4'd10) begin
        if (cmp) ctl_p[0] <= 1'b1;
        else     ctl_n[0] <= 1'b1;
      end
    end

  // top-plate switch
  // s_top opens on the falling edge inside cycle 1 and closes with the rising edge that starts cycle 0.
  // Exactly one input of the gate changes at any edge, so s_top cannot glitch.
  always_ff @(negedge clk or negedge rst_sync)
    if (!rst_sync) open_fall <= 1'b0;
    else           open_fall <= !test && cycle >= 4'd1;

  assign s_top = !(open_rise && open_fall);
  // the DAC's plate drivers take the complement of each control bit
  assign ctl_b = ~{ctl_p, ctl_n};

endmodule
