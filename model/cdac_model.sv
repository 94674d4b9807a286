// cdac_model: the split capacitor DAC of one converter, both sides, from the netlist's capacitors.
//
// Per side: MSB sub-array (bits 9..5) on the top plate t, LSB sub-array (bits 4..0) and the
// dummy on node l, the bridge Cb between l and t; Cpt = top-plate parasitic + preamplifier input,
// Cpl = the parasitic on l. Each unit capacitor is drawn once at start, Cu (1 + sigma_u g), and
// the bridge Cb (1 + sigma_b g), g ~ N(0, 1) at a fixed seed.
// Sampling (top plates at vcmt, bottoms at the track-and-hold output vs, until top_en falls)
// leaves the charges; in conversion each bottom plate goes to vrefp (bit 1) or vrefn (bit 0),
// the dummy to vrefn on the p side and to vrefp on the n side, and charge conservation on t and l,
//   (Cm + Cb + Cpt) dt - Cb dl       = sum_MSB C_i (vb_i - vs) + q_t
//   -Cb dt + (Cl + Cb + Cpl) dl      = sum_LSB C_j (vb_j - vs) + q_l
// gives the top plate v_t = vcmt + dt. q_t, q_l: the kT/C charge left on each node when its
// switch opens, N(0, sqrt(k T C_node)), drawn each frame at a fixed seed; zero with NOISE = 0
// (the mismatch stays).

`timescale 1ps / 1fs

module cdac_model #(
    parameter bit NOISE = 1'b1
) (
    input  real        thp,
    input  real        thn,
    input  logic       top_en,
    input  logic [9:0] code_p,
    input  logic [9:0] code_n,
    output real        dacp,
    output real        dacn
);
  `include "params.svh"

  real cu, sigma_u, cb_nom, sigma_b, cpar_top, cpar_l, cin_pre, vrefp, vrefn, vcmt, temp_k;
  integer units [0:10];  // units of bits 0..9, and the dummy (10)
  integer seed_mm, seed_n;

  // drawn capacitors: [side][bit], bit 10 = dummy; side 0 = p, 1 = n
  real c [0:1][0:10];
  real cb [0:1];
  // sampled state per side
  real vs [0:1];
  real q_t [0:1];
  real q_l [0:1];

  integer s, b, u;

  initial begin
    cu       = param("dac_cu_f");
    sigma_u  = param("dac_cu_sigma");
    cb_nom   = param("dac_cb_f");
    sigma_b  = param("dac_cb_sigma");
    cpar_top = param("dac_cpar_top_f");
    cpar_l   = param("dac_cpar_bridge_f");
    cin_pre  = param("dac_cin_preamp_f");
    vrefp    = param("vrefp_v");
    vrefn    = param("vrefn_v");
    vcmt     = param("vcmt_v");
    temp_k   = param("temp_c") + 273.15;
    units[0] = $rtoi(param("dac_units_b0"));
    units[1] = $rtoi(param("dac_units_b1"));
    units[2] = $rtoi(param("dac_units_b2"));
    units[3] = $rtoi(param("dac_units_b3"));
    units[4] = $rtoi(param("dac_units_b4"));
    units[5] = $rtoi(param("dac_units_b5"));
    units[6] = $rtoi(param("dac_units_b6"));
    units[7] = $rtoi(param("dac_units_b7"));
    units[8] = $rtoi(param("dac_units_b8"));
    units[9] = $rtoi(param("dac_units_b9"));
    units[10] = $rtoi(param("dac_units_dummy"));
    seed_mm  = $rtoi(param("seed_dac_mismatch"));
    seed_n   = $rtoi(param("seed_dac_noise"));
    for (s = 0; s < 2; s = s + 1) begin
      for (b = 0; b <= 10; b = b + 1) begin
        c[s][b] = 0.0;
        for (u = 0; u < units[b]; u = u + 1) c[s][b] = c[s][b] + cu * (1.0 + sigma_u * `GAUSS(seed_mm));
      end
      cb[s] = cb_nom * (1.0 + sigma_b * `GAUSS(seed_mm));
      vs[s] = 0.0; q_t[s] = 0.0; q_l[s] = 0.0;
    end
  end

  function automatic real c_msb(input integer side);
    c_msb = c[side][9] + c[side][8] + c[side][7] + c[side][6] + c[side][5];
  endfunction
  function automatic real c_lsb(input integer side);
    c_lsb = c[side][4] + c[side][3] + c[side][2] + c[side][1] + c[side][0] + c[side][10];
  endfunction

  // the top plate of one side for a code (bits 9..0) and the dummy's level
  function automatic real top(input integer side, input logic [9:0] code, input real v_dummy);
    real a11, a12, a22, r_t, r_l, det, d_t;
    integer i;
    a11 = c_msb(side) + cb[side] + cpar_top + cin_pre;
    a22 = c_lsb(side) + cb[side] + cpar_l;
    a12 = -cb[side];
    r_t = q_t[side];
    r_l = q_l[side] + c[side][10] * (v_dummy - vs[side]);
    for (i = 0; i <= 9; i = i + 1)
      if (i >= 5) r_t = r_t + c[side][i] * ((code[i] ? vrefp : vrefn) - vs[side]);
      else        r_l = r_l + c[side][i] * ((code[i] ? vrefp : vrefn) - vs[side]);
    det = a11 * a22 - a12 * a12;
    d_t = (r_t * a22 - a12 * r_l) / det;
    top = vcmt + d_t;
  endfunction

  // top plates open: the sampled levels and the kT/C charges are frozen
  always @(negedge top_en) begin
    vs[0] = thp;
    vs[1] = thn;
    if (NOISE) for (s = 0; s < 2; s = s + 1) begin
      q_t[s] = $sqrt(K_BOLTZMANN * temp_k * (c_msb(s) + cb[s] + cpar_top + cin_pre)) * `GAUSS(seed_n);
      q_l[s] = $sqrt(K_BOLTZMANN * temp_k * (c_lsb(s) + cb[s] + cpar_l)) * `GAUSS(seed_n);
    end
  end

  // sampling: the top plates at vcmt; conversion: they follow the codes (settled at once: the
  // DAC's settling is not modelled)
  always @(code_p or code_n or top_en) begin
    if (top_en === 1'b1) begin
      dacp = vcmt;
      dacn = vcmt;
    end else begin
      dacp = top(0, code_p, vrefn);
      dacn = top(1, code_n, vrefp);
    end
  end
endmodule
