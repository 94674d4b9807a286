* ----------------------------------------------------------------------------
* aub_sar.spice: the aub_predictive_sar macro, 10-bit 1 MS/s fully differential SAR ADC
* ----------------------------------------------------------------------------
* Parent level, not a listed cell: decks include it.
.subckt aub_sar vinp vinn vrefp vrefn vcm ibias clk rst_n test tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid test_dout err vdda vssa vddd vssd

* --- analog blocks ---
* vinp/vinn 1.0 Vpp differential at vcm; vrefp/vrefn 0.80 V / 0.30 V; ibias 10 uA in
Xbias ibias vcm ib_ota ib_pre vcmi vcmt vbcm vdda vssa bias
Xth vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb vdda vssa th
* comparator: preamp inp = dacn, inn = dacp, so q = 1 keeps the trial bit
Xdac thp thn dacp dacn vrefp vrefn vcm vcmt cp9_a cp8_a cp7_a cp6_a cp5_a cp4_a cp3_a cp2_a cp1_a cp0_a
+ cn9_a cn8_a cn7_a cn6_a cn5_a cn4_a cn3_a cn2_a cn1_a cn0_a samp sampb sampt samptb vdda vssa cdac
Xpre dacn dacp pop pon ib_pre vdda vssa preamp
Xlat pop pon strobe comp compb rdy vdda vssa latch
Xpg clk init_a track_a settle_a hold_a comp_en_a top_en_a
+ phi1 phi1b phi1e phi1eb phi1d phi1db phis phisb phise phiseb phi2 phi2b
+ c1 c1b c2 c2b samp sampb sampt samptb strobe strobeb init initb vdda vssa phasegen

* --- controller (rtl/sar_ctrl_cosim.sv) in d_cosim under Icarus ---
* one input vector, two output vectors: Icarus passes a port as one 32-bit word, 39 outputs = 26 + 13
* pins through one threshold (a band gives Verilog two edges, 0 -> X -> 1); comp and rdy,
* read at clock edges only, keep a band against the latch's slow crossings
Actl_pin [clk rst_n test tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0]
+ [z_clk z_rst_n z_test z_tc9 z_tc8 z_tc7 z_tc6 z_tc5 z_tc4 z_tc3 z_tc2 z_tc1 z_tc0] aub_sar_adc_pin
Actl_cmp [comp rdy] [z_comp z_rdy] aub_sar_adc_cmp
Actrl [z_clk z_rst_n z_comp z_rdy z_test z_tc9 z_tc8 z_tc7 z_tc6 z_tc5 z_tc4 z_tc3 z_tc2 z_tc1 z_tc0]
+ [z_track z_settle z_hold z_comp_en z_top_en z_init z_cp9 z_cp8 z_cp7 z_cp6 z_cp5 z_cp4 z_cp3 z_cp2 z_cp1 z_cp0
+ z_cn9 z_cn8 z_cn7 z_cn6 z_cn5 z_cn4 z_cn3 z_cn2 z_cn1 z_cn0
+ z_d9 z_d8 z_d7 z_d6 z_d5 z_d4 z_d3 z_d2 z_d1 z_d0 z_valid z_tdout z_err] aub_sar_ctrl
Actl_out [z_track z_settle z_hold z_comp_en z_top_en z_init z_cp9 z_cp8 z_cp7 z_cp6 z_cp5 z_cp4 z_cp3
+ z_cp2 z_cp1 z_cp0 z_cn9 z_cn8 z_cn7 z_cn6 z_cn5 z_cn4 z_cn3 z_cn2 z_cn1 z_cn0 z_d9 z_d8 z_d7
+ z_d6 z_d5 z_d4 z_d3 z_d2 z_d1 z_d0 z_valid z_tdout z_err]
+ [a_track a_settle a_hold a_comp_en a_top_en a_init a_cp9 a_cp8 a_cp7 a_cp6 a_cp5 a_cp4 a_cp3
+ a_cp2 a_cp1 a_cp0 a_cn9 a_cn8 a_cn7 a_cn6 a_cn5 a_cn4 a_cn3 a_cn2 a_cn1 a_cn0 a_d9 a_d8 a_d7
+ a_d6 a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_valid a_tdout a_err] aub_sar_dac

* --- output buffers, sg13g2_buf_2 on vddd/vssd ---
XB_track track_a a_track vddd vssd sg13g2_buf_2
XB_settle settle_a a_settle vddd vssd sg13g2_buf_2
XB_hold hold_a a_hold vddd vssd sg13g2_buf_2
XB_comp_en comp_en_a a_comp_en vddd vssd sg13g2_buf_2
XB_top_en top_en_a a_top_en vddd vssd sg13g2_buf_2
XB_init init_a a_init vddd vssd sg13g2_buf_2
XB_cp9 cp9_a a_cp9 vddd vssd sg13g2_buf_2
XB_cp8 cp8_a a_cp8 vddd vssd sg13g2_buf_2
XB_cp7 cp7_a a_cp7 vddd vssd sg13g2_buf_2
XB_cp6 cp6_a a_cp6 vddd vssd sg13g2_buf_2
XB_cp5 cp5_a a_cp5 vddd vssd sg13g2_buf_2
XB_cp4 cp4_a a_cp4 vddd vssd sg13g2_buf_2
XB_cp3 cp3_a a_cp3 vddd vssd sg13g2_buf_2
XB_cp2 cp2_a a_cp2 vddd vssd sg13g2_buf_2
XB_cp1 cp1_a a_cp1 vddd vssd sg13g2_buf_2
XB_cp0 cp0_a a_cp0 vddd vssd sg13g2_buf_2
XB_cn9 cn9_a a_cn9 vddd vssd sg13g2_buf_2
XB_cn8 cn8_a a_cn8 vddd vssd sg13g2_buf_2
XB_cn7 cn7_a a_cn7 vddd vssd sg13g2_buf_2
XB_cn6 cn6_a a_cn6 vddd vssd sg13g2_buf_2
XB_cn5 cn5_a a_cn5 vddd vssd sg13g2_buf_2
XB_cn4 cn4_a a_cn4 vddd vssd sg13g2_buf_2
XB_cn3 cn3_a a_cn3 vddd vssd sg13g2_buf_2
XB_cn2 cn2_a a_cn2 vddd vssd sg13g2_buf_2
XB_cn1 cn1_a a_cn1 vddd vssd sg13g2_buf_2
XB_cn0 cn0_a a_cn0 vddd vssd sg13g2_buf_2
* d9..d0, valid: result, registered 14 cycles after its sampling edge
XB_d0 d0 a_d0 vddd vssd sg13g2_buf_2
XB_d1 d1 a_d1 vddd vssd sg13g2_buf_2
XB_d2 d2 a_d2 vddd vssd sg13g2_buf_2
XB_d3 d3 a_d3 vddd vssd sg13g2_buf_2
XB_d4 d4 a_d4 vddd vssd sg13g2_buf_2
XB_d5 d5 a_d5 vddd vssd sg13g2_buf_2
XB_d6 d6 a_d6 vddd vssd sg13g2_buf_2
XB_d7 d7 a_d7 vddd vssd sg13g2_buf_2
XB_d8 d8 a_d8 vddd vssd sg13g2_buf_2
XB_d9 d9 a_d9 vddd vssd sg13g2_buf_2
XB_valid valid a_valid vddd vssd sg13g2_buf_2
* test_dout: each decision in test mode, else 0; err: 1 once a decision registered unresolved, until reset
XB_tdout test_dout a_tdout vddd vssd sg13g2_buf_2
XB_err err a_err vddd vssd sg13g2_buf_2
.ends aub_sar

* bridge delays 10 ps (XSPICE default 1 ns would shift every edge)
.model aub_sar_adc_pin adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model aub_sar_adc_cmp adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model aub_sar_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model aub_sar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"]
