* ----------------------------------------------------------------------------
* vcmt_split.inc: the body of the vcmt_split decks: top-plate charge against supply bounce on vcmt
* ----------------------------------------------------------------------------
* The sine bench's input (-1 dBFS, 3/8 fs) for four frames: the fill frame and samples 1 and 2,
* whose codes are read 14 cycles after their sampling edges.
* vcmt is made against vssa (60 kohm and 3.75 pF to vssa in the bias block): vcmtl = vcmt - vssa
* is what the top plates sample; macro.inc's vcmt_min/vcmt_max read vcmt against the bench's
* ground, and so carry vssa's bounce too.
* sampt (= top_en) is high from the falling clock edge inside cycle 10 to the one inside
* cycle 13 (10.5 T to 13.5 T of each frame): the top plates are joined to vcmt there.
* Per frame k = 1..3: vcmtl 1 ns before sampt rises (b), its lowest and highest while sampt
* is high (lo, hi), and its level 1 ns before sampt falls (e, what the top plates keep).
.param fin={3/(8*14*T)} amp={0.5*10**(-1/20)} tend={F0+56*T} vripple=0 fripple=125k trip=0
.include ../benches/macro.inc
vsp vsrcp 0 sin(0.55 {amp/2} {fin} {F0} 0 20)
vsn vsrcn 0 sin(0.55 {-amp/2} {fin} {F0} 0 20)
bvcmtl vcmtl 0 v = v(xdut.vcmt) - v(vssa)
bvdl vdl 0 v = v(vdda) - v(vssa)
.tran 2n {tend}
.save v(xdut.phi1e) v(vind) v(code) v(valid) v(err) v(sup) v(vcmtl) v(vdl) v(vssa) v(xdut.vcmt)
.meas tran vin1 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+23*T}
.meas tran out1 find v(code) at={F0+38.5*T}
.meas tran valid1 find v(valid) at={F0+38.5*T}
.meas tran vin2 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+37*T}
.meas tran out2 find v(code) at={F0+52.5*T}
.meas tran valid2 find v(valid) at={F0+52.5*T}
.meas tran vcmtl_min min v(vcmtl) from={F0+14*T} to={tend-1n}
.meas tran vcmtl_max max v(vcmtl) from={F0+14*T} to={tend-1n}
.meas tran vssa_min min v(vssa) from={F0+14*T} to={tend-1n}
.meas tran vssa_max max v(vssa) from={F0+14*T} to={tend-1n}
.meas tran vdl_min min v(vdl) from={F0+14*T} to={tend-1n}
.meas tran vdl_max max v(vdl) from={F0+14*T} to={tend-1n}
.meas tran vcmtl_b1 find v(vcmtl) at={F0+24.5*T-1n}
.meas tran vcmtl_lo1 min v(vcmtl) from={F0+24.5*T} to={F0+27.5*T}
.meas tran vcmtl_hi1 max v(vcmtl) from={F0+24.5*T} to={F0+27.5*T}
.meas tran vcmtl_e1 find v(vcmtl) at={F0+27.5*T-1n}
.meas tran vcmtl_b2 find v(vcmtl) at={F0+38.5*T-1n}
.meas tran vcmtl_lo2 min v(vcmtl) from={F0+38.5*T} to={F0+41.5*T}
.meas tran vcmtl_hi2 max v(vcmtl) from={F0+38.5*T} to={F0+41.5*T}
.meas tran vcmtl_e2 find v(vcmtl) at={F0+41.5*T-1n}
.meas tran vcmtl_b3 find v(vcmtl) at={F0+52.5*T-1n}
.meas tran vcmtl_lo3 min v(vcmtl) from={F0+52.5*T} to={F0+55.5*T}
.meas tran vcmtl_hi3 max v(vcmtl) from={F0+52.5*T} to={F0+55.5*T}
.meas tran vcmtl_e3 find v(vcmtl) at={F0+55.5*T-1n}
* The last measure: the run reached its end.
.meas tran bench_done param='1'
