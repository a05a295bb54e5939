# Crossings

The sign-off holds every row at three corners: tt, ss_cold (ss, 3.0 V, -55 C, res, cap and hbt wcs)
and ff_hot (ff, 3.6 V, 125 C, res, cap and hbt bcs). Each of them puts the slow or fast effects on
one side. The crossings are eight more corners at which two effects meet that the sign-off corners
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

`make crossings` runs the shortest bench of each block (trim, glitch, noise, stab and startup, and
dc at zero input with `--at full=0`) once at each crossing through `signoff sim`, with no mismatch
samples (`--samples 0`), so the rows that need samples (offset, cmrr, iref_trim_mismatch and the
duty rows) are left out. A row that carries an `at` list is run at each of its points, so the stab
bench runs five times a corner and the trim bench runs at 27 C. `JOBS` sets the number of parallel
runs. The result is printed figures and a table, not a sign-off verdict.

## Run

The figures below come from one run made on 2026-12-25 from commit 340d7ab of the repository, with
uncommitted changes, on three cores (`make layout`, then `make crossings JOBS=3`). The core is the
netlist extracted from its drawn layout (LVS matched), while iref, clkgen and ota2 are schematics.
The target's first `signoff sim` line exited non-zero because some of its runs failed, so make did
not start the dc line, and that line was run on its own afterwards with exactly the Makefile's
command. Later commits changed the benches and the layout, so the figures describe the tree of that
run only. In particular, the dc figures below hold -10 to -13 uV of offset that the layout of that
tree made on its own (a demodulator clock track beside one virtual node, doc/failures.md); with the
committed layout the nominal die reads -0.29 to -0.45 uV at tt, ss_cold and ff_hot (`signoff sim
signoff/ccia.toml dc --corner tt,ss_cold,ff_hot --samples 0 --at full=0`, extracted core). The
crossings were not run again on the committed tree. Numbers are as signoff printed them, and a state is against the row's limit in the
specification's table or in the project's rows.

## Trim (row iref_trim, -5 % to 5 % at 27 C)

| corner | code | IMON | iref_err_pct | state |
|---|---|---|---|---|
| ss_cold_36 | 17 | 9.9031 uA | -0.9695 % | met |
| ff_hot_30 | 15 | 10.062 uA | 0.62 % | met |
| sf_cold | - | - | - | run failed |
| sf_hot | - | - | - | run failed |
| fs_cold | 17 | 10.042 uA | 0.424 % | met |
| fs_hot | 17 | 10.042 uA | 0.424 % | met |
| ss_cold_bcs | 17 | 10.005 uA | 0.053 % | met |
| ff_hot_wcs | 15 | 9.9101 uA | -0.8985 % | met |

Because the row sets 27 C, sf_cold and sf_hot are the same run, as are fs_cold and fs_hot.

## Glitch (row fold_glitch, at most 150 mV)

| corner | fold_glitch_mv | state |
|---|---|---|
| ss_cold_36 | - | run failed |
| ff_hot_30 | 69.691 mV | met |
| sf_cold | 57.673 mV | met |
| sf_hot | 63.82 mV | met |
| fs_cold | 61.22 mV | met |
| fs_hot | 67.691 mV | met |
| ss_cold_bcs | 55.969 mV | met |
| ff_hot_wcs | 69.234 mV | met |

## Noise (row noise, at most 40 nV/rtHz)

| corner | vn_nv | state |
|---|---|---|
| ss_cold_36 | 19.583 nV/rtHz | met |
| ff_hot_30 | 25.801 nV/rtHz | met |
| sf_cold | 19.097 nV/rtHz | met |
| sf_hot | 26.37 nV/rtHz | met |
| fs_cold | 19.476 nV/rtHz | met |
| fs_hot | 26.862 nV/rtHz | met |
| ss_cold_bcs | 19.922 nV/rtHz | met |
| ff_hot_wcs | 25.6 nV/rtHz | met |

## Stability (rows pm_*, at least 45 deg, and bw_drift, -25 % to 25 %)

Phase margins are in degrees. pm_ref is given at the nominal trim code 16, code 0 and code 31, and
bw_drift at -55 C and 125 C (the row's points) at each corner's process and supply.

| corner | pm_loop | pm_cmfb1 | pm_cmfb2 | pm_ref | pm_ref code 0 | pm_ref code 31 | bw_drift -55 C | bw_drift 125 C | state |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_36 | 95.615 | 125.34 | 138.96 | 70.052 | 67.096 | 72.052 | -6.413 % | run failed | margins met, bw_drift not measured |
| ff_hot_30 | 94.699 | 127.93 | 139.1 | 66.142 | 62.918 | 68.597 | -6.409 % | 2.025 % | met |
| sf_cold | 94.786 | 125.97 | 137.87 | 66.481 | 62.997 | 68.885 | -6.576 % | 2.15 % | met |
| sf_hot | 95.174 | 137.83 | 138.22 | 70.85 | 68.163 | 72.942 | -6.576 % | 2.15 % | met |
| fs_cold | 94.76 | 123.96 | 137.88 | 65.814 | 62.241 | 68.279 | -6.57 % | 2.114 % | met |
| fs_hot | 95.233 | 132.01 | 139.1 | 70.275 | 67.549 | 72.332 | -6.57 % | 2.114 % | met |
| ss_cold_bcs | 93.406 | 122.91 | 134.16 | 61.216 | 57.078 | 64.138 | -6.622 % | 1.854 % | met |
| ff_hot_wcs | 96.99 | 132.82 | 138.9 | 74.059 | 71.543 | 76.366 | -6.559 % | 2.479 % | met |

## Start-up (rows startup_iref, at least 5 uA, and startup_time, at most 500 us)

| corner | iref_min_ua | settle_us | state |
|---|---|---|---|
| ss_cold_36 | 6.3882 uA | 264.1 us | met |
| ff_hot_30 | 14.967 uA | 224.1 us | met |
| sf_cold | - | - | run failed |
| sf_hot | 14.69 uA | 264.1 us | met |
| fs_cold | - | - | run failed |
| fs_hot | 14.24 uA | 264.1 us | met |
| ss_cold_bcs | 6.4372 uA | 234.1 us | met |
| ff_hot_wcs | 14.799 uA | 294.1 us | met |

At every corner that ran, the worst settling is the fast ramp, and the start-up script also reported
that the virtual nodes never settle within 1 mV after the fast ramp's release (last chop-period mean
7.2 mV to 8.3 mV), so release_vg_mv was not printed. No row holds that figure.

## DC at zero input

The dc bench at zero input prints the offset of the nominal die (no mismatch) at mid-rail and its
CMRR from two common modes 1 V apart. The rows offset and cmrr are judged on 12 mismatch samples
(3 sigma for offset), so they were left out, and each figure below is only set beside its row's
limit (-25 uV to 25 uV, at least 90 dB). The rows function and function_tt need the +-10 mV
points, which `full=0` leaves out, so signoff reports them as not measured at every crossing.

| corner | vos_uv | cmrr_db | state |
|---|---|---|---|
| ss_cold_36 | -12.573 uV | 144.69 dB | within both limits |
| ff_hot_30 | -12.632 uV | 139.77 dB | within both limits |
| sf_cold | -11.431 uV | 146.62 dB | within both limits |
| sf_hot | -11.288 uV | 169.79 dB | within both limits |
| fs_cold | -11.578 uV | 146.1 dB | within both limits |
| fs_hot | -11.288 uV | 133.91 dB | within both limits |
| ss_cold_bcs | -12.764 uV | 138.26 dB | within both limits |
| ff_hot_wcs | -10.388 uV | 151.23 dB | within both limits |

## Failures and misses

No figure that was measured missed its row. Six of the 80 runs failed, and in each of them ngspice
stopped at the gate node of the reference's PTAT core (pgp in iref), so none of them ended in a
missed margin. The trim bench's true DC operating point at code 24 did not converge at sf (sf_cold
and sf_hot, one run at 27 C). Newton, gmin stepping, source stepping and the transient operating
point all failed (`Error: Transient op failed, timestep too small`, then
`doAnalyses: OP:  Timestep too small; trouble with node "xref.pgp"`), so iref_trim has no value
there, although code 8 gave 8.3540 uA. The start-up bench's slow (1 ms) ramp stopped at sf_cold
(`doAnalyses: TRAN:  Timestep too small; time = 0.000350136, timestep = 2.5e-20: trouble with node "xdut.xiref.pgp"`)
and at fs_cold (time = 0.000340183, the same node), with VDD near 1.05 V and 1.02 V and IMON only
beginning to flow, so startup_iref and startup_time are not measured at those two corners. At
ss_cold_36 the transient operating point of the power-up failed twice at the same node, in the stab
run at 125 C (`doAnalyses: OP:  Timestep too small; trouble with node "xiref.pgp"`), which leaves
bw_drift unmeasured there, and in the glitch run
(`doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xdut.xiref.pgp"`),
which leaves fold_glitch unmeasured there. The other runs at the same corners converged. These runs
do not show whether the reference fails to start or ngspice fails to follow it, and that was not
examined further.
