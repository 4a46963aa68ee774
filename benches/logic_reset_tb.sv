// Reset test of channel_logic: unknown output bits from power-up, during reset and after release
//
// Two channels share rst_n and the frame clock. In the first the ring clocks run from power-up,
// through the whole reset. In the second they stay low through power-up and reset and start only
// after rst_n rises, as at power-on, when the rings start once the bias has started.
`timescale 1ns / 1ps

module channel_reset_tb;

  logic        rst_n;
  logic [1:0]  oct = 2'd1;
  logic        clk = 1'b0;
  logic        clk_ap, clk_an, clk_bp, clk_bn;
  logic [5:0]  a, b;
  logic [19:0] energy;
  logic        frame_valid;
  logic [5:0]  late_a, late_b;
  logic [19:0] late_energy;
  logic        late_frame_valid;

  channel_logic dut (.*);

  // clocks
  // Four unequal ring periods near 1 MHz, high over 0.4 of each, and the 32.768 kHz frame clock.
  // The late channel's rings have the same periods and start 20 us after rst_n rises, in another
  // order (started with the release, below).
  localparam realtime ClockPeriod = 1e9 / 32768.0;
  localparam realtime PowerUp = 20_000.0, ResetHeld = 60_000.0, LateStart = 20_000.0;

  always #(ClockPeriod / 2) clk = ~clk;

  logic clocks [8];

  task automatic ring(int r, realtime start, realtime period);
    #(start);
    forever begin
      clocks[r] = 1'b1;
      #(0.4 * period) clocks[r] = 1'b0;
      #(0.6 * period);
    end
  endtask

  initial begin
    for (int r = 0; r < 8; r++) clocks[r] = 1'b0;
    fork
      ring(0, 3.0, 1003.0);
      ring(1, 1.0, 1131.0);
      ring(2, 7.0, 967.0);
      ring(3, 2.0, 1071.0);
    join_none
  end

  assign clk_ap = clocks[0];
  assign clk_an = clocks[1];
  assign clk_bp = clocks[2];
  assign clk_bn = clocks[3];

  logic [32:0] outputs, late_outputs;

  assign outputs = {a, b, energy, frame_valid};
  assign late_outputs = {late_a, late_b, late_energy, late_frame_valid};

  channel_logic late (
    .rst_n, .oct, .clk, .clk_ap(clocks[4]), .clk_an(clocks[5]), .clk_bp(clocks[6]),
    .clk_bn(clocks[7]), .a(late_a), .b(late_b), .energy(late_energy),
    .frame_valid(late_frame_valid)
  );

  // Counts the unknown bits on every output of one channel; a Z counts as unknown too.
  function automatic int unknown_bits(logic [32:0] outputs);
    unknown_bits = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits++;
  endfunction

  int unknowns = 0, late_unknowns = 0, looks = 0;

  task automatic look(string when);
    int found, late_found;
    found = unknown_bits(outputs);
    late_found = unknown_bits(late_outputs);
    if (found > 0 && unknowns < 200)
      $display("UNKNOWN %0d output bits %s at %t: a=%b b=%b energy=%b frame_valid=%b",
               found, when, $realtime, a, b, energy, frame_valid);
    if (late_found > 0 && late_unknowns < 200)
      $display("UNKNOWN %0d output bits of the late channel %s at %t: a=%b b=%b energy=%b frame_valid=%b",
               late_found, when, $realtime, late_a, late_b, late_energy, late_frame_valid);
    unknowns += found;
    late_unknowns += late_found;
    looks++;
  endtask

  realtime delays [6] = '{50.0, 200.0, 1000.0, 3000.0, 10000.0, 20000.0};

  // Looks a set of times after an event and then at every frame clock edge until the window ends.
  task automatic look_after(string when, realtime window);
    realtime start;
    start = $realtime;
    foreach (delays[i]) begin
      #(start + delays[i] - $realtime);
      look(when);
    end
    while ($realtime - start < window) begin
      @(clk);
      #1;
      look(when);
    end
  endtask

  int power_up_unknowns, late_power_up_unknowns;

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up with rst_n unknown, the first channel's clocks running and the late one's low
    rst_n = 1'bx;
    #(PowerUp);
    power_up_unknowns = unknown_bits(outputs);
    late_power_up_unknowns = unknown_bits(late_outputs);

    rst_n = 1'b0;
    look_after("after rst_n is asserted", ResetHeld);

    // two whole frames and the energy words that end them; the late channel's rings start on
    // the way
    rst_n = 1'b1;
    fork
      ring(4, LateStart + 5.0, 1003.0);
      ring(5, LateStart + 1.0, 1131.0);
      ring(6, LateStart + 2.0, 967.0);
      ring(7, LateStart + 9.0, 1071.0);
    join_none
    look_after("after rst_n is released", 2.2 * 512 * ClockPeriod);

    $display("power_up_unknowns = %0d", power_up_unknowns);
    $display("late_power_up_unknowns = %0d", late_power_up_unknowns);
    $display("reset_looks = %0d", looks);
    $display("late_start_unknowns = %0d", late_unknowns);
    $display("reset_unknowns = %0d", unknowns + late_unknowns);
    $finish(0);
  end

endmodule
