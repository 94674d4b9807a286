// ----------------------------------------------------------------------------
// tb_sar_ctrl.sv: self-checking Icarus bench of sar_ctrl around a behavioural comparator
// ----------------------------------------------------------------------------
// an input at the centre of code X converts to X; closing line "N passed, N failed"
// run: iverilog -g2012 -o build/rtl/tb_sar_ctrl.vvp tests/rtl/tb_sar_ctrl.sv rtl/sar_ctrl.sv
//      vvp build/rtl/tb_sar_ctrl.vvp

`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam real T = 71.428;   // 14 MHz

  logic clk = 1'b0, rst_n = 1'b1, test = 1'b0;
  logic [9:0] test_code = 10'd0;
  logic comp = 1'b0, rdy = 1'b0;
  logic track, settle, hold, comp_en, top_en, init, valid, test_dout, err;
  logic [9:0] code_p, code_n, data;

  sar_ctrl dut (.*);

  always #(T / 2) clk = ~clk;

  integer passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // Input code of the analog side and the held sample.
  integer vin_code = 512;       // code whose centre the input sits on
  integer sample = -1;          // held sample (-1: none since reset)
  integer expect_data = -1;     // sample being converted in this frame
  bit     kill_rdy = 1'b0;      // force rdy = 0 at one decision
  integer seed = 12345;

  // Behavioural comparator: strobe on the falling edge while comp_en, precharge after the
  // rising edge (1 ns after it, so the registered value is the decision).
  always @(negedge clk) begin
    #2;
    if (comp_en) begin
      comp = (sample >= 0) ? (sample >= code_p) : $urandom(seed) % 2;
      rdy  = !kill_rdy;
    end
  end
  always @(posedge clk) begin
    #1;
    rdy  = 1'b0;
    comp = 1'b0;
  end

  // The sample is taken where track falls.
  always @(negedge track) sample = vin_code;
  always @(negedge rst_n) sample = -1;

  // Reference model of the frame, counted from the rising edge that leaves reset.
  integer cyc = -1;             // -1: in reset
  integer frames_done = 0;      // conversions registered since reset
  integer conv_sample = -1;
  integer data_checks = 0;      // conversions compared with their sample

  function automatic bit known(input logic [37:0] v);
    return !$isunknown(v);
  endfunction

  always @(posedge clk) begin
    #5;  // after the outputs settle
    if (!rst_n || init) begin
      cyc = -1;
      frames_done = 0;
    end else begin
      cyc = (cyc < 0 || cyc == 13) ? 0 : cyc + 1;
    end
    if (rst_n || cyc < 0) begin
      check(known({track, settle, hold, comp_en, top_en, init, code_p, code_n, data, valid,
                   test_dout, err}), "unknown output");
    end
    if (cyc < 0) begin
      check(init && !hold && !track && !settle && !comp_en, "reset phases");
      // the DAC's top plates stay at vcmt while rst_n is low (top_en falls half a cycle
      // after the release, before cycle 0)
      if (!rst_n) check(top_en, "top_en high in reset");
      check(code_p == 10'b1000000000 && code_n == ~code_p, "reset code mid scale");
      check(!valid, "valid low in reset");
    end else begin
      check(!init, "init low after reset");
      check(track == (cyc <= 9), $sformatf("track in cycle %0d", cyc));
      check(comp_en == (cyc <= 9), $sformatf("comp_en in cycle %0d", cyc));
      check(settle == (cyc == 10), $sformatf("settle in cycle %0d", cyc));
      check(hold == (cyc >= 11), $sformatf("hold in cycle %0d", cyc));
      check(top_en == (cyc >= 11 && cyc <= 13), $sformatf("top_en early in cycle %0d", cyc));
      if (cyc == 0) begin
        check(code_p == 10'b1000000000, "MSB trial at cycle 0");
        conv_sample = sample;  // taken when track fell in the last frame
      end
      if (cyc <= 9) check(code_n == ~code_p, "code_n = ~code_p");
      if (cyc == 10) begin
        frames_done++;
        if (frames_done == 1) check(!valid, "valid low after the first frame after reset");
        else begin
          check(valid, "valid high from the second frame");
          data_checks++;
          check(data == conv_sample[9:0],
                $sformatf("data %0d, expected %0d", data, conv_sample));
        end
      end
    end
  end

  // top_en in the second half of a cycle: high in cycles 10 (second half) .. 13 (first).
  always @(negedge clk) begin
    #5;
    if (rst_n && cyc >= 0) begin
      check(top_en == (cyc >= 10 && cyc <= 12), $sformatf("top_en late in cycle %0d", cyc));
    end
  end

  // New input code each frame, placed in cycle 5 of the track phase.
  always @(posedge clk) if (cyc == 5) vin_code = $urandom(seed) % 1024;

  initial begin
    integer n;
    // Outputs must be known right after rst_n falls (asynchronous reset).
    #1 rst_n = 1'b0;
    #2;
    check(known({track, settle, hold, comp_en, top_en, init, code_p, code_n, data, valid,
                 test_dout, err}), "unknown output at reset");
    repeat (20) @(posedge clk);
    #7 rst_n = 1'b1;

    // A few hundred conversions at random codes, then the edges of the range.
    repeat (300 * 14) @(posedge clk);
    vin_code = 0;
    repeat (3 * 14) @(posedge clk);

    // Reset in mid-frame (cycle 6).
    wait (cyc == 6);
    #20 rst_n = 1'b0;
    #3 check(init && !hold && top_en && !track && !comp_en && !valid, "asynchronous reset in mid-frame");
    repeat (5) @(posedge clk);
    #11 rst_n = 1'b1;
    repeat (50 * 14) @(posedge clk);

    // err: one decision with rdy = 0 in a real conversion sets it, and it stays.
    check(!err, "err low before the unresolved decision");
    wait (cyc == 3);
    @(negedge clk) kill_rdy = 1'b1;
    @(negedge clk) kill_rdy = 1'b0;
    repeat (2) @(posedge clk);
    #6 check(err, "err set by a decision registered with rdy = 0");
    repeat (28) @(posedge clk);
    #6 check(err, "err sticky");
    rst_n = 1'b0;
    #3 check(!err, "err cleared by reset");
    repeat (3) @(posedge clk);
    #11 rst_n = 1'b1;
    repeat (3 * 14) @(posedge clk);
    check(!err, "err low in the frame after reset");

    check(data_checks >= 300, $sformatf("only %0d conversions compared", data_checks));
    $display("conversions compared: %0d", data_checks);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
