// ----------------------------------------------------------------------------
// sar_ctrl.sv: SAR controller of aub_predictive_sar, frames of 14 cycles of the 14 MHz clock
// ----------------------------------------------------------------------------
// all outputs are flip-flop outputs; the first frame after reset converts nothing (valid 0)

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,       // test mode, synchronised, taken at each frame boundary
    input  logic [9:0] test_code,  // DAC code in test mode, read at the boundary edge alone
    input  logic       comp,       // decision, strobed in the low half of cycles 0..9
    input  logic       rdy,        // latch resolved; 0 at a registering edge sets err
    output logic       track,      // cycles 0..9: bits 9..0 of the previous frame's sample
    output logic       settle,     // cycle 10
    output logic       hold,       // cycles 11..13; 0 in reset
    output logic       comp_en,    // cycles 0..9
    output logic       top_en,     // falling edge in cycle 10 to falling edge in cycle 13; 1 in reset
    output logic       init,       // 1 in reset
    output logic [9:0] code_p,     // trial code; test_code in test mode; mid scale in reset
    output logic [9:0] code_n,
    output logic [9:0] data,       // at the start of cycle 10, 14 cycles after its sampling edge
    output logic       valid,      // low in test mode and until the first real conversion
    output logic       test_dout,  // each decision in test mode, at its registering edge; else 0
    output logic       err         // sticky until reset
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
