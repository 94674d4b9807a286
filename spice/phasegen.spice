* ----------------------------------------------------------------------------
* phasegen.spice: non-overlapping phase generator of aub_predictive_sar, sg13_lv
* ----------------------------------------------------------------------------
* each gap: an output's bar, after its final driver, fed back through a delay cell into
* the gate of the phase that follows; logic sets the order, the delay only the gap

.subckt phasegen clk rst track settle hold comp_en top_en
+ phi1 phi1b phi1e phi1eb phi1d phi1db phis phisb phise phiseb phi2 phi2b
+ c1 c1b c2 c2b samp sampb sampt samptb strobe strobeb init initb vdda vssa

* --- input buffers: a small inverter pair per input (true and complement) ---
xick  clk  ckn  vdda vssa pg_inv wn=0.5u wp=1.2u
xick2 ckn  ck   vdda vssa pg_inv wn=0.5u wp=1.2u
xirs  rst  rsn  vdda vssa pg_inv wn=0.3u wp=0.7u
xirs2 rsn  rs   vdda vssa pg_inv wn=0.3u wp=0.7u
xitr  track trn vdda vssa pg_inv wn=0.5u wp=1.2u
xitr2 trn  tr   vdda vssa pg_inv wn=0.5u wp=1.2u
xiho  hold hon  vdda vssa pg_inv wn=0.5u wp=1.2u
xiho2 hon  ho   vdda vssa pg_inv wn=0.5u wp=1.2u
xice  comp_en cen vdda vssa pg_inv wn=0.3u wp=0.7u
xice2 cen  ce   vdda vssa pg_inv wn=0.3u wp=0.7u
xite  top_en ten vdda vssa pg_inv wn=0.3u wp=0.7u
xite2 ten  te   vdda vssa pg_inv wn=0.3u wp=0.7u
* settle: unused by the logic (phis falls from phise); a load equal to one input inverter
xist  settle stn vdda vssa pg_inv wn=0.3u wp=0.7u

* --- track group: waits for phi2 off (its bar, delayed) ---
xdp2  phi2b p2ok vdda vssa pg_dly
* phi1e = track and p2ok: the first edge to fall when track falls
xg1e  tr p2ok g1en vdda vssa pg_nand2
xa1e  g1en g1e vdda vssa pg_inv wn=0.7u wp=1.6u
xo1e  g1e phi1e phi1eb vdda vssa pg_out
* phi1d = p2ok and phi1e (delayed >= 0.5 ns): falls only through phi1e, so after it
xd1e  phi1e p1eok vdda vssa pg_dlys
xg1d  p2ok p1eok g1dn vdda vssa pg_nand2
xa1d  g1dn g1d vdda vssa pg_inv wn=0.7u wp=1.6u
xo1d  g1d phi1d phi1db vdda vssa pg_out
* phi1 = a buffer of phi1d: falls no earlier than phi1d
xb1a  phi1d g1n vdda vssa pg_inv wn=0.3u wp=0.7u
xb1b  g1n g1 vdda vssa pg_inv wn=0.7u wp=1.6u
xo1   g1 phi1 phi1b vdda vssa pg_out
* phise = not hold and not rst and p2ok: falls first at the start of cycle 11
xgse  hon rsn p2ok gsen vdda vssa pg_nand3
xase  gsen gse vdda vssa pg_inv wn=0.7u wp=1.6u
xose  gse phise phiseb vdda vssa pg_out

* --- phis = not track and phi1 off (delayed) and phise (short delay) ---
xdp1  phi1b p1ok vdda vssa pg_dly
xdse  phise pseok vdda vssa pg_dlys
xgs   trn p1ok pseok gsn vdda vssa pg_nand3
xas   gsn gs vdda vssa pg_inv wn=0.7u wp=1.6u
xos   gs phis phisb vdda vssa pg_out

* --- phi2 = (hold or rst) and phis, phise, phi1 all off (delayed) ---
xga2  phisb phiseb phi1b p2rn vdda vssa pg_nand3
xia2  p2rn p2r vdda vssa pg_inv wn=0.3u wp=0.7u
xd2   p2r p2ready vdda vssa pg_dly
xor2  hon rsn p2qn vdda vssa pg_nand2
* p2qn = hold or rst
xg2   p2qn p2ready g2n vdda vssa pg_nand2
xa2   g2n g2 vdda vssa pg_inv wn=0.7u wp=1.6u
xo2   g2 phi2 phi2b vdda vssa pg_out

* --- CMFB refresh clocks: c1 = track, clk high; c2 = track, clk low; non-overlapping ---
* c1's rise at cycle 10 waits for c2's bar plus pg_dly (~1.5 ns at typ): the margin against
* the controller's clock-to-output delay on track
xdc2  c2b c2ok vdda vssa pg_dly
xdc1  c1b c1ok vdda vssa pg_dly
xgc1  tr ck c2ok gc1n vdda vssa pg_nand3
xac1  gc1n gc1 vdda vssa pg_inv wn=0.7u wp=1.6u
xoc1  gc1 c1 c1b vdda vssa pg_out
xgc2  tr ckn c1ok gc2n vdda vssa pg_nand3
xac2  gc2n gc2 vdda vssa pg_inv wn=0.7u wp=1.6u
xoc2  gc2 c2 c2b vdda vssa pg_out

* --- DAC: samp = hold, sampb = not hold, non-overlapping; sampt = top_en ---
xsi1  samp sampn vdda vssa pg_inv wn=0.3u wp=0.7u
xsi2  sampb sampbn vdda vssa pg_inv wn=0.3u wp=0.7u
xdsa  sampn sampoff vdda vssa pg_dly
xdsb  sampbn sampboff vdda vssa pg_dly
xgsa  ho sampboff gsan vdda vssa pg_nand2
xasa  gsan gsa vdda vssa pg_inv wn=0.7u wp=1.6u
xosa  gsa samp sampx vdda vssa pg_out
xgsb  hon sampoff gsbn vdda vssa pg_nand2
xasb  gsbn gsb vdda vssa pg_inv wn=0.7u wp=1.6u
xosb  gsb sampb sampbx vdda vssa pg_out
* sampx, sampbx: unused complements of the pair (the pair is its own complement)
xost  te sampt samptb vdda vssa pg_out

* --- comparator strobe: comp_en and clk low ---
xgst  ce ckn gstn vdda vssa pg_nand2
xast  gstn gst vdda vssa pg_inv wn=0.7u wp=1.6u
xostr gst strobe strobeb vdda vssa pg_out

* --- init ---
xoin  rs init initb vdda vssa pg_out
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

* Output stage: p follows in (two stages), pb its complement (three stages, one small
* inverter later). Final inverters Wn = 6 um, Wp = 14 um: about 0.3 ns edges into 0.5 pF
* at typ (fan-out 4 from the 1.5/3.5 um pre-driver).
.subckt pg_out in p pb vdd vss
xp1 in pa vdd vss pg_inv wn=1.5u wp=3.5u
xp2 pa p  vdd vss pg_inv6
xb0 in ba vdd vss pg_inv wn=0.5u wp=1.2u
xb1 ba bb vdd vss pg_inv wn=1.5u wp=3.5u
xb2 bb pb vdd vss pg_inv6
.ends pg_out
.subckt pg_inv6 a y vdd vss
xmn y a vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmp y a vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
.ends pg_inv6

* Delay cell for the >= 1 ns gaps: four long-channel inverters (L = 0.5 um: weak and
* little spread from L), each node loaded by a 24 fF cap_cmim (4 x 4 um), non-inverting.
* Gaps it gives (benches/phasegen.sp, 0.5 pF loads): 1.85 ns at fast_hot, 2.2 ns at typ,
* 4.0 ns at slow_hot (phis -> phi2).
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
* phi1e -> phi1d: 0.92 ns at fast_hot, 1.15 ns at typ, 1.92 ns at slow_hot.
.subckt pg_dlys a y vdd vss
xd1 a  n1 vdd vss pg_dinv
xd2 n1 y  vdd vss pg_inv wn=0.5u wp=1.2u
xc1 n1 vss cap_cmim w=4u l=4u
.ends pg_dlys
.subckt pg_dinv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
.ends pg_dinv
