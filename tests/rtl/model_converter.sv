// ------------------------------------------------------------------------------------------
// model_converter.sv: the real-number model's blocks as the logic bench's converter
// ------------------------------------------------------------------------------------------
`timescale 1ps / 1fs

module model_converter #(
    parameter real VCM   = 0.55,   // input common mode, V
    parameter bit  NOISE = 1'b1    // 0: every block without its noise
) (
    input  logic       clk,
    input  logic       init,
    input  logic       track,
    input  logic       hold,
    input  logic       comp_en,
    input  logic       top_en,
    input  logic [9:0] code_p,
    input  logic [9:0] code_n,
    input  real        vin,        // differential input, V
    input  logic       unresolve,  // the next strobe leaves the latch undecided
    output logic       comp,
    output logic       rdy,
    output real        vcomp       // comparator input at the last strobe, V (comp = vcomp > 0)
);
  real vinp = VCM, vinn = VCM;
  real thp, thn, dacp, dacn;
  logic comp_m, rdy_m;

  always @(vin) begin
    vinp = VCM + vin / 2.0;
    vinn = VCM - vin / 2.0;
  end

  th_model #(.NOISE(NOISE)) u_th (.vinp, .vinn, .track, .hold, .thp, .thn);
  cdac_model #(.NOISE(NOISE)) u_dac (.thp, .thn, .top_en, .code_p, .code_n, .dacp, .dacn);
  comp_model #(.NOISE(NOISE)) u_comp (.clk, .comp_en, .dacp, .dacn, .comp(comp_m), .rdy(rdy_m));

  // Unresolved strobe
  logic held_open = 1'b0;
  always @(negedge clk) held_open = (comp_en === 1'b1) && unresolve;
  assign comp  = comp_m;
  assign rdy   = rdy_m && !held_open;
  assign vcomp = u_comp.v;
endmodule
