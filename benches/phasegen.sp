* ----------------------------------------------------------------------------
* phasegen.sp: edge order, non-overlap gaps and supply current of the phase generator
* ----------------------------------------------------------------------------
* ideal clock and frame enables (0.3 ns after their edge, 0.1 ns edges), each output loaded
* as in the macro; one reset frame, two frames, a cycle of a third; times at vdd/2, frame 2 measured
.include ../spice/phasegen.spice

.param T=71.428n td=0.3n tr=0.1n
.param t0={14*T}
.param f2={t0+14*T}
.param f3={t0+28*T}

* the supply ramps from 0 in 10 ns, so the operating point is the trivial one (at
* slow_cold the operating point of the powered gates with feedback did not converge)
vdd vdda 0 pwl(0 0 10n {vdd})
vss vssa 0 0

vclk clk 0 pulse(0 {vdd} 0 50p 50p {T/2-50p} {T})
vrst rst 0 pwl(0 0 10n {vdd} {t0+td} {vdd} {t0+td+tr} 0)
vtrk track 0 pulse(0 {vdd} {t0+td} {tr} {tr} {10*T-tr} {14*T})
vstl settle 0 pulse(0 {vdd} {t0+10*T+td} {tr} {tr} {T-tr} {14*T})
vcen comp_en 0 pulse(0 {vdd} {t0+td} {tr} {tr} {10*T-tr} {14*T})
vten top_en 0 pulse(0 {vdd} {t0+10.5*T+td} {tr} {tr} {3*T-tr} {14*T})
* hold = not (track or settle); high in the reset frame
bhld hold 0 v = max(0, v(vdda) - v(track) - v(settle))

xpg clk rst track settle hold comp_en top_en
+ phi1 phi1b phi1e phi1eb phi1d phi1db phis phisb phise phiseb phi2 phi2b
+ c1 c1b c2 c2b samp sampb sampt samptb strobe strobeb init initb vdda vssa phasegen

* loads as in the macro (also the model bench's clock-to-phi1e run)
.include phasegen_loads.inc

.option method=gear reltol=1e-4
.tran 50p {f3+1.5*T}
.save v(clk) v(phi1) v(phi1e) v(phi1d) v(phi1db) v(phis) v(phise) v(phiseb) v(phi2) v(phi2b) v(c1) v(c1b)
+ v(c2) v(c2b) v(samp) v(sampb) v(sampt) v(strobe) v(init) v(initb) i(vdd)

* --- start of cycle 10 of frame 2: the sampling instant ---
.meas tran clk_to_phi1e trig v(clk) val={vdd/2} rise=1 td={f2+10*T-1n} targ v(phi1e) val={vdd/2} fall=1 td={f2+10*T-1n}
.meas tran g_1e_1d trig v(phi1e) val={vdd/2} fall=1 td={f2+10*T-1n} targ v(phi1d) val={vdd/2} fall=1 td={f2+10*T-1n}
.meas tran g_1d_1 trig v(phi1d) val={vdd/2} fall=1 td={f2+10*T-1n} targ v(phi1) val={vdd/2} fall=1 td={f2+10*T-1n}
.meas tran g_1_s trig v(phi1) val={vdd/2} fall=1 td={f2+10*T-1n} targ v(phis) val={vdd/2} rise=1 td={f2+10*T-1n}
* --- start of cycle 11 ---
.meas tran g_se_s trig v(phise) val={vdd/2} fall=1 td={f2+11*T-1n} targ v(phis) val={vdd/2} fall=1 td={f2+11*T-1n}
.meas tran g_s_2 trig v(phis) val={vdd/2} fall=1 td={f2+11*T-1n} targ v(phi2) val={vdd/2} rise=1 td={f2+11*T-1n}
.meas tran g_sb_sa trig v(sampb) val={vdd/2} fall=1 td={f2+11*T-1n} targ v(samp) val={vdd/2} rise=1 td={f2+11*T-1n}
* --- falling edge inside cycle 13, then start of cycle 0 of frame 3 ---
.meas tran g_st_sa trig v(sampt) val={vdd/2} fall=1 td={f2+13*T} targ v(samp) val={vdd/2} fall=1 td={f2+13*T}
.meas tran g_sa_sb trig v(samp) val={vdd/2} fall=1 td={f3-1n} targ v(sampb) val={vdd/2} rise=1 td={f3-1n}
.meas tran g_2_1e trig v(phi2) val={vdd/2} fall=1 td={f3-1n} targ v(phi1e) val={vdd/2} rise=1 td={f3-1n}
.meas tran g_2_se trig v(phi2) val={vdd/2} fall=1 td={f3-1n} targ v(phise) val={vdd/2} rise=1 td={f3-1n}
.meas tran g_2_1 trig v(phi2) val={vdd/2} fall=1 td={f3-1n} targ v(phi1) val={vdd/2} rise=1 td={f3-1n}
* --- CMFB clocks in cycle 5 of frame 2 (both gaps), and runts where they must be low ---
.meas tran g_c1_c2 trig v(c1) val={vdd/2} fall=1 td={f2+5*T} targ v(c2) val={vdd/2} rise=1 td={f2+5*T}
.meas tran g_c2_c1 trig v(c2) val={vdd/2} fall=1 td={f2+5*T} targ v(c1) val={vdd/2} rise=1 td={f2+5*T}
.meas tran c_peak_settle_v max v(c1) from={f2+10*T} to={f2+11*T}
.meas tran c2_peak_settle_v max v(c2) from={f2+10*T+3n} to={f2+11*T}
.meas tran c_peak_hold_v max v(c1) from={f2+11*T} to={f3}
.meas tran c_peak_reset_v max v(c1) from=20n to={t0}
* --- bootstrap phases: the discharge phase falls before the charge phase rises, and rises after it falls ---
.meas tran b_1db_1d trig v(phi1db) val={vdd/2} fall=1 td={f3-1n} targ v(phi1d) val={vdd/2} rise=1 td={f3-1n}
.meas tran b_1d_1db trig v(phi1d) val={vdd/2} fall=1 td={f2+10*T-1n} targ v(phi1db) val={vdd/2} rise=1 td={f2+10*T-1n}
.meas tran b_seb_se trig v(phiseb) val={vdd/2} fall=1 td={f3-1n} targ v(phise) val={vdd/2} rise=1 td={f3-1n}
.meas tran b_se_seb trig v(phise) val={vdd/2} fall=1 td={f2+11*T-1n} targ v(phiseb) val={vdd/2} rise=1 td={f2+11*T-1n}
.meas tran b_2b_2 trig v(phi2b) val={vdd/2} fall=1 td={f2+11*T-1n} targ v(phi2) val={vdd/2} rise=1 td={f2+11*T-1n}
.meas tran b_2_2b trig v(phi2) val={vdd/2} fall=1 td={f3-1n} targ v(phi2b) val={vdd/2} rise=1 td={f3-1n}
* --- output edge into its load (phi1e, 10 to 90 %) ---
.meas tran phi1e_fall trig v(phi1e) val={0.9*vdd} fall=1 td={f2+10*T-1n} targ v(phi1e) val={0.1*vdd} fall=1 td={f2+10*T-1n}
* --- supply current over frames 1 and 2 ---
.meas tran idd avg i(vdd) from={t0} to={f3}

.meas tran clk_to_phi1e_ns param='clk_to_phi1e*1e9'
.meas tran gap_phi1e_phi1d_ns param='g_1e_1d*1e9'
.meas tran gap_phi1d_phi1_ns param='g_1d_1*1e9'
.meas tran gap_phi1d_phis_ns param='g_1_s*1e9'
.meas tran gap_phise_phis_ns param='g_se_s*1e9'
.meas tran gap_phis_phi2_ns param='g_s_2*1e9'
.meas tran gap_phi2_phi1_ns param='min(min(g_2_1e, g_2_se), g_2_1)*1e9'
.meas tran gap_phi2_phi1only_ns param='g_2_1*1e9'
.meas tran gap_c1_c2_ns param='min(g_c1_c2, g_c2_c1)*1e9'
.meas tran gap_samp_sampb_ns param='min(g_sb_sa, g_sa_sb)*1e9'
.meas tran gap_sampt_samp_ns param='g_st_sa*1e9'
.meas tran gap_boot_ns param='min(min(min(b_1db_1d, b_1d_1db), min(b_seb_se, b_se_seb)), min(b_2b_2, b_2_2b))*1e9'
.meas tran phi1e_fall_ns param='phi1e_fall*1e9'
.meas tran supply_ua param='-idd*1e6'
.end
