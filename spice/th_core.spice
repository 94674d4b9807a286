* th_core: the drawn core of the track-and-hold: th_net, ota and cmfb placed and wired in one
* layout (architecture, "Blocks, ports and budgets"; design review DR-13). Its ports are those
* of th, plus the loop-break ports of the stability bench, which th joins:
*   vxp_net / vxp_g   summing node p: network side (Ce, C3, Cf switches) / the OTA's gate (inn)
*   vxn_net / vxn_g   summing node n: network side / the OTA's gate (inp)
*   cmfb_cap / cmfb_g CMFB node: capacitor side (Cc, Cs switches, preset) / the OTA's Mcm gates
* The three leaf subcircuits stay in their own files (spice/th_net.spice, spice/ota.spice,
* spice/cmfb.spice); a deck includes them with this one. phis and phisb reach th_net's ports,
* which no device uses (see th_net).
.subckt th_core vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb
+ vxp_net vxp_g vxn_net vxn_g cmfb_cap cmfb_g vdda vssa
Xnet vinp vinn thp thn vxp_net vxn_net vcmi phi1 phi1b phi1e phi1eb phi1d phi1db phis phisb
+ phise phiseb phi2 phi2b init initb vdda vssa th_net
* inverting from each summing node: vxp drives the OTA's inn, vxn its inp (as in th)
Xota vxn_g vxp_g thp thn cmfb_g ib_ota vdda vssa ota
Xcm thp thn cmfb_cap vcm vbcm c1 c1b c2 c2b init initb vdda vssa cmfb
.ends th_core
