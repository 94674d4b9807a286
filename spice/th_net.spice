* th_net: the predictive correlated-double-sampling network of the track-and-hold
* (MOSFET-Only Predictive Track and Hold Circuit, Sections 3.2.2-3.2.4; architecture
* "The predictive track-and-hold"). Half circuit p (n mirrors it, inputs swapped):
*   Ch (2 pF): plate a (signal) and plate hb; Ce (2 pF): vx and plate eb.
*   C3 (0.5 pF): opposite input (permanently) and plate c3x; Cf (0.5 pF): plates cfa, cfx.
*   track  (phi1, phi1d, phi1e, phise): a = vin (bootstrapped), hb = vcmi, eb = vcmi,
*          c3x = vx, Cf from vx to out: out follows vin (C3 from the opposite input).
*   sample : phi1e falls first: hb floats, Ch keeps vin - vcmi (bottom-plate sampling,
*          Section 3.2.4); phi1d opens the input 0.5 ns later.
*   settle (phise only; phi1, phi1d, phi1e low): Cf stays in feedback, C3 leaves vx, the
*          input is off: the OTA settles on frozen charge; phise falls at the start of
*          cycle 11 and stores the settled error vx - vcmi on Ce.
*   hold   (phi2): a = out (bootstrapped), hb = eb: Ch in series with Ce around the OTA,
*          out = vin + (vx_hold - vx_settle) = vin + (out_settle - out_hold)/A.
*          C3 (c3x = vcmi) and Cf (cfa = vin, cfx = vcmi) precharge for the next track.
*   reset  (init, with phi2 high): vx and eb tied to vcmi as well (DR-3); the bootstrap
*          caps of the track switches charge while their phases are low, those of the phi2
*          switches start themselves (Mch conducts while their gate is low).
* Ports phis/phisb: settle is phise high with phi1/phi1d/phi1e low, so this network uses
* no phis switch; the ports stay for the fixed port list (both only load the phase buffers'
* wiring). Port order fixed by the project's port list.
* On-resistance at slow_cold (ss, 1.08 V, -40 C): bootstrapped NMOS with vgs = 0.95 vdd:
* 1.13 kohm um at 0.3 V, 1.23 kohm um at 0.5 V, 1.39 kohm um at 0.8 V (DC deck
* build/scratch_th/ron.sp, run at slow_cold); the boosted gate here reaches ~0.85 vdd, so
* take ~1.4 kohm um mid-scale. Plain NMOS at 0.3 V, gate at vdd: 3.36 kohm um (tables,
* build/tables/summary.txt, slow_cold ron at 0.3 V).

* Clock-boosted bootstrapped NMOS switch (Mixed Signal Electronic Circuits, Lecture 4,
* bootstrapped switches): Cb charged to vdd while phi is low, put between src and the
* switch gate while phi is high: vgs ~ vdd Cb/(Cb + Cgate + Cpar) ~ 0.85 vdd at any src.
* src: the driving side (input source or OTA output); drn: the capacitor side.
* No device sees more than ~vdd across its gate oxide (Mpg2 keeps pg at src while on).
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
* Wire loads: from the extraction of the drawn core (th_core); no estimates here.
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
* Wire loads: from the extraction of the drawn core (th_core); no estimates here.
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
* Wire loads: from the extraction of the drawn core (th_core); no estimates here.
.ends th_net
