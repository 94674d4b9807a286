* ----------------------------------------------------------------------------
* cdac_tran.sp: capacitor DAC with ideal phases and codes, three sampled DC inputs
* ----------------------------------------------------------------------------
.include ../spice/cdac.spice
.include ../spice/preamp.spice
.param tclk = 71.43n
vdd   vdda 0 {vdd}
* references and common modes, 5 ohm each
vrp   vrp0 0 0.80
rrp   vrp0 vrefp 5
vrn   vrn0 0 0.30
rrn   vrn0 vrefn 5
vct   vcmt 0 0.30
vcm   vcm 0 0.55
* sampled input: frames f0 0 V, f1 +31.5 LSB (on the bridge's 543/544 transition), f2 -0.45 V,
* around 0.55 V through 100 ohm (the T/H output)
vin   vin 0 pwl(0 0 785.73n 0 786.23n 30.7617m 1571.46n 30.7617m 1571.96n -0.45)
ethp  thp0 0 vol = '0.55 + 0.5*v(vin)'
ethn  thn0 0 vol = '0.55 - 0.5*v(vin)'
rthp  thp0 thp 100
rthn  thn0 thn 100
* phases, frame 11 T = 785.73 ns: samp 1 ns .. 4 T, sampb 4 T + 1 ns .. 11 T, sampt from half a
* cycle before the frame to 3.5 T (opens half a cycle before samp), as on the macro
* sampb and sampt start high, so the operating point charges the bootstrap capacitors
vsamp  samp  0 pulse(0 {vdd} 1n 0.1n 0.1n 284.62n 785.73n)
vsampt sampt 0 pwl(0 {vdd} 250.0n {vdd} 250.1n 0 750.015n 0 750.115n {vdd} 1035.73n {vdd} 1035.83n 0
+ 1535.745n 0 1535.845n {vdd} 1821.46n {vdd} 1821.56n 0)
vsampb sampb 0 pulse({vdd} 0 0 0.1n 0.1n 286.62n 785.73n)
vsamptb samptb 0 pwl(0 0 250.0n 0 250.1n {vdd} 750.015n {vdd} 750.115n 0 1035.73n 0 1035.83n {vdd}
+ 1535.745n {vdd} 1535.845n 0 1821.46n 0 1821.56n {vdd})
* codes per bit (p = D, n = ~D), D_j at (4 + j) T, read at the strobe instant (4 + j) T + T/2 - 0.5 ns
* f0: 0, 1023, 512, 511, 543, 544, 512; f1, f2: six trials of the search, then the ideal code
* (per bit: a B-source floor() of one code PWL ran ~50x slower)
vcp9 cp9 0 pwl(0.00n {vdd} 285.72n {vdd} 285.82n 0 357.15n 0 357.25n {vdd} 500.01n {vdd} 500.11n 0 571.44n 0
+ 571.54n {vdd} 1928.61n {vdd} 1928.71n 0 2357.19n 0 2357.29n {vdd})
vcp8 cp8 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 571.44n {vdd}
+ 571.54n 0 1142.88n 0 1142.98n {vdd} 1214.31n {vdd} 1214.41n 0 1928.61n 0 1928.71n {vdd} 2000.04n {vdd}
+ 2000.14n 0)
vcp7 cp7 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 571.44n {vdd}
+ 571.54n 0 1214.31n 0 1214.41n {vdd} 1285.74n {vdd} 1285.84n 0 2000.04n 0 2000.14n {vdd} 2071.47n {vdd}
+ 2071.57n 0)
vcp6 cp6 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 571.44n {vdd}
+ 571.54n 0 1285.74n 0 1285.84n {vdd} 1357.17n {vdd} 1357.27n 0 2071.47n 0 2071.57n {vdd} 2142.90n {vdd}
+ 2143.00n 0)
vcp5 cp5 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 571.44n {vdd}
+ 571.54n 0 642.87n 0 642.97n {vdd} 714.30n {vdd} 714.40n 0 1357.17n 0 1357.27n {vdd} 1428.60n {vdd}
+ 1428.70n 0 2142.90n 0 2143.00n {vdd} 2357.19n {vdd} 2357.29n 0)
vcp4 cp4 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 642.87n {vdd}
+ 642.97n 0 1428.60n 0 1428.70n {vdd} 1571.46n {vdd} 1571.56n 0 2214.33n 0 2214.43n {vdd} 2357.19n {vdd}
+ 2357.29n 0)
vcp3 cp3 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 642.87n {vdd}
+ 642.97n 0 1500.03n 0 1500.13n {vdd} 1571.46n {vdd} 1571.56n 0)
vcp2 cp2 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 642.87n {vdd}
+ 642.97n 0 1500.03n 0 1500.13n {vdd} 1571.46n {vdd} 1571.56n 0)
vcp1 cp1 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 642.87n {vdd}
+ 642.97n 0 1500.03n 0 1500.13n {vdd} 1571.46n {vdd} 1571.56n 0 2285.76n 0 2285.86n {vdd} 2357.19n {vdd}
+ 2357.29n 0)
vcp0 cp0 0 pwl(0.00n 0 357.15n 0 357.25n {vdd} 428.58n {vdd} 428.68n 0 500.01n 0 500.11n {vdd} 642.87n {vdd}
+ 642.97n 0 1500.03n 0 1500.13n {vdd} 1571.46n {vdd} 1571.56n 0 2285.76n 0 2285.86n {vdd} 2357.19n {vdd}
+ 2357.29n 0)
vcn9 cn9 0 pwl(0.00n 0 285.72n 0 285.82n {vdd} 357.15n {vdd} 357.25n 0 500.01n 0 500.11n {vdd} 571.44n {vdd}
+ 571.54n 0 1928.61n 0 1928.71n {vdd} 2357.19n {vdd} 2357.29n 0)
vcn8 cn8 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 571.44n 0
+ 571.54n {vdd} 1142.88n {vdd} 1142.98n 0 1214.31n 0 1214.41n {vdd} 1928.61n {vdd} 1928.71n 0 2000.04n 0
+ 2000.14n {vdd})
vcn7 cn7 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 571.44n 0
+ 571.54n {vdd} 1214.31n {vdd} 1214.41n 0 1285.74n 0 1285.84n {vdd} 2000.04n {vdd} 2000.14n 0 2071.47n 0
+ 2071.57n {vdd})
vcn6 cn6 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 571.44n 0
+ 571.54n {vdd} 1285.74n {vdd} 1285.84n 0 1357.17n 0 1357.27n {vdd} 2071.47n {vdd} 2071.57n 0 2142.90n 0
+ 2143.00n {vdd})
vcn5 cn5 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 571.44n 0
+ 571.54n {vdd} 642.87n {vdd} 642.97n 0 714.30n 0 714.40n {vdd} 1357.17n {vdd} 1357.27n 0 1428.60n 0
+ 1428.70n {vdd} 2142.90n {vdd} 2143.00n 0 2357.19n 0 2357.29n {vdd})
vcn4 cn4 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 642.87n 0
+ 642.97n {vdd} 1428.60n {vdd} 1428.70n 0 1571.46n 0 1571.56n {vdd} 2214.33n {vdd} 2214.43n 0 2357.19n 0
+ 2357.29n {vdd})
vcn3 cn3 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 642.87n 0
+ 642.97n {vdd} 1500.03n {vdd} 1500.13n 0 1571.46n 0 1571.56n {vdd})
vcn2 cn2 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 642.87n 0
+ 642.97n {vdd} 1500.03n {vdd} 1500.13n 0 1571.46n 0 1571.56n {vdd})
vcn1 cn1 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 642.87n 0
+ 642.97n {vdd} 1500.03n {vdd} 1500.13n 0 1571.46n 0 1571.56n {vdd} 2285.76n {vdd} 2285.86n 0 2357.19n 0
+ 2357.29n {vdd})
vcn0 cn0 0 pwl(0.00n {vdd} 357.15n {vdd} 357.25n 0 428.58n 0 428.68n {vdd} 500.01n {vdd} 500.11n 0 642.87n 0
+ 642.97n {vdd} 1500.03n {vdd} 1500.13n 0 1571.46n 0 1571.56n {vdd} 2285.76n {vdd} 2285.86n 0 2357.19n 0
+ 2357.29n {vdd})
xdac thp thn dacp dacn vrefp vrefn vcm vcmt cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0
+ cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 samp sampb sampt samptb vdda 0 cdac
* preamp as the top plates' load (its outputs unused here)
vdp  vdda_p 0 {vdd}
ib   ib 0 dc 10u
xpre dacn dacp pop pon ib vdda_p 0 preamp
.option method=gear reltol=1e-4
.save v(dacp) v(dacn) i(vrp) i(vdd) v(thp) v(thn)
+ v(xdac.xp.g) v(xdac.xp.gp) v(xdac.xp.cbp) v(xdac.xp.cbm)
+ v(xdac.xn.g) v(xdac.xn.gp) v(xdac.xn.cbp) v(xdac.xn.cbm)
.tran 1n 2357.19n
.control
run
let t = 71.43n
let lsb = 1 / 1024
let vins = vector(3)
let vins[0] = 0
let vins[1] = 31.5 / 1024
let vins[2] = -0.45
let cds = vector(21)
let cds[0] = 0
let cds[1] = 1023
let cds[2] = 512
let cds[3] = 511
let cds[4] = 543
let cds[5] = 544
let cds[6] = 512
let cds[7] = 512
let cds[8] = 768
let cds[9] = 640
let cds[10] = 576
let cds[11] = 544
let cds[12] = 528
let cds[13] = 543
let cds[14] = 512
let cds[15] = 256
let cds[16] = 128
let cds[17] = 64
let cds[18] = 32
let cds[19] = 48
let cds[20] = 51
let dtop = vector(21)
let ctop = vector(21)
let f = 0
while f lt 3
  let j = 0
  while j lt 7
    let tm = (11 * f + 4 + j) * t + t / 2 - 0.5n
    meas tran vpx find v(dacp) at=$&tm
    meas tran vnx find v(dacn) at=$&tm
    let k = 7 * f + j
    let dtop[k] = vpx - vnx
    let ctop[k] = (vpx + vnx) / 2
    let j = j + 1
  end
  let f = f + 1
end
* attenuation: full scale (codes 0 and 1023 of the zero-input frame) and small signal about
* balance (codes 511 and 512 of that frame, top plates within 1 mV of vcmt)
let dac_atten = (dtop[1] - dtop[0]) / (1023 / 1024)
let dac_atten_ss = (dtop[2] - dtop[3]) / lsb
* error at the codes next to balance, where the comparator decides (frame, code index):
* f0 512, 511, 512; f1 544, 543 (input on the bridge's 543/544 transition); f2 51
let kb = vector(6)
let kb[0] = 2
let kb[1] = 3
let kb[2] = 6
let kb[3] = 11
let kb[4] = 13
let kb[5] = 20
let errmax = 0
let m = 0
while m lt 6
  let k = kb[m]
  let f = floor(k / 7)
  let e = abs(dtop[k] / dac_atten_ss - ((cds[k] / 1024 - 0.5) - vins[f])) / lsb
  if e gt errmax
    let errmax = e
  end
  let m = m + 1
end
let dac_err_lsb = errmax
* away from balance: worst deviation from the full-scale line
let fserr = 0
let k = 0
while k lt 21
  let f = floor(k / 7)
  let pred = dac_atten * ((cds[k] / 1024 - 0.5) - vins[f])
  let e = abs(dtop[k] - pred) / (dac_atten * lsb)
  if e gt fserr
    let fserr = e
  end
  let k = k + 1
end
let dac_fs_dev_lsb = fserr
let dac_cm_mv = vecmax(abs(ctop - 0.30)) / 1m
meas tran vpmin min v(dacp) from=286n to=2357n
meas tran vpmax max v(dacp) from=286n to=2357n
meas tran vnmin min v(dacn) from=286n to=2357n
meas tran vnmax max v(dacn) from=286n to=2357n
let top_min_v = min(vpmin, vnmin)
let top_max_v = max(vpmax, vnmax)
meas tran irp avg i(vrp) from=0 to=2357n
meas tran idd avg i(vdd) from=0 to=2357n
let i_ref_ua = -irp / 1u
let i_dac_ua = -idd / 1u
* bootstrap: every voltage across two terminals, both sides
let bs1 = vecmax(abs(v(xdac.xp.cbp) - v(xdac.xp.gp)))
let bs2 = vecmax(abs(v(xdac.xp.g) - v(xdac.xp.gp)))
let bs3 = vecmax(abs(v(xdac.xp.cbp) - v(xdac.xp.cbm)))
let bs4 = vecmax(abs(v(xdac.xp.g) - v(thp)))
let bs5 = vecmax(abs(v(xdac.xn.cbp) - v(xdac.xn.gp)))
let bs6 = vecmax(abs(v(xdac.xn.g) - v(xdac.xn.gp)))
let bs7 = vecmax(abs(v(xdac.xn.cbp) - v(xdac.xn.cbm)))
let bs8 = vecmax(abs(v(xdac.xn.g) - v(thn)))
let boot_stress_v = max(max(max(bs1, bs2), max(bs3, bs4)), max(max(bs5, bs6), max(bs7, bs8)))
* overdrive of the sampling switches near the end of each frame's sampling phase
meas tran gp0 find v(xdac.xp.g) at=280n
meas tran ip0 find v(thp) at=280n
meas tran gn0 find v(xdac.xn.g) at=280n
meas tran in0 find v(thn) at=280n
meas tran gp1 find v(xdac.xp.g) at=1066n
meas tran ip1 find v(thp) at=1066n
meas tran gn1 find v(xdac.xn.g) at=1066n
meas tran in1 find v(thn) at=1066n
meas tran gp2 find v(xdac.xp.g) at=1851n
meas tran ip2 find v(thp) at=1851n
meas tran gn2 find v(xdac.xn.g) at=1851n
meas tran in2 find v(thn) at=1851n
let boot_vgs_v = min(min(min(gp0 - ip0, gn0 - in0), min(gp1 - ip1, gn1 - in1)), min(gp2 - ip2, gn2 - in2))
print dtop
echo "dac_atten = $&dac_atten"
echo "dac_atten_ss = $&dac_atten_ss"
echo "dac_err_lsb = $&dac_err_lsb"
echo "dac_fs_dev_lsb = $&dac_fs_dev_lsb"
echo "dac_cm_mv = $&dac_cm_mv"
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
echo "i_ref_ua = $&i_ref_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "boot_stress_v = $&boot_stress_v"
echo "boot_vgs_v = $&boot_vgs_v"
.endc
.end
