// tb_model: the model's bench: a coherent sine or a slow ramp into aub_sar_model, codes to a file.
//
//   +params=FILE  the parameter file        +out=FILE  one code a line, one line a frame
//   +stim=sine    vd = A sin(2 pi B t / (N T_f) + 0.3), A = 0.5 V * 10^(dBFS/20)
//                 (+samples=N, +bin=B, +dbfs=X; defaults 4096, 1843, -1)
//   +stim=ramp    vd from -ramp_v to +ramp_v over N frames (+samples=N, +ramp_v=V; default 0.51)
//   +step_ps=S    the input is refreshed every S ps (default 500; a ramp is exact at any step)
//   +stim=list    +list=FILE: one differential input (V) a line, each held from the start of
//                 one frame's track on (the first line in the first tracked frame); the last
//                 line's value stays after the list ends
//   +vs_out=FILE  (read by th_model) each sample's time, sampled and held value
// T_f = 14 clock periods; rst_n is low for three periods; the codes are read mid-frame from
// the first valid frame on. The run ends with `codes = N` and `err = 0|1` on the terminal.

`timescale 1ps / 1fs

module tb_model;
  `include "params.svh"

  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0, ready = 1'b0;
  logic [9:0] test_code = 10'd0;
  logic [9:0] data;
  logic valid, test_dout, err;
  real vinp, vinn;

  aub_sar_model dut (
      .vinp(vinp), .vinn(vinn), .clk(clk), .rst_n(rst_n), .test(test), .test_code(test_code),
      .data(data), .valid(valid), .test_dout(test_dout), .err(err)
  );

  real t_clk, t_frame, vcm_in, amp, dbfs, ramp_v, step, vd, w, slope;
  integer samples, bin, fd, k, is_sine, is_list, fl, n_list, i_list;
  string stim, out, list_file;
  real list_v[$];
  real x;

  initial begin
    t_clk   = param("t_clk_s") * 1e12;  // ps
    t_frame = 14.0 * t_clk;
    vcm_in  = param("vin_cm_v");
    if (!$value$plusargs("stim=%s", stim)) stim = "sine";
    if (!$value$plusargs("samples=%d", samples)) samples = 4096;
    if (!$value$plusargs("bin=%d", bin)) bin = 1843;
    if (!$value$plusargs("dbfs=%f", dbfs)) dbfs = -1.0;
    if (!$value$plusargs("ramp_v=%f", ramp_v)) ramp_v = 0.51;
    if (!$value$plusargs("step_ps=%f", step)) step = 500.0;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_model: no +out=FILE given");
    if (stim != "sine" && stim != "ramp" && stim != "list")
      $fatal(1, "tb_model: +stim=%s: sine, ramp or list", stim);
    is_sine = (stim == "sine");
    is_list = (stim == "list");
    if (is_list) begin
      if (!$value$plusargs("list=%s", list_file)) $fatal(1, "tb_model: +stim=list needs +list=FILE");
      fl = $fopen(list_file, "r");
      if (fl == 0) $fatal(1, "tb_model: cannot read %s", list_file);
      while ($fscanf(fl, "%f\n", x) == 1) list_v.push_back(x);
      if (!$feof(fl)) $fatal(1, "tb_model: %s: a line that is not a number", list_file);
      $fclose(fl);
      n_list = list_v.size();
      if (n_list == 0) $fatal(1, "tb_model: %s holds no value", list_file);
    end
    amp   = 0.5 * $pow(10.0, dbfs / 20.0);
    w     = 2.0 * 3.14159265358979 * bin / (samples * t_frame);  // rad per ps
    slope = 2.0 * ramp_v / ((samples + 3) * t_frame);           // V per ps
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %s", out);
    if (!(t_clk > 0.0 && step > 0.0)) $fatal(1, "tb_model: t_clk_s and step_ps must be positive");
    ready = 1'b1;
  end

  // clock and reset, once the parameters are read
  initial begin
    wait (ready);
    fork
      forever #(t_clk / 2.0) clk = ~clk;
      #(3.0 * t_clk + t_clk / 4.0) rst_n = 1'b1;
    join
  end

  // the input, refreshed every step (sine, ramp) or once a frame at the rise of track (list):
  // set twice 1 ns apart with the same differential value, so that th_model's straight line
  // through the last two refreshes is flat
  initial begin
    wait (ready);
    if (is_list) begin
      i_list = 0;
      forever begin
        @(posedge dut.track);
        vd = list_v[(i_list < n_list) ? i_list : n_list - 1];
        i_list = i_list + 1;
        vinp = vcm_in + vd / 2.0;
        vinn = vcm_in - vd / 2.0;
        #(1000.0);
        vinp = vcm_in + 1.0e-9 + vd / 2.0;
        vinn = vcm_in + 1.0e-9 - vd / 2.0;
      end
    end
    forever begin
      if (is_sine) vd = amp * $sin(w * $realtime + 0.3);
      else vd = -ramp_v + slope * $realtime;
      vinp = vcm_in + vd / 2.0;
      vinn = vcm_in - vd / 2.0;
      #(step);
    end
  end

  // codes: one a frame, read mid-frame from the first valid one
  initial begin
    @(posedge valid);
    #(7.0 * t_clk);
    for (k = 0; k < samples; k = k + 1) begin
      $fdisplay(fd, "%0d", data);
      #(t_frame);
    end
    $fclose(fd);
    $display("codes = %0d", samples);
    $display("err = %0d", err);
    $finish;
  end
endmodule
