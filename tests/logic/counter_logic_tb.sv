// Self-checking testbench of counter_logic against a model of its four ring counters.
// It runs on the RTL and, compiled with GATE_LEVEL, on the Yosys gate netlist.
`timescale 1ns / 1ps

module counter_logic_tb;

  logic       rst_n;
  logic [1:0] oct = 2'd0;
  logic       clk_ap, clk_an, clk_bp, clk_bn;
  logic [5:0] a, b;
  logic [7:0] gray_ap, gray_an;

  counter_logic dut (.*);

  // ring clocks
  // Unequal periods, so pair A counts up (A+ faster) and pair B counts down (B- faster). Each
  // clock is high over the first 0.4 of its period, as the restorer makes it. The gate netlist
  // needs about 20 ns after an edge to settle, so outputs are compared only where no edge of any
  // ring came within Settle before.
  localparam int PeriodAp = 100, PeriodAn = 130, PeriodBp = 170, PeriodBn = 110;
  localparam int Settle = 40;
  localparam int Quiet = 6;

  logic    clocks [4];
  realtime next_edge [4];
  realtime last_edge = -1000.0;
  realtime last_either = -1000.0;

  task automatic ring(int r, int start, int period);
    next_edge[r] = start;
    #(start);
    forever begin
      next_edge[r] = $realtime + 0.4 * period;
      clocks[r] = 1'b1;
      #(0.4 * period) clocks[r] = 1'b0;
      next_edge[r] = $realtime + 0.6 * period;
      #(0.6 * period);
    end
  endtask

  initial begin
    for (int r = 0; r < 4; r++) clocks[r] = 1'b0;
    fork
      ring(0, 3, PeriodAp);
      ring(1, 1, PeriodAn);
      ring(2, 7, PeriodBp);
      ring(3, 2, PeriodBn);
    join_none
  end

  assign clk_ap = clocks[0];
  assign clk_an = clocks[1];
  assign clk_bp = clocks[2];
  assign clk_bn = clocks[3];

  // Wait for a time at which no edge of a ring lies within Quiet on either side, so that a pin
  // change is seen on the same side of every edge by the RTL and by the slower gate netlist.
  task automatic quiet_point();
    bit busy;
    do begin
      busy = ($realtime - last_either) < Quiet;
      for (int r = 0; r < 4; r++)
        if (next_edge[r] - $realtime < Quiet) busy = 1;
      if (busy) #1;
    end while (busy);
  endtask

  // reference model
  // Per ring: the reset and octave pipelines, which take the falling edges of the ring's clock
  // until release and then the octave pipeline the rising edges of binary stage 2 (every eighth
  // count), the edges counted since release, the count that the octave setting shows and an
  // unwrapped total of that count for coverage. Every flip-flop takes the values from before the edge.
  logic       meta [4], released [4];
  logic [1:0] octave_first [4], octave_second [4];
  longint     edges [4];
  int         count [4];
  longint     total [4];

  task automatic reference_clear();
    for (int r = 0; r < 4; r++) begin
      meta[r] = 1'b0;
      released[r] = 1'b0;
      octave_first[r] = 2'd0;
      octave_second[r] = 2'd0;
      edges[r] = 0;
      count[r] = 0;
      total[r] = 0;
    end
  endtask

  task automatic octave_step(int r);
    octave_second[r] = octave_first[r];
    octave_first[r] = oct;
  endtask

  task automatic reference_show(int r);
    total[r] = edges[r] >> octave_second[r];
    count[r] = total[r] % 256;
  endtask

  task automatic reference_edge(int r);
    if (rst_n !== 1'b1 || !released[r]) return;
    edges[r]++;
    if (edges[r] % 8 == 4) octave_step(r);
    reference_show(r);
  endtask

  task automatic reference_fall(int r);
    last_either = $realtime;
    if (rst_n !== 1'b1 || released[r]) return;
    released[r] = meta[r];
    meta[r] = 1'b1;
    octave_step(r);
    reference_show(r);
  endtask

  function automatic int clamp(int plus, int minus);
    int raw;
    raw = (plus - minus + 256) % 256;
    if (raw >= 128) raw -= 256;
    if (raw > 31) return 31;
    if (raw < -31) return -31;
    return raw;
  endfunction

  // value of a sign-magnitude code; a negative zero is an error of its own
  function automatic int value_of(logic [5:0] code);
    if (code === 6'b100000) return 999;
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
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

  function automatic logic [7:0] gray_of(int value);
    logic [7:0] binary;
    binary = value[7:0];
    return binary ^ (binary >> 1);
  endfunction

`ifndef GATE_LEVEL
  // Gray counts inside the core, which only the RTL names
  function automatic int bits_changed(logic [7:0] previous, logic [7:0] current);
    bits_changed = 0;
    for (int i = 0; i < 8; i++)
      if (previous[i] !== current[i]) bits_changed++;
  endfunction

  logic [7:0] gray_seen [4];
  logic [7:0] gray_now [4];

  always_comb begin
    gray_now[0] = dut.core.ring_ap.gray;
    gray_now[1] = dut.core.ring_an.gray;
    gray_now[2] = dut.core.ring_bp.gray;
    gray_now[3] = dut.core.ring_bn.gray;
  end

  // Every count moves one Gray bit. A reset or a change of the octave setting may move several.
  logic [1:0] octave_seen [4];
  logic [1:0] octave_now [4];

  always_comb begin
    octave_now[0] = dut.core.ring_ap.oct_sync;
    octave_now[1] = dut.core.ring_an.oct_sync;
    octave_now[2] = dut.core.ring_bp.oct_sync;
    octave_now[3] = dut.core.ring_bn.oct_sync;
  end

  task automatic gray_step(int r, logic [7:0] value);
    if (value === gray_seen[r]) return;
    if (rst_n === 1'b1 && octave_now[r] === octave_seen[r])
      check($sformatf("gray step of ring %0d (%b to %b)", r, gray_seen[r], value),
            bits_changed(gray_seen[r], value) == 1, 1);
    gray_seen[r] = value;
    octave_seen[r] = octave_now[r];
  endtask

  always @(dut.core.ring_ap.gray) gray_step(0, dut.core.ring_ap.gray);
  always @(dut.core.ring_an.gray) gray_step(1, dut.core.ring_an.gray);
  always @(dut.core.ring_bp.gray) gray_step(2, dut.core.ring_bp.gray);
  always @(dut.core.ring_bn.gray) gray_step(3, dut.core.ring_bn.gray);
`endif

  task automatic check_all(string when);
    check({when, " a"}, value_of(a), clamp(count[0], count[1]));
    check({when, " b"}, value_of(b), clamp(count[2], count[3]));
    check({when, " gray_ap"}, gray_ap, gray_of(count[0]));
    check({when, " gray_an"}, gray_an, gray_of(count[1]));
`ifndef GATE_LEVEL
    for (int r = 0; r < 4; r++)
      check($sformatf("%s gray of ring %0d", when, r), gray_now[r], gray_of(count[r]));
`endif
  endtask

  // coverage
  logic seen_high [2], seen_low [2], seen_wrap [2], seen_counter_wrap [4];

  task automatic note_coverage();
    longint difference;
    for (int p = 0; p < 2; p++) begin
      difference = total[2 * p] - total[2 * p + 1];
      if (clamp(count[2 * p], count[2 * p + 1]) == 31)  seen_high[p] = 1'b1;
      if (clamp(count[2 * p], count[2 * p + 1]) == -31) seen_low[p]  = 1'b1;
      if (difference > 127 || difference < -128)        seen_wrap[p] = 1'b1;
    end
    for (int r = 0; r < 4; r++)
      if (total[r] > 255) seen_counter_wrap[r] = 1'b1;
  endtask

  // edge handlers
  // Just before a ring edge moves the model, the outputs must show the model as it stands,
  // provided the last edge of any ring had time to settle.
  task automatic on_edge(int r, string name);
    if (rst_n === 1'b1 && $realtime - last_edge >= Settle) check_all(name);
    reference_edge(r);
    note_coverage();
    last_edge = $realtime;
    last_either = $realtime;
  endtask

  always @(posedge clk_ap) on_edge(0, "ap");
  always @(posedge clk_an) on_edge(1, "an");
  always @(posedge clk_bp) on_edge(2, "bp");
  always @(posedge clk_bn) on_edge(3, "bn");

  always @(negedge clk_ap) reference_fall(0);
  always @(negedge clk_an) reference_fall(1);
  always @(negedge clk_bp) reference_fall(2);
  always @(negedge clk_bn) reference_fall(3);

  // reset and octave sequence
  // A new octave setting reaches the counters within two falling edges of binary stage 2, 16
  // edges of the slowest ring, and the model follows it, so a changed setting is checked while
  // the rings keep running. The count moves to the new setting's bits at that point.
  localparam int OctaveSettle = 5000;

  task automatic run_octave(int setting, int length_ns, bit reset_first);
    longint start [4];
    int     expected;
    quiet_point();
    oct = setting[1:0];
    if (reset_first) apply_reset();
    #(OctaveSettle);
    for (int r = 0; r < 4; r++) start[r] = total[r];
    #(length_ns);

    // Independent of the model, each ring must count its edges divided by D, give or take
    // the few edges lost to the reset release.
    expected = length_ns / (PeriodAp << setting);
    check_near($sformatf("octave %0d count of ring A+", setting), total[0] - start[0], expected);
    expected = length_ns / (PeriodBn << setting);
    check_near($sformatf("octave %0d count of ring B-", setting), total[3] - start[3], expected);
  endtask

  task automatic apply_reset();
    quiet_point();
    rst_n = 1'b0;
    reference_clear();
    #(Settle);
    check("reset a", a, 0);
    check("reset b", b, 0);
`ifndef GATE_LEVEL
    for (int r = 0; r < 4; r++) begin
      check($sformatf("reset gray of ring %0d", r), gray_now[r], 0);
      gray_seen[r] = 8'd0;
      octave_seen[r] = 2'd0;
    end
`endif
    #(1000);
    quiet_point();
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    reference_clear();
    for (int r = 0; r < 4; r++) seen_counter_wrap[r] = 1'b0;
    for (int p = 0; p < 2; p++) begin
      seen_high[p] = 1'b0;
      seen_low[p] = 1'b0;
      seen_wrap[p] = 1'b0;
    end
`ifndef GATE_LEVEL
    for (int r = 0; r < 4; r++) begin
      gray_seen[r] = 8'd0;
      octave_seen[r] = 2'd0;
    end
`endif

    // start in reset
    // rst_n goes from unknown to low before the first edge, which clears every flip-flop.
    #0.5 rst_n = 1'b0;
    #1000;
    quiet_point();
    rst_n = 1'b1;

    // each octave while running, then each octave straight out of reset
    for (int setting = 0; setting < 4; setting++)
      run_octave(setting, 200_000 << setting, 1'b0);
    for (int setting = 3; setting >= 0; setting--)
      run_octave(setting, 200_000 << setting, 1'b1);

    // final reset and a short run out of it
    apply_reset();
    #5000;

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
