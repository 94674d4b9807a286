* ----------------------------------------------------------------------------
* vcmt_split_stiff.sp: as vcmt_split with vcmt held ideal at vcmtf: a change of codes is vcmt's doing
* ----------------------------------------------------------------------------
* vcmtf: vcmt before sampt rises in the vcmt_split run of the same corner (--at vcmtf=...);
* the source reaches xdut.vcmt by its flattened name; outside CI
.include vcmt_split.inc
.param vcmtf=0.30
vfcmt xdut.vcmt vssa {vcmtf}
.end
