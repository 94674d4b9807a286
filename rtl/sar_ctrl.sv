// sar_ctrl: the SAR controller of aub_predictive_sar (synthesisable SystemVerilog).
//
// One conversion frame is 14 cycles of the 14 MHz clock (cycles 0..13). Cycle k starts on
// the rising clock edge; the comparator is strobed by the phase generator in the low half
// of cycles 0..9, and its decision is registered on the next rising edge.
//
//   cycle   0..9    track = 1, comp_en = 1: bits 9..0 of the PREVIOUS frame's sample
//   cycle   10      settle = 1; bit 0 registered at its start, data and valid updated
//   cycle   11..13  hold = 1
//   top_en  rises on the falling edge inside cycle 10, falls on the falling edge inside
//           cycle 13 (design review DR-7: the DAC top plates open half a cycle before
//           samp, phi2 and phi1 change).
//
// Latency (DR-6): the sample taken when phi1e falls at the end of cycle 9 of frame n is
// converted in cycles 0..9 of frame n+1 and lands on data at the rising edge that starts
// cycle 10 of frame n+1, 14 cycles after its sampling edge.
//
// Reset: rst_n low asserts reset at once (asynchronous); its release passes a two-flop
// synchroniser. In reset: init = 1 (the phase generator puts the track-and-hold in its hold
// configuration from init), hold = 0 and top_en = 1: the DAC's bottom plates sit on the
// references at mid code and its top plates at vcmt, so no plate floats and the sampling
// switches' bootstraps charge; every other phase enable 0, code at mid scale, valid = 0,
// err = 0. top_en falls on the first falling edge after the release, half a cycle before
// cycle 0, as at the end of every frame. The first cycle after reset is cycle 0 (a frame
// boundary).
// The frame that tracks right after reset converts nothing real, so valid rises only at
// the end of the second frame's conversion, and err is only judged in real conversions.
//
// err (DR-5): sticky until reset; set when a decision is registered while rdy = 0 (the
// StrongARM had not resolved).
//
// Test mode: the test pin passes a two-flop synchroniser and is taken at each frame boundary
// (the rising edge that starts cycle 0): a frame runs in the mode that the pin had at the
// rising edge two before its boundary, so entering or leaving test mode in mid-frame takes
// effect at a frame boundary. Frames start at the third rising edge after rst_n rises and
// every 14 cycles after. A frame in test mode keeps the frame enables and puts test_code on
// code_p (~test_code on code_n) for the whole frame; test_code is read at the boundary edge
// alone, so a tester keeps it steady across that edge. Each decision of cycles 0..9 goes out
// on test_dout at the rising edge that registers it (held until the next). valid falls at the
// boundary that enters test mode and stays low; data keeps the last code converted. The first
// frame after leaving test mode converts the sample taken at the end of the last test frame's
// cycle 9, and valid rises with its code. err is judged in test mode as in conversion.
// test_dout is 0 outside test mode. In reset the test mode is off.
//
// All outputs are flip-flop outputs.

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [9:0] test_code,
    input  logic       comp,
    input  logic       rdy,
    output logic       track,
    output logic       settle,
    output logic       hold,
    output logic       comp_en,
    output logic       top_en,
    output logic       init,
    output logic [9:0] code_p,
    output logic [9:0] code_n,
    output logic [9:0] data,
    output logic       valid,
    output logic       test_dout,
    output logic       err
);

  localparam logic [3:0] LAST = 4'd13;          // last cycle of a frame
  localparam logic [9:0] MID  = 10'b1000000000; // mid-scale code, also the MSB trial

  // Reset: asynchronous assert, release synchronised by two flops.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_s = rst_sync[1];  // low = reset

  // Test pin synchroniser: test_s is the pin two rising edges ago.
  logic [1:0] test_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) test_sync <= 2'b00;
    else        test_sync <= {test_sync[0], test};
  wire test_s = test_sync[1];

  // Frame state. cyc is the current cycle; running = 0 only in reset.
  logic [3:0] cyc;
  logic       running;
  logic       real_conv;   // this frame converts a sample (not the first frame after reset)
  logic       test_mode;   // this frame runs in test mode

  wire [3:0] cyc_next = (!running || cyc == LAST) ? 4'd0 : cyc + 4'd1;

  // Decision bit registered at the edge that starts cycle cyc_next (1..10):
  // the trial bit of cycle cyc, i.e. bit 9 - cyc.
  wire decide = running && (cyc <= 4'd9);

  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      running   <= 1'b0;
      cyc       <= 4'd0;
      real_conv <= 1'b0;
      test_mode <= 1'b0;
      test_dout <= 1'b0;
      track     <= 1'b0;
      settle    <= 1'b0;
      hold      <= 1'b0;
      comp_en   <= 1'b0;
      init      <= 1'b1;
      code_p    <= MID;
      code_n    <= ~MID;
      data      <= MID;
      valid     <= 1'b0;
      err       <= 1'b0;
    end else begin
      running <= 1'b1;
      cyc     <= cyc_next;
      init    <= 1'b0;
      track   <= (cyc_next <= 4'd9);
      comp_en <= (cyc_next <= 4'd9);
      settle  <= (cyc_next == 4'd10);
      hold    <= (cyc_next >= 4'd11);

      // A frame that starts after one has tracked converts a real sample.
      if (running && cyc == LAST) real_conv <= 1'b1;

      if (cyc_next == 4'd0) begin
        // Frame boundary: the mode of the frame that starts here.
        test_mode <= test_s;
        if (test_s) begin
          // Test: the DAC on the pins' code for the whole frame; no code is valid.
          code_p <= test_code;
          code_n <= ~test_code;
          valid  <= 1'b0;
        end else begin
          // MSB trial for the sample taken at the end of the last frame's cycle 9.
          code_p    <= MID;
          code_n    <= ~MID;
          test_dout <= 1'b0;
        end
      end else if (decide) begin
        if (real_conv && rdy !== 1'b1) err <= 1'b1;  // rdy low or unknown: unresolved
        if (test_mode) begin
          // Test: the decision to the pin; the code stays.
          test_dout <= comp;
        end else begin
          // Keep the trial bit on comp = 1, then try the next lower bit.
          code_p <= trial(code_p, cyc, comp);
          code_n <= ~trial(code_p, cyc, comp);
          if (cyc == 4'd9) begin
            data  <= trial(code_p, cyc, comp);
            valid <= real_conv;
          end
        end
      end
    end

  // One SAR step in cycle c: bit 9-c takes the decision, bit 8-c becomes the next trial.
  function automatic logic [9:0] trial(input logic [9:0] code, input logic [3:0] c,
                                       input logic d);
    logic [9:0] r;
    r = code;
    r[4'd9 - c] = d;
    if (c < 4'd9) r[4'd8 - c] = 1'b1;
    return r;
  endfunction

  // top_en on the falling edge: high from the falling edge inside cycle 10 to the
  // falling edge inside cycle 13.
  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) top_en <= 1'b1;
    else        top_en <= running && (cyc >= 4'd10) && (cyc <= 4'd12);

endmodule
