// Real-number model of one channel. The loop reads as the block equations: the transconductor
// and the three DACs add currents to the summing nodes, each ring's phase grows at f(I) of its
// node's current, and the ring clocks drive the channel logic's RTL, whose states feed the DACs.
// Every block is a table measured from the transistors at one corner and trim code.
//
// The run is set by plusargs: +stop, +octave (0..3 for D = 1, 2, 4, 8), the input (+kind=step
// or tone, +amplitude in V, +frequency, +start, and optionally +burst_amplitude with
// +burst_until, or +hold with +hold_until for a constant level ahead of the tone), the records
// (+record and +sample for the states, +energy for the framed energy words) and the tables.
`timescale 1ns / 1ps

module channel_model;

  // run settings
  real stop_s, start_s, amplitude, frequency, sample_s;
  real burst_amplitude, burst_until, hold, hold_until;
  int  octave;
  string kind, record_path, energy_path;

  initial begin
    if (!$value$plusargs("stop=%f", stop_s)) $fatal(1, "no +stop");
    if (!$value$plusargs("octave=%d", octave)) octave = 0;
    if (!$value$plusargs("kind=%s", kind)) kind = "none";
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("start=%f", start_s)) start_s = 0.0;
    if (!$value$plusargs("burst_amplitude=%f", burst_amplitude)) burst_amplitude = amplitude;
    if (!$value$plusargs("burst_until=%f", burst_until)) burst_until = 0.0;
    if (!$value$plusargs("hold=%f", hold)) hold = 0.0;
    if (!$value$plusargs("hold_until=%f", hold_until)) hold_until = 0.0;
    if (!$value$plusargs("sample=%f", sample_s)) sample_s = 1e-6;
    if (!$value$plusargs("record=%s", record_path)) record_path = "";
    if (!$value$plusargs("energy=%s", energy_path)) energy_path = "";
    if (octave < 0 || octave > 3) $fatal(1, "octave setting %0d out of range", octave);
    if (kind != "none" && kind != "step" && kind != "tone") $fatal(1, "unknown input %s", kind);
    if (kind == "tone" && frequency <= 0.0) $fatal(1, "a tone needs +frequency");
  end

  // input
  // A tone is held for 1/64 of its period between updates.
  localparam real PI = 3.141592653589793;
  real vin, t, update_ns;

  initial begin
    vin = 0.0;
    #0;
    update_ns = (kind == "tone") ? 1e9 / (64.0 * frequency) : 1000.0;
    if (update_ns < 200.0) update_ns = 200.0;
    forever begin
      t = $realtime * 1e-9;
      if (kind == "none" || t < start_s)
        vin = 0.0;
      else if (kind == "step")
        vin = amplitude;
      else
        vin = ((t < burst_until) ? burst_amplitude : amplitude) *
              $sin(2.0 * PI * frequency * (t - start_s)) + ((t < hold_until) ? hold : 0.0);
      #(update_ns);
    end
  end

  // loop
  logic [5:0] a, b;
  real gm_plus, gm_minus, aa_plus, aa_minus, ba_plus, ba_minus, ab_plus, ab_minus;
  real current_ap, current_an, current_bp, current_bn;

  transconductor gm (.vin(vin), .plus(gm_plus), .minus(gm_minus));
  dac #(.NAME("aa")) dac_aa (.code(a), .plus(aa_plus), .minus(aa_minus));
  dac #(.NAME("ba")) dac_ba (.code(b), .plus(ba_plus), .minus(ba_minus));
  dac #(.NAME("ab")) dac_ab (.code(a), .plus(ab_plus), .minus(ab_minus));

  // summing nodes
  always @* begin
    current_ap = gm_plus + aa_plus + ba_plus;
    current_an = gm_minus + aa_minus + ba_minus;
    current_bp = ab_plus;
    current_bn = ab_minus;
  end

  logic clk_ap, clk_an, clk_bp, clk_bn;
  real  phase_ap, phase_an, phase_bp, phase_bn;
  int   edges_ap, edges_an, edges_bp, edges_bn;

  // The rings start at unrelated phases, as they do after power-up.
  ring #(.NAME("ap"), .START_PHASE(0.13)) ring_ap (.current(current_ap), .clock(clk_ap),
                                                   .phase(phase_ap), .edges(edges_ap));
  ring #(.NAME("an"), .START_PHASE(0.71)) ring_an (.current(current_an), .clock(clk_an),
                                                   .phase(phase_an), .edges(edges_an));
  ring #(.NAME("bp"), .START_PHASE(0.42)) ring_bp (.current(current_bp), .clock(clk_bp),
                                                   .phase(phase_bp), .edges(edges_bp));
  ring #(.NAME("bn"), .START_PHASE(0.88)) ring_bn (.current(current_bn), .clock(clk_bn),
                                                   .phase(phase_bn), .edges(edges_bn));

  // channel logic
  // rst_n rises 5 us in, as in the transistor benches; clk is the 32.768 kHz frame clock.
  localparam real CLK_HALF_NS = 1e9 / 32768.0 / 2.0;
  logic        rst_n, clk, frame_valid;
  logic [19:0] energy;

  initial begin
    rst_n = 1'b0;
    #5000 rst_n = 1'b1;
  end

  initial begin
    clk = 1'b0;
    forever #(CLK_HALF_NS) clk = ~clk;
  end

  channel_logic logic_core (
    .rst_n(rst_n), .oct(octave[1:0]),
    .clk_ap(clk_ap), .clk_an(clk_an), .clk_bp(clk_bp), .clk_bn(clk_bn), .clk(clk),
    .a(a), .b(b), .energy(energy), .frame_valid(frame_valid)
  );

  // records
  // A continuous state is the pair's phase difference in counts, (cycles of the plus ring less
  // cycles of the minus ring) / D, which the counters floor.
  int  record_file, energy_file, divide;
  real xa, xb;

  function automatic int code_of(logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  initial begin
    #0;
    divide = 1 << octave;
    if (record_path != "") begin
      record_file = $fopen(record_path, "w");
      if (record_file == 0) $fatal(1, "cannot write %s", record_path);
      forever begin
        xa = (ring_ap.cycles() - ring_an.cycles()) / divide;
        xb = (ring_bp.cycles() - ring_bn.cycles()) / divide;
        $fdisplay(record_file, "%.9e %.6f %.6f %0d %0d %.6e", $realtime * 1e-9, xa, xb,
                  code_of(a), code_of(b), vin);
        #(sample_s * 1e9);
      end
    end
  end

  initial begin
    #0;
    if (energy_path != "") begin
      energy_file = $fopen(energy_path, "w");
      if (energy_file == 0) $fatal(1, "cannot write %s", energy_path);
    end
  end

  always @(posedge clk)
    if (frame_valid && energy_path != "")
      $fdisplay(energy_file, "%.9e %0d", $realtime * 1e-9, energy);

  // end of run
  initial begin
    #0;
    #(stop_s * 1e9);
    if (record_path != "") $fclose(record_file);
    if (energy_path != "") $fclose(energy_file);
    $finish;
  end

endmodule
