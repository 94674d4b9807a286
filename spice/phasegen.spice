* ----------------------------------------------------------------------------
* phasegen.spice: non-overlapping phase generator of aub_predictive_sar, sg13_lv
* ----------------------------------------------------------------------------
* each gap: an output, sensed after its final driver, fed back through a delay cell into
* the gate of the phase that follows; logic sets the order, the delay only the gap

.subckt phasegen clk rst track settle hold comp_en top_en
+ phi1 phi1b phi1e phi1eb phi1d phi1db phis phisb phise phiseb phi2 phi2b
+ c1 c1b c2 c2b samp sampb sampt samptb strobe strobeb init initb vdda vssa
* settle drives no gate: phis falls with phise, phi2 rises with hold

* --- input buffers ---
xick  clk     ckn vdda vssa pg_inv wn=0.5u wp=1.2u
xick2 ckn     ck  vdda vssa pg_inv wn=0.5u wp=1.2u
xirs  rst     rsn vdda vssa pg_inv wn=0.5u wp=1.2u
xirs2 rsn     rs  vdda vssa pg_inv wn=0.5u wp=1.2u
xitr  track   trn vdda vssa pg_inv wn=0.5u wp=1.2u
xitr2 trn     tr  vdda vssa pg_inv wn=0.5u wp=1.2u
xiho  hold    hon vdda vssa pg_inv wn=0.5u wp=1.2u
xiho2 hon     ho  vdda vssa pg_inv wn=0.5u wp=1.2u
xice  comp_en cen vdda vssa pg_inv wn=0.3u wp=0.7u
xice2 cen     ce  vdda vssa pg_inv wn=0.3u wp=0.7u
* samptb: load 6 um (the LSB top plates' PMOS reset switches), 40 fF, and xost
xite  top_en  samptb vdda vssa pg_inv wn=1u wp=2.5u

* --- track group: waits for phi2b, delayed ---
xdp2  phi2b p2ok vdda vssa pg_dly
* phi1e = track and p2ok; phi1eb is the gate's own output (no load outside)
xg1e  tr p2ok phi1eb vdda vssa pg_nand2
* load 16 um of gate, 60 fF of wire
xo1e  phi1eb phi1e vdda vssa pg_inv wn=2u wp=4.5u
* phi1d = p2ok and phi1e (delayed >= 0.5 ns): falls only through phi1e, so after it
xd1e  phi1e p1eok vdda vssa pg_dlys
xg1d  p2ok p1eok g1dn vdda vssa pg_nand2
* loads: phi1d 3 um, 134 fF; phi1db 4 um, 79 fF
xo1d  g1dn phi1d phi1db vdda vssa pg_boot wn=3u wp=7u wnb=2u wpb=4.5u
* phi1 = a buffer of phi1d: falls no earlier than phi1d; phi1b senses phi1 itself
xb1   phi1d g1n vdda vssa pg_inv wn=0.5u wp=1.2u
* load 4 um, 50 fF
xo1   g1n phi1 vdda vssa pg_inv wn=1u wp=2.5u
xs1   phi1 phi1b vdda vssa pg_inv wn=0.3u wp=0.7u
* phise = not hold and not rst and p2ok: falls first at the start of cycle 11
xgse  hon rsn p2ok gsen vdda vssa pg_nand3
* loads: phise 15 um, 157 fF; phiseb 4 um, 86 fF
xose  gsen phise phiseb vdda vssa pg_boot wn=4u wp=9u wnb=2u wpb=4.5u

* --- phis = not track and phi1 off (delayed) and phise (short delay) ---
* a logic node only: th_net leaves phis and phisb unused, the inverter keeps the port driven
xdp1  phi1b p1ok vdda vssa pg_dly
xdse  phise pseok vdda vssa pg_dlys
xgs   trn p1ok pseok phisb vdda vssa pg_nand3
xis   phisb phis vdda vssa pg_inv wn=0.3u wp=0.7u

* --- phi2 = (hold or rst) and phis, phise, phi1 all off (delayed) ---
xga2  phisb phiseb phi1b p2rn vdda vssa pg_nand3
xia2  p2rn p2r vdda vssa pg_inv wn=0.3u wp=0.7u
xd2   p2r p2ready vdda vssa pg_dly
* p2qn = hold or rst
xor2  hon rsn p2qn vdda vssa pg_nand2
xg2   p2qn p2ready g2n vdda vssa pg_nand2
* loads: phi2 30 um, 169 fF; phi2b 8 um, 137 fF
xo2   g2n phi2 phi2b vdda vssa pg_boot wn=5u wp=11u wnb=3u wpb=7u

* --- CMFB refresh clocks: c1 = track, clk high; c2 = track, clk low; non-overlapping ---
* c1's rise at cycle 10 waits for c2's bar plus pg_dly: the margin against the controller's
* clock-to-output delay on track
xdc2  c2b c2ok vdda vssa pg_dly
xdc1  c1b c1ok vdda vssa pg_dly
xgc1  tr ck c2ok gc1n vdda vssa pg_nand3
* loads: c1, c2 8 um, 40 fF; c1b, c2b 16 um, 37 fF
xoc1  gc1n c1 c1b vdda vssa pg_pair wn=1u wp=2.5u wnb=1.2u wpb=3u
xgc2  tr ckn c1ok gc2n vdda vssa pg_nand3
xoc2  gc2n c2 c2b vdda vssa pg_pair wn=1u wp=2.5u wnb=1.2u wpb=3u

* --- DAC: samp = hold, sampb = not hold, non-overlapping ---
xsi1  samp sampn vdda vssa pg_inv wn=0.3u wp=0.7u
xsi2  sampb sampbn vdda vssa pg_inv wn=0.3u wp=0.7u
xdsa  sampn sampoff vdda vssa pg_dly
xdsb  sampbn sampboff vdda vssa pg_dly
xgsa  ho sampboff gsan vdda vssa pg_nand2
* loads: samp 4.5 um, 40 fF; sampb 26 um, 60 fF; sampt 8.5 um, 40 fF
xosa  gsan samp vdda vssa pg_inv wn=1u wp=2.5u
xgsb  hon sampoff gsbn vdda vssa pg_nand2
xosb  gsbn sampb vdda vssa pg_inv wn=2u wp=4.5u
xost  samptb sampt vdda vssa pg_inv wn=1u wp=2.5u

* --- comparator strobe: comp_en and clk low; strobeb is the gate's own output ---
xgst  ce ckn strobeb vdda vssa pg_nand2
* load 3 um, 10 fF
xostr strobeb strobe vdda vssa pg_inv wn=0.5u wp=1.2u

* --- init: initb one small inverter later (transmission gates only) ---
* loads: init 30 um, 59 fF; initb 44 um, 45 fF
xoin  rsn init vdda vssa pg_inv wn=2u wp=4.5u
xoib  rs initb vdda vssa pg_inv wn=2u wp=4.5u

* --- wire from here to the blocks (estimates, 0.2 fF/um, until drawn) ---
* the loads above: gate width summed over the macro's devices, wire inside the drawn core from
* its extraction plus these routes
* core phases: 100 um to th_core's pins; the wire inside the core is in its extraction
Cpar_phi1   phi1   vssa 20f
Cpar_phi1e  phi1e  vssa 20f
Cpar_phi1d  phi1d  vssa 20f
Cpar_phi1db phi1db vssa 20f
Cpar_phise  phise  vssa 20f
Cpar_phiseb phiseb vssa 20f
Cpar_phi2   phi2   vssa 20f
Cpar_phi2b  phi2b  vssa 20f
Cpar_c1     c1     vssa 20f
Cpar_c1b    c1b    vssa 20f
Cpar_c2     c2     vssa 20f
Cpar_c2b    c2b    vssa 20f
Cpar_init   init   vssa 20f
Cpar_initb  initb  vssa 20f
* DAC: 200 um to both halves; sampb runs on along the 11 switch cells of each half
Cpar_samp   samp   vssa 40f
Cpar_sampb  sampb  vssa 60f
Cpar_sampt  sampt  vssa 40f
Cpar_samptb samptb vssa 40f
* 50 um to the latch
Cpar_strobe strobe vssa 10f
.ends phasegen

* Inverter. Widths in the call; L = 0.13 um (minimum: speed).
.subckt pg_inv a y vdd vss wn=0.5u wp=1.2u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends pg_inv

* NAND2, NAND3: series NMOS at 1 um so the gate is about as fast as a 0.5 um inverter.
.subckt pg_nand2 a b y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp1 y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmp2 y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends pg_nand2
.subckt pg_nand3 a b c y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn2 n1 b n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn3 n2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp1 y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmp2 y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmp3 y c vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends pg_nand3

* Complementary pair for transmission gates, from the active-low request n: p falls one
* stage before pb rises.
.subckt pg_pair n p pb vdd vss wn=1u wp=2.5u wnb=1u wpb=2.5u
xp  n  p  vdd vss pg_inv wn={wn} wp={wp}
xi  n  in vdd vss pg_inv wn=0.3u wp=0.7u
xb  in pb vdd vss pg_inv wn={wnb} wp={wpb}
.ends pg_pair

* Bootstrap pair from the active-low request n: p charges the bootstrap, pb discharges it.
* Each output is sensed after its driver and gates the other, so pb falls before p rises
* and p falls before pb rises; the long-channel sense inverters set the gap.
.subckt pg_boot n p pb vdd vss wn=2u wp=4.5u wnb=2u wpb=4.5u
xi  n  in  vdd vss pg_inv wn=0.3u wp=0.7u
xa  in pbk a   vdd vss pg_nand2
xb  n  pk  b   vdd vss pg_nand2
xp  a  p   vdd vss pg_inv wn={wn} wp={wp}
xpb b  pb  vdd vss pg_inv wn={wnb} wp={wpb}
xsp p  pk  vdd vss pg_dinv
xsb pb pbk vdd vss pg_dinv
.ends pg_boot

* Delay cell for the >= 1 ns gaps: four long-channel inverters (L = 0.5 um: weak and
* little spread from L), each node loaded by a 24 fF cap_cmim (4 x 4 um), non-inverting.
.subckt pg_dly a y vdd vss
xd1 a  n1 vdd vss pg_dinv
xd2 n1 n2 vdd vss pg_dinv
xd3 n2 n3 vdd vss pg_dinv
xd4 n3 y  vdd vss pg_inv wn=0.5u wp=1.2u
xc1 n1 vss cap_cmim w=4u l=4u
xc2 n2 vss cap_cmim w=4u l=4u
xc3 n3 vss cap_cmim w=4u l=4u
.ends pg_dly
* Short delay cell for phi1e -> phi1d (>= 0.5 ns) and phise -> phis: one loaded stage.
.subckt pg_dlys a y vdd vss
xd1 a  n1 vdd vss pg_dinv
xd2 n1 y  vdd vss pg_inv wn=0.5u wp=1.2u
xc1 n1 vss cap_cmim w=4u l=4u
.ends pg_dlys
.subckt pg_dinv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
.ends pg_dinv
