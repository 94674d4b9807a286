# Long runs

## 1. Scope

CI judges every binding locked row at every corner of the lock, the block rows, and the
project's mid-frame reset and on-transition rows at typ. The project's other whole-macro rows
run outside CI as `signoff sim` runs of `long/aub_predictive_sar_long.toml`, started by
`make long BENCH=... CORNER=...` (and `make testmode CODE=512`). Each run is recorded here with
its result, failures included, and each stays listed in `signoff/pending` while it is outside
CI. The limits are those of the rows in the two configurations.

## 2. Results

The table below lists each long run of commit COMMIT_LONG (2026-12-25), started at nice 19 beside
the local CI run of that commit, one ngspice thread a run. The output folder of each run is
`build/long/BENCH_CORNER`.

LONG_TABLE
