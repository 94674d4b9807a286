* vcmt_split_ideal: as vcmt_split, with the supply ideal: vdda, vddd, vssa and vssd driven
* straight from ideal sources (the same 10 ns ramp), so the 1 ohm network carries no drop and
* the logic load (logic_profile.inc, vddd to vssd) and the output buffers move nothing; what is
* left of vcmt's movement is the DAC's own (top-plate charge at sampt); outside CI (DR-15)
.include vcmt_split.inc
vida vdda 0 pwl(0 0 {tsup} {vdd})
vidd vddd 0 pwl(0 0 {tsup} {vdd})
vgsa vssa 0 0
vgsd vssd 0 0
.end
