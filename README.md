# WINK

WINK is a 4.5 GHz super-regenerative receiver macro for on-off-keyed impulse-radio UWB pulses at 4 Mb/s, built from the 1.2 V sg13_lv MOS devices of IHP SG13G2. A cascode LNA injects the antenna current into a differential LC tank. A cross-coupled NMOS pair with a ramped tail makes the tank regenerate in windows of 1.5 slots (37.5 ns), so a pulse anywhere in its 25 ns slot is captured. A subthreshold detector holds the amplitude at quench end against a gate-tied replica, and a Miller OTA and a StrongARM slicer with an offset DAC decide the bit. The synchroniser (wink_sync, SystemVerilog) trims the slicer offset and calibrates the tail current against the noise at enable, searches the ten slots of a bit for the pulse, locks on it and retimes the data. Its main figure is energy per received bit.

```
 rf_in - Lg - pad -+- lna --> tp +------- coil (2 nH, Q 10, tap on vdd) -------+ tn <-- dummy cascode
                   Ls            |                                              |
                                 +- trim_bank (trim[2:0]) ----------------------+
                                 +- sro_core: pair, steered tail DAC <- quench_drv (qs, qsb, ramp) <- quench, gain[8:0]
                                 +- sro_core: detector / replica -> env, env_ref
 env, env_ref -> bb_ota (x10) -> slicer (offset[7:0]) <- slice_clk       iref -> bias -> every block
 slicer q -> wink_sync (40 MHz) -> quench, gain[8:0], offset[7:0], slice_clk, data, lock, strobe
```

## The tail and the window

The tail current comes from a 9-bit DAC mirrored from iref: 180 units of 1.92 uA as a base (0.35 mA) and 511 more under gain[8:0], coarse (gain[8:5], 32 units a bit) and fine (gain[4:0]) legs of one unit device, so the code is monotonic by construction. The DAC always conducts. quench_drv's steering gates (qs, qsb, edges of about 1.1 ns) send its current either to the pair or to a dump device sized like the pair, so the legs' drains barely move and the tail reaches its current within about a nanosecond of quench rising. The ramp is a current added to the DAC reference, so every leg rises by the same fraction over the window. A 0.25 pF capacitor is discharged by 1.2 uA from iref while quench is high, and a PMOS converter with 10 kohm of source degeneration turns its voltage into current. The converter stands at about 11 uA, so its own 1/gm stays well below the degeneration and the ramp current is linear from the window start (11.3 to 22.5 uA at tt, about 20% of the reference). A replica of four converters at 38.4 uA sets the start level, so the threshold voltage drops out, and a transmission gate returns the capacitor to it in the 12.5 ns between windows. The standing current raises every DAC unit by about a quarter, so the calibrated codes are lower than before (100 at tt, 29 at ff_cold).

The synchroniser sets the code. At enable it holds off for 0.5 us while clocking the slicer, so the detector's power-up hold is cleared (the slicer's offset-DAC mirrors, and env_ref with them, still settle for about 1 us, which defeats the offset search today; a 1.5 us hold-off let the search land in the runs tried but made the rx runs overrun their time; doc/failures.md), then searches offset[7:0] with the quench idle for the code at which half of the decisions read one and adds ten steps (1.5 mV at the detector), then searches gain[8:0] toward a firing rate of about 20% on noise alone and backs off 24/512 of the tail current at that code (about 9.4 dB). Both searches end within 2 us of the hold-off. The search runs windows in every second slot with an extra idle slot after every fifth, 5/512 of the tail current below the locked code (about 2 dB), locks on the first detection, and tests the following slot 8/512 below it (about 3 dB) in the next bit.

## Results

Figures from one run of `.ci/run` in a clean clone of commit f3d053f with an empty HOME (SIGNOFF OPEN, 95 minutes on 8 cores), every figure from the schematic (estimated wire loads, no layout). Every figure equals that of the earlier clean-clone run of commit e1bf28e, except the kick rows, whose bench takes the rms of four noise records since. The worst value over the corners or samples is given.

| row | figure | limit | result | where |
|---|---|---|---|---|
| rx_typ_lock, rx_typ_errors | rx_60 | 4 bit, 0 | 13 (no lock), 4 errors: unmet | tt |
| power | rx_60.power_mw | at most 7.5 mW | 4.31 mW (energy 1.08 nJ a bit), taken while the receiver fired in every window | tt |
| rx_corner_lock, rx_corner_errors | rx_55 | 4 bit, 0 | 13 (no lock), 4 errors at every corner: unmet | all four |
| s11 | s11.s11_max_db | at most -8 dB | -11.6 dB | ss_cold |
| free_running_frequency | trim.f_error_mhz | at most 50 MHz | 40.9 MHz (schematic, not extracted) | ff_cold |
| detector_offset | offset.offset_mv | sigma at most 3 mV | 1.96 mV over 30 samples (schematic, not extracted) | tt |
| hangover | hangover.residue_pct | at most 1% | 0.028% | ff_cold |
| quench_kick | kick.margin_db | at least 0 dB | 13.7 dB over 30 samples | tt |
| baseband_phase_margin | ota_loop.phase_margin_deg | at least 60 deg | 81.4 deg | ff_cold |
| bias_startup | startup.started | 1 | 1 for 0.1 and 100 us ramps | all four |
| sync_bench | sync_tb.failures | 0 | 0 | RTL |
| sync_reset | sync_reset.unknown_outputs | 0 | 0 | RTL |

The receiver does not work yet. In every rx run the offset search ended at code 137 (127 plus the ten threshold codes), a threshold below the OTA's resting output, so every calibration window read one, the gain search ended at code 0 and every window fired (doc/failures.md). The power row is met, but on a receiver that regenerates to full swing in every window.

Project rows (limits from the plan):

| row | figure | limit | result | where |
|---|---|---|---|---|
| coverage | window.edge_loss_db | at most 6 dB | 2.5 (tt), 5.5 (ss_hot), 3.4 (ss_cold), 7.1 dB (ff_cold, unmet) | all four |
| transfer | window.compression_db | at most 1 dB | 3.4 (tt), 3.0 (ss_hot), 4.7 (ss_cold), 3.5 dB (ff_cold), unmet | all four |
| kick_noise | kick.noise_margin_db | at least 0 dB | 6.8 dB over 30 samples (rms of four noise records) | tt |
| offset_cal | offset_cal.residual_steps | at most 1 step | 0.38 steps over 30 samples | tt |
| offset_range | offset_cal.in_range | 1 | 1 in all 30 samples | tt |

The window and window_train benches run at the code the calibration would lock at their corner (benches/cal_code.inc). The threshold T is the tank amplitude at quench end whose held step at out equals ten offset DAC steps (17.5 mV), scaled by the square law from a -60 dBm burst at 12.5 ns near it. The code is the one at which the in-phase noise at quench end, over four noise draws, is T/5.07 (the 20% firing point backed off by 9 dB), interpolated in dB between two codes. Figures from signoff sim on the schematic. window_train ran on commit 4d4dba1:

| corner | trim code | cal_code | T | kick_max_mv | train_db |
|---|---|---|---|---|---|
| tt | 5 | 216 | 59.2 mV | 1.97 | 0.06 |
| ss_hot | 3 | 351 | 70.0 mV | 2.08 | 0.03 |
| ss_cold | 2 | 218 | 73.3 mV | 1.88 | 0.23 |
| ff_cold | 7 | 95 | 53.0 mV | 2.08 | 0.08 |

The window bench ran on commit 801b531, whose ramp reset switch is 4 um, and again at ss_hot on commit 4d4dba1:

| corner | commit | cal_code | peak phase | edge_loss_db | compression_db |
|---|---|---|---|---|---|
| tt | 801b531 | 212 | 5 ns | 3.58 | 6.95 |
| ss_hot | 801b531 | 349 | 5 ns | 7.03 | 6.93 |
| ss_hot | 4d4dba1 | 351 | 5 ns | 7.16 | 6.67 |
| ss_cold | 801b531 | 209 | 5 ns | 3.85 | 6.61 |
| ff_cold | 801b531 | 92 | 16 ns | 4.75 | 7.75 |

With the linear ramp converter (commit 001cd63) the window bench read the figures below, and window_train ran at the two slow corners. tt and ff_cold were not run with window_train.

| corner | cal_code | peak phase | edge_loss_db | compression_db | kick_max_mv | train_db |
|---|---|---|---|---|---|---|
| tt | 100 | 12.5 ns | 4.25 | 5.65 | | |
| ss_hot | 193 | 5 ns | 5.82 | 6.75 | 1.04 | 0.43 |
| ss_cold | 132 | 5 ns | 4.75 | 8.64 | 1.11 | 0.08 |
| ff_cold | 29 | 16 ns | 7.15 | 5.94 | | |

The peak phase is the best of the seven phases swept (1, 5, 9, 12.5, 16, 20 and 24 ns). The peak is now centred at tt, but it still sits early at the slow corners and late at ff_cold, and coverage fails at ff_cold. The ramp follows the passive corners, which is the opposite of what the pair needs (doc/failures.md). The threshold read at ss_cold is unsteady (44.9 mV on commit 801b531, 73.3 mV on 4d4dba1), so its code is uncertain by about 9 codes (doc/failures.md).

The kick bench also runs at the calibrated code, found for each mismatch sample in the same run. It searches the trim code, then the tail code by the rule above with one noise code of four draws, from which the code is extrapolated with the burst's gain per code. It then runs the kick alone and a -65 dBm burst at 12.5 ns. Its noise at quench end is the rms of the calibration's own draws, scaled to the final code and less the kick-only phasor. Figures from signoff sim at tt on commit 59dfeb8 (schematic), where window_train read trim code 3, cal_code 171, T 60.2 mV, kick_max_mv 0.68 and train_db 0.18:

| run | trim code | cal_code | kick_mv | signal_mv | noise_mv | margin_db | noise_margin_db |
|---|---|---|---|---|---|---|---|
| nominal | 3 | 178 | 1.36 | 68.4 | 17.7 | 34.0 | 22.3 |
| 30 samples, worst | 3 in all | 149 to 192 | 3.26 | 39.1 (lowest) | 15.7 to 18.5 | 26.7 | 15.1 |

The worst margins both come from sample 22 (code 183). The code is uncertain by about five codes at tt, because the four-draw noise is not monotonic in the code (doc/failures.md).

CPU: in the clean-clone CI run of commit f3d053f (95 minutes on 8 cores, SIGNOFF OPEN, the design unchanged since commit e1bf28e) each rx run took about 93 minutes on one core (trtol=7, doc/failures.md), the kick bench 53 for its 30 samples with four noise records (68 CPU-minutes at the calibrated code, signoff sim on commit 59dfeb8, against about 25 planned), and the whole signoff run about 600 CPU-minutes against the plan's 200 (signoff/pending, cpu_budget).

Design benches run with `signoff sim` on the design of commit 1877381 (schematic; quench_drv, the slicer and the steering devices have not changed since): the steering gates rise in 1.13 ns at tt (0.97 ff_cold, 1.27 ss_cold), the tail is off 1.26 ns after quench falls (1.09 to 1.44), the ramp adds 1.8 to 8.1 uA to the 38.4 uA reference at tt over a window, the detector holds 1.0 ns after quench falls, and det_rst starts 1.3 ns after slice_clk for 3.9 ns. The slicer decides in 0.62 ns at tt and 1.37 ns at ss_cold with 2 mV of overdrive, and its offset DAC steps 1.53 mV (1.44 to 1.60 over the corners), monotonic over the codes measured.

Each figure names the run that made it. Schematic means the leaf cells as drawn in xschem, with estimated wire loads and without layout. ngspice devices are silent in a transient, so the rx and kick benches add a seeded input noise sized from .noise of the front end. That noise is an estimate.

## Pins

| pin | direction | description |
|---|---|---|
| rf_in | in | 50 ohm antenna port, through Lg to the pad |
| clk | in | 40 MHz clock, CMOS levels, duty cycle 45 to 55% |
| iref | in | 10 uA reference current, sunk into a diode-connected NMOS |
| en | in | enable, asynchronous. Low powers the analog blocks down and resets the logic |
| trim[2:0] | in | tank trim code, static |
| data | out | retimed data bit, valid for one bit after each strobe |
| lock | out | high while the synchroniser holds a slot |
| strobe | out | one clock high per decided bit |
| vdd, vss | supply | 1.08 to 1.32 V |

## Using it

The project needs the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), xschem, ngspice 45 with the kit's OSDI models, Icarus Verilog, Verilator, Yosys, Python 3.11 with numpy, scipy, scikit-rf and pytest, and the sign-off command `signoff`.

- `make rx` builds the netlists and the synchroniser model, then runs the receiver at the typical corner and prints the lock bit, the payload errors, the codes and the power; its run folder also holds slots.txt, the gain code, quench, largest tank swing and decision of every slot from the first search window, for reading a failed run.
- `make test` builds everything, runs the Python tests, runs `signoff run signoff/wink.toml` whole and prints signoff/pending. `.ci/run` calls it.
- `make phase-sweep`, `make duty-runs` and `make crossings` are the long runs outside CI, recorded in doc/runs.md.

`signoff` judges every row of the specification at its corners. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, so the project is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: lna, sro_core, trim_bank, quench_drv, bias, bb_ota, slicer |
| spice/ | levels above: wink_rx (the macro), the coil and the package |
| rtl/ | wink_sync and its d_cosim wrapper |
| benches/ | one ngspice deck per bench, their shared includes, and the synchroniser benches |
| python/wink/ | measurements: envelope, bit decode, S11 |
| tests/ | pytest tests, the synchroniser benches and their test inputs |
| signoff/ | the configuration, the copy of the locked limits, the pending list, and crossings.toml (the corners of passives against transistors, for make crossings) |
| doc/ | design review table, design failures, runs outside CI |

The synchroniser bench (sync_tb) drives wink_sync from a stub source with a seeded firing probability (tests/sync/README.md). It does not run the real-number model yet, because that model is not built.
