* ----------------------------------------------------------------------------
* th_core.spice: the drawn core of the track-and-hold, th_net, ota and cmfb in one layout
* ----------------------------------------------------------------------------
* leaves in spice/th_net.spice, spice/ota.spice, spice/cmfb.spice; a deck includes them too
* loop-break ports of the stability bench: *_net / *_cap network side, *_g the OTA's gates
.subckt th_core vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb
+ vxp_net vxp_g vxn_net vxn_g cmfb_cap cmfb_g vdda vssa
Xnet vinp vinn thp thn vxp_net vxn_net vcmi phi1 phi1b phi1e phi1eb phi1d phi1db phis phisb
+ phise phiseb phi2 phi2b init initb vdda vssa th_net
* inverting from each summing node: vxp drives the OTA's inn, vxn its inp (as in th)
Xota vxn_g vxp_g thp thn cmfb_g ib_ota vdda vssa ota
Xcm thp thn cmfb_cap vcm vbcm c1 c1b c2 c2b init initb vdda vssa cmfb
.ends th_core
