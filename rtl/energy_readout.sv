// Framed energy of pair A's state, in the clk domain (32.768 kHz).
//
// Both Gray counts of pair A are sampled through two flip-flops each and turned into the clamped
// state x, as pair_state does. Over a frame of 512 samples we sum x and x². After the frame's
// last sample a shift-and-add squarer forms (Σx)² in 14 cycles, and on the 15th cycle the readout
// latches E = Σx² − floor((Σx)²/512) and raises frame_valid for one cycle. Taking out the frame
// mean keeps the offset of mismatched ring halves out of the energy.
module energy_readout (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  gray_p,
  input  logic [7:0]  gray_n,
  output logic [19:0] energy,
  output logic        frame_valid
);

  localparam int FrameLength = 512;
  localparam int SquareSteps = 14;

  // reset release
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // Gray count synchronisers
  // A count sampled while it changes reads as the old or the new count, because only one Gray
  // bit moves per count. They are cleared by rst_n itself, so the first frame starts on samples.
  logic [7:0] p_meta, p_sync, n_meta, n_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {p_sync, p_meta, n_sync, n_meta} <= 32'd0;
    else        {p_sync, p_meta, n_sync, n_meta} <= {p_meta, gray_p, n_meta, gray_n};

  // sample
  function automatic logic [7:0] binary_of(logic [7:0] code);
    binary_of[7] = code[7];
    for (int i = 6; i >= 0; i--)
      binary_of[i] = binary_of[i + 1] ^ code[i];
  endfunction

  logic [7:0]        raw, raw_magnitude;
  logic [4:0]        magnitude;
  logic signed [5:0] sample;
  logic [9:0]        sample_squared;

  assign raw            = binary_of(p_sync) - binary_of(n_sync);
  assign raw_magnitude  = raw[7] ? -raw : raw;
  assign magnitude      = (raw_magnitude[7:5] == 3'b000) ? raw_magnitude[4:0] : 5'b11111;
  assign sample         = raw[7] ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});
  assign sample_squared = magnitude * magnitude;

  // frame sums
  // A frame sum reaches ±15,872 and a sum of squares 492,032, so 15 and 19 bits hold them.
  logic [8:0]         position;
  logic signed [14:0] sum, sum_next;
  logic [18:0]        square_sum, square_sum_next;
  logic [13:0]        sum_magnitude;
  logic               last;

  assign sum_next        = sum + sample;
  assign square_sum_next = square_sum + sample_squared;
  assign sum_magnitude   = sum_next[14] ? -sum_next : sum_next;
  assign last            = (position == FrameLength - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      position   <= 9'd0;
      sum        <= 15'sd0;
      square_sum <= 19'd0;
    end else begin
      position   <= position + 9'd1;
      sum        <= last ? 15'sd0 : sum_next;
      square_sum <= last ? 19'd0 : square_sum_next;
    end

  // squarer
  // The product {high, low} starts with |Σx| in low, which shifts out one multiplier bit a
  // step while the product's low bits shift in. A 14-bit adder that works once a frame costs
  // far less area and power than an array squarer on the running sum.
  logic [3:0]  step;
  logic [13:0] multiplicand, high, low;
  logic [14:0] partial;
  logic [18:0] square_sum_held;

  assign partial = high + (low[0] ? multiplicand : 14'd0);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step            <= 4'd0;
      multiplicand    <= 14'd0;
      high            <= 14'd0;
      low             <= 14'd0;
      square_sum_held <= 19'd0;
    end else if (last) begin
      step            <= 4'd1;
      multiplicand    <= sum_magnitude;
      high            <= 14'd0;
      low             <= sum_magnitude;
      square_sum_held <= square_sum_next;
    end else if (step != 4'd0) begin
      step <= (step == SquareSteps + 1) ? 4'd0 : step + 4'd1;
      if (step <= SquareSteps)
        {high, low} <= {partial, low[13:1]};
    end

  // energy word
  // Σx² is never below floor((Σx)²/512), so E needs no sign bit. {high, low[13:9]} is the
  // product shifted right by 9.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      energy      <= 20'd0;
      frame_valid <= 1'b0;
    end else begin
      frame_valid <= (step == SquareSteps + 1);
      if (step == SquareSteps + 1)
        energy <= {1'b0, square_sum_held - {high, low[13:9]}};
    end

endmodule
