`timescale 1ns/1ps

// d_cosim built with Verilator orders ports by width, and the Icarus shim carries at most 32 bits a port, so the
// outputs leave as two equal halves of one 48-bit word, most significant half first.
module sar_logic_cosim (
    input  logic [3:0]  i,
    output logic [23:0] o_high,
    output logic [23:0] o_low
);

  logic        s_in, s_top, cen, valid;
  logic [33:0] ctl_b;
  logic [9:0]  dout;

  sar_logic logic_core (
      .clk  (i[3]),
      .rst_n(i[2]),
      .tm   (i[1]),
      .cmp  (i[0]),
      .s_in (s_in),
      .s_top(s_top),
      .cen  (cen),
      .ctl_b(ctl_b),
      .dout (dout),
      .valid(valid)
  );

  assign {o_high, o_low} = {s_in, s_top, cen, ctl_b, dout, valid};

endmodule
