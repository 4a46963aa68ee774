// Self-checking testbench of counter_logic against a latch-level model of its four ring counters
`timescale 1ns / 1ps

module counter_logic_tb;

  logic       rst_n;
  logic [1:0] oct = 2'd0;
  logic       phi1_ap, phi2_ap, phi1_an, phi2_an, phi1_bp, phi2_bp, phi1_bn, phi2_bn;
  logic [5:0] a, b;

  counter_logic dut (.*);

  // ring clocks
  // Unequal periods, so pair A counts up (A+ faster) and pair B counts down (B- faster). As the
  // restorer makes them, phi1 is high over the first 0.4 of each period and phi2 over 0.6 to 0.8.
  // Every phase edge falls on a multiple of 0.2 ns, and the bench moves rst_n and oct only on
  // half nanoseconds, so no input change coincides with an edge.
  localparam int PeriodAp = 10, PeriodAn = 13, PeriodBp = 17, PeriodBn = 11;

  logic [1:0] phases [4];

  task automatic ring(int r, int start, int period);
    #(start);
    forever begin
      phases[r] = 2'b01; #(0.4 * period);
      phases[r] = 2'b00; #(0.2 * period);
      phases[r] = 2'b10; #(0.2 * period);
      phases[r] = 2'b00; #(0.2 * period);
    end
  endtask

  initial begin
    for (int r = 0; r < 4; r++) phases[r] = 2'b00;
    fork
      ring(0, 3, PeriodAp);
      ring(1, 1, PeriodAn);
      ring(2, 7, PeriodBp);
      ring(3, 2, PeriodBn);
    join_none
  end

  assign {phi2_ap, phi1_ap} = phases[0];
  assign {phi2_an, phi1_an} = phases[1];
  assign {phi2_bp, phi1_bp} = phases[2];
  assign {phi2_bn, phi1_bn} = phases[3];

  // reference model
  // Per ring, the slave state (reset pipeline, octave pipeline, prescaler phase, 8-bit count)
  // and what the masters hold when phi1 closes them; an unwrapped total for coverage. The
  // slaves take the masters' values while phi2 is high, and rst_n clears them at once.
  logic       meta [4], released [4];
  logic [1:0] octave_first [4], octave_second [4];
  int         phase [4];
  int         count [4];
  longint     total [4];
  logic       meta_m [4], released_m [4];
  logic [1:0] octave_first_m [4], octave_second_m [4];
  int         phase_m [4];
  int         count_m [4];
  logic       counted_m [4];

  task automatic reference_clear();
    for (int r = 0; r < 4; r++) begin
      meta[r] = 1'b0;
      released[r] = 1'b0;
      octave_first[r] = 2'd0;
      octave_second[r] = 2'd0;
      phase[r] = 0;
      count[r] = 0;
      total[r] = 0;
    end
  endtask

  // phi1 closes: the masters keep the next state of the slaves as they stand.
  task automatic reference_master(int r);
    int divide;
    divide = 1 << octave_second[r];
    meta_m[r] = 1'b1;
    released_m[r] = meta[r];
    octave_first_m[r] = oct;
    octave_second_m[r] = octave_first[r];
    phase_m[r] = (phase[r] + 1) % 8;
    counted_m[r] = (phase[r] % divide == divide - 1);
    count_m[r] = counted_m[r] ? (count[r] + 1) % 256 : count[r];
  endtask

  // phi2 opens, or rst_n rises while phi2 is high: the slaves take the masters.
  task automatic reference_slave(int r);
    if (!rst_n) return;
    meta[r] = meta_m[r];
    released[r] = released_m[r];
    octave_first[r] = octave_first_m[r];
    octave_second[r] = octave_second_m[r];
    if (released[r]) begin
      phase[r] = phase_m[r];
      count[r] = count_m[r];
      if (counted_m[r]) total[r]++;
    end
  endtask

  function automatic int clamp(int plus, int minus);
    int raw;
    raw = (plus - minus + 256) % 256;
    if (raw >= 128) raw -= 256;
    if (raw > 31) return 31;
    if (raw < -32) return -32;
    return raw;
  endfunction

  function automatic logic [7:0] gray_of(int value);
    logic [7:0] binary;
    binary = value[7:0];
    return binary ^ (binary >> 1);
  endfunction

  // checks
  int passed = 0, failed = 0;

  task automatic check(string what, int got, int expected);
    if (got == expected) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 20)
        $display("FAIL %s at %t: got %0d, expected %0d", what, $realtime, got, expected);
    end
  endtask

  task automatic check_near(string what, int got, int expected);
    if (got >= expected - 3 && got <= expected + 3) check(what, got, got);
    else                                            check(what, got, expected);
  endtask

  logic [7:0] gray_seen [4];
  logic [7:0] gray_now  [4];

  always_comb begin
    gray_now[0] = dut.ring_ap.gray;
    gray_now[1] = dut.ring_an.gray;
    gray_now[2] = dut.ring_bp.gray;
    gray_now[3] = dut.ring_bn.gray;
  end

  function automatic int bits_changed(logic [7:0] previous, logic [7:0] current);
    bits_changed = 0;
    for (int i = 0; i < 8; i++)
      if (previous[i] !== current[i]) bits_changed++;
  endfunction

  task automatic check_all(string when);
    check({when, " a"}, $signed(a), clamp(count[0], count[1]));
    check({when, " b"}, $signed(b), clamp(count[2], count[3]));
    for (int r = 0; r < 4; r++) begin
      check($sformatf("%s gray of ring %0d", when, r), gray_now[r], gray_of(count[r]));
      check($sformatf("%s gray step of ring %0d (%b to %b)", when, r, gray_seen[r], gray_now[r]), bits_changed(gray_seen[r], gray_now[r]) <= 1, 1);
      gray_seen[r] = gray_now[r];
    end
  endtask

  // coverage
  logic seen_high [2], seen_low [2], seen_wrap [2], seen_counter_wrap [4];

  task automatic note_coverage();
    longint difference;
    for (int p = 0; p < 2; p++) begin
      difference = total[2 * p] - total[2 * p + 1];
      if (clamp(count[2 * p], count[2 * p + 1]) == 31)  seen_high[p] = 1'b1;
      if (clamp(count[2 * p], count[2 * p + 1]) == -32) seen_low[p]  = 1'b1;
      if (difference > 127 || difference < -128)        seen_wrap[p] = 1'b1;
    end
    for (int r = 0; r < 4; r++)
      if (total[r] > 255) seen_counter_wrap[r] = 1'b1;
  endtask

  // edge handlers
  // Outputs are compared a quarter nanosecond after every phi2 rise, once the model has moved,
  // and again after every phi1 rise, where nothing may have moved.
  always @(negedge phi1_ap) reference_master(0);
  always @(negedge phi1_an) reference_master(1);
  always @(negedge phi1_bp) reference_master(2);
  always @(negedge phi1_bn) reference_master(3);
  always @(posedge phi2_ap) begin reference_slave(0); #0.25 check_all("ap phi2"); note_coverage(); end
  always @(posedge phi2_an) begin reference_slave(1); #0.25 check_all("an phi2"); note_coverage(); end
  always @(posedge phi2_bp) begin reference_slave(2); #0.25 check_all("bp phi2"); note_coverage(); end
  always @(posedge phi2_bn) begin reference_slave(3); #0.25 check_all("bn phi2"); note_coverage(); end
  always @(posedge phi1_ap) #0.25 check_all("ap phi1");
  always @(posedge phi1_bn) #0.25 check_all("bn phi1");
  always @(posedge rst_n) begin
    if (phi2_ap) reference_slave(0);
    if (phi2_an) reference_slave(1);
    if (phi2_bp) reference_slave(2);
    if (phi2_bn) reference_slave(3);
  end

  // reset and octave sequence
  // The octave setting takes effect a couple of edges after each change, and the
  // model follows it, so a changed setting is checked while the rings keep running.
  task automatic run_octave(int setting, int length_ns, bit reset_first);
    longint start [4];
    int     expected;
    oct = setting[1:0];
    if (reset_first) apply_reset();
    for (int r = 0; r < 4; r++) start[r] = total[r];
    #(length_ns);

    // Independent of the model, each ring must count its edges divided by D, give or take
    // the few edges lost to the change of setting or to the reset release.
    expected = length_ns / (PeriodAp << setting);
    check_near($sformatf("octave %0d count of ring A+", setting), total[0] - start[0], expected);
    expected = length_ns / (PeriodBn << setting);
    check_near($sformatf("octave %0d count of ring B-", setting), total[3] - start[3], expected);
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    reference_clear();
    #0.25;
    check("reset a", a, 0);
    check("reset b", b, 0);
    for (int r = 0; r < 4; r++) begin
      check($sformatf("reset gray of ring %0d", r), gray_now[r], 0);
      gray_seen[r] = 8'd0;
    end
    #99.75;
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    reference_clear();
    for (int r = 0; r < 4; r++) begin
      gray_seen[r] = 8'd0;
      seen_counter_wrap[r] = 1'b0;
    end
    for (int p = 0; p < 2; p++) begin
      seen_high[p] = 1'b0;
      seen_low[p] = 1'b0;
      seen_wrap[p] = 1'b0;
    end

    // start in reset
    // rst_n goes from unknown to low before the first phase, which clears every slave latch.
    #0.5 rst_n = 1'b0;
    #100;
    rst_n = 1'b1;

    // each octave while running, then each octave straight out of reset
    for (int setting = 0; setting < 4; setting++)
      run_octave(setting, 10_000 << setting, 1'b0);
    for (int setting = 3; setting >= 0; setting--)
      run_octave(setting, 10_000 << setting, 1'b1);

    // final reset and a short run out of it
    apply_reset();
    #500;

    // coverage
    for (int p = 0; p < 2; p++) begin
      check($sformatf("pair %0d clamped high", p), seen_high[p], 1);
      check($sformatf("pair %0d clamped low", p), seen_low[p], 1);
      check($sformatf("pair %0d raw difference wrapped", p), seen_wrap[p], 1);
    end
    for (int r = 0; r < 4; r++)
      check($sformatf("ring %0d counter wrapped", r), seen_counter_wrap[r], 1);

    if (failed > 0) $fatal(1, "counter_logic testbench failed");
    $finish(0);
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
