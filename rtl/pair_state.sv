// State of one ring pair: the difference of its two binary counts modulo 256, clamped to -31..31,
// as the sign-magnitude code of the DACs: state[4:0] = |x|, state[5] = 1 for x < 0. A state
// that dithers between -1 and 0 flips two lines, and x = 0 never reads as negative.
//
// The counts come straight from the ripple stages, so the state passes through wrong values for
// the few nanoseconds that a carry takes to ripple. The DAC lines are bounded at 50 ns from
// either ring's edge, which holds the ripple with the difference and clamp.
module pair_state (
  input  logic [7:0] count_p,
  input  logic [7:0] count_n,
  output logic [5:0] state
);

  logic [7:0] raw;
  logic [7:0] magnitude;
  logic       negative;

  assign raw       = count_p - count_n;
  assign negative  = raw[7];
  assign magnitude = negative ? -raw : raw;

  // clamp the magnitude to 31
  assign state = {negative, (magnitude[7:5] == 3'b000) ? magnitude[4:0] : 5'b11111};

endmodule
