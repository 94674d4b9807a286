* ----------------------------------------------------------------------------
* cmfb.spice: switched-capacitor common-mode feedback of the OTA
* ----------------------------------------------------------------------------
* out CM = vcm + (cmfb - vbcm); refreshed every clock in track (c1, c2), static in settle
* and hold, preset by init; transmission gates (slow_cold mid-rail 181 kohm um, tables)
.subckt cmfb outp outn cmfb vcm vbcm c1 c1b c2 c2b init initb vdda vssa
* sense / hold capacitors, 0.3 pF = 14.1 x 14.1 um (cap_cmim, top plate first)
XCcp outp cmfb cap_cmim w=14.1u l=14.1u
XCcn outn cmfb cap_cmim w=14.1u l=14.1u
* refresh capacitors, 0.1 pF = 8.2 x 8.2 um; plates ap/bp, an/bn
XCsp ap bp cap_cmim w=8.2u l=8.2u
XCsn an bn cap_cmim w=8.2u l=8.2u
* c1: Cs to vcm / vbcm
XN1 ap c1 vcm vssa sg13_lv_nmos w=2u l=0.13u
XP1 ap c1b vcm vdda sg13_lv_pmos w=4u l=0.13u
XN2 bp c1 vbcm vssa sg13_lv_nmos w=2u l=0.13u
XP2 bp c1b vbcm vdda sg13_lv_pmos w=4u l=0.13u
XN3 an c1 vcm vssa sg13_lv_nmos w=2u l=0.13u
XP3 an c1b vcm vdda sg13_lv_pmos w=4u l=0.13u
XN4 bn c1 vbcm vssa sg13_lv_nmos w=2u l=0.13u
XP4 bn c1b vbcm vdda sg13_lv_pmos w=4u l=0.13u
* c2: Cs across Cc
XN5 ap c2 outp vssa sg13_lv_nmos w=2u l=0.13u
XP5 ap c2b outp vdda sg13_lv_pmos w=4u l=0.13u
XN6 bp c2 cmfb vssa sg13_lv_nmos w=2u l=0.13u
XP6 bp c2b cmfb vdda sg13_lv_pmos w=4u l=0.13u
XN7 an c2 outn vssa sg13_lv_nmos w=2u l=0.13u
XP7 an c2b outn vdda sg13_lv_pmos w=4u l=0.13u
XN8 bn c2 cmfb vssa sg13_lv_nmos w=2u l=0.13u
XP8 bn c2b cmfb vdda sg13_lv_pmos w=4u l=0.13u
* init preset: Cs to vcm / vbcm (as c1), cmfb to vbcm, outputs to vcm
XN9 ap init vcm vssa sg13_lv_nmos w=1u l=0.13u
XP9 ap initb vcm vdda sg13_lv_pmos w=2u l=0.13u
XN10 bp init vbcm vssa sg13_lv_nmos w=1u l=0.13u
XP10 bp initb vbcm vdda sg13_lv_pmos w=2u l=0.13u
XN11 an init vcm vssa sg13_lv_nmos w=1u l=0.13u
XP11 an initb vcm vdda sg13_lv_pmos w=2u l=0.13u
XN12 bn init vbcm vssa sg13_lv_nmos w=1u l=0.13u
XP12 bn initb vbcm vdda sg13_lv_pmos w=2u l=0.13u
XN13 cmfb init vbcm vssa sg13_lv_nmos w=2u l=0.13u
XP13 cmfb initb vbcm vdda sg13_lv_pmos w=4u l=0.13u
* output presets: 8 um TG, ~23 kohm at slow_cold mid-rail; in reset only, against the
* OTA's few-uA imbalance
XN14 outp init vcm vssa sg13_lv_nmos w=8u l=0.13u ng=2
XP14 outp initb vcm vdda sg13_lv_pmos w=16u l=0.13u ng=4
XN15 outn init vcm vssa sg13_lv_nmos w=8u l=0.13u ng=2
XP15 outn initb vcm vdda sg13_lv_pmos w=16u l=0.13u ng=4
* wire loads: from the extraction of the drawn core (th_core)
.ends cmfb
