// One ring of a VCO pair as a phase accumulator. The phase advances at the ring's frequency,
// taken from its f(I) table at the current that the DACs and the transconductor add to the
// ring's rest current, and the clock rises each time the phase passes a whole cycle.
// The table (current in A, frequency in Hz) is named by the plusarg +ring_NAME=path.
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

  curve table_hz ();

  function automatic real frequency(real i);
    real f;
    f = table_hz.value(i, 0);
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

  initial begin
    phase = START_PHASE;
    edges = 0;
    clock = (START_PHASE < 0.5);
    rate = 0.0;
    updated = 0.0;
    table_hz.load({"ring_", NAME});
    advance();
    rate = frequency(current);
    -> retime;
  end

  always @(current) begin
    advance();
    rate = frequency(current);
    -> retime;
  end

  // A half cycle ends when its timer runs out, so rounding of the delay to the time
  // precision never leaves the phase just short of its target.
  bit timed_out;

  always begin : half_cycles
    target = (phase < 0.5) ? 0.5 : 1.0;
    wait_ns = (rate > 0.0) ? (target - phase) / rate * 1e9 : 1e6;
    timed_out = 1'b0;
    fork : timer
      begin #(wait_ns); timed_out = (rate > 0.0); disable timer; end
      begin @(retime); disable timer; end
    join
    advance();
    if (timed_out || phase >= target) begin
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
