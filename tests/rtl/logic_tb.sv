// ------------------------------------------------------------------------------------------
// logic_tb.sv: self-checking bench of sar_ctrl around a converter (the logic bench)
// ------------------------------------------------------------------------------------------
// Run: sh tests/rtl/logic_bench.sh (from the project's root); closing line "failures = N".

`timescale 1ns / 1ps

`ifndef CONVERTER
`define CONVERTER ideal_converter
`endif
`ifndef CODE_TOL
`define CODE_TOL 0
`endif

module logic_tb;

  localparam real T   = 1000.0 / 14.0;   // 14 MHz, ns
  localparam real LSB = 1.0 / 1024.0;    // V
  localparam int  TOL = `CODE_TOL;       // LSB: codes against the noise-free converter's
  localparam logic [9:0] MID = 10'b1000000000;
  localparam int  RAMP_FRAMES = 2072;    // -0.5 V - 3 LSB .. +0.5 V + 3 LSB at 0.5 LSB a frame

  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0, unresolve = 1'b0;
  logic [9:0] test_code = 10'd0;
  logic comp, rdy;
  logic track, settle, hold, comp_en, top_en, init, valid, test_dout, err;
  logic [9:0] code_p, code_n, data;
  real vin = 0.0, vcomp;

  sar_ctrl dut (.*);
  `CONVERTER conv (.clk, .init, .track, .hold, .comp_en, .top_en, .code_p, .code_n, .vin,
                   .unresolve, .comp, .rdy, .vcomp);

  // --- noise-free reference ---------------------------------------------------------------
  // The same converter with its noise off, on the bench's own phases and SAR, converts every
  // sample alongside the controller, so a code differs from its reference by noise alone.
  integer     ref_cyc = -1;        // -1: in reset
  integer     rel_edges = 0;       // rising edges since rst_n rose
  logic [9:0] ref_code = 10'b1000000000;
  logic       ref_top_en = 1'b1, ref_comp, ref_rdy;
  real        ref_vcomp;
  wire        ref_init  = (ref_cyc < 0);
  wire        ref_track = (ref_cyc >= 0 && ref_cyc <= 9);
  wire        ref_hold  = (ref_cyc >= 11);

  `CONVERTER #(.NOISE(1'b0)) noiseless (
      .clk, .init(ref_init), .track(ref_track), .hold(ref_hold), .comp_en(ref_track),
      .top_en(ref_top_en), .code_p(ref_code), .code_n(~ref_code), .vin, .unresolve(1'b0),
      .comp(ref_comp), .rdy(ref_rdy), .vcomp(ref_vcomp));

  // Every output bit, as one vector (Icarus 13 reads $isunknown of a concatenation as unknown).
  wire [47:0] outs = {track, settle, hold, comp_en, top_en, init, code_p, code_n, data, valid,
                      test_dout, err};
  function automatic bit known(input logic [47:0] v);
    return !$isunknown(v);
  endfunction

  always #(T / 2) clk = ~clk;

  // --- checks ---------------------------------------------------------------------------
  integer checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // --- DAC level and SAR step --------------------------------------------------------------
  function automatic real vdac(input logic [9:0] code);
    return (real'(code) - 512.0) * LSB;
  endfunction
  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction
  function automatic logic [9:0] sar_step(input logic [9:0] code, input integer c, input logic d);
    logic [9:0] r;
    r = code;
    r[9 - c] = d;
    if (c < 9) r[8 - c] = 1'b1;
    return r;
  endfunction

  // --- reference of the controller's outputs, cycle by cycle ------------------------------
  logic [2:0] pin_hist = 3'b000;   // test at this edge, one before, two before
  bit         ref_mode = 1'b0;     // this frame in test mode
  bit         ref_real = 1'b0;     // this frame converts a real sample
  integer     frames_since_reset = 0;
  logic [9:0] exp_code = MID, exp_data = MID, ref_tc = 10'd0;
  bit         exp_valid = 1'b0, exp_tdout = 1'b0, exp_err = 1'b0;

  // Input sampled where track falls (phi1e), converted in the next frame.
  real    last_sample = 0.0, conv_sample = 0.0;
  bit     last_ok = 1'b0, conv_ok = 1'b0;
  always @(negedge track) if (!init && rst_n) begin
    last_sample = vin;
    last_ok     = 1'b1;
  end

  // DAC code at each strobe
  logic [9:0] strobe_code = 10'd0;
  always @(negedge clk) if (comp_en === 1'b1) strobe_code = code_p;

  // Scenario phase and counters.
  bit     in_ramp = 1'b0;
  bit     seen [1024];
  integer codes_compared = 0, codes_off_by_one = 0, worst_difference = 0, ramp_codes = 0;
  integer test_frames = 0, tdout_checks = 0, near_decisions = 0;
  integer stream_ones = 0, stream_zeros = 0, mode_entries = 0, mode_exits = 0;
  integer first_codes_after_test = 0, unresolved_codes = 0;
  bit     frame_unresolved = 1'b0, ref_unresolved = 1'b0;
  bit     was_test = 1'b0;

  // Judged a quarter cycle after the edge: a code or a test decision registered there.
  bit         judge_code = 1'b0, judge_decision = 1'b0, want_dout = 1'b0;
  logic [9:0] ref_data = 10'd0;
  real        decision_vcomp = 0.0;

  task automatic reset_ref();
    ref_cyc = -1;
    rel_edges = 0;
    pin_hist = 3'b000;
    ref_mode = 1'b0;
    ref_real = 1'b0;
    frames_since_reset = 0;
    exp_code = MID;
    exp_data = MID;
    exp_valid = 1'b0;
    exp_tdout = 1'b0;
    exp_err = 1'b0;
    ref_code = MID;
    ref_top_en = 1'b1;
    last_ok = 1'b0;
    conv_ok = 1'b0;
    was_test = 1'b0;
  endtask

  // Outputs against the reference (a quarter of the way into a cycle, or after reset).
  task automatic check_outputs(input string where);
    check(known(outs), $sformatf("unknown output %s: %b", where, outs));
    if (ref_cyc < 0) begin
      check(init && !track && !settle && !hold && !comp_en, {"reset phases ", where});
      check(top_en, {"top_en high in reset ", where});
    end else begin
      check(!init, "init low after reset");
      check(track == (ref_cyc <= 9) && comp_en == (ref_cyc <= 9) && settle == (ref_cyc == 10)
            && hold == (ref_cyc >= 11), $sformatf("frame enables in cycle %0d", ref_cyc));
      check(top_en == (ref_cyc >= 11), $sformatf("top_en early in cycle %0d", ref_cyc));
    end
    check(code_p == exp_code, $sformatf("code_p %0d, expected %0d (cycle %0d, %s)",
                                        code_p, exp_code, ref_cyc, ref_mode ? "test" : "normal"));
    check(code_n == ~exp_code, "code_n = ~code_p");
    check(data == exp_data, $sformatf("data %0d, expected %0d", data, exp_data));
    check(valid == exp_valid, $sformatf("valid %b, expected %b (cycle %0d, %s)", valid,
                                        exp_valid, ref_cyc, ref_mode ? "test" : "normal"));
    check(test_dout == exp_tdout, $sformatf("test_dout %b, expected %b (cycle %0d)", test_dout,
                                            exp_tdout, ref_cyc));
    check(err == exp_err, $sformatf("err %b, expected %b", err, exp_err));
  endtask

  always @(negedge rst_n) begin
    reset_ref();
    #3 check_outputs("at once after rst_n falls");
  end

  always @(posedge clk) begin : reference
    integer c, difference;
    logic d, r, rd;
    d  = comp;           // what the controller registers at this edge
    r  = rdy;
    rd = ref_comp;
    judge_code = 1'b0;
    judge_decision = 1'b0;
    if (rst_n) begin
      rel_edges++;
      pin_hist = {pin_hist[1:0], test};
      c = ref_cyc;
      // Decision of cycle c (0..9), registered at this edge.
      if (c >= 0 && c <= 9) begin
        if (ref_real && r !== 1'b1) exp_err = 1'b1;
        if (r !== 1'b1) frame_unresolved = 1'b1;
        if (ref_rdy !== 1'b1) ref_unresolved = 1'b1;
        if (ref_mode) begin
          exp_tdout = d;
          // Every resolved test decision, judged by the comparator input at its strobe.
          if (r === 1'b1) begin
            judge_decision = 1'b1;
            decision_vcomp = vcomp;
            want_dout      = (vcomp >= 0.0);
          end
        end else begin
          exp_code = sar_step(exp_code, c, d);
          ref_code = sar_step(ref_code, c, rd);
          if (c == 9) begin
            exp_data  = exp_code;
            exp_valid = ref_real;
            ref_data  = ref_code;
            // A code with an undecided bit is flagged by err, not judged.
            if (conv_ok && frame_unresolved) unresolved_codes++;
            judge_code = !frame_unresolved;
          end
        end
      end
      // Frame counter: cycle 0 starts at the third rising edge after rst_n rises.
      if (ref_cyc >= 0) ref_cyc = (ref_cyc == 13) ? 0 : ref_cyc + 1;
      else if (rel_edges == 3) ref_cyc = 0;
      if (ref_cyc == 0) begin
        // Frame boundary: the mode the pin had two rising edges ago.
        if (rel_edges > 3) frames_since_reset++;
        ref_real    = (frames_since_reset >= 1);
        frame_unresolved = 1'b0;
        ref_unresolved   = 1'b0;
        conv_sample = last_sample;
        conv_ok     = last_ok;
        if (pin_hist[2] && !ref_mode) mode_entries++;
        if (!pin_hist[2] && ref_mode) mode_exits++;
        ref_mode = pin_hist[2];
        if (ref_mode) begin
          ref_tc    = test_code;
          exp_code  = test_code;
          ref_code  = test_code;
          exp_valid = 1'b0;
          test_frames++;
          was_test = 1'b1;
        end else begin
          exp_code  = MID;
          ref_code  = MID;
          exp_tdout = 1'b0;
        end
      end
    end
    #(T / 4) if (rst_n) begin
      check_outputs("after a rising edge");

      // Each valid code against the noise-free converter's code of the same sample.
      if (judge_code && valid === 1'b1) begin
        difference = integer'(data) - integer'(ref_data);
        if (difference < 0) difference = -difference;
        codes_compared++;
        if (difference == 1) codes_off_by_one++;
        if (difference > worst_difference) worst_difference = difference;
        check(conv_ok, $sformatf("code %0d valid with no sample taken", data));
        check(!ref_unresolved, $sformatf("noise-free converter undecided for code %0d", data));
        check(difference <= TOL, $sformatf("code %0d of sample %f V, noise-free %0d", data,
                                           conv_sample, ref_data));
        if (was_test) begin
          first_codes_after_test++;
          was_test = 1'b0;
        end
        if (in_ramp) begin
          ramp_codes++;
          seen[data] = 1'b1;
        end
      end

      // Each test decision: the DAC on the test code at its strobe, the pin the input's sign.
      if (judge_decision) begin
        tdout_checks++;
        if (want_dout) stream_ones++; else stream_zeros++;
        if (absr(decision_vcomp) < LSB) near_decisions++;
        check(strobe_code == ref_tc,
              $sformatf("DAC on code %0d at a test strobe, test code %0d", strobe_code, ref_tc));
        check(test_dout == want_dout,
              $sformatf("test_dout %b, comparator input %0.4f mV (test code %0d)", test_dout,
                        decision_vcomp * 1e3, ref_tc));
      end
    end
  end

  // top_en in the low half: high from the falling edge in cycle 10 to that in cycle 13; after
  // a reset's release it falls on the falling edge after rst_s rises (second edge).
  always @(negedge clk) begin
    if (rst_n && ref_cyc < 0) ref_top_en = (rel_edges < 2);
    else if (rst_n) ref_top_en = (ref_cyc >= 10 && ref_cyc <= 12);
    #(T / 4);
    if (rst_n) begin
      if (ref_cyc < 0) check(top_en == (rel_edges < 2), "top_en half a cycle before cycle 0");
      else check(top_en == (ref_cyc >= 10 && ref_cyc <= 12),
                 $sformatf("top_en late in cycle %0d", ref_cyc));
    end
  end

  // --- input -------------------------------------------------------------------------------
  // ramp: v0 + slope * (t - t0), updated every nanosecond; else a level set by the scenario.
  bit  ramp_on = 1'b0;
  real ramp_v0 = 0.0, ramp_slope = 0.0, ramp_t0 = 0.0;   // V, V/ns, ns
  always #1 if (ramp_on) vin = ramp_v0 + ramp_slope * ($realtime - ramp_t0);
  task automatic ramp(input real v0, input real v1, input integer frames);
    ramp_v0    = v0;
    ramp_slope = (v1 - v0) / (frames * 14 * T);
    ramp_t0    = $realtime;
    vin        = v0;
    ramp_on    = 1'b1;
  endtask

  // Random levels: a new one in cycle 5 of each frame (inside track).
  bit     levels_on = 1'b0;
  integer seed = 20261224;
  always @(posedge clk) if (levels_on && ref_cyc == 5)
    vin = (real'($urandom(seed) % 100000) / 100000.0 - 0.5) * 1.02;

  // --- scenario ----------------------------------------------------------------------------
  task automatic at_cycle(input integer c);  // returns 2 ns after the edge that starts cycle c
    do begin
      @(posedge clk);
      #2;
    end while (ref_cyc != c);
  endtask
  task automatic frames(input integer n);
    repeat (n * 14) @(posedge clk);
  endtask
  task automatic reset_pulse(input integer at_c, input integer cycles);
    at_cycle(at_c);
    #(T / 3) rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    #(T / 3) rst_n = 1'b1;
  endtask
  // Test mode entered with the pin moving in cycle c_in, held for n frames, left in c_out;
  // the input ramps across the test code's transition meanwhile.
  task automatic test_session(input integer c_in, input integer n, input integer c_out,
                              input logic [9:0] tc);
    at_cycle(c_in);
    levels_on = 1'b0;
    #(T / 3) test = 1'b1;
    test_code = tc;
    ramp(vdac(tc) - 2.3 * LSB, vdac(tc) + 1.7 * LSB, n + 2);
    frames(n);
    at_cycle(c_out);
    #(T / 3) test = 1'b0;
    frames(3);
    ramp_on = 1'b0;
  endtask

  integer e_ones, e_zeros;
  initial begin : scenario
    foreach (seen[i]) seen[i] = 1'b0;
    reset_ref();

    // Reset from time 0 (every register X), released between edges.
    repeat (3) @(posedge clk);
    #(T / 3) rst_n = 1'b1;

    // Codes of a ramp across the whole range and 3 LSB beyond each end.
    in_ramp = 1'b1;
    ramp(-0.5 - 3 * LSB, 0.5 + 3 * LSB, RAMP_FRAMES);
    frames(RAMP_FRAMES + 2);
    in_ramp = 1'b0;
    ramp_on = 1'b0;
    levels_on = 1'b1;
    frames(20);

    // Reset in mid-frame (cycle 6), three cycles long.
    reset_pulse(6, 3);
    frames(10);

    // Test mode in and out, the pin moving at different cycles (the synchroniser's two edges
    // put a move in cycle 12 or 13 one frame later); a code change in mid-frame.
    test_session(4, 6, 7, 10'd300);
    levels_on = 1'b1;
    frames(3);
    test_session(11, 4, 12, 10'd700);
    levels_on = 1'b1;
    frames(3);
    test_session(13, 5, 0, 10'd511);
    levels_on = 1'b1;
    frames(3);
    at_cycle(2);
    test = 1'b1;
    test_code = 10'd100;
    frames(3);
    at_cycle(7);
    test_code = 10'd900;                         // in mid-frame: the next frame takes it
    frames(3);
    at_cycle(9);
    test = 1'b0;
    frames(4);

    // Test pin high through a reset: test mode off in reset, on from the first frame after.
    at_cycle(3);
    test = 1'b1;
    test_code = 10'd512;
    frames(2);
    reset_pulse(8, 3);
    frames(4);
    at_cycle(5);
    test = 1'b0;
    frames(4);

    // err: an unresolved decision in the first frame after reset is not judged; one in a real
    // conversion sets err, which stays until reset; one in a test frame sets it too.
    reset_pulse(2, 3);
    at_cycle(3);
    unresolve = 1'b1;
    @(negedge clk) #(T / 4) unresolve = 1'b0;
    frames(2);
    check(!err, "err low after an unresolved decision in the first frame after reset");
    at_cycle(6);
    unresolve = 1'b1;
    @(negedge clk) #(T / 4) unresolve = 1'b0;
    @(posedge clk) #(T / 4) check(err, "err set by an unresolved decision");
    frames(3);
    check(err, "err sticky");
    reset_pulse(4, 3);
    check(!err, "err cleared by reset");
    frames(3);
    at_cycle(1);
    test = 1'b1;
    test_code = 10'd256;
    frames(2);
    check(!err, "err low in test mode before the unresolved decision");
    at_cycle(4);
    unresolve = 1'b1;
    @(negedge clk) #(T / 4) unresolve = 1'b0;
    @(posedge clk) #(T / 4) check(err, "err set by an unresolved decision in test mode");
    at_cycle(8);
    test = 1'b0;
    frames(4);

    // Coverage: each part above ran.
    check(ramp_codes >= RAMP_FRAMES - 2, $sformatf("only %0d ramp codes", ramp_codes));
    if (TOL == 0) begin
      e_zeros = 0;
      foreach (seen[i]) if (!seen[i]) e_zeros++;
      check(e_zeros == 0, $sformatf("%0d codes missing from the ramp", e_zeros));
    end
    check(codes_compared >= RAMP_FRAMES + 50, $sformatf("only %0d codes compared",
                                                         codes_compared));
    check(test_frames >= 25, $sformatf("only %0d test frames", test_frames));
    check(mode_entries >= 6 && mode_exits >= 6,
          $sformatf("test mode entered %0d, left %0d times", mode_entries, mode_exits));
    check(tdout_checks >= 200, $sformatf("only %0d test decisions", tdout_checks));
    check(near_decisions >= 20,
          $sformatf("only %0d test decisions within 1 LSB of the transition", near_decisions));
    check(stream_ones > 0 && stream_zeros > 0, "the test stream never moved");
    check(unresolved_codes == 1, $sformatf("%0d codes with an undecided bit, expected 1",
                                           unresolved_codes));
    check(first_codes_after_test >= 4,
          $sformatf("only %0d codes checked right after test mode", first_codes_after_test));

    $display("codes_compared = %0d", codes_compared);
    $display("codes_off_by_one = %0d", codes_off_by_one);
    $display("worst_code_difference = %0d", worst_difference);
    $display("ramp_codes = %0d", ramp_codes);
    $display("test_frames = %0d", test_frames);
    $display("test_decisions = %0d (%0d ones, %0d within 1 LSB)", tdout_checks, stream_ones,
             near_decisions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A bench that hangs prints no failures line, which the script takes as a failure.
  initial begin
    #(5.0e6);
    $display("logic_tb: timed out at %0.1f ns", $realtime);
    $finish;
  end

endmodule
