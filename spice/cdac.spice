* cdac: 10-bit split (5+5) cap_cmim DAC per side, bottom-plate sampling, conventional switching.
* Ports: thp thn dacp dacn vrefp vrefn vcmt
*        code_p9 .. code_p0 code_n9 .. code_n0 samp sampb sampt samptb vdda vssa
*   thp, thn      track-and-hold outputs, sampled on the bottom plates while samp is high
*   dacp, dacn    top plates (MSB sub-array), held at vcmt while sampt is high
*   vrefp, vrefn  0.80 V / 0.30 V references, switched to the bottom plates while sampb is high
*   code_p, code_n  bit i = 1 puts that capacitor's bottom plate on vrefp, 0 on vrefn
*   samp, sampb   sampling / reference-enable phases (non-overlapping, sampb enables references)
*   sampt         top plates to vcmt; samptb is not used (the top switches are plain NMOS at
*                 ~0.30 V, DR-4) and is kept for the fixed port list
* Plan: architecture, "Blocks, ports and budgets"; DR-4 (bootstrapped sampling switches, one
* bootstrap per side), DR-7 (sampt opens before samp), DR-11 (estimated parasitics below).
*
* Array, per side: MSB sub-array bits 9..5 = 16, 8, 4, 2, 1 Cu on the top plate (dacp/dacn);
* LSB sub-array bits 4..0 = 16, 8, 4, 2, 1 Cu plus a 1 Cu dummy on node lt; bridge lt -> top of
* 32/31 Cu, so that the LSB sub-array (32 Cu) in series with the bridge is 1 Cu seen from the
* top: bit weights 16 .. 1 Cu and 1/2 .. 1/32 Cu, 32 Cu in all. Cu = 25 fF (4.1 um x 4.1 um at
* 1.5 fF/um2); every unit is its own cap_cmim instance so each draws its own mismatch.
* The dummy goes to vrefn on the p side and to vrefp on the n side during conversion, which
* puts the DAC's differential level exactly at Vdac(D) = (D/1024 - 0.5) * (vrefp - vrefn) * 2:
* Vdac_p - Vdac_n = 0.5 V * (D - (1023 - D + 1)) / 1024 = (D/1024 - 0.5) * 1.0 V.
* After sampling thp/thn (top plates at vcmt), the top plates move to
*   v(dacp) - v(dacn) = a * (Vdac(D) - (v(thp) - v(thn))),  a = 32 Cu / (32 Cu + Cp_top),
* with Cp_top the top-plate parasitic plus the preamp's input capacitance (the 56 um x 0.25 um
* PMOS pair, ~0.2 pF per side, the largest part). Measured on this schematic with the preamp as
* load (bench cdac_tran, commented parasitics not included): a = 0.816 over full scale and
* 0.763 about balance at typ (0.835 / 0.749 slow_cold, 0.843 / 0.812 slow_hot, 0.808 / 0.785
* fast_hot); the pair's gate capacitance depends on the top-plate voltage. At balance the top
* plates return to vcmt, so this nonlinearity does not move the transitions; the error at the
* codes next to balance is 0.044 LSB at typ (0.021 slow_cold, 0.026 slow_hot, 0.152 fast_hot).
* Top-plate swing: vcmt +- a * 0.25 V at the MSB trial, shrinking as the search converges; the
* common mode stays at vcmt at balance (away from it, up to 18 mV off, from the nonlinear gate
* capacitance). Switching transients (bench cdac_tran): least top-plate level 0.022 V
* (slow_cold) .. 0.032 V (fast_hot), at the code change in which every p-side bit rises: the
* switch gates' feedthrough onto the bottom plates in the break-before-make gap; greatest
* 0.73 V.
* Current: no static current (logic and switches only). Bench cdac_tran at typ, three frames
* of seven codes: 1.34 uA mean from vrefp, 0.55 uA mean from vdda (a full 10-bit search per
* frame switches more often: budget 20 uA equivalent).
.subckt cdac thp thn dacp dacn vrefp vrefn vcmt
+ code_p9 code_p8 code_p7 code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ samp sampb sampt samptb vdda vssa
* p side: dummy bit tied low (vrefn in conversion)
XP thp dacp vrefp vrefn vcmt code_p9 code_p8 code_p7 code_p6 code_p5
+ code_p4 code_p3 code_p2 code_p1 code_p0 vssa samp sampb sampt vdda vssa cdac_half
* n side: dummy bit tied high (vrefp in conversion)
XN thn dacn vrefp vrefn vcmt code_n9 code_n8 code_n7 code_n6 code_n5
+ code_n4 code_n3 code_n2 code_n1 code_n0 vdda samp sampb sampt vdda vssa cdac_half
.ends cdac

* One side of the DAC: array, bridge, top-plate switches, bottom-plate switches, bootstrap.
.subckt cdac_half vin top vrefp vrefn vcmt b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
+ samp sampb sampt vdda vssa
* Local inverters: sn = not samp (bootstrap), sbn = not sampb (reference enables).
XMI1N sn samp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P sn samp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N sbn sampb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMI2P sbn sampb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* MSB sub-array on the top plate.
XC9 top bot9 cdac_c16
XC8 top bot8 cdac_c8
XC7 top bot7 cdac_c4
XC6 top bot6 cdac_c2
XC5 top bot5 cdac_cu
* Bridge 32/31 Cu: side 4.1 um * sqrt(32/31) = 4.166 um. Its top plate (first terminal, the
* smaller parasitic) faces lt: a parasitic on lt scales the LSB sub-array against the MSB one
* (DNL at the 31/32 steps), while the bottom plate's larger one on the top node only lowers a.
XCB lt top cap_cmim w=4.166u l=4.166u
* LSB sub-array and dummy on lt.
XC4 lt bot4 cdac_c16
XC3 lt bot3 cdac_c8
XC2 lt bot2 cdac_c4
XC1 lt bot1 cdac_c2
XC0 lt bot0 cdac_cu
XCD lt botd cdac_cu
* Estimated plate and wire parasitics until drawn (DR-11), live; the model reads these lines:
* top: MSB array's top-plate routing and the bridge's bottom plate, ~10 % of 26 fF
Cpar_top top vssa 25f
* lt: bridge's top plate and the lt routing; 5 fF / 0.8 pF scales the LSB sub-array by -0.6 %,
* ~0.2 LSB at the 31/32-LSB steps
Cpar_bridge lt vssa 5f
* MSB bottom plate to substrate, ~10 % of C (driven node: costs switching charge only)
Cpar_bot bot9 vssa 40f
* Top-plate switches: plain NMOS at vcmt (~0.30 V), gate at vdda -> Vgs >= 0.78 V at slow_cold
* (DR-4). Sampling time constant through 2 um: ~3 kohm * 0.8 pF ~ 2.4 ns at slow_cold
* (estimate, not from make tables yet), against 28 ns for 0.25 LSB in 210 ns.
* Opened first (sampt falls half a cycle before samp, DR-7): their charge injection is
* common mode and matched between the two sides.
XMT1 top sampt vcmt vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMT2 lt  sampt vcmt vssa sg13_lv_nmos w=1u l=0.13u ng=1
* Bottom-plate switches per capacitor. ws: bootstrapped sampling NMOS, scaled with C so each
* branch settles with the same time constant (1 um for 16 Cu: ~5 kohm * 0.4 pF = 2 ns at
* slow_cold, estimate); wp, wn: reference PMOS (to vrefp, Vsg = 0.8 V) and NMOS (to vrefn,
* Vgs >= 0.78 V): MSB 4 um / 2 um -> tau ~1.5 ns at slow_cold against 35.7 ns per bit.
XS9 bot9 vin g vrefp vrefn b9 sampb sbn vdda vssa cdac_sw ws=1u   wp=4u   wn=2u
XS8 bot8 vin g vrefp vrefn b8 sampb sbn vdda vssa cdac_sw ws=0.5u wp=2u   wn=1u
XS7 bot7 vin g vrefp vrefn b7 sampb sbn vdda vssa cdac_sw ws=0.3u wp=1u   wn=0.5u
XS6 bot6 vin g vrefp vrefn b6 sampb sbn vdda vssa cdac_sw ws=0.3u wp=0.5u wn=0.3u
XS5 bot5 vin g vrefp vrefn b5 sampb sbn vdda vssa cdac_sw ws=0.3u wp=0.3u wn=0.3u
XS4 bot4 vin g vrefp vrefn b4 sampb sbn vdda vssa cdac_sw ws=1u   wp=4u   wn=2u
XS3 bot3 vin g vrefp vrefn b3 sampb sbn vdda vssa cdac_sw ws=0.5u wp=2u   wn=1u
XS2 bot2 vin g vrefp vrefn b2 sampb sbn vdda vssa cdac_sw ws=0.3u wp=1u   wn=0.5u
XS1 bot1 vin g vrefp vrefn b1 sampb sbn vdda vssa cdac_sw ws=0.3u wp=0.5u wn=0.3u
XS0 bot0 vin g vrefp vrefn b0 sampb sbn vdda vssa cdac_sw ws=0.3u wp=0.3u wn=0.3u
XSD botd vin g vrefp vrefn bd sampb sbn vdda vssa cdac_sw ws=0.3u wp=0.3u wn=0.3u
* Bootstrap (Lecture 4: Sample (Track) and Hold, "bootstrapped switches"), shared by this
* side's sampling switches (DR-4). While samp is low, cboot is charged to vdda (cbm to vssa,
* cbp to vdda through XMBC, whose gate g is low) and g is held low through a cascode. While
* samp is high, XMBON puts cbp on g and XMBI puts vin on cbm, so g = vin + ~0.9 * vdda.
* Cboot 150 fF against ~15 fF of switch gates and wiring on g -> Vgs ~0.9 * vdda.
* XMBON's gate gp is driven from the capacitor's low side cbm while samp is high (XMBP1 starts
* it from cbm = vssa, XMBP2 keeps it on cbm once g is up), and is pulled to vdda while samp is
* low (XMBU): its gate-source voltage is cbp - cbm = vdda, not vin + vdda (~2 V with gp at
* vssa in the first cut). No device sees more than vdda between two terminals; only the
* sampling switches' gate-to-bulk voltage (g to vssa) reaches vin + ~0.9 * vdda, as in any
* bootstrapped NMOS with its bulk on vssa. Bench cdac_tran (boot_stress_v): the largest
* voltage across two terminals is vdda + 0.03 .. 0.08 V (1.164 V at slow_cold, 1.241 V typ,
* 1.350 V fast_hot), a spike of XMBON's gate-drain voltage at the rising edge of samp, where
* the edge's feedthrough lifts gp before XMBP1 pulls it down; steady levels stay within vdda.
* Switch overdrive g - vin at the end of sampling: 0.97 V at slow_cold, 1.07 V at typ.
XCBT cbp cbm cap_cmim w=10u l=10u
XMBC  cbp g    vdda cbp  sg13_lv_pmos w=1u l=0.13u ng=1
XMBON g   gp   cbp  cbp  sg13_lv_pmos w=1u l=0.13u ng=1
XMBU  gp  samp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XMBP1 gp  samp cbm  vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP2 gp  g    cbm  vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBI  cbm g    vin  vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMBM  cbm sn   vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMBK  g   vdda gk   vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBG  gk  sn   vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
* gate routing of the sampling switches (estimate, until drawn)
Cpar_g g vssa 10f
.ends cdac_half

* Bottom-plate switching of one capacitor: sampling NMOS (gate g, bootstrapped), reference
* PMOS to vrefp (on when sampb and bit), reference NMOS to vrefn (on when sampb and not bit).
* Gates: pg = NAND(sampb, bit), ng = NOR(sbn, bit) = sampb AND NOT bit; both off while sampb is
* low, so the references never meet the sampling path (sampb is non-overlapping with samp).
.subckt cdac_sw bot vin g vrefp vrefn bit sampb sbn vdda vssa ws=1u wp=1u wn=1u
XMS  bot g  vin   vssa sg13_lv_nmos w={ws} l=0.13u ng=1
XMP  bot pg vrefp vdda sg13_lv_pmos w={wp} l=0.13u ng=1
XMN  bot ng vrefn vssa sg13_lv_nmos w={wn} l=0.13u ng=1
* NAND(sampb, bit) -> pg
XGP1 pg sampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP2 pg bit   vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XGN1 pg sampb pn   vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XGN2 pn bit   vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
* NOR(sbn, bit) -> ng. Its pull-up is weak and long (0.3u/0.5u in series) and its pull-down
* strong: the NMOS to vrefn turns on ~1 ns later than the PMOS to vrefp and turns off at once.
* So in every code change the bottom plates that go up move first and those that go down
* follow, and the top plate stays within the range of its settled levels. With equal
* timing the NMOS (faster at fast_hot) pulled bottom plates down first: the top plate dipped
* to -0.013 V at fast_hot, below vssa (bench cdac_tran; Design failures, "Top plate below vssa at fast_hot").
XHP1 ng sbn  hp   vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
XHP2 hp bit  vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
XHN1 ng sbn  vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XHN2 ng bit  vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cdac_sw

* Binary groups of unit capacitors, each unit its own instance (matching).
.subckt cdac_cu top bot
XC top bot cap_cmim w=4.1u l=4.1u
.ends cdac_cu
.subckt cdac_c2 top bot
XA top bot cdac_cu
XB top bot cdac_cu
.ends cdac_c2
.subckt cdac_c4 top bot
XA top bot cdac_c2
XB top bot cdac_c2
.ends cdac_c4
.subckt cdac_c8 top bot
XA top bot cdac_c4
XB top bot cdac_c4
.ends cdac_c8
.subckt cdac_c16 top bot
XA top bot cdac_c8
XB top bot cdac_c8
.ends cdac_c16
