// behavioural converter around the logic: the split capacitor dac and the ideal code, in units of LSB

localparam real LSB = 2.0 / 1024.0;

// capacitive dac
function automatic int side_units(input logic [16:0] side);
  int units = side[0];
  for (int index = 1; index <= 16; index++)
    if (side[index]) units += 1 << (((index + 1) >> 1) - 1);
  return units;
endfunction

function automatic real dac_level(input logic [33:0] bits);
  return real'(side_units(bits[33:17]) - side_units(bits[16:0])) / 512.0;
endfunction

function automatic int ideal_code(input real vin);
  real position = (vin + 1.0) / LSB;
  if (position <= 0.0) return 0;
  if (position >= 1024.0) return 1023;
  return int'($ceil(position)) - 1;
endfunction
