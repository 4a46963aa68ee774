// Prescaled Gray counter of one ring half, clocked by two non-overlapping phases of that ring.
//
// Every state bit is a master latch, open while phi1 is high, and a slave latch, open while phi2 is
// high. The restorer makes phi1 high over stage delays 0 to 4 of the ring's ten and phi2 over 6 to
// 8, so the two are never high together and a bit's next state cannot run through both latches,
// however slowly an edge moves. The state moves when phi2 opens the slaves, once per ring period.
//
// The reset and the octave pins are brought into the ring's domain through two latch pairs each.
// A free-running 3-bit prescaler gives a count enable on every D-th period (D = 1, 2, 4, 8 for
// oct = 0..3), and the 8-bit Gray count advances once per enable, so only one output bit moves
// per count.
module ring_counter (
  input  logic       phi1,
  input  logic       phi2,
  input  logic       rst_n,
  input  logic [1:0] oct,
  output logic [7:0] gray
);

  // reset release
  // rst_n clears the slaves at once; the masters need no clear, because they only ever pass a
  // slave's next state, which a cleared slave holds at its cleared value. The first stage's
  // master would hold a constant 1, so its slave takes the constant directly.
  logic reset_m;
  logic reset_meta_n, reset_n;

  always_latch if (phi1) reset_m <= reset_meta_n;

  always_latch
    if (!rst_n)    {reset_n, reset_meta_n} <= 2'b00;
    else if (phi2) {reset_n, reset_meta_n} <= {reset_m, 1'b1};

  // octave synchroniser
  // Cleared by rst_n itself rather than the released reset, so the octave is valid by the
  // first counting period and a reset never counts its first prescaler period at D = 1.
  logic [1:0] oct_meta_m, oct_sync_m;
  logic [1:0] oct_meta, oct_sync;

  always_latch if (phi1) oct_meta_m <= oct;
  always_latch if (phi1) oct_sync_m <= oct_meta;

  always_latch
    if (!rst_n) begin
      oct_meta <= 2'b00;
      oct_sync <= 2'b00;
    end else if (phi2) begin
      oct_meta <= oct_meta_m;
      oct_sync <= oct_sync_m;
    end

  // prescaler
  logic [2:0] phase, phase_m;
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

  always_latch if (phi1) phase_m <= phase + 3'd1;

  always_latch
    if (!reset_n)  phase <= 3'd0;
    else if (phi2) phase <= phase_m;

  // Gray counter
  // Gray bit i toggles when the binary count below it is all ones and binary bit i is zero,
  // which is the one Gray bit that binary + 1 changes. The top bit needs only its carry.
  function automatic logic [7:0] binary_of(logic [7:0] code);
    binary_of[7] = code[7];
    for (int i = 6; i >= 0; i--)
      binary_of[i] = binary_of[i + 1] ^ code[i];
  endfunction

  function automatic logic [7:0] toggle_of(logic [7:0] binary, logic advance);
    logic carry;
    carry = advance;
    for (int i = 0; i < 7; i++) begin
      toggle_of[i] = carry & ~binary[i];
      carry        = carry & binary[i];
    end
    toggle_of[7] = carry;
  endfunction

  logic [7:0] gray_next, gray_m;

  assign gray_next = gray ^ toggle_of(binary_of(gray), enable);

  always_latch if (phi1) gray_m <= gray_next;

  always_latch
    if (!reset_n)  gray <= 8'd0;
    else if (phi2) gray <= gray_m;

endmodule
