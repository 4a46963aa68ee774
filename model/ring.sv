// One ring of a VCO pair as a phase accumulator. The phase advances at the ring's frequency,
// taken from its f(I) table at the current that the DACs and the transconductor add to the
// ring's rest current, and the clock rises each time the phase passes a whole cycle.
//
// The table file holds "current_A frequency_Hz" lines with the current rising, and is named at
// run time by the plusarg +ring_NAME=path. Between points the frequency is interpolated and
// beyond the ends it is extrapolated from the end segments; it never goes below zero.
`timescale 1ns / 1ps

module ring #(
  parameter string NAME        = "ap",
  parameter real   START_PHASE = 0.0
) (
  input  real  current,
  output logic clock,
  output real  phase,
  output int   edges
);

  localparam int MAX_POINTS = 64;

  real table_current [MAX_POINTS];
  real table_hz      [MAX_POINTS];
  int  points;

  function automatic real frequency(real i);
    int k;
    real f;
    k = 0;
    while (k < points - 2 && i > table_current[k + 1])
      k++;
    f = table_hz[k] + (table_hz[k + 1] - table_hz[k]) * (i - table_current[k]) /
        (table_current[k + 1] - table_current[k]);
    return (f > 0.0) ? f : 0.0;
  endfunction

  // phase accumulator
  // The phase is brought up to date whenever the current changes and at every half cycle.
  // Between those times it grows at a constant rate, so each clock edge falls exactly where
  // the integral of the frequency crosses a half cycle.
  real     rate;
  realtime updated;
  event    retime;
  real     target, wait_ns;

  // whole and fractional cycles since time zero, for the continuous state of a pair
  function automatic real cycles;
    return edges + phase + rate * ($realtime - updated) * 1e-9;
  endfunction

  task automatic advance;
    phase = phase + rate * ($realtime - updated) * 1e-9;
    updated = $realtime;
  endtask

  // table
  initial begin
    string path;
    int file, found;
    real i, f;
    phase = START_PHASE;
    edges = 0;
    clock = (START_PHASE < 0.5);
    rate = 0.0;
    updated = 0.0;
    points = 0;
    if (!$value$plusargs({"ring_", NAME, "=%s"}, path))
      $fatal(1, "ring %s: no +ring_%s=table plusarg", NAME, NAME);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ring %s: cannot read %s", NAME, path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%f %f\n", i, f);
      if (found == 2) begin
        if (points == MAX_POINTS)
          $fatal(1, "ring %s: more than %0d points in %s", NAME, MAX_POINTS, path);
        if (points > 0 && i <= table_current[points - 1])
          $fatal(1, "ring %s: currents in %s must rise", NAME, path);
        table_current[points] = i;
        table_hz[points] = f;
        points++;
      end else if (found != -1) begin
        $fatal(1, "ring %s: unreadable line in %s", NAME, path);
      end
    end
    $fclose(file);
    if (points < 2)
      $fatal(1, "ring %s: %s holds fewer than two points", NAME, path);
    #0;
    advance();
    rate = frequency(current);
    -> retime;
  end

  always @(current) begin
    advance();
    rate = frequency(current);
    -> retime;
  end

  always begin : half_cycles
    target = (phase < 0.5) ? 0.5 : 1.0;
    wait_ns = (rate > 0.0) ? (target - phase) / rate * 1e9 : 1e6;
    fork : timer
      begin #(wait_ns); disable timer; end
      begin @(retime); disable timer; end
    join
    advance();
    if (phase >= target - 1e-9) begin
      if (target == 1.0) begin
        phase = 0.0;
        edges = edges + 1;
        clock = 1'b1;
      end else begin
        phase = 0.5;
        clock = 1'b0;
      end
    end
  end

endmodule
