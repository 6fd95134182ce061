// Hodex SAR sequencer. Every state follows from a wrapping 4-bit count of 16 clocks a conversion: four
// clocks of tracking with offset storage, fb1, fb2, fb3 and top released on successive half clocks, then ten
// trials with the DAC set at the rising edge and the latch strobed at the falling edge. PD resets it at once
// and releases it in step with the clock; the first conversion after release gives no done. The code's clear
// lags the reset through delay cells, so that PD in a trial opens the DAC's switches before the code moves.

`timescale 1ns / 1ps

module hodex_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,   // 1 = keep the bit under trial
    output logic       trk,
    output logic       top,
    output logic       fb1,
    output logic       fb2,
    output logic       fb3,
    output logic       lat,
    output logic [9:0] dac,
    output logic [9:0] dacn,
    output logic [9:0] dout,
    output logic       done
);

  // reset synchroniser: asynchronous assert, release two rising edges later
  logic [1:0] rsync;
  logic       rst_n;

  // the first stage takes !pd rather than a constant: no tie cell, and the
  // inverter that drives the reset pins serves it
  always_ff @(posedge clk or posedge pd)
    if (pd) rsync <= 2'b00;
    else    rsync <= {rsync[0], !pd};

  assign rst_n = rsync[1];

  // The reset raises trk, top and fb1..fb3 at once, but the DAC takes about 1.7 ns at ss from TRK to open its
  // reference switches and close its top-plate switches, against three gate delays from a code line. A code
  // cleared with the reset would move the bottom plates while the top plates float, so its clear comes through
  // ten delay cells (4.2 ns at ss), and the code holds at clock edges while the reset is asserted.
  localparam int CLEAR_DELAYS = 10;
  logic [CLEAR_DELAYS:0] clear_chain;
  logic                  code_rst_n;

  assign clear_chain[0] = rst_n;
  for (genvar k = 0; k < CLEAR_DELAYS; k++) begin : g_clear_delay
    sky130_fd_sc_hd__dlygate4sd3_1 u_delay (.A(clear_chain[k]), .X(clear_chain[k+1]));
  end
  assign code_rst_n = clear_chain[CLEAR_DELAYS];

  // rising-edge state
  logic [3:0] cnt;
  logic [9:0] sar;
  logic       first;  // conversion after reset: no done, dout kept
  logic       latp;   // copy of latn, ends each strobe

  // falling-edge state
  logic       fb2n;   // high from the falling edge in count 3 to that in count 4
  logic       topn;   // high from the falling edge in count 4 to that in count 5
  logic       latn;   // toggles at the falling edge in counts 6..15

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cnt   <= 4'd0;
      trk   <= 1'b1;
      fb1   <= 1'b1;
      fb3   <= 1'b1;
      dout  <= 10'd0;
      done  <= 1'b0;
      first <= 1'b1;
      latp  <= 1'b0;
    end else begin
      cnt  <= cnt + 4'd1;
      fb1  <= (cnt == 4'd15) || (cnt <= 4'd2);
      fb3  <= (cnt == 4'd15) || (cnt <= 4'd3);
      trk  <= (cnt == 4'd15) || (cnt <= 4'd4);
      latp <= latn;
      done <= (cnt == 4'd15) && !first;
      if (cnt == 4'd15) begin
        first <= 1'b0;
        if (!first) dout <= {sar[9:1], cmp};
      end
    end

  // SAR register: each bit set at the edge before its trial and kept by a 1 decision; bit 0's decision goes
  // straight to dout. The code is held through count 0 and cleared at its end: the DAC's reference switches
  // are still on as trk rises, and a code cleared at that edge kicks the top plates a whole reference step
  // before the top-plate switches close.
  always_ff @(posedge clk or negedge code_rst_n)
    if (!code_rst_n)
      sar <= 10'd0;
    else if (rst_n) begin
      sar[9] <= (cnt == 4'd5) | (sar[9] & (cnt != 4'd0) & !((cnt == 4'd6) & !cmp));
      for (int i = 1; i < 9; i++)
        sar[i] <= (cnt == 4'(14 - i)) | (sar[i] & (cnt != 4'd0) & !((cnt == 4'(15 - i)) & !cmp));
      sar[0] <= (cnt == 4'd14) | (sar[0] & (cnt != 4'd0));
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      fb2n <= 1'b0;
      topn <= 1'b0;
      latn <= 1'b0;
    end else begin
      fb2n <= (cnt == 4'd3);
      topn <= (cnt == 4'd4);
      if (cnt >= 4'd6) latn <= !latn;
    end

  // fb1 holds fb2 up through count 0..3; fb2n takes over from mid count 3
  assign fb2  = fb1 | fb2n;
  // fb3 holds top up through count 0..4; topn takes over from mid count 4
  assign top  = fb3 | topn;
  // rises with latn at a falling edge, falls as latp copies it at the next rising edge
  assign lat  = latn ^ latp;
  assign dacn = ~dac;
  assign dac  = sar;

endmodule
