* ota: fully differential folded cascode, PMOS input pair at vcmi (~0.3 V), NMOS folding
* sinks, PMOS cascode loads. outp - outn = A (inp - inn). The CMFB controls half of each
* sink (Mcm, gate cmfb): cmfb up -> more sink current -> output CM down.
* ib: the bias block sinks 10 uA there; Mpb is this block's PMOS diode.
* Sizes from the project's tables (build/tables/summary.txt, typ and slow_cold rows).
* Currents (typ, nominal): tail 80 uA, each sink 60 uA (40 input + 20 output branch),
* bias branches Mpb1, Mpb2, Mnbp 3 x 10 uA, plus the 10 uA of ib through Mpb: 160 uA
* nominal; 159 uA measured at typ, 150-168 uA over the corners (the stability bench's deck
* form before DR-13, i_ota_track_ua), budget 250 uA.
* DC gain: the NMOS folding side sets it (Rout ~ gm_c ro_c (ro_sink || ro_in)). At L = 1 um
* sinks and cascodes and L = 0.3 um inputs it was 48.2 dB at slow_hot; L = 2 um sinks and
* cascodes and L = 0.5 um inputs (same W/L) give 52.2 dB at slow_hot in the open-loop trial
* deck (build/scratch_th2/ol_try.sp, 1.5 pF per side); see Design failures, "OTA DC gain 44 dB".
.subckt ota inp inn outp outn cmfb ib vdda vssa
* --- bias ---
* PMOS diode, 10 uA, L = 0.5 um, gm/ID ~ 14 (L=0.5u: ID/W ~ 1.7 A/m at typ)
XMpb ib ib vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1
* 10 uA PMOS copies feeding the NMOS bias diodes
XMpb1 vbn ib vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1
XMpb2 vbnc ib vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1
* vbn: NMOS diode at the sink density (Mfix/Mcm: 30 uA in w=40u l=2u), same L as the sinks
XMnb vbn vbn vssa vssa sg13_lv_nmos w=13.34u l=2u ng=1
* vbnc = Vgs(cascode density) + 10 uA x 22 kohm: the sink drains sit at ~0.24 V
* (stability bench, fold_vds_track_v: 0.23 V typ, 0.24 slow_cold, 0.25 slow_hot, 0.22 fast_hot)
XMnbc vbnc vbnc nrc vssa sg13_lv_nmos w=20u l=2u ng=2
XRnc nrc vssa vssa rppd w=0.5u l=42u
* vbpc = vdd - 10 uA x 15 kohm - Vsg(cascode density): the load drains sit at vdd - 0.2 V
* (stability bench: 0.17-0.23 V over the corners)
XRpc vdda prc vssa rppd w=0.5u l=29u
XMpbc vbpc vbpc prc vdda sg13_lv_pmos w=10u l=0.5u ng=2
XMnbp vbpc vbn vssa vssa sg13_lv_nmos w=13.34u l=2u ng=1
* --- input pair and tail ---
* tail 80 uA = 8 x Mpb (w = 48u), L = 0.5 um
XMt tail ib vdda vdda sg13_lv_pmos w=48u l=0.5u ng=8
* input pair 40 uA each, L = 0.5 um (W/L as at 0.3 um), gm/ID ~ 17 (weak-moderate inversion,
* ~0.65 mS); L = 0.5 um doubles its ro at the folding node (+0.8 dB alone, trial deck, typ).
* Separate instances, mismatch matters (its offset cancels by CDS to first order)
XM1 f1 inp tail vdda sg13_lv_pmos w=80u l=0.5u ng=8
XM2 f2 inn tail vdda sg13_lv_pmos w=80u l=0.5u ng=8
* --- folding sinks: half fixed, half CM-controlled, 30 uA each, L = 2 um for output
* resistance (L = 1 um: gm/gds ~ 34; 2 um: +1.4 dB, trial deck, typ), gm/ID ~ 12 (Vdsat
* ~ 0.12 V under the ~0.25 V drain level) ---
XMf1 f1 vbn vssa vssa sg13_lv_nmos w=40u l=2u ng=4
XMf2 f2 vbn vssa vssa sg13_lv_nmos w=40u l=2u ng=4
XMc1 f1 cmfb vssa vssa sg13_lv_nmos w=40u l=2u ng=4
XMc2 f2 cmfb vssa vssa sg13_lv_nmos w=40u l=2u ng=4
* --- NMOS cascodes, 20 uA, L = 2 um (L = 0.2 um gave 44 dB, 0.5 um 49 dB, 1 um 50.6 dB,
* 2 um +1.9 dB at typ, trial deck), gm/ID ~ 15; their gate capacitance at f1 costs ~15 deg
* of open-loop phase at the 1.5 pF GBW, the loops keep their margins (stability bench) ---
* f1 (under inp) feeds outn: inp up -> less current into f1 -> outn down (non-inverting to outp)
XMn1 outn vbnc f1 vssa sg13_lv_nmos w=40u l=2u ng=4
XMn2 outp vbnc f2 vssa sg13_lv_nmos w=40u l=2u ng=4
* --- PMOS loads (20 uA = 2 x Mpb) and cascodes ---
XMl1 p1 ib vdda vdda sg13_lv_pmos w=12u l=0.5u ng=2
XMl2 p2 ib vdda vdda sg13_lv_pmos w=12u l=0.5u ng=2
XMpc1 outn vbpc p1 vdda sg13_lv_pmos w=20u l=0.5u ng=4
XMpc2 outp vbpc p2 vdda sg13_lv_pmos w=20u l=0.5u ng=4
* Wire loads: from the extraction of the drawn core (th_core); no estimates here.
.ends ota
