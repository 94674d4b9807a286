* inline case: a deck that includes a file beside it and one in a folder below
.include part.inc
.param tend={F0+140*T}
.meas tran out1 find v(code) at=1u
.end
