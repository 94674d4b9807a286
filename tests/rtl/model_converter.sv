// ------------------------------------------------------------------------------------------
// model_converter.sv: the real-number model's track-and-hold, DAC and comparator around
// sar_ctrl, with the logic bench's converter ports
// ------------------------------------------------------------------------------------------
`timescale 1ps / 1fs

module model_converter #(
    parameter real VCM = 0.55   // input common mode, V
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
    output logic       rdy
);
  real vinp = VCM, vinn = VCM;
  real thp, thn, dacp, dacn;
  logic comp_m, rdy_m;

  always @(vin) begin
    vinp = VCM + vin / 2.0;
    vinn = VCM - vin / 2.0;
  end

  th_model u_th (.vinp, .vinn, .track, .hold, .thp, .thn);
  cdac_model u_dac (.thp, .thn, .top_en, .code_p, .code_n, .dacp, .dacn);
  comp_model u_comp (.clk, .comp_en, .dacp, .dacn, .comp(comp_m), .rdy(rdy_m));

  // unresolve: the latch stays undecided for that strobe
  logic held_open = 1'b0;
  always @(negedge clk) held_open = (comp_en === 1'b1) && unresolve;
  assign comp = comp_m;
  assign rdy  = rdy_m && !held_open;
endmodule
