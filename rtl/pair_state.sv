// State of one ring pair: the difference of its two Gray counts modulo 256, clamped to -32..31.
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
  logic       in_range;

  assign raw = binary_of(gray_p) - binary_of(gray_n);

  // clamp
  assign in_range = (raw[7:5] == 3'b000) || (raw[7:5] == 3'b111);
  assign state    = in_range ? raw[5:0] : (raw[7] ? 6'b100000 : 6'b011111);

endmodule
