// Prescaled Gray counter of one ring half, clocked by the rising edges of that ring's clock.
//
// rst_n clears everything at once and is released through two flip-flops in the ring's own
// domain, as are the octave pins. A free-running 3-bit prescaler gives a count enable on every
// D-th edge (D = 1, 2, 4, 8 for oct = 0..3), and the 8-bit Gray count advances once per enable,
// so only one output bit moves per count and the count can be sampled from another domain.
module ring_counter (
  input  logic       clock,
  input  logic       rst_n,
  input  logic [1:0] oct,
  output logic [7:0] gray
);

  // reset release
  logic reset_meta, reset_n;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // octave synchroniser
  // Cleared by rst_n itself rather than the released reset, so the octave is valid by the
  // first counting edge.
  logic [1:0] oct_meta, oct_sync;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) {oct_sync, oct_meta} <= 4'b0000;
    else        {oct_sync, oct_meta} <= {oct_meta, oct};

  // prescaler
  logic [2:0] phase;
  logic [2:0] phase_mask;
  logic       enable;

  always_comb
    case (oct_sync)
      2'd0:    phase_mask = 3'b000;
      2'd1:    phase_mask = 3'b001;
      2'd2:    phase_mask = 3'b011;
      default: phase_mask = 3'b111;
    endcase

  assign enable = &(phase | ~phase_mask);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) phase <= 3'd0;
    else          phase <= phase + 3'd1;

  // Gray counter
  // Gray bit i toggles when the binary count below it is all ones and binary bit i is zero,
  // which is the one Gray bit that binary + 1 changes. The top bit needs only its carry.
  function automatic logic [7:0] binary_of(logic [7:0] code);
    binary_of[7] = code[7];
    for (int i = 6; i >= 0; i--)
      binary_of[i] = binary_of[i + 1] ^ code[i];
  endfunction

  function automatic logic [7:0] toggle_of(logic [7:0] binary);
    logic carry;
    carry = 1'b1;
    for (int i = 0; i < 7; i++) begin
      toggle_of[i] = carry & ~binary[i];
      carry        = carry & binary[i];
    end
    toggle_of[7] = carry;
  endfunction

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)    gray <= 8'd0;
    else if (enable) gray <= gray ^ toggle_of(binary_of(gray));

endmodule
