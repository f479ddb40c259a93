# Runs outside CI

These runs are too long for CI. Each is a make target, and its results are recorded here with the commit and the command that made them. A run that has not been made is listed as such and stands in signoff/pending.

| target | what it runs | status |
|---|---|---|
| `make phase-sweep` | rx_60 and rx_55 at tt with the burst at 1.5, 3, 4, 8, 12.5, 17, 21, 22 and 23.5 ns into its slot | run on commit dd4dc04 without 3 and 22 ns; rx_60 at 3 and 22 ns on commit b5b5276; below |
| `make duty-runs` | rx_55 at ss_hot and ff_cold with a 45% and a 55% clock, and rx_55 at ss_hot with the clock going from 50% to 45% at 2.75 us, after calibration | run on commit dd4dc04; below |
| `make crossings` | the short benches (startup, ota_loop, slicer, offset, quench_timing, hangover, s11, window) at ss_cold, at ff with 85 C and 1.08 V, and at ss devices with bcs passives and ff devices with wcs passives | run on commits 052f3bb and 728ea5c; below |

## -60 dBm at 3 and 22 ns, commit b5b5276

rx_60 ran at tt with the burst 3 and 22 ns into its slot, the two points that the phase sweep gained, with `signoff sim signoff/wink.toml rx_60 --corner tt --at phase=3n,22n` in the working tree of commit b5b5276 (sro_core extracted, the other blocks schematic, nominal devices). Both calibrated alike (offset code 169, search code 138, locked code 141, no window firing in the last calibration step and 12% over the tally, input noise 1.23 nV/rtHz) and drew 4.91 mW.

| phase at tt | 3 ns | 22 ns |
|---|---|---|
| -60 dBm (rx_60): lock bit, errors | 4, 1 | 4, 1 |

Each run took 23 CPU-minutes. The 3 ns case is the bench rx_60_edge in CI (rows rx_edge_lock and rx_edge_errors), which gave the same in the clean-clone CI run of commit d47b6d7 (lock in bit 4, one error, 26 CPU-minutes). The rest of the sweep was not run again on the extracted core. The attempts to mend both points are in doc/failures.md.

## Phase sweep and duty runs, commit dd4dc04

Both targets ran with signoff sim in the working tree at commit dd4dc04 (schematic, nominal devices), first at nice 19 beside the clean-clone CI run of the same commit. Six rx_60 runs and one duty run got too little of the cores there and reached the bench's 60 minutes, so they were run again with the same commands, narrowed to the missing points (`signoff sim signoff/wink.toml rx_60 --corner tt --at phase=1.5n,4n,8n,17n,21n,23.5n` and `signoff sim signoff/wink.toml rx_55 --corner ff_cold --at duty=0.55`), sharing the 8 cores with the other runs. The duty change ran as its own command after the first one of `make duty-runs` stopped on that time-out.

| phase at tt | 1.5 ns | 4 ns | 8 ns | 12.5 ns | 17 ns | 21 ns | 23.5 ns |
|---|---|---|---|---|---|---|---|
| -60 dBm (rx_60): lock bit, errors | no lock, 8 | no lock, 8 | no lock, 8 | 2, 0 | 2, 0 | 2, 1 | no lock, 8 |
| -55 dBm (rx_55): lock bit, errors | 1, 0 | 1, 0 | 1, 0 | 2, 0 | 2, 0 | 2, 0 | 2, 0 |

Every run at tt calibrated alike (offset code 159, search code 136, locked code 139, no window firing in the last calibration step and 12% over the tally), since the burst only starts after the calibration. A run that never locks keeps searching to the end and took about 36 CPU-minutes, against about 19 for one that locks (file times of the run folders, the runs sharing the cores).

| duty run (rx_55) | offset code | locked code | firing, last step / tally | lock bit | errors |
|---|---|---|---|---|---|
| ff_cold, 45% | 163 | 83 | 0% / 6% | 1 | 0 |
| ff_cold, 55% | 163 | 81 | 0% / 18% | 1 | 0 |
| ss_hot, 45% | 157 | 220 | 14% / 24% | 1 | 2 |
| ss_hot, 55% | 157 | 215 | 14% / 29% | 1 | 1 |
| ss_hot, 50% changed to 45% at 2.75 us | 157 | 219 | 29% / 29% | 1 | 2 |

At -55 dBm the receiver decodes at every phase of the slot at tt. At -60 dBm it decodes only at 12.5 and 17 ns and loses one payload one at 21 ns, because the search windows run about 2 dB below the locked regeneration and a -60 dBm one stands at about the threshold there, as the detection budget of the plan foresaw. The clock's duty moves nothing at ff_cold. At ss_hot every duty leaves one or two errors, as in the CI run at 50%, because the receiver holds the window that reaches into the burst's slot (doc/failures.md). The phase sweep and duty figures are results of the runs, not of CI rows: the rows judge rx_60 at 12.5 ns and rx_55 at 1.5 ns only.

An earlier sweep on commit f0d70df, before the ramp moved onto the code legs, is superseded by this one.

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
