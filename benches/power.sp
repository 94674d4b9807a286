* ----------------------------------------------------------------------------
* power.sp: the whole macro converting a -1 dBFS 3/8 fs sine at 1 MS/s: analog, references, controller
* ----------------------------------------------------------------------------
* the synthesised controller (build/synth/sar_ctrl.spice, `make synth`) beside the macro, on its own
* supply, answers the macro's decisions: its switching power is counted (d_cosim draws nothing)
* power: mean over two frames after reset from every bench source, less the fixture's logic load
.param fin={3/(8*14*T)} amp={0.5*10**(-1/20)} tend={F0+28*T+2n} vripple=0 fripple=125k trip=0
.include macro.inc
.include ../build/synth/sar_ctrl.spice
vsp vsrcp 0 sin(0.55 {amp/2} {fin} {F0} 0 20)
vsn vsrcn 0 sin(0.55 {-amp/2} {fin} {F0} 0 20)
vgs vddg 0 {vdd}
xctrl clk rst_n 0 0 0 0 0 0 0 0 0 0 0 xdut.comp xdut.rdy
+ g_track g_settle g_hold g_comp_en g_top_en g_init
+ g_cp9 g_cp8 g_cp7 g_cp6 g_cp5 g_cp4 g_cp3 g_cp2 g_cp1 g_cp0 g_cn9 g_cn8 g_cn7 g_cn6 g_cn5
+ g_cn4 g_cn3 g_cn2 g_cn1 g_cn0 g_d9 g_d8 g_d7 g_d6 g_d5 g_d4 g_d3 g_d2 g_d1 g_d0
+ g_valid g_tdout g_err vddg 0 sar_ctrl_gates
.tran 2n {tend}
.save v(sup) i(vsup) i(vrp) i(vrn) i(vcm) v(ibias) i(vgs) v(g_valid) v(valid) @ilogic[current]
.meas tran p_sup avg par('-v(sup)*i(vsup)') from={F0} to={F0+28*T}
.meas tran i_logic avg @ilogic[current] from={F0} to={F0+28*T}
.meas tran p_logic param='vdd*i_logic'
.meas tran p_refp avg par('-0.8*i(vrp)') from={F0} to={F0+28*T}
.meas tran p_refn avg par('-0.3*i(vrn)') from={F0} to={F0+28*T}
.meas tran p_vcm avg par('-0.55*i(vcm)') from={F0} to={F0+28*T}
.meas tran p_ib avg par('10e-6*v(ibias)') from={F0} to={F0+28*T}
.meas tran p_ctrl avg par('-vdd*i(vgs)') from={F0} to={F0+28*T}
.meas tran logic_mw param='p_logic*1e3'
.meas tran analog_mw param='(p_sup-p_logic+p_refp+p_refn+p_vcm+p_ib)*1e3'
.meas tran ctrl_mw param='p_ctrl*1e3'
.meas tran power_mw param='analog_mw+ctrl_mw'
* the gate-level controller follows the macro's: both valid after the first real conversion
.meas tran valid_gates_v find v(g_valid) at={F0+24.5*T}
.meas tran valid_cosim_v find v(valid) at={F0+24.5*T}
.meas tran bench_done param='1'
.end
