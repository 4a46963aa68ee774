// Replays the pin changes of a co-simulated channel run into the routed channel logic and dumps
// its switching between two times, for the flow's power estimate.
//
// +stimulus<path> holds one line per change: the time in ns and one binary word of rst_n, oct[1],
// oct[0], clk_ap, clk_an, clk_bp and clk_bn. +vcd<path> is the dump, and +from<ns> and +to<ns> its
// window. clk runs at 32.768 kHz from time 0, because the co-simulated run holds no readout.
`timescale 1ns / 1ps
module activity_tb;

  logic        rst_n = 1'b0;
  logic [1:0]  oct = 2'b00;
  logic        clk_ap = 1'b0, clk_an = 1'b0, clk_bp = 1'b0, clk_bn = 1'b0;
  logic        clk = 1'b0;
  logic [5:0]  a, b;
  logic [19:0] energy;
  logic        frame_valid;

  channel_logic dut (.*);

  always #15258.789 clk = ~clk;

  // window
  reg [8*1024-1:0] vcd_path;
  real from_ns, to_ns;

  initial begin
    if (!$value$plusargs("vcd%s", vcd_path) || !$value$plusargs("from%f", from_ns) ||
        !$value$plusargs("to%f", to_ns)) begin
      $display("activity_tb: +vcd, +from and +to are required");
      $fatal(1);
    end
    #(from_ns);
    $dumpfile(vcd_path);
    $dumpvars(0, dut);
    #(to_ns - from_ns);
    $dumpflush;
    $finish;
  end

  // replay
  reg [8*1024-1:0] stimulus_path;
  integer stimulus;
  real at_ns;
  logic [6:0] pins;

  initial begin
    if (!$value$plusargs("stimulus%s", stimulus_path)) begin
      $display("activity_tb: +stimulus is required");
      $fatal(1);
    end
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) begin
      $display("activity_tb: cannot read %0s", stimulus_path);
      $fatal(1);
    end
    while ($fscanf(stimulus, "%f %b\n", at_ns, pins) == 2) begin
      if (at_ns > $realtime)
        #(at_ns - $realtime);
      {rst_n, oct, clk_ap, clk_an, clk_bp, clk_bn} = pins;
    end
  end

endmodule
