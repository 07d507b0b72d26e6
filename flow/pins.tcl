# the analog blocks lie above the logic: their controls and the comparator's decision on the top edge,
# the chip's side below
set_io_pin_constraint -region top:* -pin_names {ctl_b[*] s_in s_top cen cmp}
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n tm dout[*] valid}
