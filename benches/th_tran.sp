* ----------------------------------------------------------------------------
* th_tran.sp: track-and-hold alone, ideal frame phases, held differential error per frame
* ----------------------------------------------------------------------------
* reset frame, then NF = 6 frames; sampling at 10 T, held value read at 13.5 T - 1 ns (before
* sampt falls); 0.8 pF a side for the DAC
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/th_net.spice
.include ../spice/th.spice
.param T=71.4286n F=1u tr=0.1n
.option method=gear reltol=1e-4
vdd vdda 0 {vdd}
vhalf vhalf 0 {vdd/2}
iin 0 ibias 10u
vcm vcm 0 0.55
vpre ib_pre vdda 0
xb ibias vcm ib_ota ib_pre vcmi vcmt vbcm vdda 0 bias
* --- input: vd = 0.15 V + 0.30 V sin(2 pi 375 kHz t) about 0.55 V, 50 ohm a side ---
vsp srcp 0 sin(0.625 0.15 375k 0 0 0)
vsn srcn 0 sin(0.475 0.15 375k 0 0 180)
rsp srcp vinp 50
rsn srcn vinn 50
* --- phases: high = switch closed; after the reset frame, period F ---
vphi1e phi1e 0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {10*T-1.6n} {F})
vphi1d phi1d 0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {10*T-0.9n} {F})
vphi1  phi1  0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {10*T-0.6n} {F})
vphise phise 0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {11*T-1.6n} {F})
vphis  phis  0 pulse(0 {vdd} {F+10*T+2.5n} {tr} {tr} {T-1.6n} {F})
vphi2  phi2  0 pulse({vdd} 0 {F} {tr} {tr} {11*T+2.4n} {F})
vinit  init  0 pwl(0 {vdd} {F} {vdd} {F+tr} 0)
vc1r c1r 0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {T/2-2.1n} {T})
vc2r c2r 0 pulse(0 {vdd} {F+T/2+0.5n} {tr} {tr} {T/2-1.1n} {T})
vtrk trk 0 pulse(0 1 {F} {tr} {tr} {10*T-0.2n} {F})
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
* --- the track-and-hold ---
xth vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb vdda 0 th
cdp thp 0 0.8p
cdn thn 0 0.8p
.save v(thp) v(thn) v(vinp) v(vinn) v(phi1e) v(vhalf) i(vdd) v(xth.vxp) v(xth.vxn) v(xth.cmfb)
.tran 0.05n 7u
.control
run
let nf = 6
let tt = 71.4286e-9
let vd_s = vector(6)
let sl_s = vector(6)
let err = vector(6)
let cm = vector(6)
let k = 0
while k < nf
  let kk = k + 1
  meas tran ts when v(phi1e)=v(vhalf) fall=$&kk
  let tsv = ts
  meas tran vsp find v(vinp) at=$&tsv
  meas tran vsn find v(vinn) at=$&tsv
  let thv = tsv + 3.5*tt - 1e-9
  meas tran hp find v(thp) at=$&thv
  meas tran hn find v(thn) at=$&thv
  let vd_s[k] = vsp - vsn
  let sl_s[k] = 0.3*2*pi*375e3*cos(2*pi*375e3*tsv)
  let err[k] = (hp - hn) - (vsp - vsn)
  let cm[k] = (hp + hn)/2
  let e_mv = err[k]*1000
  echo "err_f$&kk = $&e_mv"
  let vdk = vd_s[k]
  echo "vd_f$&kk = $&vdk"
  let k = k + 1
end
* straight-line fit err = a + b vd over the frames; residual
let sx = mean(vd_s)
let sy = mean(err)
let bb = mean((vd_s - sx)*(err - sy)) / mean((vd_s - sx)*(vd_s - sx))
let aa = sy - bb*sx
let res = err - (aa + bb*vd_s)
let held_err_mv = 1000*vecmax(abs(res))
* diagnostic: fit err = a + b vd + c dvd/dt (dvd/dt of the source sine at t_s, analytic:
* the node's numeric derivative carries the switch kicks); lag = -c is the input-to-held delay
* (held = vin(t_s - lag)), a linear timing shift the model can carry
let x1 = vd_s - mean(vd_s)
let x2 = sl_s - mean(sl_s)
let ee = err - mean(err)
let s11 = mean(x1*x1)
let s12 = mean(x1*x2)
let s22 = mean(x2*x2)
let s1e = mean(x1*ee)
let s2e = mean(x2*ee)
let det = s11*s22 - s12*s12
let b3 = (s1e*s22 - s2e*s12)/det
let c3 = (s2e*s11 - s1e*s12)/det
let res3 = ee - b3*x1 - c3*x2
let lag_ns = -c3*1e9
let held_err_lag_mv = 1000*vecmax(abs(res3))
let gain_err_pct = 100*bb
let offset_mv = 1000*aa
let cmdev = abs(cm - 0.55)
let kw = 0
let j = 0
while j < nf
  if cmdev[j] >= cmdev[kw]
    let kw = j
  end
  let j = j + 1
end
let cm_hold_v = cm[kw]
meas tran iavg avg i(vdd) from=6u to=7u
let i_th_ua = -iavg*1e6
echo "held_err_mv = $&held_err_mv"
echo "lag_ns = $&lag_ns"
echo "held_err_lag_mv = $&held_err_lag_mv"
echo "gain_err_pct = $&gain_err_pct"
echo "offset_mv = $&offset_mv"
echo "cm_hold_v = $&cm_hold_v"
echo "i_th_ua = $&i_th_ua"
.endc
.end
