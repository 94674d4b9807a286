// ----------------------------------------------------------------------------
// sar_ctrl_cosim.sv: sar_ctrl behind one input and two output vectors, for ngspice's d_cosim (Icarus)
// ----------------------------------------------------------------------------
// Icarus' shim passes a port as one 32-bit word: 39 outputs as 26 + 13, in sar_ctrl's port order
// build: iverilog -g2012 -o build/cosim/sar_ctrl.vvp rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

`timescale 1ps / 1ps

module sar_ctrl_cosim (
    input  logic [14:0] din,   // {clk, rst_n, comp, rdy, test, test_code[9:0]}
    output logic [25:0] dout,  // {track, settle, hold, comp_en, top_en, init, code_p, code_n}
    output logic [12:0] dres   // {data, valid, test_dout, err}
);

  sar_ctrl u_ctrl (
      .clk      (din[14]),
      .rst_n    (din[13]),
      .comp     (din[12]),
      .rdy      (din[11]),
      .test     (din[10]),
      .test_code(din[9:0]),
      .track    (dout[25]),
      .settle   (dout[24]),
      .hold     (dout[23]),
      .comp_en  (dout[22]),
      .top_en   (dout[21]),
      .init     (dout[20]),
      .code_p   (dout[19:10]),
      .code_n   (dout[9:0]),
      .data     (dres[12:3]),
      .valid    (dres[2]),
      .test_dout(dres[1]),
      .err      (dres[0])
  );

endmodule
