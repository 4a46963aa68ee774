// Replays a stimulus of the core's inputs into the gate netlist of counter_core and dumps its
// switching between two times, for the power estimate that the transistor run is checked against.
//
// +stimulus<path> holds one line per change: the time in ns and one binary word of rst_n, oct1,
// oct0, clk_ap, clk_an, clk_bp and clk_bn. +vcd<path> is the dump, and +from<ns> and +to<ns> its
// window. +trace<path> lists every change of the DAC select lines, as the time in ns and the
// words a5..a0 and b5..b0.
`timescale 1ns / 1ps
module core_activity_tb;

  logic       rst_n = 1'b0;
  logic       oct0 = 1'b0, oct1 = 1'b0;
  logic       clk_ap = 1'b0, clk_an = 1'b0, clk_bp = 1'b0, clk_bn = 1'b0;
  logic       a0, a1, a2, a3, a4, a5, b0, b1, b2, b3, b4, b5;
  logic [7:0] gray_ap, gray_an;

  counter_core dut (.*);

  // select line trace
  reg [8*1024-1:0] trace_path;
  integer trace = 0;

  initial if ($value$plusargs("trace%s", trace_path)) begin
    trace = $fopen(trace_path, "w");
    if (trace == 0) begin
      $display("core_activity_tb: cannot write %0s", trace_path);
      $fatal(1);
    end
  end

  always @({a5, a4, a3, a2, a1, a0, b5, b4, b3, b2, b1, b0})
    if (trace != 0)
      $fwrite(trace, "%0.3f %b %b\n", $realtime, {a5, a4, a3, a2, a1, a0}, {b5, b4, b3, b2, b1, b0});

  // window
  reg [8*1024-1:0] vcd_path;
  real from_ns, to_ns;

  initial begin
    if (!$value$plusargs("vcd%s", vcd_path) || !$value$plusargs("from%f", from_ns) ||
        !$value$plusargs("to%f", to_ns)) begin
      $display("core_activity_tb: +vcd, +from and +to are required");
      $fatal(1);
    end
    #(from_ns);
    $dumpfile(vcd_path);
    $dumpvars(0, dut);
    #(to_ns - from_ns);
    $dumpflush;
    if (trace != 0)
      $fclose(trace);
    $finish;
  end

  // replay
  reg [8*1024-1:0] stimulus_path;
  integer stimulus;
  real at_ns;
  logic [6:0] pins;

  initial begin
    if (!$value$plusargs("stimulus%s", stimulus_path)) begin
      $display("core_activity_tb: +stimulus is required");
      $fatal(1);
    end
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) begin
      $display("core_activity_tb: cannot read %0s", stimulus_path);
      $fatal(1);
    end
    while ($fscanf(stimulus, "%f %b\n", at_ns, pins) == 2) begin
      if (at_ns > $realtime)
        #(at_ns - $realtime);
      {rst_n, oct1, oct0, clk_ap, clk_an, clk_bp, clk_bn} = pins;
    end
  end

endmodule
