* ----------------------------------------------------------------------------
* bias.spice: reference currents and levels of the track-and-hold and the comparator
* ----------------------------------------------------------------------------
* 37.5 uA nominal from vdda (3 x 5 + 2.5 uA here, 2 x 10 uA sunk); 37.9 uA at typ (bias bench)
* vcm: not used inside
.subckt bias ibias vcm ib_ota ib_pre vcmi vcmt vbcm vdda vssa
* NMOS mirror L = 3 um with self-biased cascodes: every mirror drain at ~0.2 V, CLM cancels
* (plain mirror +15 %: Design failures, "Bias mirror 15 % high")
* Rsb 20 kohm, rppd 77 squares: 0.2 V at 10 uA; ibias (10 uA in) on the diode side
XRsb ibias bsb vssa rppd w=0.5u l=38.5u
* cascodes: L = 1 um, W/L 8, same density every branch; ib_ota, ib_pre sink 10 uA each
XMc0 bsb ibias n0 vssa sg13_lv_nmos w=8u l=1u ng=2
XMc1 ib_ota ibias n1 vssa sg13_lv_nmos w=8u l=1u ng=2
XMc2 ib_pre ibias n2 vssa sg13_lv_nmos w=8u l=1u ng=2
XMc3 pd ibias n3 vssa sg13_lv_nmos w=4u l=1u ng=1
* mirror: gates on bsb (the cascode's drain closes the diode loop)
XMn0 n0 bsb vssa vssa sg13_lv_nmos w=8u l=3u ng=2
XMn1 n1 bsb vssa vssa sg13_lv_nmos w=8u l=3u ng=2
XMn2 n2 bsb vssa vssa sg13_lv_nmos w=8u l=3u ng=2
* 5 uA into the PMOS mirror (half the width of Mn0)
XMn3 n3 bsb vssa vssa sg13_lv_nmos w=4u l=3u ng=1
* PMOS mirror, L = 2 um, 5 uA a branch (vbcm 2.5 uA)
XMp0 pd pd vdda vdda sg13_lv_pmos w=8u l=2u ng=2
XMp1 vcmi pd vdda vdda sg13_lv_pmos w=8u l=2u ng=2
XMp2 vcmt pd vdda vdda sg13_lv_pmos w=8u l=2u ng=2
XMp3 vbcm pd vdda vdda sg13_lv_pmos w=4u l=2u ng=1
* vcmi (OTA input CM, Ch/Ce reference), vcmt (DAC top plate, preamp input): 5 uA x 60 kohm ~0.30 V
* rppd 232 squares, w = 0.5 um, l = 116 um
XRcmi vcmi vssa vssa rppd w=0.5u l=116u
XRcmt vcmt vssa vssa rppd w=0.5u l=116u
* vbcm: replica of ota Mcm at its density (same L), 2.5 uA; w from th_tran cm_hold_v 0.550 V at typ
XMbcm vbcm vbcm vssa vssa sg13_lv_nmos w=4.45u l=2u ng=1
* decoupling: vcmi, vcmt 3.75 pF, vbcm 1 pF (switch kicks of a few fC: well under 1 mV)
XCcmi vcmi vssa cap_cmim w=50u l=50u
XCcmt vcmt vssa cap_cmim w=50u l=50u
XCbcm vbcm vssa cap_cmim w=26u l=26u
.ends bias
