* ----------------------------------------------------------------------------
* latch.spice: PMOS-input StrongARM latch with a NAND SR latch holding its decision
* ----------------------------------------------------------------------------
* q = 1 when v(inp) > v(inn) at the strobe (clk high evaluates, low precharges to vssa);
* rdy = 1 once one side has fired; PMOS input for the preamp's ~0.40 V common mode
.subckt latch inp inn clk q qb rdy vdda vssa
* clock inverter: the tail PMOS is on while clk is high
XMCN  clkb clk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMCP  clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* tail switch: a few hundred uA peak in evaluation
XMT   tail clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
* input pair 2 um2 each, separate instances: 2.2 mV sigma, / preamp gain (>= 6) -> <= 0.37 mV
XM1   x1 inp tail vdda sg13_lv_pmos w=8u l=0.25u ng=4
XM2   x2 inn tail vdda sg13_lv_pmos w=8u l=0.25u ng=4
* cross-coupled pairs 1 um2 each: NMOS 3.9 mV, PMOS 2.2 mV sigma, referred through the input
* pair's integration gain (Design failures, "Comparator offset 1.52 mV sigma (latch cross-coupled pairs)")
XM3   o1 o2 x1 vdda sg13_lv_pmos w=4u l=0.25u ng=2
XM4   o2 o1 x2 vdda sg13_lv_pmos w=4u l=0.25u ng=2
XM5   o1 o2 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1
XM6   o2 o1 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1
* precharge switches, on while clk is low
XMR1  o1 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2  o2 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR3  x1 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR4  x2 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
* output inverters: equal loads on o1/o2; s1b, s2b active-low set/reset of the NAND latch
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
* estimated wire loads until drawn
Cpar_o1 o1 vssa 2f
Cpar_o2 o2 vssa 2f
Cpar_x1 x1 vssa 2f
Cpar_x2 x2 vssa 2f
.ends latch
