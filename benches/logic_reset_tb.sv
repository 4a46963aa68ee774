// Reset test of channel_logic: unknown output bits from power-up, during reset and after release
`timescale 1ns / 1ps

module channel_reset_tb;

  logic        rst_n;
  logic [1:0]  oct = 2'd1;
  logic        clk = 1'b0;
  logic        clk_ap, clk_an, clk_bp, clk_bn;
  logic [5:0]  a, b;
  logic [19:0] energy;
  logic        frame_valid;

  channel_logic dut (.*);

  // clocks
  // Four unequal ring periods near 1 MHz, high over 0.4 of each, and the 32.768 kHz frame clock.
  localparam realtime ClockPeriod = 1e9 / 32768.0;

  always #(ClockPeriod / 2) clk = ~clk;

  logic clocks [4];

  task automatic ring(int r, realtime start, realtime period);
    #(start);
    forever begin
      clocks[r] = 1'b1;
      #(0.4 * period) clocks[r] = 1'b0;
      #(0.6 * period);
    end
  endtask

  initial begin
    for (int r = 0; r < 4; r++) clocks[r] = 1'b0;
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

  // Counts the unknown bits on every output; a Z counts as unknown too.
  function automatic int unknown_bits();
    logic [32:0] outputs;
    outputs = {a, b, energy, frame_valid};
    unknown_bits = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits++;
  endfunction

  int unknowns = 0, looks = 0;

  task automatic look(string when);
    int found;
    found = unknown_bits();
    unknowns += found;
    looks++;
    if (found > 0 && unknowns - found < 200)
      $display("UNKNOWN %0d output bits %s at %t: a=%b b=%b energy=%b frame_valid=%b",
               found, when, $realtime, a, b, energy, frame_valid);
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

  int power_up_unknowns;

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up with rst_n unknown and the clocks running
    rst_n = 1'bx;
    #20_000;
    power_up_unknowns = unknown_bits();

    rst_n = 1'b0;
    look_after("after rst_n is asserted", 60_000.0);

    // two whole frames and the energy words that end them
    rst_n = 1'b1;
    look_after("after rst_n is released", 2.2 * 512 * ClockPeriod);

    $display("power_up_unknowns = %0d", power_up_unknowns);
    $display("reset_looks = %0d", looks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
