// State of one ring pair: the difference of its two Gray counts modulo 256, clamped to -31..31,
// as the sign-magnitude code of the DACs: state[4:0] = |x|, state[5] = 1 for x < 0. A state
// that dithers between -1 and 0 flips two lines, and x = 0 never reads as negative.
module pair_state (
  input  logic [7:0] gray_p,
  input  logic [7:0] gray_n,
  output logic [5:0] state
);

  function automatic logic [7:0] binary_of(logic [7:0] code);
    binary_of[7] = code[7];
    for (int i = 6; i >= 0; i--)
      binary_of[i] = binary_of[i + 1] ^ code[i];
  endfunction

  logic [7:0] raw;
  logic [7:0] magnitude;
  logic       negative;

  assign raw      = binary_of(gray_p) - binary_of(gray_n);
  assign negative = raw[7];
  assign magnitude = negative ? -raw : raw;

  // clamp the magnitude to 31
  assign state = {negative, (magnitude[7:5] == 3'b000) ? magnitude[4:0] : 5'b11111};

endmodule
