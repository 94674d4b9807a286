// ctrl: a test controller in the form of rtl/sar_ctrl.sv.
//
// One frame is 4 cycles.
//
//   cycle   0..1    track = 1
//   cycle   2       settle = 1; data updated
//   top_en  rises inside cycle 2,
//           falls inside cycle 3.
//
// Test mode: the test pin is taken at each frame boundary;
// test_dout is 0 outside test mode.
// Reset: asynchronous.

module ctrl (
    input  logic       clk,
    input  logic       test,
    input  logic [1:0] test_code,
    output logic [9:0] data,
    output logic       test_dout
);
  localparam logic [1:0] LAST = 2'd3;
endmodule
