# Crossings

The sign-off holds every row at three corners: tt, ss_cold (ss, 3.0 V, -55 C, res, cap and hbt wcs)
and ff_hot (ff, 3.6 V, 125 C, res, cap and hbt bcs). Each of them puts the slow or fast effects on
one side. The crossings are nine more corners at which two effects meet that the sign-off corners
keep apart: supply against temperature, a skewed MOS process, and passive and HBT corners opposite
to the MOS corner. They are defined in crossings/ccia.toml, which includes signoff/ccia.toml and
adds only corners and the row release_charge_cm, and they are run outside CI.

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
release bench four times (release_signal_cm and release_charge_cm at either end of the common-mode
range) and the trim bench at 27 C. release_charge_cm is a row of crossings/ccia.toml alone, so a
third run takes the release bench to tt, ss_cold and ff_hot as well. `JOBS` sets the number of
parallel runs. The result is printed figures and a table, not a sign-off verdict.

## Run

The figures below come from one run of `make crossings JOBS=7` on commit 6b2621c, started on
2026-12-26 at 23:09 while the clean-clone CI run of 9a0da62 (the same netlists and benches) shared
the eight cores. Its netlists are those of the present tree: CMFB2 by resistive averaging, the
delay line's own capacitors and the wider input short. The core is the netlist extracted from its
drawn layout (LVS matched), while iref, clkgen and ota2 are schematics. From 01:00 on 2026-12-27 it
ran at the lowest priority behind that CI run, and seven of its nine dc runs at zero input hit
signoff's 30 min time-out; they were run again alone afterwards (`signoff sim crossings/ccia.toml dc
--corner ss_cold_36,ff_hot_30,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs --samples 0 --at full=0`,
2026-12-27), and their figures come from that run. ngspice stopped three runs, and rows are missed at some
crossings. Each stopped run was trapped with nantrap (doc/failures.md) and run again with a smaller
step by `signoff sim`, and those figures are marked "rerun". A state is against the row's limit in the specification's table or in
the project's rows.

## Trim (row iref_trim, -5 % to 5 % at 27 C)

| corner | code | IMON | iref_err_pct | state |
|---|---|---|---|---|
| ss_cold_36 | 17 | 9.9031 uA | -0.9694 % | met |
| ff_hot_30 | 15 | 10.0620 uA | 0.6200 % | met |
| sf_cold | 16 | 10.1131 uA | 1.1310 % | met |
| sf_hot | 16 | 10.1131 uA | 1.1310 % | met |
| fs_cold | 17 | 10.0424 uA | 0.4240 % | met |
| fs_hot | 17 | 10.0424 uA | 0.4240 % | met |
| ss_cold_bcs | 17 | 10.0053 uA | 0.0530 % | met |
| ff_hot_wcs | 15 | 9.9101 uA | -0.8985 % | met |
| ss_hot_wcs | 18 | 10.0586 uA | 0.5860 % | met |

Because the row sets 27 C, the cold and hot corners of one process and supply are the same run. iref
and the trim bench are those of 3d02766, and every figure is the same as there.

## Glitch and noise (rows fold_glitch, at most 150 mV, and noise, at most 40 nV/rtHz)

| corner | fold_glitch_mv | vn_nv | state |
|---|---|---|---|
| ss_cold_36 | 72.001 mV | 19.6039 nV/rtHz | met |
| ff_hot_30 | 64.139 mV | 25.834 nV/rtHz | met |
| sf_cold | 55.740 mV | 19.1198 nV/rtHz | met |
| sf_hot | 60.302 mV | 26.3995 nV/rtHz | met |
| fs_cold | 59.611 mV | 19.4994 nV/rtHz | met |
| fs_hot | 64.168 mV | 26.8929 nV/rtHz | met |
| ss_cold_bcs | 53.874 mV | 19.9486 nV/rtHz | met |
| ff_hot_wcs | 65.852 mV | 25.6259 nV/rtHz | met |
| ss_hot_wcs | 60.028 mV | 27.5243 nV/rtHz | met |

The noise figure is an estimate from .noise with the choppers held, and includes the bridge.
fold_glitch_fs needs the +-10 mV points of the dc bench, which `full=0` leaves out.

## Stability (rows pm_*, at least 45 deg, and bw_drift, -25 % to 25 %)

Phase margins are in degrees. pm_ref is given at the nominal trim code 16, code 0 and code 31, and
bw_drift at -55 C and 125 C (the row's points) at each corner's process and supply.

| corner | pm_loop | pm_cmfb1 | pm_cmfb2 | pm_ref | pm_ref code 0 | pm_ref code 31 | bw_drift -55 C | bw_drift 125 C | state |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_36 | 95.291 | 129.911 | 111.493 | 70.046 | 67.090 | 72.037 | -6.386 % | 2.349 % | met |
| ff_hot_30 | 94.314 | 129.305 | 111.039 | 66.126 | 62.892 | 68.596 | -6.360 % | 1.957 % | met |
| sf_cold | 94.449 | 129.176 | 112.339 | 66.475 | 62.991 | 68.866 | -6.547 % | 2.073 % | met |
| sf_hot | 94.771 | 142.090 | 107.075 | 70.839 | 68.159 | 72.931 | -6.547 % | 2.073 % | met |
| fs_cold | 94.438 | 126.984 | 113.030 | 65.803 | 62.239 | 68.263 | -6.543 % | 2.043 % | met |
| fs_hot | 94.855 | 135.492 | 107.789 | 70.261 | 67.542 | 72.323 | -6.543 % | 2.043 % | met |
| ss_cold_bcs | 93.063 | 123.461 | 116.093 | 61.200 | 57.074 | 64.119 | -6.569 % | 1.714 % | met |
| ff_hot_wcs | 96.618 | 138.992 | 105.110 | 74.044 | 71.532 | 76.363 | -6.530 % | 2.455 % | met |
| ss_hot_wcs | 95.117 | 155.121 | 104.361 | 73.879 | 71.563 | 75.694 | -6.717 % | 2.115 % | met |

The bw_drift runs of the cold and hot corners of one process and supply are the same runs, because
the row sets the temperature. Every stab run completed.

## Start-up and release (rows startup_iref, at least 5 uA, startup_time, at most 500 us, release_signal, release_signal_cm, at most 1 mV, release_charge and release_charge_cm, at most 0.1 mV)

release_signal and release_charge are the worse of the fast and slow ramps at mid-rail (startup
bench).

| corner | iref_min_ua | settle_us | release_signal | release_charge | state |
|---|---|---|---|---|---|
| ss_cold_36 | 6.3882 | 264.100 | 0.6902 mV | 0.07017 mV | met |
| ff_hot_30 | 14.9666 | 224.100 | 0.8733 mV | 0.05642 mV | met |
| sf_cold | stopped | | | | not measured |
| sf_hot | 14.6904 | 264.100 | 0.8055 mV | 0.10804 mV | release_charge missed |
| fs_cold | 6.4627 | 254.100 | 0.6051 mV | 0.07575 mV | met |
| fs_hot | 14.2403 | 264.100 | 1.1301 mV | 0.10762 mV | release_signal and release_charge missed |
| ss_cold_bcs | 6.4372 (rerun) | 234.100 (rerun) | 1.0173 mV (rerun) | 0.04194 mV (rerun) | release_signal missed |
| ff_hot_wcs | 14.7989 | 294.100 | 0.9497 mV | 0.09049 mV | met |
| ss_hot_wcs | 13.9861 | 314.100 | 0.7044 mV | 0.07540 mV | met |

release_signal_cm is the release bench's first whole chop period after the input short opens with
the bridge at 0.3 V (cmpos 0) and at VDD - 0.3 V (cmpos 1), with the second period beside it;
release_charge_cm is the settled level of the same bench's 400 us record.

| corner | release_signal_cm, cmpos 0 | cmpos 1 | release_charge_cm, cmpos 0 | cmpos 1 | state |
|---|---|---|---|---|---|
| ss_cold_36 | 0.759591 mV, then 0.45489 | 0.681615 mV, then 0.416599 | 0.05377 mV | 0.06837 mV | met |
| ff_hot_30 | 0.972718 mV, then 0.411442 | 0.890579 mV, then 0.37584 | 0.01798 mV | 0.01904 mV | met |
| sf_cold | 0.942429 mV, then 0.482774 | 0.834598 mV, then 0.423983 (rerun) | 0.00524 mV | 0.00976 mV (rerun) | met |
| sf_hot | 0.637476 mV, then 0.342973 | 0.605569 mV, then 0.329684 | 0.06652 mV | 0.06964 mV | met |
| fs_cold | 0.631155 mV, then 0.354307 | 0.590165 mV, then 0.342853 | 0.04267 mV | 0.06397 mV | met |
| fs_hot | 0.606218 mV, then 0.334042 | 1.1025 mV, then 0.58808 | 0.06307 mV | 0.08139 mV | release_signal_cm missed |
| ss_cold_bcs | 0.978423 mV, then 0.476249 | 0.855843 mV, then 0.405699 | 0.00110 mV | 0.02173 mV | met |
| ff_hot_wcs | 0.690891 mV, then 0.391306 | 0.646991 mV, then 0.369046 | 0.06385 mV | 0.06468 mV | met |
| ss_hot_wcs | 0.794008 mV, then 0.412799 | 0.732106 mV, then 0.372864 | 0.02865 mV | 0.04328 mV | met |

At the lock's corners (the third run of the target) release_charge_cm reads:

| corner | cmpos 0 | cmpos 1 | state |
|---|---|---|---|
| tt | 0.00848 mV | 0.01525 mV | met |
| ss_cold | 0.01079 mV | 0.03018 mV | met |
| ff_hot | 0.00354 mV | 0.00981 mV | met |

ngspice stopped three runs. Each was trapped with nantrap on a copy of its deck (doc/failures.md)
and run again with a smaller step (`signoff sim crossings/ccia.toml startup --corner
sf_cold,ss_cold_bcs --samples 0 --at tmax=35n`, then `--at tmax=30n` for sf_cold, and `signoff sim
crossings/ccia.toml release --corner sf_cold --samples 0 --at tmax=45n`):

| run | stop | first device (nantrap) | at the last accepted points | rerun |
|---|---|---|---|---|
| startup, sf_cold, slow ramp | 305.45 us, VDD 0.92 V | core's X413, ota1's PMOS diode on isnk1 | the internal stack nodes of three clkgen gates 0.11-0.15 V beyond a rail in the last 2 us, every node finite | 35 ns: stopped again at 390.12 us (nantrap: core's X336, a PMOS on the same isnk1 mirror); 30 ns: hit signoff's 60 min time-out while it ran behind CI, no figure |
| startup, ss_cold_bcs, slow ramp | 305.82 us, VDD 0.92 V | core's X299, an input-chopper PMOS finger (inn to ip, gate p2b) | the same stack nodes 0.14-0.16 V beyond a rail, every node finite | 35 ns: completed |
| release, sf_cold, bridge at VDD - 0.3 V | 0.21 us into the 1 us supply ramp | core's X8, a feedback-chopper PMOS finger (outp to fp, gate p1b) | not recorded; a copy that records 1 us did not stop, and in it the hold timer's th1 fell to -12.5 V at 0.28 us | 45 ns: completed |

The start-up states were read from a copy of each deck that runs the slow ramp alone and writes
every node; it stopped at the same time. The stack node between two series transistors of a clkgen
gate is pushed past a rail by the gate edges' coupling, short of a junction's conduction. The hold
timer's chain nodes are a fault of the circuit that is not fixed yet (doc/failures.md, "The hold
timer's chain nodes swung far below VSS in a power-up"), so the release stop is not shown to be the
kit model's alone.

The misses are the loop settling the 10 mV step that reaches Cin when the short opens
(release_signal at fs_hot and ss_cold_bcs, release_signal_cm at fs_hot with the bridge at VDD - 0.3
V): the first whole chop period after release can begin within a microsecond of the opening, and
the next period reads about half. release_charge, the level that stays, reads 0.108 mV at fs_hot
and sf_hot against 0.1 mV, while release_charge_cm at the same corners reads at most 0.081 mV with
the release bench's 1 us ramp. All of them stand in signoff/pending.

## DC at zero input

The dc bench at zero input prints the offset of the nominal die (no mismatch) at mid-rail, at the
common mode 0.5 V below and 0.5 V above, and its CMRR from the two outer points, which lie 1 V
apart. The rows offset and cmrr are judged on 12 mismatch samples (3 sigma for offset), so they
were left out, and each figure below is only set beside its row's limit (-25 uV to 25 uV, at least
90 dB). The rows function, function_tt, out_cm and fold_glitch_fs need the +-10 mV points, which
`full=0` leaves out, so signoff reports them as not measured at every crossing. release_vg (at most
1 mV) is the virtual-node differential in the first chop period after a power-up with the clock
held.

| corner | vos_uv | vos_lo_uv | vos_hi_uv | cmrr_db | release_vg | state |
|---|---|---|---|---|---|---|
| ss_cold_36 | -0.289988 | -0.340568 | -0.255507 | 141.405 | 0.0293532 mV | within the limits |
| ff_hot_30 | -0.0657772 | -0.0392086 | -0.0226615 | 155.626 | 0.0358454 mV | within the limits |
| sf_cold | -0.310677 | -0.367392 | -0.16552 | 133.898 | 0.0271678 mV | within the limits |
| sf_hot | 0.0693219 | 0.150281 | 0.185225 | 149.132 | 0.0279539 mV | within the limits |
| fs_cold | -0.342472 | -0.250646 | -0.178973 | 142.893 | 0.0273285 mV | within the limits |
| fs_hot | 0.0305834 | 0.15795 | 0.0580756 | 140.011 | 0.0273983 mV | within the limits |
| ss_cold_bcs | -0.291186 | -0.231863 | -0.161913 | 143.104 | 0.0317933 mV | within the limits |
| ff_hot_wcs | -0.0924429 | 0.0137472 | 0.00945978 | 167.356 | 0.0250293 mV | within the limits |
| ss_hot_wcs | 0.14532 | 0.295433 | 0.315443 | 153.975 | 0.0255454 mV | within the limits |
