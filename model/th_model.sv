// th_model: the predictive track-and-hold as its measured transfer.
//
//   vs = vin(t_s),  t_s = the fall of track + t_sample (the clock-to-phi1e delay less the held
//                   sample's lag behind phi1e's fall; negative where the lag is the larger)
//   vh = offset + gain * (vs + k2 * vs^2 + k3 * vs^3) + n_ktc + n_ota
//   n_ktc ~ N(0, 2 k T (1/Ch + 1/Ce))   (differential: Ch sampled at phi1e, Ce at phise, each side)
//   n_ota ~ N(0, ota_noise_v)           (the OTA's noise in the held sample)
// vin is the bench's differential input, refreshed every few hundred ps; its value at t_s is the
// straight line through its last two refreshes. The held value reaches thp/thn when hold rises
// and stays there until the next one. With +vs_out=FILE each sample's time (s), vs and vh (V)
// are written a line each. NOISE = 0 leaves out n_ktc and n_ota (the logic bench's reference).

`timescale 1ps / 1fs

module th_model #(
    parameter bit NOISE = 1'b1
) (
    input  real  vinp,
    input  real  vinn,
    input  logic track,
    input  logic hold,
    output real  thp,
    output real  thn
);
  `include "params.svh"

  real gain, offset, k2, k3, t_sample, ch, ce, temp_k, ota_noise, cm;
  real sigma_ktc;
  integer seed, fd_vs;
  string vs_out;

  // the input's last two refreshes (time in s, differential volts)
  real t_last, v_last, t_prev, v_prev;
  real vs, vh, held;

  initial begin
    gain      = param("th_gain");
    offset    = param("th_offset_v");
    k2        = param("th_k2_per_v");
    k3        = param("th_k3_per_v2");
    t_sample  = param("th_t_sample_s");
    ch        = param("th_ch_f");
    ce        = param("th_ce_f");
    ota_noise = param("th_ota_noise_v");
    cm        = param("th_cm_v");
    temp_k    = param("temp_c") + 273.15;
    seed      = $rtoi(param("seed_th"));
    sigma_ktc = $sqrt(2.0 * K_BOLTZMANN * temp_k * (1.0 / ch + 1.0 / ce));
    t_last = 0.0; v_last = 0.0; t_prev = -1.0; v_prev = 0.0;
    held = 0.0;
    thp = cm;
    thn = cm;
    fd_vs = 0;
    if ($value$plusargs("vs_out=%s", vs_out)) begin
      fd_vs = $fopen(vs_out, "w");
      if (fd_vs == 0) $fatal(1, "th_model: cannot write %s", vs_out);
    end
  end

  always @(vinp or vinn) begin
    t_prev = t_last;
    v_prev = v_last;
    t_last = $realtime * 1e-12;
    v_last = vinp - vinn;
  end

  // (a level held for longer than 2 ns, a step's level: no extrapolation)
  function automatic real vin_at(input real t);
    if (t_last <= t_prev || t - t_last > 2.0e-9 || t_last - t_prev > 2.0e-9) vin_at = v_last;
    else vin_at = v_last + (v_last - v_prev) * (t - t_last) / (t_last - t_prev);
  endfunction

  // sampling: phi1e falls t_sample after track (a fall from tracking, not the reset's X -> 0)
  logic tracked = 1'b0;
  always @(posedge track) tracked = 1'b1;
  // a negative t_sample (the held sample's lag behind phi1e exceeds clock to phi1e) reads the
  // input's straight line that much before the fall of track
  always @(negedge track) if (tracked) begin
    if (t_sample > 0.0) #(t_sample * 1e12);
    vs = vin_at($realtime * 1e-12 + ((t_sample < 0.0) ? t_sample : 0.0));
    vh = offset + gain * (vs + k2 * vs * vs + k3 * vs * vs * vs);
    held = vh;
    if (NOISE) held = held + sigma_ktc * `GAUSS(seed) + ota_noise * `GAUSS(seed);
    if (fd_vs != 0) $fdisplay(fd_vs, "%.9e %.9e %.9e", $realtime * 1e-12, vs, held);
  end

  always @(posedge hold) begin
    thp = cm + held / 2.0;
    thn = cm - held / 2.0;
  end
endmodule
