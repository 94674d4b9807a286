* vcmt_split_stiff: as vcmt_split (the macro's supply network and logic load), with vcmt held
* by an ideal source against vssa at vcmtf, the level vcmt has before sampt rises in the
* vcmt_split run of the same corner (set with --at vcmtf=...): the top plates' charge then
* moves vcmt by nothing, and a change of the codes against vcmt_split is vcmt's doing
* (an ngspice source reaches the inner net xdut.vcmt by its flattened name); outside CI (DR-15)
.include vcmt_split.inc
.param vcmtf=0.30
vfcmt xdut.vcmt vssa {vcmtf}
.end
