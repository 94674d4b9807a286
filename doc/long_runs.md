# Long runs

## 1. Scope

CI judges every binding locked row at every corner of the lock, the block rows, and the
project's mid-frame reset and on-transition rows at typ. The project's other whole-macro rows
run outside CI as `signoff sim` runs of `long/aub_predictive_sar_long.toml`, started by
`make long BENCH=... CORNER=...` (and `make testmode CODE=512`). Each run is recorded here with
its result, failures included, and each stays listed in `signoff/pending` while it is outside
CI. The limits are those of the rows in the two configurations.

## 2. Results

The table below lists each long run of commit 30fe53c (2026-12-25), started at nice 19 beside
the local CI run of that commit, one ngspice thread a run. Their wall times mostly measure that
contention, so they are not given. The output folder of each run is
`build/long/BENCH_CORNER`.

| Row | Corner | Limit | Result | Figure | Output folder |
|---|---|---|---|---|---|
| ripple_4m7 (stretch) | typ | at most 1 LSB | met | 0 LSB | ripple_4m7_typ |
| ripple_4m7 (stretch) | slow_cold | at most 1 LSB | met | 1 LSB | ripple_4m7_slow_cold |
| ripple_4m7 (stretch) | slow_hot | at most 1 LSB | met | 0 LSB | ripple_4m7_slow_hot |
| ripple_4m7 (stretch) | fast_hot | at most 1 LSB | met | 0 LSB | ripple_4m7_fast_hot |
| ripple_mismatch | typ, sample 1 | at most 1 LSB | no value | quiet codes 512, 513, 513 | ripple_mismatch_typ |
| ripple_mismatch | typ, sample 2 | at most 1 LSB | met | 0 LSB | ripple_mismatch_typ |
| testmode_transition | typ | at most 0.5 LSB | met | 0.0012 LSB | testmode_typ |
| reset_midframe | slow_cold | at most 3 LSB | met | 1 LSB | reset_midframe_slow_cold |
| reset_midframe | slow_hot | at most 3 LSB | met | 1 LSB | reset_midframe_slow_hot |
| reset_midframe | fast_hot | at most 3 LSB | met | 1 LSB | reset_midframe_fast_hot |
| transition_resolve, transition_silent | slow_cold | at most 35.7 ns, 0 | no value | servo 559 uV off | transition_slow_cold |
| transition_resolve, transition_silent | slow_hot | at most 35.7 ns, 0 | met | 2.11 ns, 0 | transition_slow_hot |
| transition_resolve, transition_silent | fast_hot | at most 35.7 ns, 0 | no value | servo 4.8 uV off | transition_fast_hot |

## 3. The runs that gave no value

In ripple_mismatch's first sample the servo re-centred the input from the residuals at the
preamplifier's output by 0.38 mV, and the quiet code moved from 512 to 513. The bench's post
refuses a run whose quiet codes differ, so the sample has no value, although its nine rippled
codes all read 513, the re-centred quiet code. The servo leaves the latch's own offset out of
the centre (listed `ripple_mismatch_latch`), so an input placed near a code's edge can cross it.

The transition bench moves the input twice with a fixed gain of 0.71 from the comparator's input
to the differential input, measured at typ on the earlier DAC. At slow_cold the comparator's
input moved by -967 uV for a +557 uV step between the two servo frames, because the held sample
there alternates by about 0.57 mV from frame to frame (the same deck with its servo frozen, listed
`dac_lt_settling`), so the second step overshot and left 559 uV at the judged strobe, where the
bench's premise allows 2 uV. At fast_hot it left 4.8 uV, as before this change. A gain
measured in each run from the servo's own two frames is the fix (listed `long_transition`).
