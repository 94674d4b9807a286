* ----------------------------------------------------------------------------
* boot_stress.sp: voltage stress on every bootstrap device over a frame
* ----------------------------------------------------------------------------
* th_core (its extraction), the DAC and the bias block, every phase from phasegen; the
* controller's frame enables ideal, as in the phasegen bench; full-scale DC input (vinp at the
* top of its range, vinn at the bottom) with the code that balances it; reset for 4 T, one
* frame, the start of the next. The post (benches/boot_stress.py) takes each bootstrap's
* devices from the netlist and prints the largest voltage across any two of their terminals.
.include ../spice/th.spice

.param T=71.4286n td=0.3n tr=0.1n
.param t0={4*T}
.param f2={t0+14*T}
.param tend={f2+2*T}

* supply ramp from 0 (trivial operating point, as in the phasegen bench)
vdd vdda 0 pwl(0 0 10n {vdd})
vss vssa 0 0

* --- references, common mode and input, as the macro's fixture ---
vrp vrp_s 0 0.80
rrp vrp_s vrefp 5
vrn vrn_s 0 0.30
rrn vrn_s vrefn 5
vcm vcm_s 0 0.55
rcm vcm_s vcm 5
iib 0 ibias 10u
vsp vsrcp 0 0.80
vsn vsrcn 0 0.30
rip vsrcp vinp 50
rin vsrcn vinn 50

* --- frame enables: reset to t0, then track 10 T, settle 1 T, hold 3 T ---
vclk clk 0 pulse(0 {vdd} 0 50p 50p {T/2-50p} {T})
vrst rst 0 pwl(0 0 10n {vdd} {t0+td} {vdd} {t0+td+tr} 0)
vtrk track 0 pulse(0 {vdd} {t0+td} {tr} {tr} {10*T-tr} {14*T})
vstl settle 0 pulse(0 {vdd} {t0+10*T+td} {tr} {tr} {T-tr} {14*T})
vcen comp_en 0 pulse(0 {vdd} {t0+td} {tr} {tr} {10*T-tr} {14*T})
vten top_en 0 pulse(0 {vdd} {t0+10.5*T+td} {tr} {tr} {3*T-tr} {14*T})
* hold = not (track or settle); high in reset
bhld hold 0 v = max(0, v(vdda) - v(track) - v(settle))
* code 1023 on the p side, 0 on the n side: the DAC balances the full-scale input
vone one 0 pwl(0 0 10n {vdd})

* --- the blocks, wired as in aub_sar ---
xbias ibias vcm ib_ota ib_pre vcmi vcmt vbcm vdda vssa bias
xth vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb vdda vssa th
xdac thp thn dacp dacn vrefp vrefn vcm vcmt one one one one one one one one one one
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa samp sampb sampt samptb vdda vssa cdac
xpg clk rst track settle hold comp_en top_en
+ phi1 phi1b phi1e phi1eb phi1d phi1db phis phisb phise phiseb phi2 phi2b
+ c1 c1b c2 c2b samp sampb sampt samptb strobe strobeb init initb vdda vssa phasegen
* the latch's clock inverter on strobe
xmsn strobeb_l strobe vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xmsp strobeb_l strobe vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* --- bootstrap nets (th_core's extraction keeps th_net's names as xnet_<switch>_<net>) ---
.save v(vinp) v(vinn) v(thp) v(thn) v(vdda) v(vssa)
+ v(xth.xcore.xnet_ap) v(xth.xcore.xnet_an) v(xth.xcore.xnet_cfap) v(xth.xcore.xnet_cfan)
+ v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phise) v(phiseb) v(samp) v(sampb)
.save v(xth.xcore.xnet_xsinp_ct) v(xth.xcore.xnet_xsinp_cb) v(xth.xcore.xnet_xsinp_g) v(xth.xcore.xnet_xsinp_pg) v(xth.xcore.xnet_xsinp_gm)
+ v(xth.xcore.xnet_xsinn_ct) v(xth.xcore.xnet_xsinn_cb) v(xth.xcore.xnet_xsinn_g) v(xth.xcore.xnet_xsinn_pg) v(xth.xcore.xnet_xsinn_gm)
+ v(xth.xcore.xnet_xsoutp_ct) v(xth.xcore.xnet_xsoutp_cb) v(xth.xcore.xnet_xsoutp_g) v(xth.xcore.xnet_xsoutp_pg) v(xth.xcore.xnet_xsoutp_gm)
+ v(xth.xcore.xnet_xsoutn_ct) v(xth.xcore.xnet_xsoutn_cb) v(xth.xcore.xnet_xsoutn_g) v(xth.xcore.xnet_xsoutn_pg) v(xth.xcore.xnet_xsoutn_gm)
+ v(xth.xcore.xnet_xsfop_ct) v(xth.xcore.xnet_xsfop_cb) v(xth.xcore.xnet_xsfop_g) v(xth.xcore.xnet_xsfop_pg) v(xth.xcore.xnet_xsfop_gm)
+ v(xth.xcore.xnet_xsfon_ct) v(xth.xcore.xnet_xsfon_cb) v(xth.xcore.xnet_xsfon_g) v(xth.xcore.xnet_xsfon_pg) v(xth.xcore.xnet_xsfon_gm)
+ v(xth.xcore.xnet_xsfip_ct) v(xth.xcore.xnet_xsfip_cb) v(xth.xcore.xnet_xsfip_g) v(xth.xcore.xnet_xsfip_pg) v(xth.xcore.xnet_xsfip_gm)
+ v(xth.xcore.xnet_xsfin_ct) v(xth.xcore.xnet_xsfin_cb) v(xth.xcore.xnet_xsfin_g) v(xth.xcore.xnet_xsfin_pg) v(xth.xcore.xnet_xsfin_gm)
* the DAC's bootstraps, their discharge net dis and the dummy units' bottom plates
.save v(xdac.xp.cbp) v(xdac.xp.cbm) v(xdac.xp.g) v(xdac.xp.gp) v(xdac.xp.gk) v(xdac.dis)
+ v(xdac.xp.bot9) v(xdac.xp.bot8) v(xdac.xp.bot7) v(xdac.xp.bot6) v(xdac.xp.bot5) v(xdac.xp.bot4)
+ v(xdac.xp.bot3) v(xdac.xp.bot2) v(xdac.xp.bot1) v(xdac.xp.bot0)
+ v(xdac.xn.cbp) v(xdac.xn.cbm) v(xdac.xn.g) v(xdac.xn.gp) v(xdac.xn.gk) v(xdac.botd_p) v(xdac.botd_n)
+ v(xdac.xn.bot9) v(xdac.xn.bot8) v(xdac.xn.bot7) v(xdac.xn.bot6) v(xdac.xn.bot5) v(xdac.xn.bot4)
+ v(xdac.xn.bot3) v(xdac.xn.bot2) v(xdac.xn.bot1) v(xdac.xn.bot0)

* rshunt: the top plates and held nodes have off switches only as DC paths (as the macro's fixture)
.option rshunt=1e12
.tran 50p {tend} 0 0.2n

.control
run
write boot_stress.raw
let t_end_ns = time[length(time) - 1] * 1e9
echo "t_end_ns = $&t_end_ns"
.endc
.end
