* ----------------------------------------------------------------------------
* cdac.spice: 10-bit split (5+5) cap_cmim DAC per side, bottom-plate sampling
* ----------------------------------------------------------------------------
* Cu = 25 fF (4.1 x 4.1 um), each unit its own instance; MSB bits 9..5 = 16..1 Cu on the top
* plate, LSB bits 4..0 = 16..1 Cu plus a 1 Cu dummy on lt, bridge 32/31 Cu
* Vdac_p - Vdac_n = (D/1024 - 0.5) * (vrefp - vrefn) * 2; top plates a * (Vdac - (thp - thn)),
* a = 32 Cu / (32 Cu + Cp_top); no static current
.subckt cdac thp thn dacp dacn vrefp vrefn vcm vcmt
+ code_p9 code_p8 code_p7 code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ samp sampb sampt samptb vdda vssa
* code bit 1: bottom plate on vrefp, 0: on vrefn
XP thp dacp lt_p vrefp vrefn code_p9 code_p8 code_p7 code_p6 code_p5
+ code_p4 code_p3 code_p2 code_p1 code_p0 botd_p samp sampb sbn dis vdda vssa cdac_half
XN thn dacn lt_n vrefp vrefn code_n9 code_n8 code_n7 code_n6 code_n5
+ code_n4 code_n3 code_n2 code_n1 code_n0 botd_n samp sampb sbn dis vdda vssa cdac_half

* top plates to vcmt: Vgs >= 0.78 V at slow_cold, tau ~2.4 ns (estimate)
XMT1P dacp sampt vcmt vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMT1N dacn sampt vcmt vssa sg13_lv_nmos w=2u l=0.13u ng=1

* LSB top plates to vcm
* A transmission gate, because at 0.55 V and slow_cold either device alone is near threshold
* (tables: ron 436 kohm nmos, 310 kohm pmos, 1u). Ron 84 kohm at slow_cold (DC run). lt's level
* drops out of the transfer, so a step of 0.48 V needs only to come within ~12 mV in 2.5 T.
* Both stay small: the NMOS's subthreshold current at 125 C leaks from lt at +-FS, and their
* junctions add to lt's parasitic, which scales the LSB sub-array.
XMT2P lt_p sampt  vcm vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMT3P lt_p samptb vcm vdda sg13_lv_pmos w=3u l=0.13u ng=1
XMT2N lt_n sampt  vcm vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMT3N lt_n samptb vcm vdda sg13_lv_pmos w=3u l=0.13u ng=1

* reference enable, both sides
XMIN sbn sampb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMIP sbn sampb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1

* bootstrap discharge, both sides: dis = not (samp or (sampt and sbn))
* Released when sampt rises with sampb low, half a cycle before samp, so the bootstrap charges
* unopposed. Applied again as soon as samp falls, so the sampling switches open before sampb
* closes the reference switches. High in reset (sampb high).
XMDS1 dis  samp  vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDS2 dis  sampt dsn  vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDS3 dsn  sbn   vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDS4 dsp  samp  vdda vdda sg13_lv_pmos w=2u   l=0.13u ng=1
XMDS5 dis  sampt dsp  vdda sg13_lv_pmos w=2u   l=0.13u ng=1
XMDS6 dis  sbn   dsp  vdda sg13_lv_pmos w=2u   l=0.13u ng=1

* dummy units in conversion: p side on vrefn, n side on vrefp
* The p side's switch takes sampb itself, so it closes ~1 ns before the other NMOS. That only
* moves lt ahead towards its final level, by 1/33 of the step.
XMDP botd_p sampb vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDN botd_n sbn   vrefp vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends cdac

* One side of the DAC: array, bridge, bottom-plate switches, bootstrap.
.subckt cdac_half vin top lt vrefp vrefn b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 botd
+ samp sampb sbn dis vdda vssa
* MSB sub-array on the top plate.
XC9 top bot9 cdac_c16
XC8 top bot8 cdac_c8
XC7 top bot7 cdac_c4
XC6 top bot6 cdac_c2
XC5 top bot5 cdac_cu
* bridge 32/31 Cu, side 4.1 um * sqrt(32/31); top plate (small parasitic) on lt, where a
* parasitic scales the LSB sub-array (DNL at the 31/32 steps)
XCB lt top cap_cmim w=4.166u l=4.166u
* LSB sub-array and dummy on lt.
XC4 lt bot4 cdac_c16
XC3 lt bot3 cdac_c8
XC2 lt bot2 cdac_c4
XC1 lt bot1 cdac_c2
XC0 lt bot0 cdac_cu
XCD lt botd cdac_cu
* estimated plate and wire parasitics until drawn (read by the model):
* top: MSB array's top-plate routing and the bridge's bottom plate, ~10 % of 26 fF
Cpar_top top vssa 25f
* lt: bridge's top plate and the lt routing; 5 fF / 0.8 pF scales the LSB sub-array by -0.6 %,
* ~0.2 LSB at the 31/32-LSB steps
Cpar_bridge lt vssa 5f
* MSB bottom plate to substrate, ~10 % of C (driven node: costs switching charge only)
Cpar_bot bot9 vssa 40f
* bottom-plate switches: ws scaled with C, one tau (2 ns at slow_cold, estimate);
* wp/wn: MSB 4 um / 2 um -> tau ~1.5 ns at slow_cold against 35.7 ns a bit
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
* dummy: sampling switch here, its fixed reference switch in cdac
XMSD botd g vin vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
* bootstrap of this side's sampling switches: g = vin + ~0.9 vdda (Cboot 150 fF against ~15 fF on g)
* XMBON's gate from cbm (XMBP1, XMBP2), to vdda while samp is low (XMBU): Vgs = vdda, not vin + vdda
XCBT cbp cbm cap_cmim w=10u l=10u
XMBC  cbp g    vdda cbp  sg13_lv_pmos w=1u l=0.13u ng=1
XMBON g   gp   cbp  cbp  sg13_lv_pmos w=1u l=0.13u ng=1
XMBU  gp  samp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XMBP1 gp  samp cbm  vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP2 gp  g    cbm  vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBI  cbm g    vin  vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMBM  cbm dis  vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMBK  g   vdda gk   vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBG  gk  dis  vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
* gate routing of the sampling switches (estimate, until drawn)
Cpar_g g vssa 10f
.ends cdac_half

* one capacitor's switches: sampling NMOS (gate g), PMOS to vrefp (sampb and bit),
* NMOS to vrefn (sampb and not bit); both references off while sampb is low
.subckt cdac_sw bot vin g vrefp vrefn bit sampb sbn vdda vssa ws=1u wp=1u wn=1u
XMS  bot g  vin   vssa sg13_lv_nmos w={ws} l=0.13u ng=1
XMP  bot pg vrefp vdda sg13_lv_pmos w={wp} l=0.13u ng=1
XMN  bot ng vrefn vssa sg13_lv_nmos w={wn} l=0.13u ng=1
* NAND(sampb, bit) -> pg
XGP1 pg sampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP2 pg bit   vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XGN1 pg sampb pn   vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XGN2 pn bit   vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
* NOR(sbn, bit) -> ng: weak long pull-up, strong pull-down: the NMOS to vrefn turns on ~1 ns
* after the PMOS to vrefp (Design failures, "Top plate below vssa at fast_hot")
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
