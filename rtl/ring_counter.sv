// Ripple counter of one ring half, so that only its first flip-flop runs at the ring's rate.
//
// Binary stage t[0] toggles on each rising edge of the ring's clock and t[i] on each falling
// edge of t[i-1]. Gray bit i of the count changes exactly when t[i] rises, so h[i] toggles on
// that edge and holds the Gray bit, and one bit of h moves per count while t still ripples. The
// octave setting k (D = 2^k) picks bits k to k+7, so the Gray count is {t[k+7], h[k+6:k]}.
module ring_counter (
  input  logic       clock,
  input  logic       rst_n,
  input  logic [1:0] oct,
  output logic [7:0] gray
);

  // reset release
  // The two flip-flops take falling edges of the ring's clock through an OR gate, which holds
  // their clock high once released is set, so they stop when the counter runs. released changes
  // just after a falling edge, and a latch that is open only while the clock is high passes it to
  // the gate at the next rising edge, so the gate's output never glitches while rst_n is high.
  // Counting starts with that rising edge. rst_n clears the latch too, so the gate passes the
  // clock from the start of reset, even if the ring has not yet had an edge. A falling rst_n may
  // let the cleared latch pull the gate low, but the same rst_n holds every flip-flop behind the
  // gate clear by then.
  logic reset_meta, released, release_hold, release_clock;

  always_latch
    if (!rst_n)     release_hold <= 1'b0;
    else if (clock) release_hold <= released;

  assign release_clock = clock | release_hold;

  always_ff @(negedge release_clock or negedge rst_n)
    if (!rst_n) {released, reset_meta} <= 2'b00;
    else        {released, reset_meta} <= {reset_meta, 1'b1};

  // binary stages
  logic [10:0] t;

  always_ff @(posedge clock or negedge released)
    if (!released) t[0] <= 1'b0;
    else           t[0] <= ~t[0];

  for (genvar i = 1; i < 11; i++) begin : binary_stage
    always_ff @(negedge t[i - 1] or negedge released)
      if (!released) t[i] <= 1'b0;
      else           t[i] <= ~t[i];
  end

  // Gray stages
  logic [9:0] h;

  for (genvar i = 0; i < 10; i++) begin : gray_stage
    always_ff @(posedge t[i] or negedge released)
      if (!released) h[i] <= 1'b0;
      else           h[i] <= ~h[i];
  end

  // octave synchroniser
  // It takes the falling edges of the release clock and then the rising edges of t[2], every
  // eighth count, so the octave is valid by the first counting edge and costs little afterwards.
  // t[2] rests low until release, and the release clock rests high from the first counting edge
  // on, well before t[2] first rises, so the gate cannot glitch. Cleared by rst_n itself, like
  // the release flip-flops.
  logic [1:0] oct_meta, oct_sync;
  logic       octave_clock;

  assign octave_clock = release_clock & ~t[2];

  always_ff @(negedge octave_clock or negedge rst_n)
    if (!rst_n) {oct_sync, oct_meta} <= 4'b0000;
    else        {oct_sync, oct_meta} <= {oct_meta, oct};

  // octave select
  assign gray = (oct_sync == 2'd0) ? {t[7],  h[6:0]}
              : (oct_sync == 2'd1) ? {t[8],  h[7:1]}
              : (oct_sync == 2'd2) ? {t[9],  h[8:2]}
              :                      {t[10], h[9:3]};

endmodule
