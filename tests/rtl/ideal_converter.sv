// ------------------------------------------------------------------------------------------
// ideal_converter.sv: ideal track-and-hold, DAC and comparator around sar_ctrl, for the logic
// bench (tests/rtl/logic_tb.sv)
// ------------------------------------------------------------------------------------------
// Its port list is the bench's converter interface: another converter (a real-number model)
// with the same ports takes its place through tests/rtl/logic_bench.sh (CONVERTER,
// CONVERTER_SRC).

`timescale 1ns / 1ps

module ideal_converter #(
    parameter real VFS   = 1.0,   // full scale, V peak-to-peak differential
    parameter real T_DEC = 2.0,   // strobe to decision, ns
    parameter int  SEED  = 7,
    parameter bit  NOISE = 1'b1   // 0: a strobe with nothing sampled decides 0, not at random
) (
    input  logic       clk,
    input  logic       init,
    input  logic       track,
    input  logic       hold,
    input  logic       comp_en,
    input  logic       top_en,     // not used: the ideal DAC samples when hold falls
    input  logic [9:0] code_p,
    input  logic [9:0] code_n,
    input  real        vin,        // differential input, V
    input  logic       unresolve,  // the next strobe leaves the latch undecided
    output logic       comp,
    output logic       rdy,
    output real        vcomp       // comparator input at the last strobe, V (comp = vcomp >= 0)
);

  // Track-and-hold: the input at the sampling edge (phi1e falls with track).
  real held = 0.0;
  bit  held_ok = 1'b0;
  always @(negedge track)
    if (!init) begin
      held    = vin;
      held_ok = 1'b1;
    end

  // DAC: bottom plates sample the held value in hold; top plates at vcmt till hold ends.
  real sampled = 0.0;
  bit  sampled_ok = 1'b0;
  always @(negedge hold)
    if (!init) begin
      sampled    = held;
      sampled_ok = held_ok;
    end

  // Reset: the hold configuration; nothing sampled (after any edge of track or hold that
  // the reset itself makes).
  always @(posedge init) begin
    #0.001;
    held_ok    = 1'b0;
    sampled_ok = 1'b0;
  end

  // DAC level: each side's bottom plates on vrefp for a 1 bit, the dummy unit on vrefn (p)
  // and vrefp (n); the difference is (P - N - 1) / 2048 of twice the reference.
  function automatic real vdac(input logic [9:0] p, input logic [9:0] n);
    return (real'(p) - real'(n) - 1.0) / 2048.0 * VFS;
  endfunction

  // Comparator: strobed in the low half of each cycle while comp_en, decision after T_DEC;
  // precharged 1 ns after the rising edge (rdy low, the SR latch holds comp).
  integer seed = SEED;
  always @(negedge clk)
    if (comp_en) begin
      #(T_DEC);
      if (unresolve) begin
        rdy = 1'b0;
      end else begin
        if (sampled_ok) vcomp = sampled - vdac(code_p, code_n);
        else            vcomp = (NOISE && 1'($urandom(seed))) ? VFS : -VFS;  // random level
        comp = (vcomp >= 0.0);
        rdy  = 1'b1;
      end
    end
  always @(posedge clk) begin
    #1;
    rdy = 1'b0;
  end

  initial begin
    comp  = 1'b0;
    rdy   = 1'b0;
    vcomp = 0.0;
  end

endmodule
