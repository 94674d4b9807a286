* ----------------------------------------------------------------------------
* th_net.spice: predictive correlated-double-sampling network of the track-and-hold
* ----------------------------------------------------------------------------
* MOSFET-Only Predictive Track and Hold Circuit, Sections 3.2.2-3.2.4; half p below, n mirrors it
* hold: Ch in series with Ce around the OTA, out = vin + (out_settle - out_hold)/A
* phis, phisb unused (settle is phise with phi1, phi1d, phi1e low)
* ron at slow_cold: bootstrapped ~1.4 kohm um mid-scale, plain NMOS at 0.3 V 3.36 kohm um (tables)

* clock-boosted bootstrapped NMOS switch (Mixed Signal Electronic Circuits, Lecture 4):
* vgs ~0.85 vdd at any src; src the driving side, drn the capacitor side; oxide <= ~vdd
.subckt th_net_bsw src drn phi phib vdda vssa w=10u cbw=11.5u
XCb ct cb cap_cmim w={cbw} l={cbw}
XMcb cb phib vssa vssa sg13_lv_nmos w=1u l=0.13u
XMch ct g vdda ct sg13_lv_pmos w=1u l=0.13u
XMsw g pg ct ct sg13_lv_pmos w=2u l=0.13u
XMpgu pg phi vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMpg1 pg phi cb vssa sg13_lv_nmos w=1u l=0.13u
XMpg2 pg g cb vssa sg13_lv_nmos w=1u l=0.13u
XMin cb g src vssa sg13_lv_nmos w=2u l=0.13u
XMgc g vdda gm vssa sg13_lv_nmos w=1u l=0.13u
XMgd gm phib vssa vssa sg13_lv_nmos w=1u l=0.13u
XMs drn g src vssa sg13_lv_nmos w={w} l=0.13u
* wire loads: from the extraction of the drawn core (th_core)
.ends th_net_bsw

.subckt th_net vinp vinn outp outn vxp vxn vcmi phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b init initb vdda vssa
* ---------------- half p ----------------
* Ch 2 pF (36.5 x 36.5 um), top plate on hb (the sampling node keeps the small parasitic)
XChp hbp ap cap_cmim w=36.5u l=36.5u
* Ce 2 pF, top plate on vx
XCep vxp ebp cap_cmim w=36.5u l=36.5u
* C3 0.5 pF (18.3 x 18.3 um), bottom plate on the opposite input
XC3p c3xp vinn cap_cmim w=18.3u l=18.3u
* Cf 0.5 pF, top plate on the vx side
XCfp cfxp cfap cap_cmim w=18.3u l=18.3u
* input switch, phi1d, 10 um: ~140 ohm mid-scale at slow_cold; tau with Ch 0.3 ns
XSinp vinp ap phi1d phi1db vdda vssa th_net_bsw w=10u
* output switch, phi2, 10 um: ~140 ohm at slow_cold; its pole with 1 pF (Ch series Ce) ~1 GHz
XSoutp outp ap phi2 phi2b vdda vssa th_net_bsw w=10u
* Cf to out (phise) and Cf precharge to own input (phi2), 4 um: ~350 ohm with 0.5 pF
XSfop outp cfap phise phiseb vdda vssa th_net_bsw w=4u
XSfip vinp cfap phi2 phi2b vdda vssa th_net_bsw w=4u
* bottom-plate sampling switch, phi1e, 8 um plain NMOS at vcmi: 420 ohm at slow_cold
XMhp hbp phi1e vcmi vssa sg13_lv_nmos w=8u l=0.13u ng=2
* Ce to vcmi, phise, 4 um: 840 ohm at slow_cold
XMep ebp phise vcmi vssa sg13_lv_nmos w=4u l=0.13u
* Ch in series with Ce in hold, phi2, 8 um: 420 ohm at slow_cold (inside the hold loop)
XMsp hbp phi2 ebp vssa sg13_lv_nmos w=8u l=0.13u ng=2
* C3 to vx (phi1) and to vcmi (phi2), 2 um: 1.7 kohm with 0.5 pF
XM3xp c3xp phi1 vxp vssa sg13_lv_nmos w=2u l=0.13u
XM3cp c3xp phi2 vcmi vssa sg13_lv_nmos w=2u l=0.13u
* Cf to vx (phise) and to vcmi (phi2), 2 um
XMfxp cfxp phise vxp vssa sg13_lv_nmos w=2u l=0.13u
XMfcp cfxp phi2 vcmi vssa sg13_lv_nmos w=2u l=0.13u
* reset: vx and eb to vcmi (init), 2 um
XMrxp vxp init vcmi vssa sg13_lv_nmos w=2u l=0.13u
XMrep ebp init vcmi vssa sg13_lv_nmos w=2u l=0.13u
* wire loads: from the extraction of the drawn core (th_core)
* ---------------- half n ----------------
XChn hbn an cap_cmim w=36.5u l=36.5u
XCen vxn ebn cap_cmim w=36.5u l=36.5u
XC3n c3xn vinp cap_cmim w=18.3u l=18.3u
XCfn cfxn cfan cap_cmim w=18.3u l=18.3u
XSinn vinn an phi1d phi1db vdda vssa th_net_bsw w=10u
XSoutn outn an phi2 phi2b vdda vssa th_net_bsw w=10u
XSfon outn cfan phise phiseb vdda vssa th_net_bsw w=4u
XSfin vinn cfan phi2 phi2b vdda vssa th_net_bsw w=4u
XMhn hbn phi1e vcmi vssa sg13_lv_nmos w=8u l=0.13u ng=2
XMen ebn phise vcmi vssa sg13_lv_nmos w=4u l=0.13u
XMsn hbn phi2 ebn vssa sg13_lv_nmos w=8u l=0.13u ng=2
XM3xn c3xn phi1 vxn vssa sg13_lv_nmos w=2u l=0.13u
XM3cn c3xn phi2 vcmi vssa sg13_lv_nmos w=2u l=0.13u
XMfxn cfxn phise vxn vssa sg13_lv_nmos w=2u l=0.13u
XMfcn cfxn phi2 vcmi vssa sg13_lv_nmos w=2u l=0.13u
XMrxn vxn init vcmi vssa sg13_lv_nmos w=2u l=0.13u
XMren ebn init vcmi vssa sg13_lv_nmos w=2u l=0.13u
* wire loads: from the extraction of the drawn core (th_core)
.ends th_net
