// Reset test of the Hodex sequencer (Icarus, RTL or gates): no output unknown from power-up with PD high,
// every flip-flop unknown and the clock stopped, through release and the first conversions.

`timescale 1ns / 1ps

module tb_hodex_seq_reset;

  localparam real T = 25.0;      // 40 MHz
  localparam real TH = 11.25;    // 45 % high time
  localparam real SETTLE = 1.0;  // from pd's rise: the gate models' unit delays

  logic       clk = 1'b0;
  logic       pd;                // unknown until the supplies are up
  logic       cmp = 1'b0;        // the SR latch powers up at one level or the other
  logic       run = 1'b0;
  wire        trk, top, fb1, fb2, fb3, lat, done;
  wire  [9:0] dac, dacn, dout;

  hodex_seq dut (.*);

  wire [36:0] outs = {trk, top, fb1, fb2, fb3, lat, dac, dacn, dout, done};

  function automatic string bit_name(input integer i);
    string names[6] = '{"lat", "fb3", "fb2", "fb1", "top", "trk"};
    if (i >= 31) return names[i - 31];
    if (i >= 21) return $sformatf("dac[%0d]", i - 21);
    if (i >= 11) return $sformatf("dacn[%0d]", i - 11);
    if (i >= 1) return $sformatf("dout[%0d]", i - 1);
    return "done";
  endfunction

  integer     unknown_outputs = 0;  // output bits unknown, summed over the samples
  integer     samples = 0;
  integer     reported = 0;
  logic [9:0] target = 10'd682;
  logic       sampling = 1'b0;
  logic       start_unknown;
  integer     dones = 0;

  // clock, once started: rising at 0, falling at TH
  initial begin
    wait (run);
    forever begin
      clk = 1'b1;
      #(TH);
      clk = 1'b0;
      #2 cmp = (dac <= target);  // ideal comparator after the strobe
      #(T - TH - 2);
    end
  end

  always @(negedge clk) if (done === 1'b1) dones++;

  // every output bit, every 0.25 ns
  initial begin
    wait (sampling);
    forever begin
      samples++;
      for (int i = 0; i < 37; i++)
        if ($isunknown(outs[i])) begin
          unknown_outputs++;
          if (reported < 10) begin
            reported++;
            $display("unknown %s at t %0.2f ns, pd %b", bit_name(i), $realtime, pd);
          end
        end
      #0.25;
    end
  end

  initial begin
    // before power-up: every flip-flop, and so every output, unknown
    #0.05;
    start_unknown = 1'b1;
    for (int i = 0; i < 37; i++) start_unknown &= $isunknown(outs[i]);
    #0.05;
    pd = 1'b1;
    #(SETTLE);
    sampling = 1'b1;
    // pd alone, clock stopped for three periods
    #(3 * T);
    run = 1'b1;
    repeat (4) @(posedge clk);
    // release off-edge, then three conversions
    @(negedge clk);
    #(3.3);
    pd = 1'b0;
    repeat (2 + 3 * 16) @(posedge clk);
    // pd in mid-trial, released after two clocks, two more conversions
    repeat (9) @(posedge clk);
    #(4.0);
    pd = 1'b1;
    repeat (2) @(posedge clk);
    #(7.0);
    target = 10'd341;
    pd = 1'b0;
    repeat (3 + 2 * 16) @(posedge clk);

    $display("samples %0d, done pulses %0d", samples, dones);
    // the test is void unless it started from unknown flip-flops and saw conversions end
    if (!start_unknown) $display("void: outputs known before power-up");
    else if (dones < 3) $display("void: %0d done pulses, 3 expected", dones);
    else $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
