* bias: reference currents and levels of the track-and-hold and the comparator
* (architecture "Blocks, ports and budgets"; design review DR-1).
* ibias  : the bench pushes 10 uA in; Mn0 is its diode.
* ib_ota : NMOS mirror drain, sinks 10 uA from the OTA's own PMOS diode.
* ib_pre : NMOS mirror drain, sinks 10 uA from the preamp's own PMOS diode.
* vcmi   : OTA input common mode and Ch/Ce reference, ~0.30 V = 5 uA x 60 kohm (rppd).
* vcmt   : DAC top-plate and preamp input common mode, ~0.30 V, its own 5 uA x 60 kohm.
* vbcm   : gate level of the OTA's CM-controlled sink (ota: Mcm) at its nominal current
*          density, 2.5 uA in an NMOS diode of the same L; the CMFB presets its
*          capacitors to vcm - vbcm, so the output CM sits at vcm when cmfb = vbcm.
* vcm    : input only (the bench's 0.55 V); not used inside, kept for the port list.
* Supply current at typ: 3 x 5 + 2.5 uA from vdda here, plus the 2 x 10 uA sunk = 37.5 uA
* nominal; 37.9 uA measured (bias bench, typ; 37.7-38.6 uA over the four corners).
.subckt bias ibias vcm ib_ota ib_pre vcmi vcmt vbcm vdda vssa
* NMOS mirror, L = 3 um, with low-voltage cascodes (self-biased by Rsb): a plain mirror at
* L = 1 um was +15 % and at L = 3 um still +10 % (bias bench, typ), the output drains sitting
* ~0.25 V above the diode's (Design failures, "Bias mirror 15 % high"). Here every mirror drain (n0..n3) sits at
* v(ibias) - Vgs(cascode) = Vgs(Mn0) + 10 uA x Rsb - Vgs(cascode) ~ 0.2 V, the same on the
* diode side and the outputs, so channel-length modulation cancels to first order.
* Compliance of the outputs ~ 0.2 V + Vdsat(cascode) ~ 0.3 V (the consumers' PMOS diodes
* hold them at vdd - ~0.5 V, >= 0.5 V at 1.08 V).
* Rsb 20 kohm = 77 squares of rppd (w = 0.5 um, l = 38.5 um): 0.2 V at 10 uA.
XRsb ibias bsb vssa rppd w=0.5u l=38.5u
* cascodes: L = 1 um, W/L 8 (Vgs a little below the mirror's), same density on every branch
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
* PMOS mirror, L = 2 um, 5 uA each branch (vbcm: 2.5 uA)
XMp0 pd pd vdda vdda sg13_lv_pmos w=8u l=2u ng=2
XMp1 vcmi pd vdda vdda sg13_lv_pmos w=8u l=2u ng=2
XMp2 vcmt pd vdda vdda sg13_lv_pmos w=8u l=2u ng=2
XMp3 vbcm pd vdda vdda sg13_lv_pmos w=4u l=2u ng=1
* level resistors: 60 kohm = 232 squares of rppd, w = 0.5 um, l = 116 um at the 5.0 uA the
* cascoded NMOS mirror now gives (55 kohm with the uncascoded mirror's 5.5 uA; 0.276 V at 5 uA)
XRcmi vcmi vssa vssa rppd w=0.5u l=116u
XRcmt vcmt vssa vssa rppd w=0.5u l=116u
* vbcm replica: ota Mcm is w=40u l=2u at 30 uA (1.5 uA per square); the replica, at the same
* L, carries 2.5 uA. th_tran read cm_hold_v 0.532 V at typ with w=3.64u and 0.564 V with
* w=5.2u; w=4.45u (interpolated in ln w) gives 0.550 V typ, 0.545-0.549 V at the other three
* corners (th_tran)
XMbcm vbcm vbcm vssa vssa sg13_lv_nmos w=4.45u l=2u ng=1
* decoupling: vcmi and vcmt 3.75 pF each (50 x 50 um), vbcm 1 pF, so that switch
* kicks of a few fC move them by well under a millivolt
XCcmi vcmi vssa cap_cmim w=50u l=50u
XCcmt vcmt vssa cap_cmim w=50u l=50u
XCbcm vbcm vssa cap_cmim w=26u l=26u
.ends bias
