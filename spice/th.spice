* ----------------------------------------------------------------------------
* th.spice: the track-and-hold, the drawn core th_core with its loop-break ports joined
* ----------------------------------------------------------------------------
* not a listed cell: decks include it after th_core (schematic or extraction)
* thp - thn = A (vxn - vxp): vxp drives the OTA's inn, vxn its inp
.subckt th vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb vdda vssa
Xcore vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb
+ vxp vxp vxn vxn cmfb cmfb vdda vssa th_core
* output wiring from the core to the DAC's bottom-plate switches (estimate, outside the core)
Cpar_outp thp vssa 30f
Cpar_outn thn vssa 30f
.ends th
