* ----------------------------------------------------------------------------
* vcmt_split_ideal.sp: as vcmt_split with the supply ideal: what is left of vcmt's movement is the DAC's
* ----------------------------------------------------------------------------
* vdda, vddd, vssa, vssd straight from ideal sources (same 10 ns ramp); outside CI
.include vcmt_split.inc
vida vdda 0 pwl(0 0 {tsup} {vdd})
vidd vddd 0 pwl(0 0 {tsup} {vdd})
vgsa vssa 0 0
vgsd vssd 0 0
.end
