# WINK

WINK is a 4.5 GHz super-regenerative receiver macro for on-off-keyed impulse-radio UWB pulses at 4 Mb/s, built from the 1.2 V sg13_lv MOS devices of IHP SG13G2. A cascode LNA injects the antenna current into a differential LC tank. A cross-coupled NMOS pair with a ramped tail, drawn with the detector in Magic (sro_core), makes the tank regenerate in windows of 1.5 slots (37.5 ns), so a pulse anywhere in its 25 ns slot is captured. A subthreshold detector holds the amplitude at quench end against a gate-tied replica, and a Miller OTA and a StrongARM slicer with an offset DAC decide the bit. The synchroniser (wink_sync, SystemVerilog) trims the slicer offset and calibrates the tail current against the noise at enable, searches the ten slots of a bit for the pulse, locks on it and retimes the data. Its main figure is energy per received bit.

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

The tail current comes from a 9-bit DAC mirrored from iref: 180 units of 1.92 uA as a base (0.35 mA) and 511 more under gain[8:0], coarse (gain[8:5], 32 units a bit) and fine (gain[4:0]) legs of one unit device, so the code is monotonic by construction. The DAC always conducts. quench_drv's steering gates (qs, qsb, edges of about 1.1 ns) send its current either to the pair or to a dump device sized like the pair, so the legs' drains barely move and the tail reaches its current within about a nanosecond of quench rising. The 180 base units and the code legs have reference diodes of their own (itail and ileg, 38.4 uA each from bias), and the ramp is a current added to the code legs' reference alone, so its share of the tail grows with the calibrated code. The slow corners, which calibrate high, then get a steeper ramp and the fast ones a gentler one, which is what the pair needs to keep the crossing near mid-slot. A 0.25 pF capacitor is discharged by 2.4 uA from iref while quench is high, and a PMOS converter with 10 kohm of source degeneration turns its voltage into current. The converter stands at about 11 uA, so its own 1/gm stays well below the degeneration and the ramp current is linear from the window start (11.5 to 34.3 uA at tt in quench_timing). A replica of four converters at 38.4 uA sets the start level, so the threshold voltage drops out, and a transmission gate returns the capacitor to it in the 12.5 ns between windows.

The synchroniser sets the code. At enable it holds off for 0.5 us while clocking the slicer, so the detector's power-up hold is cleared, then searches offset[7:0] with the quench idle for the code at which half of the decisions read one and adds ten steps (about 1.7 mV at the detector). It then searches gain[8:0] toward a firing rate of about 20% on noise alone, with five one-window coarse bits and three tally steps of 4, 6 and 7 windows, and backs off 30/512 of the weight (40 + code) at that code (about 9 dB). The ramp rides on the code legs alone, so a dB of regeneration is a near-constant share of that weight rather than of the whole tail (tests/sync/README.md). Both searches end 1.975 us after the hold-off. The search runs windows in every second slot with an extra idle slot after every fifth, 7/512 of the weight below the locked code (about 2 dB), locks on the first detection, and tests the following slot 10/512 below it (about 3 dB) in the next bit. While locked, a trial of 32 windows in free slots moves the code by one step toward the 20% point, at most once every 640 clocks. The tail code is calibrated for the supply and temperature at enable. The trials follow a slow drift, so after a step in the supply en is cycled to calibrate again.

## Results

Figures from one run of `.ci/run` in a clean clone of commit d47b6d7 with an empty HOME, 55 minutes on 8 otherwise idle cores. The run of commit 135d909 gave the same figures to the digits shown, without the rx_edge rows. signoff/sro_core.toml ended SIGNOFF PASS and signoff/wink.toml SIGNOFF OPEN. sro_core is simulated from its extracted layout and every other block from its schematic. The worst value over the corners or samples is given.

| row | figure | limit | result | where |
|---|---|---|---|---|
| rx_typ_lock, rx_typ_errors | rx_60 | 4 bit, 0 | lock in bit 2, 0 errors, met with the burst at 12.5 ns only; fails near the slot edges (rx_edge_errors below, phase sweep in doc/runs.md) | tt |
| power | rx_60.power_mw | at most 7.5 mW | 4.91 mW while locked (1.23 nJ a bit) | tt |
| rx_corner_lock | rx_55.lock_bit | at most 4 bit | bit 1 at every corner | all four |
| rx_corner_errors | rx_55.errors | 0 | 0 at every corner | all four |
| s11 | s11.s11_max_db | at most -8 dB | -11.6 dB | ss_cold |
| free_running_frequency | trim.f_error_mhz | at most 50 MHz | 21.8 MHz (extracted core) | tt |
| detector_offset | offset.offset_mv | sigma at most 3 mV | 2.19 mV over 30 samples (extracted core) | tt |
| core_detector_offset | core_offset.offset_mv | sigma at most 3 mV | 2.47 mV over 30 samples (extracted core alone, signoff/sro_core.toml) | tt |
| hangover | hangover.residue_pct | at most 1% | 0.013% | ff_cold |
| quench_kick | kick.margin_db | at least 0 dB | 29.1 dB over 30 samples | tt |
| baseband_phase_margin | ota_loop.phase_margin_deg | at least 60 deg | 81.3 deg | ff_cold |
| bias_startup | startup.started | 1 | 1 for 0.1 and 100 us ramps | all four |
| sync_bench | sync_tb.failures | 0 | 0 | RTL |
| sync_reset | sync_reset.unknown_outputs | 0 | 0 | RTL |

sro_core's drawn checks in the same run: DRC clean in the kit's KLayout deck, LVS matched, area 11657 um2 inside its guard ring, 1.66 pF of extracted wiring capacitance.

Project rows (limits from the plan; the rx_edge rows take the specification's -60 dBm row to the burst 3 ns into its slot):

| row | figure | limit | result | where |
|---|---|---|---|---|
| coverage | window.edge_loss_db | at most 6 dB | 3.04 (tt), 5.94 (ss_hot), 5.29 (ss_cold), 2.29 dB (ff_cold) | all four |
| transfer | window.compression_db | at most 1 dB | 5.64 (tt), 7.03 (ss_hot), 8.80 (ss_cold), 6.33 dB (ff_cold), unmet | all four |
| train_kick | window_train.kick_max_mv | at most 3 mV | 0.88 mV | ss_cold |
| train_regeneration | window_train.train_db | at most 0.5 dB | 0.38 dB | ss_hot |
| kick_noise | kick.noise_margin_db | at least 0 dB | 16.1 dB over 30 samples | tt |
| offset_cal | offset_cal.residual_steps | at most 1 step | 0.78 steps over 30 samples | tt |
| offset_cal_corners | offset_cal.residual_steps | at most 1 step | 0.85 steps (nominal devices) | ff_cold |
| offset_range | offset_cal.in_range | 1 | 1 in all 30 samples | tt |
| dac_dnl | dac.dnl_lsb | at most 0.5 LSB | 0.15 LSB (nominal devices) | ss_cold |
| rx_edge_lock | rx_60_edge.lock_bit | at most 4 bit | bit 4 (burst 3 ns into its slot) | tt |
| rx_edge_errors | rx_60_edge.errors | 0 | 1 error (burst 3 ns into its slot), unmet | tt |

The receiver runs of the same CI run (burst at 12.5 ns for rx_60, at 1.5 ns for rx_55). The codes, firing, lock bits and errors are those of both runs; the held slots and swings were read from the slots.txt of the run of commit 135d909. The held slot is 0 when the held window opens in the burst's slot and 9 when it is the window before, which sees the burst 26.5 ns after it opens. The swing of a one is the largest differential tank voltage in the slot where the held window of each payload one closes, from slots.txt, and includes the tank's DC offset of about -7 mV.

| run | corner | trim | offset code | locked code | firing, last step / tally | lock bit | errors | held slot | swing of the payload ones |
|---|---|---|---|---|---|---|---|---|---|
| rx_60 | tt | 3 | 169 | 141 | 0% / 12% | 2 | 0 | 0 | 52 to 61 mV (56.1 mV for the first one of the preamble) |
| rx_55 | tt | 3 | 169 | 141 | 0% / 12% | 1 | 0 | 9 | 66 to 72 mV |
| rx_55 | ss_hot | 1 | 169 | 220 | 14% / 24% | 1 | 0 | 9 | 61 to 76 mV |
| rx_55 | ss_cold | 1 | 187 | 165 | 14% / 29% | 1 | 0 | 9 | 63 to 69 mV |
| rx_55 | ff_cold | 6 | 175 | 82 | 0% / 12% | 1 | 0 | 0 | 78 to 89 mV |

The core benches run at the code the calibration would lock at their corner (benches/cal_code.inc): the threshold T is the tank amplitude at quench end whose held step at out equals ten offset DAC steps (17.5 mV), and the code is the one at which the in-phase noise at quench end, over four noise draws, is T/5.07 (the 20% firing point backed off by about 9 dB). Same CI run:

| corner | trim code | cal_code (window) | locked code (rx) | T | peak phase | edge loss | compression |
|---|---|---|---|---|---|---|---|
| tt | 3 | 143 | 141 | 66.2 mV | 12.5 ns | 3.04 dB | 5.64 dB |
| ss_hot | 1 | 230 | 220 | 74.9 mV | 5 ns | 5.94 dB | 7.03 dB |
| ss_cold | 1 | 173 | 165 | 66.3 mV | 5 ns | 5.29 dB | 8.80 dB |
| ff_cold | 6 | 82 | 82 | 59.6 mV | 12.5 ns | 2.29 dB | 6.33 dB |

The peak phase is the best of the seven phases swept (1, 5, 9, 12.5, 16, 20 and 24 ns). The ramp rides on the code legs alone, so the peak is centred at tt and ff_cold and sits at 5 ns at the slow corners, and coverage is met at every corner, at ss_hot by 0.06 dB (doc/failures.md). The kick bench calibrates once a corner on nominal devices (benches/kick_cal.sp, code 150 at tt, noise at quench end 18.7 mV), and each mismatch sample moves to its own code by its burst against the nominal burst (codes 141 to 157 at tt), where its kick and burst are run (same CI run).

At tt, ss_hot and ss_cold rx_55 locks on slot 9, whose window sees the burst 26.5 ns after it opens, because the window that opens in the burst's slot sees it only 1.5 ns in, while the tail is still turning on. Every payload one decoded at every corner. -60 dBm at tt decodes at mid-slot and fails near either slot edge. With the burst 3 ns into its slot (rx_60_edge) the receiver locks in bit 4 and misses one payload one, and at 22 ns it does the same. doc/runs.md gives both points and the earlier phase sweep, which was run on the schematic before the core was drawn, and doc/failures.md the three attempts at the edges.

CPU of the run, summed over each bench's runs from their file times: rx_55 87 minutes (20 to 23 a corner), kick 38 (the file times count the samples' wait for the nominal calibration), window 28 (6 to 7 a corner), rx_60_edge 26, window_train 25 (6 a corner), rx_60 22, trim 13, offset_cal 6, offset 4, hangover 2 and under 1 for the rest (dac, s11, ota_loop, startup, sync_tb, sync_reset); the sro_core configuration took under a minute. .ci/run used 250 CPU-minutes in all (user and system time of the whole script, builds and pytest included), against the plan's 200, so a 2-core machine needs about 125 minutes, over CI's 120. The run of commit 5ddd5c9, whose extraction came in another order, took 229 and gave the same receiver figures; its mismatch figures differ (detector_offset 1.90 mV, core_detector_offset 2.34 mV) because the samples' draws follow the netlist's order. The receiver runs take about a quarter longer on the extracted core than on the schematic (rx_60 23 CPU-minutes in the run of commit 135d909 against 18 on the schematic). rx_55, kick, window and rx_60_edge are over the 25 CPU-minutes planned for one bench, and rx_60_edge, whose run is the last to start, sets the wall time on 8 cores (signoff/pending, cpu_budget).

Each figure names the run that made it. Schematic means the leaf cells as drawn in xschem; extracted core means sro_core from its layout by layout/extract.tcl, with the kit's pre-layout device terms kept (doc/failures.md). ngspice devices are silent in a transient, so the rx, window and kick benches add a seeded input noise sized from .noise of the front end. That noise is an estimate.

## Layout of the core

sro_core is drawn in Magic by one short script (layout/sro_core.tcl, `make layout`) and every bench simulates its extraction; the other blocks are simulated from their schematics. The picture is drawn from the GDS by layout/render.py (`make doc/sro_core_layout.png`).

![sro_core layout, 160 by 73 um](doc/sro_core_layout.png)

The tail DAC fills the left: eight rows of 1 um by 0.5 um unit fingers in pairs that share a drain, two rows for the base mirror and its diode and six for the nine code legs and their diode. The units of each leg are spread along its rows against gradients across the array (the benches model no gradient), and each row has a channel of metal3 tracks above it that carries the legs' drains to trunks on the right. The bit switches sit in a line under the array. To the right are the steering switches, the pair, the detector block, the coupling and hold capacitors and the bias resistors. The matching that the review asked of the drawn core:

| group | arrangement |
|---|---|
| cross-coupled pair | two rows of 2 um fingers, A A B B A A B B A A B B over B B A A B B A A B B A A, a tied dummy at each end, so the halves share a centroid in both directions |
| detector halves and replica | one row of 4 um fingers, A C B D D B C A between tied dummies, so each half and the replica have the row's centroid |
| detector and replica sinks | one row of 1 um fingers, A B B A A B B A, with the idet diode and its mirror beside them |

The extraction is Magic's, capacitance only, with parallel fingers merged into one instance per device (layout/extract.tcl, doc/failures.md). sro_core has a configuration of its own, signoff/sro_core.toml, with DRC in the kit's KLayout deck, LVS and the core_detector_offset row on the extracted core alone.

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

The project needs the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), xschem, Magic, Python's klayout module, ngspice 45 with the kit's OSDI models, Icarus Verilog, Verilator, Yosys, Python 3.11 with numpy, scipy, scikit-rf and pytest, and the sign-off command `signoff`.

- `make rx` builds the netlists and the synchroniser model, then runs the receiver at the typical corner and prints the lock bit, the payload errors, the codes and the power; its run folder also holds slots.txt, the gain code, quench, largest tank swing and decision of every slot from the first search window, for reading a failed run.
- `make test` builds everything (netlists, the synchroniser model, the core's GDS and extraction), runs the Python tests, runs `signoff run` whole on signoff/sro_core.toml and signoff/wink.toml and prints signoff/pending. `.ci/run` calls it.
- `make phase-sweep`, `make duty-runs` and `make crossings` are the long runs outside CI, recorded in doc/runs.md.

`signoff` judges every row of the specification at its corners. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, so the project is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: lna, sro_core, trim_bank, quench_drv, bias, bb_ota, slicer |
| spice/ | levels above: wink_rx (the macro), the coil and the package |
| layout/ | the Magic script that draws sro_core, its extraction script and the picture's script |
| rtl/ | wink_sync and its d_cosim wrapper |
| benches/ | one ngspice deck per bench, their shared includes, and the synchroniser benches |
| python/wink/ | measurements: envelope, bit decode, S11 |
| tests/ | pytest tests, the synchroniser benches and their test inputs, and the planted faults (tests/faults) |
| signoff/ | the configurations (wink.toml for the receiver, sro_core.toml for the drawn core), the copies of the locked limits, the pending list, and crossings.toml (the corners of passives against transistors, for make crossings) |
| doc/ | design review table, design failures, runs outside CI |

The synchroniser bench (sync_tb) drives wink_sync from a stub source that fires by the distance of the code from its onset in dB (tests/sync/README.md). It does not run the real-number model yet, because that model is not built.
