* ----------------------------------------------------------------------------
* phasegen_loads.inc: each phase's load in the macro
* ----------------------------------------------------------------------------
* --- loads: gates each phase drives in the macro, and the wire inside the drawn core ---
* gate widths summed over th_core (th_net, cmfb), the DAC (samp, sampt, samptb: the reset
* switches and the bootstraps' discharge logic; sampb: the reference enables) and the latch; core wire from th_core's extraction, every coupling
* summed; phasegen's own Cpar holds the route outside the core
xgn_phi1    phi1   vssa pg_nload w=4u
xgn_phi1e   phi1e  vssa pg_nload w=16u
xgn_phi1d   phi1d  vssa pg_nload w=2u
xgp_phi1d   phi1d  vdda pg_pload w=1u
xgn_phi1db  phi1db vssa pg_nload w=4u
xgn_phise   phise  vssa pg_nload w=14u
xgp_phise   phise  vdda pg_pload w=1u
xgn_phiseb  phiseb vssa pg_nload w=4u
xgn_phi2    phi2   vssa pg_nload w=28u
xgp_phi2    phi2   vdda pg_pload w=2u
xgn_phi2b   phi2b  vssa pg_nload w=8u
xgn_c1      c1     vssa pg_nload w=8u
xgp_c1b     c1b    vdda pg_pload w=16u
xgn_c2      c2     vssa pg_nload w=8u
xgp_c2b     c2b    vdda pg_pload w=16u
xgn_samp    samp   vssa pg_nload w=1.5u
xgp_samp    samp   vdda pg_pload w=3u
xgn_sampb   sampb  vssa pg_nload w=12.3u
xgp_sampb   sampb  vdda pg_pload w=14u
xgn_sampt   sampt  vssa pg_nload w=6.5u
xgp_sampt   sampt  vdda pg_pload w=2u
xgp_samptb  samptb vdda pg_pload w=6u
xgn_strobe  strobe vssa pg_nload w=1u
xgp_strobe  strobe vdda pg_pload w=2u
xgn_init    init   vssa pg_nload w=30u
xgp_initb   initb  vdda pg_pload w=44u
cw_phi1     phi1   0 30f
cw_phi1e    phi1e  0 40f
cw_phi1d    phi1d  0 114f
cw_phi1db   phi1db 0 59f
cw_phise    phise  0 137f
cw_phiseb   phiseb 0 66f
cw_phi2     phi2   0 149f
cw_phi2b    phi2b  0 117f
cw_c1       c1     0 22f
cw_c1b      c1b    0 19f
cw_c2       c2     0 18f
cw_c2b      c2b    0 15f
cw_init     init   0 39f
cw_initb    initb  0 25f

* gate loads, channel on the rail
.subckt pg_nload a vss w=1u
xmn vss a vss vss sg13_lv_nmos w={w} l=0.13u ng=1
.ends pg_nload
.subckt pg_pload a vdd w=1u
xmp vdd a vdd vdd sg13_lv_pmos w={w} l=0.13u ng=1
.ends pg_pload
