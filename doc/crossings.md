# Crossings

The sign-off holds every row at three corners: tt, ss_cold (ss, 3.0 V, -55 C, res, cap and hbt wcs)
and ff_hot (ff, 3.6 V, 125 C, res, cap and hbt bcs). Each of them puts the slow or fast effects on
one side. The crossings are nine more corners at which two effects meet that the sign-off corners
keep apart: supply against temperature, a skewed MOS process, and passive and HBT corners opposite
to the MOS corner. They are defined in crossings/ccia.toml, which includes signoff/ccia.toml and
adds only corners, and they are run outside CI.

| corner | process | VDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_36 | ss | 3.6 V | -55 C | wcs |
| ff_hot_30 | ff | 3.0 V | 125 C | bcs |
| sf_cold | sf | 3.0 V | -55 C | typical |
| sf_hot | sf | 3.0 V | 125 C | typical |
| fs_cold | fs | 3.0 V | -55 C | typical |
| fs_hot | fs | 3.0 V | 125 C | typical |
| ss_cold_bcs | ss | 3.0 V | -55 C | bcs |
| ff_hot_wcs | ff | 3.0 V | 125 C | wcs |
| ss_hot_wcs | ss | 3.0 V | 125 C | wcs |

`make crossings` runs the shortest bench of each block (trim, glitch, noise, stab, startup and
release, and dc at zero input with `--at full=0`) once at each crossing through `signoff sim`, with
no mismatch samples (`--samples 0`), so the rows that need samples (offset, cmrr,
iref_trim_mismatch and the duty rows) are left out. A row that carries an `at` list is run at each
of its points, so the stab bench runs five times a corner (all four loops at the corner, the main
loop alone for bw_drift at -55 C and 125 C, the reference's loop alone at codes 0 and 31), the
release bench twice and the trim bench at 27 C. `JOBS` sets the number of parallel runs. The
result is printed figures and a table, not a sign-off verdict.

## Run

The figures below come from one run of `make crossings JOBS=5` on commit 3d02766 on 2026-12-26,
which took 26 min 33 s while other simulations shared the eight cores. Its netlists and benches are
those of the final CI run (README). Every figure is the same as in the runs of 734a75b and 4a6e7d8
before it, whose stab, ic and noise benches still ran more power-ups. The core is the netlist
extracted from its drawn layout (LVS matched), while iref, clkgen and ota2 are schematics. The
target exits non-zero, because the same five runs stopped in ngspice as in those runs (the slow
ramps at the same times), and one row is missed. Each stopped run was trapped (doc/failures.md,
"Runs that ngspice stopped, trapped") and run again with another step by `signoff sim`, and those
figures are marked "rerun". The stab reruns were made on 3d02766, the start-up reruns on 4a6e7d8,
whose start-up bench and netlists are those of 3d02766.
A state is against the row's limit in the
specification's table or in the project's rows.

## Trim (row iref_trim, -5 % to 5 % at 27 C)

| corner | code | IMON | iref_err_pct | state |
|---|---|---|---|---|
| ss_cold_36 | 17 | 9.9031 uA | -0.9694 % | met |
| ff_hot_30 | 15 | 10.062 uA | 0.62 % | met |
| sf_cold | 16 | 10.113 uA | 1.131 % | met |
| sf_hot | 16 | 10.113 uA | 1.131 % | met |
| fs_cold | 17 | 10.042 uA | 0.424 % | met |
| fs_hot | 17 | 10.042 uA | 0.424 % | met |
| ss_cold_bcs | 17 | 10.005 uA | 0.053 % | met |
| ff_hot_wcs | 15 | 9.9101 uA | -0.8985 % | met |
| ss_hot_wcs | 18 | 10.059 uA | 0.586 % | met |

Because the row sets 27 C, the cold and hot corners of one process and supply are the same run.

## Glitch and noise (rows fold_glitch, at most 150 mV, and noise, at most 40 nV/rtHz)

| corner | fold_glitch_mv | vn_nv | state |
|---|---|---|---|
| ss_cold_36 | 72.504 mV | 19.603 nV/rtHz | met |
| ff_hot_30 | 69.493 mV | 25.834 nV/rtHz | met |
| sf_cold | 57.426 mV | 19.119 nV/rtHz | met |
| sf_hot | 63.583 mV | 26.399 nV/rtHz | met |
| fs_cold | 60.89 mV | 19.499 nV/rtHz | met |
| fs_hot | 67.463 mV | 26.892 nV/rtHz | met |
| ss_cold_bcs | 55.719 mV | 19.947 nV/rtHz | met |
| ff_hot_wcs | 69.006 mV | 25.626 nV/rtHz | met |
| ss_hot_wcs | 61.691 mV | 27.522 nV/rtHz | met |

The noise figure is an estimate from .noise with the choppers held, and includes the bridge.

## Stability (rows pm_*, at least 45 deg, and bw_drift, -25 % to 25 %)

Phase margins are in degrees. pm_ref is given at the nominal trim code 16, code 0 and code 31, and
bw_drift at -55 C and 125 C (the row's points) at each corner's process and supply.

| corner | pm_loop | pm_cmfb1 | pm_cmfb2 | pm_ref | pm_ref code 0 | pm_ref code 31 | bw_drift -55 C | bw_drift 125 C | state |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_36 | 95.603 | 125.35 | 139.05 | 70.046 | 67.09 | 72.037 | -6.417 % | 2.408 % | met |
| ff_hot_30 | 94.677 | 127.95 | 139.08 | 66.126 | 62.892 | 68.596 | -6.401 % | 2.041 % | met |
| sf_cold | 94.776 | 125.98 | 137.93 | 66.475 | 62.991 | 68.866 | -6.579 % | 2.156 % | met |
| sf_hot | 95.158 | 137.84 | 138.21 | 70.839 | 68.159 | 72.931 | -6.579 % | 2.156 % | met |
| fs_cold | 94.747 | 123.98 | 137.96 | 65.803 | 62.239 | 68.263 | -6.578 % (rerun) | 2.117 % (rerun) | met |
| fs_hot | 95.216 | 132.02 | 139.08 | 70.261 | 67.542 | 72.323 | -6.578 % (rerun) | 2.117 % (rerun) | met |
| ss_cold_bcs | 93.39 | 122.92 | 134.25 | 61.2 | 57.074 | 64.119 | -6.619 % | 1.88 % | met |
| ff_hot_wcs | 96.975 | 132.84 | 138.88 | 74.044 | 71.532 | 76.363 | -6.554 % (rerun) | 2.493 % (rerun) | met |
| ss_hot_wcs | 95.51 | 147.23 | 136.33 | 73.879 | 71.563 | 75.694 | -6.743 % | 2.217 % | met |

At fs (3.0 V) and at ff_hot_wcs the 27 C power-up of bw_drift stopped in ngspice's transient
operating point. The bw_drift runs of fs_cold and fs_hot are the same runs, because the row sets the
temperature. The reruns take 90 ns power-up steps (`signoff sim crossings/ccia.toml stab --corner
fs_cold,ff_hot_wcs --samples 0 --at pustep=90n`).

## Start-up and release (rows startup_iref, at least 5 uA, startup_time, at most 500 us, release_signal and release_signal_cm, at most 1 mV)

release_signal is the worse of the fast and slow ramps at mid-rail. release_signal_cm is the
release bench's first whole chop period after the input short opens with the bridge at 0.3 V
(cmpos 0) and at VDD - 0.3 V (cmpos 1), and the second period is given beside it.

| corner | iref_min_ua | settle_us | release_signal | release_signal_cm, cmpos 0 | cmpos 1 | state |
|---|---|---|---|---|---|---|
| ss_cold_36 | 6.3882 (rerun) | 264.1 (rerun) | 0.6898 mV (rerun) | 0.753 mV, then 0.454 | 0.767 mV, then 0.508 | met |
| ff_hot_30 | 14.967 | 224.1 | 0.8335 mV | 0.963 mV, then 0.408 | 0.777 mV, then 0.272 | met |
| sf_cold | 6.646 | 254.1 | 0.7918 mV | 0.932 mV, then 0.480 | 0.747 mV, then 0.345 | met |
| sf_hot | 14.69 | 264.1 | 0.6728 mV | 0.632 mV, then 0.340 | 0.704 mV, then 0.432 | met |
| fs_cold | 6.4627 (rerun) | 254.1 (rerun) | 0.6072 mV (rerun) | 0.627 mV, then 0.354 | 0.678 mV, then 0.434 | met |
| fs_hot | 14.24 | 274.1 | 1.1368 mV | 0.602 mV, then 0.332 | 1.214 mV, then 0.707 | release_signal and release_signal_cm missed |
| ss_cold_bcs | 6.4372 (rerun) | 234.1 (rerun) | 1.0091 mV (rerun) | 0.969 mV, then 0.474 | 0.739 mV, then 0.299 | release_signal missed |
| ff_hot_wcs | 14.799 | 294.1 | 0.9755 mV | 0.685 mV, then 0.388 | 0.736 mV, then 0.462 | met |
| ss_hot_wcs | 13.986 | 314.1 | 0.7331 mV | 0.789 mV, then 0.411 | 0.583 mV, then 0.230 | met |

The slow ramp stopped at ss_cold_36, fs_cold and ss_cold_bcs with VDD between 1.0 V and 1.5 V, hold
high and the reference still starting. The reruns take 45 ns steps in place of 50 ns (`signoff sim
crossings/ccia.toml startup --corner ss_cold_36,fs_cold,ss_cold_bcs --samples 0 --at tmax=45n`).
At fs_cold the slow ramp stopped again with 45 ns steps (at 485.05 us), and completed with 40 ns
(`--at tmax=40n`).

ss_hot_wcs is the corner of R33 in doc/design_review.rst, where the NMOS-only input short left
1.21 mV. The misses at fs_hot and ss_cold_bcs are the loop settling the 10 mV step that reaches Cin
when the short opens: the first whole chop period after release can begin within a microsecond of
the opening, and the next period reads about 0.7 mV. Charge left on Cin would stay for
milliseconds instead. Both misses stand in signoff/pending.

## DC at zero input

The dc bench at zero input prints the offset of the nominal die (no mismatch) at mid-rail, at the
common mode 0.5 V below and 0.5 V above, and its CMRR from the two outer points, which lie 1 V
apart. The rows offset and cmrr are judged on 12 mismatch samples (3 sigma for offset), so they
were left out, and each figure below is only set beside its row's limit (-25 uV to 25 uV, at least
90 dB). The rows function and function_tt need the +-10 mV points, which `full=0` leaves out, so
signoff reports them as not measured at every crossing. release_vg (at most 1 mV) is the
virtual-node differential in the first chop period after a power-up with the clock held.

| corner | vos_uv | vos_lo_uv | vos_hi_uv | cmrr_db | release_vg | state |
|---|---|---|---|---|---|---|
| ss_cold_36 | -0.37858 | -0.23563 | -0.36626 | 137.68 | 0.0298 mV | within the limits |
| ff_hot_30 | -0.16077 | 0.045368 | -0.074781 | 138.41 | 0.0355 mV | within the limits |
| sf_cold | -0.32256 | -0.2768 | -0.21947 | 144.83 | 0.0274 mV | within the limits |
| sf_hot | 0.010792 | 0.10836 | 0.16192 | 145.42 | 0.0279 mV | within the limits |
| fs_cold | -0.3789 | -0.21777 | -0.26488 | 146.54 | 0.0273 mV | within the limits |
| fs_hot | 0.030364 | 0.1588 | 0.12276 | 148.87 | 0.0273 mV | within the limits |
| ss_cold_bcs | -0.39497 | -0.28188 | -0.2243 | 144.79 | 0.0318 mV | within the limits |
| ff_hot_wcs | -0.040541 | 0.10654 | -0.014046 | 138.37 | 0.0249 mV | within the limits |
| ss_hot_wcs | 0.10496 | 0.24087 | 0.25831 | 155.17 | 0.0253 mV | within the limits |
