module ctrl (
    input  logic clk,
    input  clk2 clk3,
    output logic q
);
endmodule
