* vcmt_split: vcmt over four frames of the sine input with the macro's supply network and the
* chip's logic load (benches/macro.inc as every whole-macro bench); outside CI (DR-15)
.include vcmt_split.inc
.end
