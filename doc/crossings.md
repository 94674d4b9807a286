# Crossings of the ranges

The lock's four corners (typ; slow_cold: ss, 1.08 V, -40 C, passives wcs; slow_hot: ss, 1.08 V,
125 C, wcs; fast_hot: ff, 1.32 V, 125 C, bcs) leave out crossings that the specification's
ranges (1.08 to 1.32 V, -40 to 125 C) and the kit's passive corners allow. Each block's shortest
bench ran once at four more (`make crossings`, configuration `long/crossings.toml`, outside CI;
run of 2026-12-24 08:00-08:30 UTC, `signoff sim` into build/crossings, on the commit that added
the configuration, with th_core extracted):

| corner | process, supply, temperature, passives |
|---|---|
| ff_lowv_hot | ff, 1.08 V, 125 C, res and cap bcs |
| ff_passives_wcs | ff, 1.32 V, 125 C, res and cap wcs |
| ss_passives_bcs | ss, 1.08 V, -40 C, res and cap bcs |
| ss_passives_bcs_hot | ss, 1.08 V, 125 C, res and cap bcs |

ss at 1.08 V and -40 C with the passives at wcs is the lock's slow_cold.

Every row that these benches serve was met at each of the four (nothing had to be mended):

| figure | row | ff_lowv_hot | ff_passives_wcs | ss_passives_bcs | ss_passives_bcs_hot |
|---|---|---|---|---|---|
| pm_track_deg (extracted core) | >= 60 | 86.5 | 86.7 | 86.0 | 86.7 |
| pm_hold_deg | >= 60 | 68.3 | 67.8 | 68.3 | 68.3 |
| cm_pm_track_deg | >= 50 | 79.6 | 78.6 | 79.7 | 80.1 |
| cm_pm_hold_deg | >= 50 | 80.3 | 78.7 | 80.3 | 81.1 |
| least bootstrap voltage in track (V) | | 0.678 | 0.919 | 0.711 | 0.710 |
| bias branch, OTA and preamplifier (uA) | 9 to 11 | 10.18 | 10.22 | 10.03 | 10.08 |
| vcmi = vcmt (V) | 0.25 to 0.35 | 0.281 | **0.346** | 0.267 | 0.276 |
| phi1e to phi1d (ns) | >= 0.5 | 1.22 | 1.00 | 1.58 | 1.76 |
| least other phase gap (ns) | >= 1 | 2.37 | 2.08 | 2.81 | 3.48 |
| sampt before samp (ns) | >= 30 | 35.77 | 35.76 | 35.80 | 35.80 |
| comparator clock to q, worst (ns) | <= 35.7 | 1.08 | 0.81 | 1.66 | 1.60 |

The four margins are from a later run of `stability` alone at these corners, with its DC paths
at 1 Tohm in the ac sweep (1 Mohm at the operating point; Design failures, "Stability operating
point set by leakage"): `signoff sim long/crossings.toml stability`, sim run
build/runs/cross_stab_tohm, 2026-12-24 15:45 UTC; its least bootstrap voltages in track equal
the first run's to 1 mV. With 1 Mohm in ac the first run read pm_track 84.2, 84.7, 84.4,
84.3; pm_hold 68.4, 67.9, 68.4, 68.4; cm_pm_track 78.5, 77.7, 79.0, 78.9; cm_pm_hold 80.0, 78.7,
80.1, 80.8 deg.

The closest is vcmi and vcmt at ff with the passives at wcs: 0.346 V against 0.35 V (the rppd
load of the bias block at its high corner). The whole-macro benches were not run at these
crossings (each is a CI-sized run).
