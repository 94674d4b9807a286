* ----------------------------------------------------------------------------
* vcmt_split.sp: vcmt over four frames of the sine input, the macro's supply network and logic load
* ----------------------------------------------------------------------------
* outside CI
.include vcmt_split.inc
.end
