* stability: OTA loop gain in the track and hold configurations of th_net,
* differential and common mode (Middlebrook's double injection, as Tian's method: a
* 0-V probe with a voltage run and a current run, T = (Tv Ti - 1) / (Tv + Ti + 2)).
* Two copies of the T/H core, one per configuration, each with its own bias block:
*   track: Cf (0.5 pF) from out to vx through its phise switches, C3 (0.5 pF) from vx to
*          the opposite input (DC at vcm), Ce (2 pF) from vx to vcmi through its phise switch;
*   hold:  out -> output switch -> Ch (2 pF) -> hb-eb switch -> Ce (2 pF) -> vx.
* Switches are their on-state transistors: bootstrapped NMOS with the gate at
* source + 0.85 vdd (the boosted level of th_net_bsw), plain NMOS with the gate at vdd.
* Load 0.8 pF per side (the DAC) in both, as in th_tran. CMFB: the real cmfb block with
* c1 = c2 = init = 0 (refresh modelled as its hold state: Cc connected, Cs floating).
* Floating nodes get DC-only paths of 1 Mohm, DR-2 (their impedance is 3-4 % of Cf's at the
* track crossover, ~11 MHz, and below 1 % of the capacitors' at the others). 1 Tohm is too
* weak here: nA of leakage into the vx and cmfb islands then set the operating point (vx at
* 0.76 V and outputs railed at typ with 1 Tohm; 1 Gohm railed them at fast_hot; 10 Mohm
* left slow_cold without an operating point). 1 Mohm against 10 Mohm at typ moved the track
* margin by 1.3 deg and the others by < 0.3 deg (docs/failures_th.md):
*   vx  -> vcmi + (own out - other out)/2: sets the DC operating point as the capacitive
*          feedback does (vx at vcmi, outputs at their CM) without acting at the sweep;
*   hb-eb (hold) -> vcmi; cmfb -> out CM - vcm + vbcm (the SC CMFB's steady state);
*   the cmfb's Cs plates (ap, an -> vcm; bp, bn -> vbcm: the levels c1 gives them), reached
*          by their hierarchical names (xct.ap ...). With c1 = c2 = init = 0 their only DC
*          path is the leakage of three off transmission gates, ~1e-12 S a plate at slow_cold
*          (~1e-11 typ, ~1e-9 slow_hot), and there the Newton iteration did not converge:
*          gmin stepping reached 1e-12 and failed as gmin was removed, source stepping
*          stalled at 4.9 %, and the transient op took ~5 min an analysis (Design failures,
*          "stability at slow_cold"). They hang on off switches, outside the loops.
* An open-loop OTA copy (ideal DC CM loop, 1.5 pF per side) gives dc_gain_db and gbw_mhz.
* Prints pm_track_deg, pm_hold_deg, cm_pm_track_deg, cm_pm_hold_deg, ugf_*_mhz, dc_gain_db,
* gbw_mhz, and the OTA operating point of each configuration (output CM, cmfb, vx, folding
* node and load drain levels, supply current of the OTA).
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.param boost={0.85*vdd}
vvcm vcm 0 0.55
vdd vdda 0 {vdd}
vlo lo 0 0
* ---------------------------------------------------------------- track
iint 0 ibias_t 10u
vpret ib_pre_t vdda 0
xbt ibias_t vcm ib_ota_t ib_pre_t vcmi_t vcmt_t vbcm_t vdda 0 bias
vddot vddo_t 0 {vdd}
xot gn_t gp_t outp_t outn_t ocm_t ib_ota_t vddo_t 0 ota
xct outp_t outn_t ncm_t vcm vbcm_t lo vdda lo vdda lo vdda vdda 0 cmfb
cdpt outp_t 0 0.8p
cdnt outn_t 0 0.8p
* probes: differential at the OTA inputs (y = gate side, x = network side), CM at cmfb
vppt gp_t vxp_t dc 0 ac 0
vpnt gn_t vxn_t dc 0 ac 0
izpt 0 gp_t dc 0 ac 0
iznt 0 gn_t dc 0 ac 0
vpct ocm_t ncm_t dc 0 ac 0
izct 0 ocm_t dc 0 ac 0
* half p: Cf with its phise switches, C3 with its phi1 switch, Ce with its phise switch
XCfpt cfxp_t cfap_t cap_cmim w=18.3u l=18.3u
egfpt gfp_t 0 vol='v(outp_t)+boost'
XSfpt cfap_t gfp_t outp_t 0 sg13_lv_nmos w=4u l=0.13u
XMfxpt cfxp_t vdda vxp_t 0 sg13_lv_nmos w=2u l=0.13u
XC3pt c3xp_t vcm cap_cmim w=18.3u l=18.3u
XM3pt c3xp_t vdda vxp_t 0 sg13_lv_nmos w=2u l=0.13u
XCept vxp_t ebp_t cap_cmim w=36.5u l=36.5u
XMept ebp_t vdda vcmi_t 0 sg13_lv_nmos w=4u l=0.13u
* half n
XCfnt cfxn_t cfan_t cap_cmim w=18.3u l=18.3u
egfnt gfn_t 0 vol='v(outn_t)+boost'
XSfnt cfan_t gfn_t outn_t 0 sg13_lv_nmos w=4u l=0.13u
XMfxnt cfxn_t vdda vxn_t 0 sg13_lv_nmos w=2u l=0.13u
XC3nt c3xn_t vcm cap_cmim w=18.3u l=18.3u
XM3nt c3xn_t vdda vxn_t 0 sg13_lv_nmos w=2u l=0.13u
XCent vxn_t ebn_t cap_cmim w=36.5u l=36.5u
XMent ebn_t vdda vcmi_t 0 sg13_lv_nmos w=4u l=0.13u
* DC-only paths
exdpt xdp_t 0 vol='v(vcmi_t)+(v(outp_t)-v(outn_t))/2'
exdnt xdn_t 0 vol='v(vcmi_t)-(v(outp_t)-v(outn_t))/2'
rxdpt vxp_t xdp_t 1e6
rxdnt vxn_t xdn_t 1e6
ecdt cdc_t 0 vol='(v(outp_t)+v(outn_t))/2-0.55+v(vbcm_t)'
rcdt ncm_t cdc_t 1e6
rsapt xct.ap vcm 1e6
rsant xct.an vcm 1e6
rsbpt xct.bp vbcm_t 1e6
rsbnt xct.bn vbcm_t 1e6
* ---------------------------------------------------------------- hold
iinh 0 ibias_h 10u
vpreh ib_pre_h vdda 0
xbh ibias_h vcm ib_ota_h ib_pre_h vcmi_h vcmt_h vbcm_h vdda 0 bias
vddoh vddo_h 0 {vdd}
xoh gn_h gp_h outp_h outn_h ocm_h ib_ota_h vddo_h 0 ota
xch outp_h outn_h ncm_h vcm vbcm_h lo vdda lo vdda lo vdda vdda 0 cmfb
cdph outp_h 0 0.8p
cdnh outn_h 0 0.8p
vpph gp_h vxp_h dc 0 ac 0
vpnh gn_h vxn_h dc 0 ac 0
izph 0 gp_h dc 0 ac 0
iznh 0 gn_h dc 0 ac 0
vpch ocm_h ncm_h dc 0 ac 0
izch 0 ocm_h dc 0 ac 0
* half p: output switch (phi2, bootstrapped 10 um), Ch, hb-eb switch (phi2, 8 um), Ce
egop gop_h 0 vol='v(outp_h)+boost'
XSoph ap_h gop_h outp_h 0 sg13_lv_nmos w=10u l=0.13u
XChph hbp_h ap_h cap_cmim w=36.5u l=36.5u
XMsph hbp_h vdda ebp_h 0 sg13_lv_nmos w=8u l=0.13u ng=2
XCeph vxp_h ebp_h cap_cmim w=36.5u l=36.5u
* half n
egon gon_h 0 vol='v(outn_h)+boost'
XSonh an_h gon_h outn_h 0 sg13_lv_nmos w=10u l=0.13u
XChnh hbn_h an_h cap_cmim w=36.5u l=36.5u
XMsnh hbn_h vdda ebn_h 0 sg13_lv_nmos w=8u l=0.13u ng=2
XCenh vxn_h ebn_h cap_cmim w=36.5u l=36.5u
* DC-only paths
exdph xdp_h 0 vol='v(vcmi_h)+(v(outp_h)-v(outn_h))/2'
exdnh xdn_h 0 vol='v(vcmi_h)-(v(outp_h)-v(outn_h))/2'
rxdph vxp_h xdp_h 1e6
rxdnh vxn_h xdn_h 1e6
rbph hbp_h vcmi_h 1e6
rbnh hbn_h vcmi_h 1e6
ecdh cdc_h 0 vol='(v(outp_h)+v(outn_h))/2-0.55+v(vbcm_h)'
rcdh ncm_h cdc_h 1e6
rsaph xch.ap vcm 1e6
rsanh xch.an vcm 1e6
rsbph xch.bp vbcm_h 1e6
rsbnh xch.bn vbcm_h 1e6
* ---------------------------------------------------------------- open loop, 1.5 pF
iino 0 ibias_o 10u
vpreo ib_pre_o vdda 0
xbo ibias_o vcm ib_ota_o ib_pre_o vcmi_o vcmt_o vbcm_o vdda 0 bias
vipo inp_o vcmi_o dc 0 ac 0.5
vino inn_o vcmi_o dc 0 ac -0.5
xoo inp_o inn_o outp_o outn_o cmfb_o ib_ota_o vdda 0 ota
ecmo cmfb_o 0 vol='v(vbcm_o)+20*((v(outp_o)+v(outn_o))/2-0.55)'
clpo outp_o 0 1.5p
clno outn_o 0 1.5p
.nodeset v(outp_t)=0.55 v(outn_t)=0.55 v(outp_h)=0.55 v(outn_h)=0.55 v(outp_o)=0.55 v(outn_o)=0.55
.nodeset v(vxp_t)=0.3 v(vxn_t)=0.3 v(vxp_h)=0.3 v(vxn_h)=0.3 v(ncm_t)=0.35 v(ncm_h)=0.35
* the 10 uA of each bias block's input: from the all-zero start its only path is off
* (cascode and mirror), and the first Newton step put the rppd Rsb past its vmax (NaN at
* ibias, then gmin stepping for every analysis): 0.6 V is about Vgs(Mn0) + 10 uA x Rsb
* (0.47 V fast_hot to 0.63 V slow_cold).
* From there the plain Newton iteration converges in 150-200 iterations at slow_cold, past
* the default limit of 100 (itl1).
.nodeset v(ibias_t)=0.6 v(ibias_h)=0.6 v(ibias_o)=0.6
.option itl1=500
.control
op
* a failed operating point silently becomes a transient one: judge it, and without a
* valid one print no margin (the rows then fail as unmeasured)
let opdev = abs((v(outp_t)+v(outn_t))/2-0.55) + abs((v(outp_h)+v(outn_h))/2-0.55)
if opdev > 0.1
  echo "stability: operating point off (output CM), no margins printed"
  quit 1
end
let ocm_track_v = (v(outp_t)+v(outn_t))/2
let ocm_hold_v = (v(outp_h)+v(outn_h))/2
let cmfb_track_v = v(ncm_t)
let cmfb_hold_v = v(ncm_h)
let vx_track_v = v(vxp_t)
let vx_hold_v = v(vxp_h)
let vcmi_v = v(vcmi_t)
let fold_vds_track_v = v(xot.f1)
let load_vsd_track_v = v(vdda) - v(xot.p1)
let tail_vsd_track_v = v(vdda) - v(xot.tail)
let i_ota_track_ua = -i(vddot)*1e6
let i_ota_hold_ua = -i(vddoh)*1e6
echo "ocm_track_v = $&ocm_track_v"
echo "ocm_hold_v = $&ocm_hold_v"
echo "cmfb_track_v = $&cmfb_track_v"
echo "cmfb_hold_v = $&cmfb_hold_v"
echo "vx_track_v = $&vx_track_v"
echo "vx_hold_v = $&vx_hold_v"
echo "vcmi_v = $&vcmi_v"
echo "fold_vds_track_v = $&fold_vds_track_v"
echo "load_vsd_track_v = $&load_vsd_track_v"
echo "tail_vsd_track_v = $&tail_vsd_track_v"
echo "i_ota_track_ua = $&i_ota_track_ua"
echo "i_ota_hold_ua = $&i_ota_hold_ua"
* run 1: differential voltage injection (0.5 V on each side, opposite)
alter @vppt[acmag] = 0.5
alter @vpnt[acmag] = -0.5
alter @vpph[acmag] = 0.5
alter @vpnh[acmag] = -0.5
ac dec 40 1k 3g
let tv_t = -(v(vxp_t)-v(vxn_t))/(v(gp_t)-v(gn_t))
let tv_h = -(v(vxp_h)-v(vxn_h))/(v(gp_h)-v(gn_h))
let gol = db(v(outp_o)-v(outn_o))
meas ac dc_gain_db find gol at=1k
meas ac gbw_hz when gol=0 fall=1
let gbw_mhz = gbw_hz/1e6
* run 2: differential current injection
alter @vppt[acmag] = 0
alter @vpnt[acmag] = 0
alter @vpph[acmag] = 0
alter @vpnh[acmag] = 0
alter @izpt[acmag] = 0.5
alter @iznt[acmag] = -0.5
alter @izph[acmag] = 0.5
alter @iznh[acmag] = -0.5
ac dec 40 1k 3g
let ipd_t = -(i(vppt)-i(vpnt))
let ti_t = -ipd_t/(1+ipd_t)
let ipd_h = -(i(vpph)-i(vpnh))
let ti_h = -ipd_h/(1+ipd_h)
let tt_t = (ac1.tv_t*ti_t - 1)/(ac1.tv_t + ti_t + 2)
let tt_h = (ac1.tv_h*ti_h - 1)/(ac1.tv_h + ti_h + 2)
let tdb_t = db(tt_t)
let tdb_h = db(tt_h)
let tph_t = 180/pi*cph(tt_t)
let tph_h = 180/pi*cph(tt_h)
meas ac ugf_t when tdb_t=0 fall=1
meas ac ph_t find tph_t at=ugf_t
meas ac ugf_h when tdb_h=0 fall=1
meas ac ph_h find tph_h at=ugf_h
let pm_track_deg = 180 + ph_t
let pm_hold_deg = 180 + ph_h
let ugf_track_mhz = ugf_t/1e6
let ugf_hold_mhz = ugf_h/1e6
* run 3: common-mode voltage injection at the cmfb node
alter @izpt[acmag] = 0
alter @iznt[acmag] = 0
alter @izph[acmag] = 0
alter @iznh[acmag] = 0
alter @vpct[acmag] = 1
alter @vpch[acmag] = 1
ac dec 40 1k 3g
let cv_t = -v(ncm_t)/v(ocm_t)
let cv_h = -v(ncm_h)/v(ocm_h)
* run 4: common-mode current injection
alter @vpct[acmag] = 0
alter @vpch[acmag] = 0
alter @izct[acmag] = 1
alter @izch[acmag] = 1
ac dec 40 1k 3g
let ipc_t = -i(vpct)
let ci_t = -ipc_t/(1+ipc_t)
let ipc_h = -i(vpch)
let ci_h = -ipc_h/(1+ipc_h)
let ct_t = (ac3.cv_t*ci_t - 1)/(ac3.cv_t + ci_t + 2)
let ct_h = (ac3.cv_h*ci_h - 1)/(ac3.cv_h + ci_h + 2)
let cdb_t = db(ct_t)
let cdb_h = db(ct_h)
let cph_t = 180/pi*cph(ct_t)
let cph_h = 180/pi*cph(ct_h)
meas ac cugf_t when cdb_t=0 fall=1
meas ac cph_tv find cph_t at=cugf_t
meas ac cugf_h when cdb_h=0 fall=1
meas ac cph_hv find cph_h at=cugf_h
let cm_pm_track_deg = 180 + cph_tv
let cm_pm_hold_deg = 180 + cph_hv
let ugf_cm_track_mhz = cugf_t/1e6
let ugf_cm_hold_mhz = cugf_h/1e6
echo "dc_gain_db = $&ac1.dc_gain_db"
echo "gbw_mhz = $&ac1.gbw_mhz"
echo "pm_track_deg = $&ac2.pm_track_deg"
echo "pm_hold_deg = $&ac2.pm_hold_deg"
echo "ugf_track_mhz = $&ac2.ugf_track_mhz"
echo "ugf_hold_mhz = $&ac2.ugf_hold_mhz"
echo "cm_pm_track_deg = $&cm_pm_track_deg"
echo "cm_pm_hold_deg = $&cm_pm_hold_deg"
echo "ugf_cm_track_mhz = $&ugf_cm_track_mhz"
echo "ugf_cm_hold_mhz = $&ugf_cm_hold_mhz"
.endc
.end
