// Self-checking bench of the Hodex sequencer against a reference model: Verilator on the RTL, Icarus on gates

`timescale 1ns / 1ps

module tb_hodex_seq;

  localparam real T = 25.0;  // 40 MHz, the faster clock

  logic       clk = 1'b0;
`ifdef GATES
  logic       pd = 1'b1;
`else
  logic       pd = 1'b0;         // power-up with pd low, from random states
`endif
  logic       cmp = 1'b0;
  logic       trk, top, fb1, fb2, fb3, lat, done;
  logic [9:0] dac, dacn, dout;

  hodex_seq dut (.*);

  integer seed = 32'h5eed;
  integer failures = 0;

  // reference model
  typedef enum {RESET, RELEASE, RUN, UNKNOWN} state_t;
`ifdef GATES
  state_t     st = RESET;
`else
  state_t     st = UNKNOWN;
`endif
  integer     rel = 0;          // rising edges since pd fell
  integer     ec = 0;           // expected count
  logic [9:0] dec = '0;         // decisions of this conversion
  logic       first = 1'b1;     // conversion after reset
  logic       exp_done = 1'b0;
  logic       done_free = 1'b0;  // done left by a partial conversion: not checked
  logic [9:0] exp_dout = '0;
  logic       trk_before = 1'b0;
  integer     edges_unknown = 0;
  integer     random_starts = 0;
  integer     lock_edges_max = 0;
  integer     codes_checked = 0;
  integer     dones = 0;
  logic [9:0] held = '0;        // code held through count 0
  logic       held_known = 1'b1;

  // cmp source
  logic       use_target = 1'b1;
  logic [9:0] target = 10'd0;
  logic       code_ok_needed = 1'b0;  // conversion fully seen, code must equal target

  function automatic logic [9:0] exp_dac(input integer c, input logic [9:0] d);
    logic [9:0] v;
    v = '0;
    if (c == 0) v = held;
    else if (c >= 6) begin
      for (int i = 0; i < 10; i++)
        if (i > 15 - c) v[i] = d[i];
        else if (i == 15 - c) v[i] = 1'b1;
    end
    return v;
  endfunction

  task automatic fail(input string what, input logic [31:0] got, input logic [31:0] want);
    failures++;
    if (failures <= 20)
      $display("FAIL t=%0.2f ns %s: got %0h want %0h (state %s count %0d)", $realtime, what, got, want,
               st.name(), ec);
  endtask

  task automatic expect1(input string what, input logic got, input logic want);
    if (got !== want) fail(what, {31'b0, got}, {31'b0, want});
  endtask

  task automatic expect10(input string what, input logic [9:0] got, input logic [9:0] want);
    if (got !== want) fail(what, {22'b0, got}, {22'b0, want});
  endtask

  task automatic check_reset_outputs(input string where);
    expect1({where, " trk"}, trk, 1'b1);
    expect1({where, " top"}, top, 1'b1);
    expect1({where, " fb1"}, fb1, 1'b1);
    expect1({where, " fb2"}, fb2, 1'b1);
    expect1({where, " fb3"}, fb3, 1'b1);
    expect1({where, " lat"}, lat, 1'b0);
    expect10({where, " dac"}, dac, 10'd0);
    expect10({where, " dacn"}, dacn, 10'h3ff);
    expect10({where, " dout"}, dout, 10'd0);
    expect1({where, " done"}, done, 1'b0);
  endtask

  // h = 0: first half of count ec, h = 1: second half
  task automatic check(input integer h);
    case (st)
      RESET, RELEASE: check_reset_outputs("reset");
      RUN: begin
        expect1("trk", trk, ec <= 5);
        expect1("fb1", fb1, ec <= 3);
        expect1("fb3", fb3, ec <= 4);
        expect1("fb2", fb2, ec <= 3 || (ec == 4 && h == 0));
        expect1("top", top, ec <= 4 || (ec == 5 && h == 0));
        expect1("lat", lat, ec >= 6 && h == 1);
        if (ec != 0 || held_known) begin
          expect10("dac", dac, exp_dac(ec, dec));
          expect10("dacn", dacn, ~exp_dac(ec, dec));
        end
        expect10("dout", dout, exp_dout);
        if (!done_free) expect1("done", done, exp_done);
      end
      UNKNOWN: ;
    endcase
    if (h == 1) trk_before = trk;
  endtask

  // model step at a rising edge (called 1 ns after it; cmp has not moved)
  task automatic post_rise();
    case (st)
      RESET:
        if (!pd) begin
          st = RELEASE;
          rel = 1;
        end
      RELEASE: begin
        rel++;
        if (rel == 2) begin  // count 0 starts here
          st = RUN;
          ec = 0;
          first = 1'b1;
          exp_done = 1'b0;
          done_free = 1'b0;
          exp_dout = '0;
          dec = '0;
          held = '0;
          held_known = 1'b1;
        end
      end
      RUN: begin
        if (ec >= 6) dec[15-ec] = cmp;
        exp_done = 1'b0;
        done_free = 1'b0;
        if (ec == 15) begin
          // bit 0 stays set: its decision goes to dout alone
          held = {dec[9:1], 1'b1};
          held_known = 1'b1;
          if (!first) begin
            exp_dout = dec;
            exp_done = 1'b1;
            dones++;
            if (use_target && code_ok_needed) begin
              expect10("code against target", dec, target);
              codes_checked++;
            end
          end
          first = 1'b0;
          code_ok_needed = 1'b1;
        end
        ec = (ec + 1) % 16;
        if (ec == 6) dec = '0;
      end
      UNKNOWN: begin
        edges_unknown++;
        // trk sampled after the first edge follows the count; its rise starts count 0
        if (edges_unknown >= 2 && !trk_before && trk === 1'b1) begin
          st = RUN;
          ec = 0;
          first = 1'b0;
          dec = '0;
          done_free = 1'b1;  // ends the partial conversion
          exp_dout = dout;   // left by the partial conversion; must hold
          held_known = 1'b0; // so is the code held through this count 0
          code_ok_needed = 1'b1;
          // reset by the synchroniser at worst: two edges, then a whole count
          if (edges_unknown > 18) fail("lock after random state, edges", edges_unknown, 18);
          if (edges_unknown > lock_edges_max) lock_edges_max = edges_unknown;
        end else if (edges_unknown > 40) begin
          fail("no lock after random state, edges", edges_unknown, 18);
          st = RUN;  // checks then report the mismatch
          ec = 0;
        end
      end
    endcase
  endtask

  // pd rising resets at once, whenever it comes
  always @(posedge pd) begin
    st = RESET;
    rel = 0;
  end

  // clock, samples and cmp
  initial begin
    forever begin
      clk = 1'b1;
      #1 post_rise();
      #(T / 2 - 2) check(0);
      #1 clk = 1'b0;
      #2;
      if (use_target) cmp = (dac <= target);  // ideal comparator after the strobe
      else cmp = 1'($random(seed));
      #(T / 2 - 3) check(1);
      #1;
    end
  end

  // n conversions of clocks
  task automatic conversions(input integer n);
    repeat (16 * n) @(posedge clk);
  endtask

  // a new target spoils the code of the conversion in flight
  task automatic set_target(input logic [9:0] v);
    target = v;
    code_ok_needed = 1'b0;
  endtask

  task automatic pd_pulse_at(input real offset, input integer clocks);
    @(negedge clk);
    #(offset);
    pd = 1'b1;
    #0.3;
    check_reset_outputs("pd assert");
    repeat (clocks) @(posedge clk);
    @(negedge clk);
    #(5.3);
    pd = 1'b0;
  endtask

  // every flip-flop at a random value, mid low half (the gate netlist's cells hold theirs out of reach)
  task automatic random_state();
`ifndef GATES
    logic [63:0] r;
    @(negedge clk);
    #(4.1);
    random_starts++;
    r = {$random(seed), $random(seed)};
    {dut.rsync, dut.cnt, dut.trk, dut.fb1, dut.fb3, dut.sar, dut.dout, dut.done, dut.first, dut.latp,
     dut.fb2n, dut.topn, dut.latn} = r[34:0];
    st = UNKNOWN;
    edges_unknown = 0;
    trk_before = 1'b1;  // wait for a trk low sample first
`endif
  endtask

  integer k, codes_before;
  logic [9:0] corner_codes[6] = '{0, 1, 511, 512, 1022, 1023};

  initial begin
`ifdef GATES
    #0.5;
    check_reset_outputs("pd at start");
`else
    // power-up with pd low: normal within two conversions of random states
    set_target(10'd341);
    random_state();
    conversions(4);
    if (codes_checked == 0) fail("no code after power-up with pd low", 0, 1);
    @(negedge clk);
    #(3.3);
    pd = 1'b1;
    #0.3;
    check_reset_outputs("pd assert");
`endif

    // hold pd for a while with the clock running, then release off-edge
    repeat (5) @(posedge clk);
    @(negedge clk);
    #(3.3);
    pd = 1'b0;

    // normal sequence, codes at the corners of the range, and done suppression
    foreach (corner_codes[i]) begin
      set_target(corner_codes[i]);
      conversions(2);
    end
    // random codes
    for (k = 0; k < 60; k++) begin
      set_target(10'($random(seed)));
      conversions(2);
    end
    if (codes_checked < 50) fail("codes checked", codes_checked, 50);

    // scripted random cmp: codes and dac steps follow the decisions
    use_target = 1'b0;
    conversions(20);
    use_target = 1'b1;

    // pd in mid-conversion at every count, both halves, various lengths
    for (k = 0; k < 40; k++) begin
      set_target(10'($random(seed)));
      repeat ($unsigned($random(seed)) % 16) @(posedge clk);
      pd_pulse_at(($unsigned($random(seed)) % 10) + 1.2, $unsigned($random(seed)) % 4);
      codes_before = codes_checked;
      conversions(3);  // first after release gives no done, the next a good code
      if (codes_checked == codes_before) fail("no code after pd release", 0, 1);
    end

    // short pd pulse inside one half clock
    for (k = 0; k < 10; k++) begin
      repeat (3 + k) @(posedge clk);
      #(2.2);
      pd = 1'b1;
      #(1.5);
      check_reset_outputs("short pd");
      pd = 1'b0;
      conversions(3);
    end

    // random flip-flop states, no pd
    for (k = 0; k < 300; k++) begin
      set_target(10'($random(seed)));
      random_state();
      conversions(4);
    end

`ifndef GATES
    if (random_starts < 300) fail("random starts", random_starts, 300);
`endif
    $display("codes checked %0d, done pulses %0d, random starts %0d locked within %0d edges", codes_checked,
             dones, random_starts, lock_edges_max);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
