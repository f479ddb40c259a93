# Runs outside CI

These runs are too long for CI. Each is a make target, and its results are recorded here with the commit and the command that made them. A run that has not been made is listed as such and stands in signoff/pending.

| target | what it runs | status |
|---|---|---|
| `make phase-sweep` | rx_60 and rx_55 at tt with the burst at 1.5, 4, 8, 12.5, 17, 21 and 23.5 ns into its slot | run on commit f0d70df, three runs unfinished; below |
| `make duty-runs` | rx_55 at ss_hot and ff_cold with a 45% and a 55% clock, and rx_55 at ss_hot with the clock going from 50% to 45% at 2.75 us, after calibration | run on commit f0d70df; below |
| `make crossings` | the short benches (startup, ota_loop, slicer, offset, quench_timing, hangover, s11, window) at ss_cold, at ff with 85 C and 1.08 V, and at ss devices with bcs passives and ff devices with wcs passives | run on commits 052f3bb and 728ea5c; below |

Each rx run took 19 to 21 CPU-minutes with signoff sim on commit b51f3ff, so the phase sweep is about 5 CPU-hours and the duty runs about 2. Both were run with signoff sim in a clean clone of commit f0d70df (schematic, nominal devices) at the end of this work, 17 rx runs sharing 8 cores (about 50 minutes wall each). Three runs had not finished when the work stopped and have no figure: rx_60 at 4 and 8 ns and rx_55 at 23.5 ns. rx_60 at 12.5 ns and rx_55 at 1.5 ns come from the clean-clone CI run of the same commit. Both targets stay in signoff/pending for the missing runs.

| phase at tt | 1.5 ns | 4 ns | 8 ns | 12.5 ns | 17 ns | 21 ns | 23.5 ns |
|---|---|---|---|---|---|---|---|
| -60 dBm (rx_60): lock bit, errors | 1, 3 | not finished | not finished | 2, 0 | 2, 0 | 2, 1 | 2, 2 |
| -55 dBm (rx_55): lock bit, errors | 1, 0 | 1, 0 | 1, 0 | 2, 0 | 2, 0 | 2, 0 | not finished |

| duty run (rx_55) | locked code | lock bit | errors |
|---|---|---|---|
| ff_cold, 45% | 32 | 1 | 0 |
| ff_cold, 55% | 28 | 1 | 0 |
| ss_hot, 45% | 185 | 1 | 3 |
| ss_hot, 55% | 181 | 1 | 1 |
| ss_hot, 50% changed to 45% at 2.75 us | 185 | 1 | 3 |

At -60 dBm the receiver decodes at mid-slot and 17 ns and misses ones at the slot edges (1.5, 21 and 23.5 ns), as the detection budget of the plan foresaw. At -55 dBm every finished phase decodes at tt. ss_hot misses ones at every duty, as in the CI run at 50% (doc/failures.md). The phase sweep and duty figures are failures of the runs, not of CI rows: the rows judge rx_60 at 12.5 ns and rx_55 at 1.5 ns only.

The crossings of passives against transistors use the two corners of signoff/crossings.toml, which adds them to the receiver's configuration outside CI.

## Crossings, commit 052f3bb

The two `signoff sim` commands of `make crossings`, run with `-j 3` in a clone of commit 052f3bb (schematic, estimated wire loads, nominal devices). The s11 and hangover posts first stopped on missing Python packages (scipy and scikit-rf, which .ci/run installs); those two benches were run again with the same commands after installing them. The crossing of ss devices with -40 C is the configuration's ss_cold corner.

| figure | ss_cold | ff, 85 C, 1.08 V | limit |
|---|---|---|---|
| startup.started (0.1 and 100 us ramps) | 1 | 1 | 1 |
| ota_loop.phase_margin_deg | 84.3 | 81.6 | at least 60 |
| ota_loop.settle_ns, closed-loop gain | 9.51, 9.51 | 6.83, 9.15 | |
| slicer.decision_ns (2 mV overdrive) | 1.37 | 0.60 | target 2 ns at ss_cold |
| slicer.dac_step_mv, dac_monotonic | 1.60, 1 | 1.37, 1 | |
| slicer.dac_zero_mv (offset at mid-scale) | -1.78 | -7.04 | |
| offset.offset_mv (nominal devices) | -8.88 | 2.72 | |
| quench_timing.qs_edge_ns, tail_off_ns | 1.27, 1.44 | 1.04, 1.19 | |
| quench_timing.ramp_start_ua, ramp_end_ua | 1.48, 6.22 | 1.94, 9.09 | |
| hangover.residue_pct | 0.0025 | 0.025 | at most 1 |
| s11.s11_max_db | -11.57 | -11.59 | at most -8 |
| window: trim code, error (MHz) | 2, 37.5 | 7, 43.0 | at most 50 |
| window: tail code, peak phase | 209, 5 ns | 254, 16 ns | |
| window.edge_loss_db (coverage) | 3.36 | 4.16 | at most 6 |
| window.compression_db (transfer) | 4.75 (unmet) | 2.98 (unmet) | at most 1 |

Every block bench holds at both crossings except transfer, which is unmet at every corner (signoff/pending).

## Crossings of passives against transistors, commit 728ea5c

The third command of `make crossings`, with `-j 3` in a clone of commit 728ea5c (the blocks are those of commit 052f3bb; schematic, estimated wire loads, nominal devices). signoff/crossings.toml adds two corners to the receiver's configuration: ss_hot_bcs (ss devices, 1.08 V, 85 C, bcs passives) and ff_cold_wcs (ff devices, 1.32 V, -40 C, wcs passives).

| figure | ss_hot_bcs | ff_cold_wcs | limit |
|---|---|---|---|
| startup.started (0.1 and 100 us ramps) | 1 | 1 | 1 |
| ota_loop.phase_margin_deg | 82.6 | 83.0 | at least 60 |
| ota_loop.settle_ns, closed-loop gain | 7.63, 9.25 | 8.07, 9.40 | |
| slicer.decision_ns (2 mV overdrive) | 1.08 | 0.39 | |
| slicer.dac_step_mv, dac_monotonic | 1.33, 1 | 1.77, 1 | |
| slicer.dac_zero_mv | -2.90 | -7.02 | |
| offset.offset_mv (nominal devices) | 7.50 | 4.45 | |
| quench_timing.qs_edge_ns, tail_off_ns | 1.13, 1.29 | 1.16, 1.28 | |
| quench_timing.ramp_start_ua, ramp_end_ua | 1.61, 7.61 | 2.14, 8.79 | |
| hangover.residue_pct | 0.013 | 0.027 | at most 1 |
| s11.s11_max_db | -11.86 | -12.56 | at most -8 |
| window: trim code, error (MHz) | 7, 53.6 (over) | 2, 22.5 | at most 50 |
| window: tail code, peak phase | 356, 9 ns | 77, 16 ns | |
| window.edge_loss_db (coverage) | 4.61 | 3.60 | at most 6 |
| window.compression_db (transfer) | 3.11 (unmet) | 3.94 (unmet) | at most 1 |

Found here: at ss_hot_bcs the window bench's trim search ends at the top code 7 with the tank still 53.6 MHz above 4.5 GHz (4.554 GHz with every trim capacitor in), so the trim range does not reach down to 4.5 GHz when slow devices meet low passive capacitance at 85 C (the trim bench itself, which the free_running_frequency row reads, is not among the short benches and was not run there). It is listed in signoff/pending (crossings).


## Trim bench at the crossings, commit 196af0e

The trim range found short above was mended (0.93 pF fixed, 43 fF LSB; doc/failures.md). The trim bench then ran once at each corner of the configuration and at the two crossings of signoff/crossings.toml, with `signoff sim signoff/wink.toml trim --corner X` and `signoff sim signoff/crossings.toml trim --corner X` on commit 196af0e (schematic, nominal devices).

| corner | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| best code | 3 | 1 | 1 | 6 | 6 | 1 |
| f_error_mhz (limit 50) | 24.7 | 19.6 | 15.3 | 19.8 | 18.7 | 15.8 |

Codes 6 and 7 do not start within the bench's 26 ns at ss_hot, as before; that corner chooses code 1.
