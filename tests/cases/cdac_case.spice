* Test input written for tests/test_model.py: a DAC netlist of the project's form with another
* array (bit 9 of 2 units, bit 0 of 4) and 8 fF on the top plate; not a design.
.subckt cdac_half vin top vrefp vrefn vcmt b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
XC9 top bot9 cdac_c2
XC8 top bot8 cdac_cu
XC7 top bot7 cdac_cu
XC6 top bot6 cdac_cu
XC5 top bot5 cdac_cu
XCB lt top cap_cmim w=5u l=5u
XC4 lt bot4 cdac_cu
XC3 lt bot3 cdac_cu
XC2 lt bot2 cdac_cu
XC1 lt bot1 cdac_cu
XC0 lt bot0 cdac_c4
XCD lt botd cdac_cu
Cpar_top top vssa 8f
Cpar_bridge lt vssa 1.5f
.ends cdac_half
.subckt cdac_cu top bot
XC top bot cap_cmim w=5u l=5u
.ends cdac_cu
.subckt cdac_c2 top bot
XA top bot cdac_cu
XB top bot cdac_cu
.ends cdac_c2
.subckt cdac_c4 top bot
XA top bot cdac_c2
XB top bot cdac_c2
.ends cdac_c4
