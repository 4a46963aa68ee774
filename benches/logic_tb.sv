// Self-checking testbench of channel_logic, clocked by four model rings
`timescale 1ns / 1ps

module channel_logic_tb;

  logic        rst_n;
  logic [1:0]  oct = 2'd0;
  logic        clk = 1'b0;
  logic        clk_ap, clk_an, clk_bp, clk_bn;
  logic [5:0]  a, b;
  logic [19:0] energy;
  logic        frame_valid;

  channel_logic dut (.*);

  // rings
  // Every ring reads its f(I) table from the plusarg +ring_NAME=path.
  real current_ap = 0.0, current_an = 0.0, current_bp = 0.0, current_bn = 0.0;

  ring #(.NAME("ap"), .START_PHASE(0.13)) ring_ap (.current(current_ap), .clock(clk_ap), .phase(), .edges());
  ring #(.NAME("an"), .START_PHASE(0.61)) ring_an (.current(current_an), .clock(clk_an), .phase(), .edges());
  ring #(.NAME("bp"), .START_PHASE(0.37)) ring_bp (.current(current_bp), .clock(clk_bp), .phase(), .edges());
  ring #(.NAME("bn"), .START_PHASE(0.89)) ring_bn (.current(current_bn), .clock(clk_bn), .phase(), .edges());

  function automatic real fraction_of(int r);
    case (r)
      0:       return ring_ap.cycles() - ring_ap.edges;
      1:       return ring_an.cycles() - ring_an.edges;
      2:       return ring_bp.cycles() - ring_bp.edges;
      default: return ring_bn.cycles() - ring_bn.edges;
    endcase
  endfunction

  // frame clock
  localparam realtime ClockPeriod = 1e9 / 32768.0;
  localparam int      FrameLength = 512;
  localparam realtime FrameTime = FrameLength * ClockPeriod;

  always #(ClockPeriod / 2) clk = ~clk;

  // ring currents
  // Each pair's difference is a sine at 150 Hz (A) or 110 Hz (B) divided by the octave setting,
  // whose amplitude ramps from zero to 100 nA over each octave segment. Near its end the state
  // swings by about 290 counts, so every segment passes through small, clamped and wrapped
  // states. The last segment starts from reset with a steady 4 nA, a swing of about 12 counts,
  // so that its frames hold no clamped sample. A common sine and an own uniform draw of ±10 nA
  // go on every ring.
  //
  // A ring's current changes only at its own rising edge, and to a value whose half period is a
  // whole number of picoseconds. The ring model stalls in a zero-delay loop when a half-cycle
  // wait rounds down to the picosecond, which any other current soon makes it do.
  localparam real Pi = 3.14159265358979;
  localparam real CommonAmplitude = 80e-9;
  localparam real LargeAmplitude = 100e-9;
  localparam real SmallAmplitude = 4e-9;
  localparam real NoiseAmplitude = 10e-9;

  // the line of tests/cases/ring_linear.txt
  localparam real RestFrequency = 1.0e6;
  localparam real Slope = 2.75e12;

  int      seed = 20240917;
  real     phase_common, phase_a, phase_b;
  realtime segment_start = 0.0, segment_length = 1.0;
  real     amplitude = 0.0;
  bit      ramp = 1'b1;
  int      divide = 1;

  initial begin
    phase_common = 2.0 * Pi * $dist_uniform(seed, 0, 999) / 1000.0;
    phase_a = 2.0 * Pi * $dist_uniform(seed, 0, 999) / 1000.0;
    phase_b = 2.0 * Pi * $dist_uniform(seed, 0, 999) / 1000.0;
  end

  function automatic real current_of(int r);
    real t, envelope, common, difference;
    t = $realtime * 1e-9;
    envelope = ramp ? ($realtime - segment_start) / segment_length : 1.0;
    if (envelope > 1.0) envelope = 1.0;
    common = CommonAmplitude * $sin(2.0 * Pi * 37.0 * t + phase_common);
    if (r < 2) difference = $sin(2.0 * Pi * 150.0 / divide * t + phase_a);
    else       difference = $sin(2.0 * Pi * 110.0 / divide * t + phase_b);
    difference = envelope * amplitude * difference;
    return common + ((r % 2 == 0) ? difference / 2.0 : -difference / 2.0) +
           NoiseAmplitude * $dist_uniform(seed, -1000, 1000) / 1000.0;
  endfunction

  function automatic real on_whole_picoseconds(real wanted);
    longint half_period;
    half_period = longint'(0.5e12 / (RestFrequency + Slope * wanted));
    return (0.5e12 / half_period - RestFrequency) / Slope;
  endfunction

  always @(posedge clk_ap) current_ap = on_whole_picoseconds(current_of(0));
  always @(posedge clk_an) current_an = on_whole_picoseconds(current_of(1));
  always @(posedge clk_bp) current_bp = on_whole_picoseconds(current_of(2));
  always @(posedge clk_bn) current_bn = on_whole_picoseconds(current_of(3));

  // checks
  int passed = 0, failed = 0;

  task automatic check(string what, longint got, longint expected);
    if (got == expected) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 20)
        $display("FAIL %s at %t: got %0d, expected %0d", what, $realtime, got, expected);
    end
  endtask

  // ring reference
  // Per ring: the reset and octave pipelines, which take the falling edges of the ring's clock
  // until release and then the octave pipeline the rising edges of binary stage 2 (every eighth
  // count), the edges counted since release and the count that the octave setting shows, with
  // the count before its last change and the time of that change for the readout's samples. A change of
  // the octave setting moves the count to the new setting's bits. Every flip-flop takes the
  // values from before the edge.
  localparam realtime Settle = 20.0;
  localparam realtime Quiet = 10.0;

  logic       meta [4], released [4];
  logic [1:0] octave_first [4], octave_second [4];
  longint     edges [4];
  int         count [4], count_before [4];
  realtime    stepped_at [4];
  realtime    last_edge [4];
  realtime    last_fall [4];
  realtime    last_edge_any = -1e9;

  task automatic reference_clear();
    for (int r = 0; r < 4; r++) begin
      meta[r] = 1'b0;
      released[r] = 1'b0;
      octave_first[r] = 2'd0;
      octave_second[r] = 2'd0;
      edges[r] = 0;
      count[r] = 0;
      count_before[r] = 0;
      stepped_at[r] = -1e9;
    end
  endtask

  task automatic octave_step(int r);
    octave_second[r] = octave_first[r];
    octave_first[r] = oct;
  endtask

  task automatic reference_show(int r);
    int shown;
    shown = (edges[r] >> octave_second[r]) % 256;
    if (shown != count[r]) begin
      count_before[r] = count[r];
      count[r] = shown;
      stepped_at[r] = $realtime;
    end
  endtask

  task automatic reference_edge(int r);
    if (rst_n !== 1'b1 || !released[r]) return;
    edges[r]++;
    if (edges[r] % 8 == 4) octave_step(r);
    reference_show(r);
  endtask

  task automatic reference_fall(int r);
    last_fall[r] = $realtime;
    if (rst_n !== 1'b1 || released[r]) return;
    released[r] = meta[r];
    meta[r] = 1'b1;
    octave_step(r);
    reference_show(r);
  endtask

  function automatic int raw_of(int plus, int minus);
    int raw;
    raw = (plus - minus + 256) % 256;
    return (raw >= 128) ? raw - 256 : raw;
  endfunction

  function automatic int clamp(int plus, int minus);
    int raw;
    raw = raw_of(plus, minus);
    if (raw > 31) return 31;
    if (raw < -31) return -31;
    return raw;
  endfunction

  // value of a sign-magnitude code; a negative zero is an error of its own
  function automatic int value_of(logic [5:0] code);
    if (code === 6'b100000) return 999;
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  // coverage, per octave setting and pair
  int setting = 0;
  int code_checks [4];
  bit seen_positive [4][2], seen_negative [4][2], seen_high [4][2], seen_low [4][2];
  bit seen_wrap [4][2];
  int raw_last [2];

  task automatic note_coverage();
    int raw, state;
    for (int p = 0; p < 2; p++) begin
      raw = raw_of(count[2 * p], count[2 * p + 1]);
      state = clamp(count[2 * p], count[2 * p + 1]);
      if (state > 0 && state < 31)   seen_positive[setting][p] = 1'b1;
      if (state < 0 && state > -31)  seen_negative[setting][p] = 1'b1;
      if (state == 31)               seen_high[setting][p] = 1'b1;
      if (state == -31)              seen_low[setting][p] = 1'b1;
      if ((raw_last[p] > 64 && raw < -64) || (raw_last[p] < -64 && raw > 64))
        seen_wrap[setting][p] = 1'b1;
      raw_last[p] = raw;
    end
  endtask

  // readout reference
  // A Gray count sampled within Window of its step, or in the same time step, may read either
  // count, so a sample is a set of candidate states (bit x + 31 of a mask), and a frame a set of
  // reachable pairs of Σx and Σx². The energy word must be one of the frame's candidates. The
  // squarer takes 15 cycles after the last sample.
  localparam realtime Window = 1.0;
  localparam int      Latency = 15;
  localparam int      MaxReachable = 4096;

  logic        clock_meta, clock_released;
  realtime     sampled_at = -1e9;
  logic [62:0] meta_mask, sync_mask;
  int          position;
  longint      sums [MaxReachable], squares [MaxReachable];
  longint      next_sums [MaxReachable], next_squares [MaxReachable];
  int          reachable;
  longint      due [MaxReachable];
  int          due_size;
  int          pending;
  bit          valid_expected;
  longint      energy_held;
  int          energy_words [4];
  longint      energy_largest;
  int          ambiguous_samples;
  bit          frame_clamped, due_clamped, seen_unclamped_frame;
  int          cycles_since_valid;

  function automatic logic [62:0] mask_of(int value);
    return 63'd1 << (value + 31);
  endfunction

  task automatic readout_clear();
    clock_meta = 1'b0;
    clock_released = 1'b0;
    meta_mask = mask_of(0);
    sync_mask = mask_of(0);
    position = 0;
    sums[0] = 0;
    squares[0] = 0;
    reachable = 1;
    due_size = 0;
    frame_clamped = 1'b0;
    due_clamped = 1'b0;
    pending = 0;
    valid_expected = 1'b0;
    energy_held = 0;
    cycles_since_valid = -1;
  endtask

  function automatic logic [62:0] sample_now();
    int plus [2], minus [2];
    int plus_size, minus_size;
    plus[0] = count[0];
    plus_size = 1;
    minus[0] = count[1];
    minus_size = 1;
    if ($realtime - stepped_at[0] < Window) begin
      plus[1] = count_before[0];
      plus_size = 2;
    end
    if ($realtime - stepped_at[1] < Window) begin
      minus[1] = count_before[1];
      minus_size = 2;
    end
    sample_now = '0;
    for (int i = 0; i < plus_size; i++)
      for (int j = 0; j < minus_size; j++)
        sample_now |= mask_of(clamp(plus[i], minus[j]));
  endfunction

  task automatic accumulate(logic [62:0] mask);
    int size;
    longint sum, square_sum;
    bit known;
    if ($countones(mask) == 1) begin
      for (int x = -31; x <= 31; x++)
        if (mask[x + 31])
          for (int k = 0; k < reachable; k++) begin
            sums[k] = sums[k] + x;
            squares[k] = squares[k] + x * x;
          end
      return;
    end
    size = 0;
    for (int k = 0; k < reachable; k++)
      for (int x = -31; x <= 31; x++)
        if (mask[x + 31]) begin
          sum = sums[k] + x;
          square_sum = squares[k] + x * x;
          known = 1'b0;
          for (int m = 0; m < size; m++)
            if (next_sums[m] == sum && next_squares[m] == square_sum) known = 1'b1;
          if (!known) begin
            if (size == MaxReachable)
              $fatal(1, "more than %0d candidate frame sums at %t", MaxReachable, $realtime);
            next_sums[size] = sum;
            next_squares[size] = square_sum;
            size++;
          end
        end
    for (int m = 0; m < size; m++) begin
      sums[m] = next_sums[m];
      squares[m] = next_squares[m];
    end
    reachable = size;
  endtask

  function automatic longint energy_of(longint sum, longint square_sum);
    return square_sum - (sum * sum) / FrameLength;
  endfunction

  task automatic reference_clock();
    if (rst_n !== 1'b1) return;
    valid_expected = 1'b0;
    if (clock_released) begin
      if (pending > 0) begin
        pending--;
        if (pending == 0) valid_expected = 1'b1;
      end
      accumulate(sync_mask);
      if (sync_mask[0] || sync_mask[62]) frame_clamped = 1'b1;
      if (position == FrameLength - 1) begin
        due_clamped = frame_clamped;
        frame_clamped = 1'b0;
        due_size = reachable;
        for (int k = 0; k < reachable; k++) due[k] = energy_of(sums[k], squares[k]);
        sums[0] = 0;
        squares[0] = 0;
        reachable = 1;
        pending = Latency;
      end
      position = (position + 1) % FrameLength;
    end
    clock_released = clock_meta;
    clock_meta = 1'b1;
    sync_mask = meta_mask;
    meta_mask = sample_now();
    sampled_at = $realtime;
    if ($countones(meta_mask) > 1) ambiguous_samples++;
  endtask

  always @(posedge clk) reference_clock();

  // ring edges
  // Just before a ring edge moves the reference, the codes must show it as it stands, provided
  // the last edge of any ring had time to settle.
  task automatic on_edge(int r, string name);
    if (rst_n === 1'b1 && $realtime - last_edge_any >= Settle) begin
      check({name, " a"}, value_of(a), clamp(count[0], count[1]));
      check({name, " b"}, value_of(b), clamp(count[2], count[3]));
      code_checks[setting] += 2;
    end
    reference_edge(r);
    if (r < 2 && $realtime == sampled_at && rst_n === 1'b1) begin
      if ($countones(meta_mask | sample_now()) > 1 && $countones(meta_mask) == 1)
        ambiguous_samples++;
      meta_mask |= sample_now();
    end
    note_coverage();
    last_edge[r] = $realtime;
    last_edge_any = $realtime;
  endtask

  always @(posedge clk_ap) on_edge(0, "ap");
  always @(posedge clk_an) on_edge(1, "an");
  always @(posedge clk_bp) on_edge(2, "bp");
  always @(posedge clk_bn) on_edge(3, "bn");

  always @(negedge clk_ap) reference_fall(0);
  always @(negedge clk_an) reference_fall(1);
  always @(negedge clk_bp) reference_fall(2);
  always @(negedge clk_bn) reference_fall(3);

  // Mid-cycle, where the readout outputs have settled, frame_valid must follow the reference and
  // the energy word may change only with it.
  task automatic check_readout();
    int matched;
    if (rst_n !== 1'b1) return;
    check("frame_valid", frame_valid, valid_expected);
    if (cycles_since_valid >= 0) cycles_since_valid++;
    if (valid_expected) begin
      matched = 0;
      for (int k = 0; k < due_size; k++)
        if (energy == due[k]) matched = k;
      check($sformatf("energy word (%0d candidates)", due_size), energy, due[matched]);
      if (cycles_since_valid >= 0) check("frame length", cycles_since_valid, FrameLength);
      cycles_since_valid = 0;
      $display("energy word %0d at %t, octave setting %0d, %0d candidates, %0s", energy,
               $realtime, setting, due_size, due_clamped ? "clamped samples" : "none clamped");
      if (!due_clamped && energy > 0) seen_unclamped_frame = 1'b1;
      energy_held = energy;
      energy_words[setting]++;
      if (energy > energy_largest) energy_largest = energy;
    end else begin
      check("held energy word", energy, energy_held);
    end
  endtask

  always @(negedge clk) check_readout();

  // sequence
  // Pins change only at a point with no edge of a ring within Quiet on either side and mid-way
  // between frame clock edges, so that the reference and the logic see the same side of every
  // edge.
  task automatic quiet_point();
    bit busy;
    @(negedge clk);
    do begin
      busy = 1'b0;
      for (int r = 0; r < 4; r++)
        if ($realtime - last_edge[r] < Quiet || $realtime - last_fall[r] < Quiet ||
            fraction_of(r) > 0.97 || (fraction_of(r) > 0.47 && fraction_of(r) < 0.53))
          busy = 1'b1;
      if (busy) #1;
    end while (busy);
  endtask

  task automatic start_segment(int new_setting, int frames, real new_amplitude, bit new_ramp);
    quiet_point();
    oct = new_setting[1:0];
    setting = new_setting;
    divide = 1 << new_setting;
    amplitude = new_amplitude;
    ramp = new_ramp;
    segment_start = $realtime;
    segment_length = frames * FrameTime;
    #(segment_length);
  endtask

  task automatic apply_reset();
    quiet_point();
    rst_n = 1'b0;
    reference_clear();
    readout_clear();
    #(Settle);
    check("reset a", a, 0);
    check("reset b", b, 0);
    check("reset energy", energy, 0);
    check("reset frame_valid", frame_valid, 0);
    #(50_000);
    quiet_point();
    rst_n = 1'b1;
  endtask

  localparam int FramesPerSetting = 4;

  initial begin
    $timeformat(-9, 2, " ns", 0);
    for (int r = 0; r < 4; r++) begin
      last_edge[r] = -1e9;
      last_fall[r] = -1e9;
    end
    for (int p = 0; p < 2; p++) raw_last[p] = 0;
    energy_largest = 0;
    ambiguous_samples = 0;
    seen_unclamped_frame = 1'b0;
    for (int s = 0; s < 4; s++) begin
      code_checks[s] = 0;
      energy_words[s] = 0;
      for (int p = 0; p < 2; p++) begin
        seen_positive[s][p] = 1'b0;
        seen_negative[s][p] = 1'b0;
        seen_high[s][p] = 1'b0;
        seen_low[s][p] = 1'b0;
        seen_wrap[s][p] = 1'b0;
      end
    end
    reference_clear();
    readout_clear();

    // start in reset
    #0.5 rst_n = 1'b0;
    #20_000;
    quiet_point();
    rst_n = 1'b1;

    // octave settings 1, 2, 4 and 8 while running, then octave 1 straight out of reset
    for (int s = 0; s < 4; s++)
      start_segment(s, FramesPerSetting, LargeAmplitude, 1'b1);
    oct = 2'd0;
    amplitude = SmallAmplitude;
    ramp = 1'b0;
    apply_reset();
    start_segment(0, 3, SmallAmplitude, 1'b0);

    // coverage
    for (int s = 0; s < 4; s++) begin
      check($sformatf("octave setting %0d code checks over 1000", s), code_checks[s] > 1000, 1);
      check($sformatf("octave setting %0d energy words", s), energy_words[s] >= FramesPerSetting - 1, 1);
      for (int p = 0; p < 2; p++) begin
        check($sformatf("setting %0d pair %0d positive", s, p), seen_positive[s][p], 1);
        check($sformatf("setting %0d pair %0d negative", s, p), seen_negative[s][p], 1);
        check($sformatf("setting %0d pair %0d clamped high", s, p), seen_high[s][p], 1);
        check($sformatf("setting %0d pair %0d clamped low", s, p), seen_low[s][p], 1);
        check($sformatf("setting %0d pair %0d wrapped", s, p), seen_wrap[s][p], 1);
      end
    end

    check("energy word of a frame without clamped samples", seen_unclamped_frame, 1);

    $display("energy_words = %0d", energy_words[0] + energy_words[1] + energy_words[2] + energy_words[3]);
    $display("energy_largest = %0d", energy_largest);
    $display("ambiguous_samples = %0d", ambiguous_samples);
    $display("failures = %0d", failed);
    $display("checks = %0d", passed + failed);
    $finish(0);
  end

endmodule
