* ----------------------------------------------------------------------------
* bias.sp: branch currents and levels of the bias block
* ----------------------------------------------------------------------------
.include ../spice/bias.spice
vdd vdda 0 {vdd}
iin 0 ibias 10u
vcm vcm 0 0.55
* consumers' PMOS diodes stand as ammeters held at a typical diode level (vdd - 0.5 V)
vota ota_d ib_ota 0
vpre pre_d ib_pre 0
vdo ota_d 0 {vdd-0.5}
vdp pre_d 0 {vdd-0.5}
x1 ibias vcm ib_ota ib_pre vcmi vcmt vbcm vdda 0 bias
.control
op
let i_ota_ua = i(vota)*1e6
let i_pre_ua = i(vpre)*1e6
let vcmi_v = v(vcmi)
let vcmt_v = v(vcmt)
let vbcm_v = v(vbcm)
let i_vdda_ua = -i(vdd)*1e6
let i_total_ua = i_vdda_ua + i_ota_ua + i_pre_ua
echo "i_ota_ua = $&i_ota_ua"
echo "i_pre_ua = $&i_pre_ua"
echo "vcmi_v = $&vcmi_v"
echo "vcmt_v = $&vcmt_v"
echo "vbcm_v = $&vbcm_v"
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_total_ua = $&i_total_ua"
.endc
.end
