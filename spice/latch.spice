* latch: PMOS-input StrongARM latch with an SR (NAND) latch that holds its decision.
* Ports: inp inn clk q qb rdy vdda vssa
*   inp, inn  inputs from the preamp, common mode ~0.40 V (hence a PMOS input pair)
*   clk       strobe: evaluate while high, precharge (outputs to vssa) while low
*   q, qb     decision, held through the precharge; q = 1 when v(inp) > v(inn) at the strobe
*   rdy       1 once one StrongARM output has risen (resolved), 0 while precharged or undecided (DR-5)
* Plan: architecture, "Blocks, ports and budgets" (input pair >= 1 um2, 15 uA equivalent);
* DR-10: the latch pair's mismatch divided by the preamp gain (>= 6) at the comparator input
* (sizes and figures beside the devices).
* Operation: while clk is low, the reset NMOS pull both output nodes o1, o2 and both internal
* nodes x1, x2 to vssa and the tail PMOS is off. When clk rises the tail turns on; the input
* device with the lower gate (more current) charges its side faster, the cross-coupled pair
* regenerates, and that side's output rises to vdda. inp > inn -> M2 (gate inn) wins -> o2 high.
.subckt latch inp inn clk q qb rdy vdda vssa
* Local clock inverter: the tail PMOS needs clk inverted (on while clk is high).
XMCN  clkb clk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMCP  clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* Tail switch: 4 um / 0.13 um, a few hundred uA peak during evaluation.
XMT   tail clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
* Input pair: 8 um x 0.25 um = 2 um2 each (DR-10 asks >= 1 um2), separate instances:
* 2.2 mV*um / sqrt(2 um2) * sqrt(2) = 2.2 mV sigma, / preamp gain (>= 6) -> <= 0.37 mV.
* Wider than the first cut's 4 um: more gm against the cross-coupled pairs' mismatch below.
XM1   x1 inp tail vdda sg13_lv_pmos w=8u l=0.25u ng=4
XM2   x2 inn tail vdda sg13_lv_pmos w=8u l=0.25u ng=4
* Cross-coupled PMOS (sources on x1/x2) and NMOS (sources on vssa). Their mismatch acts once
* the outputs leave the precharge level and is referred to the latch input through the input
* pair's integration gain. The first cut used 2u/0.13u PMOS (4.3 mV sigma each) and
* 1u/0.13u NMOS (3.9 mV*um / sqrt(0.13 um2) = 11 mV sigma each), which left the comparator at
* 1.52 mV sigma against ~1.35 mV of the budget (bench offset, 30 samples, typ).
* Now 1 um2 each: NMOS 2u/0.5u -> 3.9 mV, PMOS 4u/0.25u -> 2.2 mV. The added capacitance slows
* regeneration, against 35.7 ns of half cycle (bench comparator prints tcq_qlsb_ns).
XM3   o1 o2 x1 vdda sg13_lv_pmos w=4u l=0.25u ng=2
XM4   o2 o1 x2 vdda sg13_lv_pmos w=4u l=0.25u ng=2
XM5   o1 o2 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1
XM6   o2 o1 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1
* Precharge (reset) switches, on while clk is low (gate clkb).
XMR1  o1 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2  o2 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR3  x1 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR4  x2 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
* Output inverters: equal loads on o1/o2, and active-low set/reset for the NAND latch
* (s1b, s2b are high while precharged; the winning side's falls).
XMI1N s1b o1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P s1b o1 vdda vdda sg13_lv_pmos w=0.75u l=0.13u ng=1
XMI2N s2b o2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P s2b o2 vdda vdda sg13_lv_pmos w=0.75u l=0.13u ng=1
* SR latch of two NAND2: q = NAND(s2b, qb), qb = NAND(s1b, q). s2b low sets q = 1.
XMQP1 q  s2b vdda vdda sg13_lv_pmos w=0.75u l=0.13u ng=1
XMQP2 q  qb  vdda vdda sg13_lv_pmos w=0.75u l=0.13u ng=1
XMQN1 q  s2b nq   vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMQN2 nq qb  vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMBP1 qb s1b vdda vdda sg13_lv_pmos w=0.75u l=0.13u ng=1
XMBP2 qb q   vdda vdda sg13_lv_pmos w=0.75u l=0.13u ng=1
XMBN1 qb s1b nqb  vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMBN2 nqb q  vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* rdy = NAND(s1b, s2b): 1 as soon as either side has fired.
XMYP1 rdy s1b vdda vdda sg13_lv_pmos w=0.75u l=0.13u ng=1
XMYP2 rdy s2b vdda vdda sg13_lv_pmos w=0.75u l=0.13u ng=1
XMYN1 rdy s1b nr   vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMYN2 nr  s2b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* Estimated wire loads until drawn (DR-11):
Cpar_o1 o1 vssa 2f  $ estimated, until drawn
Cpar_o2 o2 vssa 2f  $ estimated, until drawn
Cpar_x1 x1 vssa 2f  $ estimated, until drawn
Cpar_x2 x2 vssa 2f  $ estimated, until drawn
.ends latch
