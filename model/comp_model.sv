// comp_model: preamplifier and StrongARM latch as one decision at the top plates.
//
//   strobe on the falling clock edge while comp_en is high;
//   v = (dacn - dacp) + offset + n,  n ~ N(0, noise_v) drawn each decision at a fixed seed
//       (n = 0 with NOISE = 0)
//   comp = (v > 0); rdy rises t_res after the strobe,
//   t_res = t_qlsb + tau * ln(v_qlsb / |v|) for |v| < v_qlsb, else t_qlsb (regeneration),
//   v_qlsb = a quarter LSB at the top plates (a_top * LSB / 4).
// A decision that has not resolved by the next rising edge leaves rdy low there (the controller
// sets err). comp and rdy fall with the rising edge that ends the strobe (the latch's reset).

`timescale 1ps / 1fs

module comp_model #(
    parameter bit NOISE = 1'b1
) (
    input  logic clk,
    input  logic comp_en,
    input  real  dacp,
    input  real  dacn,
    output logic comp,
    output logic rdy
);
  `include "params.svh"

  real offset, noise, t_qlsb, tau, v_qlsb, v, t_res;
  integer seed;
  event strobe_end;

  initial begin
    offset = param("comp_offset_v");
    noise  = param("comp_noise_v");
    t_qlsb = param("comp_t_qlsb_s");
    tau    = param("comp_tau_s");
    v_qlsb = param("dac_a_top") * param("lsb_v") / 4.0;
    seed   = $rtoi(param("seed_comp"));
    comp = 1'b0;
    rdy  = 1'b0;
  end

  always @(negedge clk) if (comp_en === 1'b1) begin
    v = (dacn - dacp) + offset;
    if (NOISE) v = v + noise * `GAUSS(seed);
    t_res = t_qlsb;
    if (v == 0.0) t_res = 1.0;
    else if ((v < 0.0 ? -v : v) < v_qlsb) t_res = t_qlsb + tau * $ln(v_qlsb / (v < 0.0 ? -v : v));
    fork : decide
      begin
        #(t_res * 1e12);
        comp = (v > 0.0);
        rdy  = 1'b1;
      end
      @(posedge clk) ;
    join_any
    disable decide;
  end

  // the latch resets shortly after the rising edge that registered its decision
  always @(posedge clk) begin
    #1;
    comp = 1'b0;
    rdy  = 1'b0;
  end
endmodule
