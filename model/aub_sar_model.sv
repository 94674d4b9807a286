// aub_sar_model: the converter as a real-number model around the real controller.
//
//   vinp, vinn -> th_model -> thp, thn -> cdac_model (codes from sar_ctrl) -> dacp, dacn
//              -> comp_model -> comp, rdy -> sar_ctrl -> data, valid, err
// The pins are the macro's digital pins and its differential input; references, common modes
// and the blocks' figures come from the parameter file (+params=FILE). sar_ctrl is
// rtl/sar_ctrl.sv, unchanged.

`timescale 1ps / 1fs

module aub_sar_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [9:0] test_code,
    output logic [9:0] data,
    output logic       valid,
    output logic       test_dout,
    output logic       err
);
  logic track, settle, hold, comp_en, top_en, init, comp, rdy;
  logic [9:0] code_p, code_n;
  real thp, thn, dacp, dacn;

  sar_ctrl u_ctrl (
      .clk      (clk),
      .rst_n    (rst_n),
      .test     (test),
      .test_code(test_code),
      .comp     (comp),
      .rdy      (rdy),
      .track    (track),
      .settle   (settle),
      .hold     (hold),
      .comp_en  (comp_en),
      .top_en   (top_en),
      .init     (init),
      .code_p   (code_p),
      .code_n   (code_n),
      .data     (data),
      .valid    (valid),
      .test_dout(test_dout),
      .err      (err)
  );

  th_model u_th (
      .vinp (vinp),
      .vinn (vinn),
      .track(track),
      .hold (hold),
      .thp  (thp),
      .thn  (thn)
  );

  cdac_model u_dac (
      .thp   (thp),
      .thn   (thn),
      .top_en(top_en),
      .code_p(code_p),
      .code_n(code_n),
      .dacp  (dacp),
      .dacn  (dacn)
  );

  comp_model u_comp (
      .clk    (clk),
      .comp_en(comp_en),
      .dacp   (dacp),
      .dacn   (dacn),
      .comp   (comp),
      .rdy    (rdy)
  );
endmodule
