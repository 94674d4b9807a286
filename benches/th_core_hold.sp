* ----------------------------------------------------------------------------
* th_core_hold.sp: the drawn track-and-hold core alone, one frame after reset, DC input
* ----------------------------------------------------------------------------
* loop-break ports joined as th joins them; ideal levels (vcm 0.55 V, vcmi 0.30 V, 10 uA from
* ib_ota, vbcm from a replica of Mbcm); held value read at 13.5 T - 1 ns; 0.8 pF a side for the DAC
.param T=71.4286n R=0.3u tr=0.1n
vdd vdda 0 {vdd}
vhalf vhalf 0 {vdd/2}
vcm vcm 0 0.55
vcmi vcmi 0 0.30
iib ib_ota 0 10u
ibcm vdda vbcm 2.5u
xmbcm vbcm vbcm 0 0 sg13_lv_nmos w=4.45u l=2u ng=1
* --- input: +0.2 V differential ---
vsp srcp 0 0.65
vsn srcn 0 0.45
rsp srcp vinp 50
rsn srcn vinn 50
* --- phases: high = switch closed; one frame after the reset ---
vphi1e phi1e 0 pwl(0 0 {R+1.5n} 0 {R+1.5n+tr} {vdd} {R+10*T-0.1n} {vdd} {R+10*T} 0)
vphi1d phi1d 0 pwl(0 0 {R+1.5n} 0 {R+1.5n+tr} {vdd} {R+10*T+0.6n} {vdd} {R+10*T+0.7n} 0)
vphi1  phi1  0 pwl(0 0 {R+1.5n} 0 {R+1.5n+tr} {vdd} {R+10*T+0.9n} {vdd} {R+10*T+1n} 0)
vphise phise 0 pwl(0 0 {R+1.5n} 0 {R+1.5n+tr} {vdd} {R+11*T-0.1n} {vdd} {R+11*T} 0)
vphis  phis  0 pwl(0 0 {R+10*T+2.5n} 0 {R+10*T+2.5n+tr} {vdd} {R+11*T+0.9n} {vdd} {R+11*T+1n} 0)
vphi2  phi2  0 pwl(0 {vdd} {R} {vdd} {R+tr} 0 {R+11*T+2.4n} 0 {R+11*T+2.5n} {vdd})
vinit  init  0 pwl(0 {vdd} {R} {vdd} {R+tr} 0)
vc1r c1r 0 pulse(0 {vdd} {R+1.5n} {tr} {tr} {T/2-2.1n} {T})
vc2r c2r 0 pulse(0 {vdd} {R+T/2+0.5n} {tr} {tr} {T/2-1.1n} {T})
vtrk trk 0 pwl(0 0 {R} 0 {R+tr} 1 {R+10*T-0.2n} 1 {R+10*T-0.1n} 0)
bc1 c1 0 v = v(c1r)*v(trk)
bc2 c2 0 v = v(c2r)*v(trk)
bphi1eb phi1eb 0 v = {vdd}-v(phi1e)
bphi1db phi1db 0 v = {vdd}-v(phi1d)
bphi1b  phi1b  0 v = {vdd}-v(phi1)
bphiseb phiseb 0 v = {vdd}-v(phise)
bphisb  phisb  0 v = {vdd}-v(phis)
bphi2b  phi2b  0 v = {vdd}-v(phi2)
binitb  initb  0 v = {vdd}-v(init)
bc1b c1b 0 v = {vdd}-v(c1)
bc2b c2b 0 v = {vdd}-v(c2)
* --- the core, its loop-break ports joined ---
xcore vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb
+ vxp vxp vxn vxn cmfb cmfb vdda 0 th_core
cdp thp 0 0.8p
cdn thn 0 0.8p
.save v(thp) v(thn) i(vdd)
.tran 0.05n {R+14*T}
.meas tran hp find v(thp) at={R+13.5*T-1n}
.meas tran hn find v(thn) at={R+13.5*T-1n}
.meas tran cm_hold_v param='(hp+hn)/2'
.meas tran held_err_mv param='1000*((hp-hn)-0.2)'
.meas tran iavg avg i(vdd) from={R+11*T+5n} to={R+13.5*T-1n}
.meas tran i_core_ua param='-iavg*1e6'
.end
