* ----------------------------------------------------------------------------
* ota.spice: fully differential folded-cascode OTA of the track-and-hold, PMOS input, 160 uA
* ----------------------------------------------------------------------------
* outp - outn = A (inp - inn); cmfb up -> more sink current (Mcm) -> output CM down
* sizes from the project's tables (typ and slow_cold rows); DC gain set by the NMOS folding side
* (Design failures, "OTA DC gain 44 dB")
.subckt ota inp inn outp outn cmfb ib vdda vssa
* --- bias ---
* PMOS diode, 10 uA sunk at ib, gm/ID 14, table sg13_lv_pmos L=0.5u (ID/W ~1.7 A/m at typ)
XMpb ib ib vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1
* 10 uA PMOS copies feeding the NMOS bias diodes
XMpb1 vbn ib vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1
XMpb2 vbnc ib vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1
* vbn: NMOS diode at the sink density (Mfix/Mcm: 30 uA in w=40u l=2u), same L as the sinks
XMnb vbn vbn vssa vssa sg13_lv_nmos w=13.34u l=2u ng=1
* vbnc = Vgs(cascode) + 10 uA x 22 kohm: sink drains at ~0.24 V (stability fold_vds_track_v)
XMnbc vbnc vbnc nrc vssa sg13_lv_nmos w=20u l=2u ng=2
XRnc nrc vssa vssa rppd w=0.5u l=42u
* vbpc = vdd - 10 uA x 15 kohm - Vsg(cascode): load drains at vdd - 0.2 V
XRpc vdda prc vssa rppd w=0.5u l=29u
XMpbc vbpc vbpc prc vdda sg13_lv_pmos w=10u l=0.5u ng=2
XMnbp vbpc vbn vssa vssa sg13_lv_nmos w=13.34u l=2u ng=1
* --- input pair and tail ---
* tail 80 uA = 8 x Mpb (w = 48u), L = 0.5 um
XMt tail ib vdda vdda sg13_lv_pmos w=48u l=0.5u ng=8
* input pair 40 uA each, gm/ID ~17, L = 0.5 um for ro at the folding node; separate instances
XM1 f1 inp tail vdda sg13_lv_pmos w=80u l=0.5u ng=8
XM2 f2 inn tail vdda sg13_lv_pmos w=80u l=0.5u ng=8
* --- folding sinks: half fixed, half CM-controlled (Mc), 30 uA each, gm/ID 12, L = 2 um for ro ---
XMf1 f1 vbn vssa vssa sg13_lv_nmos w=40u l=2u ng=4
XMf2 f2 vbn vssa vssa sg13_lv_nmos w=40u l=2u ng=4
XMc1 f1 cmfb vssa vssa sg13_lv_nmos w=40u l=2u ng=4
XMc2 f2 cmfb vssa vssa sg13_lv_nmos w=40u l=2u ng=4
* --- NMOS cascodes, 20 uA, gm/ID ~15, L = 2 um for gain ---
* f1 (under inp) feeds outn: non-inverting to outp
XMn1 outn vbnc f1 vssa sg13_lv_nmos w=40u l=2u ng=4
XMn2 outp vbnc f2 vssa sg13_lv_nmos w=40u l=2u ng=4
* --- PMOS loads (20 uA = 2 x Mpb) and cascodes ---
XMl1 p1 ib vdda vdda sg13_lv_pmos w=12u l=0.5u ng=2
XMl2 p2 ib vdda vdda sg13_lv_pmos w=12u l=0.5u ng=2
XMpc1 outn vbpc p1 vdda sg13_lv_pmos w=20u l=0.5u ng=4
XMpc2 outp vbpc p2 vdda sg13_lv_pmos w=20u l=0.5u ng=4
* wire loads: from the extraction of the drawn core (th_core)
.ends ota
