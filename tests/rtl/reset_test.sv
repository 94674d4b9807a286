// ----------------------------------------------------------------------------
// reset_test.sv: reset test of sar_ctrl in Icarus, no output unknown after reset
// ----------------------------------------------------------------------------
// every input known from time 0 (comp from a seeded sequence); reset asserted while every
// register holds X, then again mid-frame; outputs sampled a quarter period after each edge
// run: tests/rtl/reset_test.sh; closing lines "samples = N", "unknown_outputs = N"

`timescale 1ns / 1ps

module reset_test;

  localparam real T = 71.428;   // 14 MHz
  localparam int  NOUT = 48;    // output bits

  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0;
  logic [9:0] test_code = 10'd0;
  logic comp = 1'b0, rdy = 1'b1;
  logic track, settle, hold, comp_en, top_en, init, valid, test_dout, err;
  logic [9:0] code_p, code_n, data;

  sar_ctrl dut (.*);

  always #(T / 2) clk = ~clk;

  // Comparator decisions: known, pseudo-random, changed just after each strobe edge.
  integer seed = 20261224;
  always @(negedge clk) begin
    #2;
    comp = $urandom(seed) % 2;
  end

  // The 48 output bits, in the order of the names below.
  wire [NOUT-1:0] outs = {track, settle, hold, comp_en, top_en, init,
                          code_p, code_n, data, valid, test_dout, err};
  function automatic string bit_name(input int i);  // i: bit of outs, 0 = err
    if (i == 0)  return "err";
    if (i == 1)  return "test_dout";
    if (i == 2)  return "valid";
    if (i < 13)  return $sformatf("data[%0d]", i - 3);
    if (i < 23)  return $sformatf("code_n[%0d]", i - 13);
    if (i < 33)  return $sformatf("code_p[%0d]", i - 23);
    case (i)
      33: return "init";
      34: return "top_en";
      35: return "comp_en";
      36: return "hold";
      37: return "settle";
      default: return "track";
    endcase
  endfunction

  bit     sampling = 1'b0;
  bit     seen [NOUT];
  integer samples = 0;
  integer unknown = 0;

  always @(posedge clk or negedge clk) begin
    #(T / 4);
    if (sampling) begin
      samples++;
      for (int i = 0; i < NOUT; i++)
        if ((outs[i] === 1'bx || outs[i] === 1'bz) && !seen[i]) begin
          seen[i] = 1'b1;
          $display("unknown: %s = %b at %0t ps", bit_name(i), outs[i], $time);
        end
    end
  end

  initial begin
    foreach (seen[i]) seen[i] = 1'b0;
    // Reset from time 0, with every register still X; sampling from the first rising edge.
    @(posedge clk);
    sampling = 1'b1;
    repeat (3) @(posedge clk);
    #(T / 3) rst_n = 1'b1;             // release between clock edges
    repeat (56) @(posedge clk);        // four frames
    // A second reset in the middle of a frame (cycle 5 of some frame), held one cycle.
    repeat (5) @(posedge clk);
    #(T / 3) rst_n = 1'b0;
    @(posedge clk);
    #(T / 3) rst_n = 1'b1;
    repeat (28) @(posedge clk);        // two frames
    #1;
    sampling = 1'b0;
    foreach (seen[i]) unknown += seen[i];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
