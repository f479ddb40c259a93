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

The tail current comes from a 9-bit DAC mirrored from iref: 180 units of 1.92 uA as a base (0.35 mA) and 511 more under gain[8:0], coarse (gain[8:5], 32 units a bit) and fine (gain[4:0]) legs of one unit device, so the code is monotonic by construction. The DAC always conducts. quench_drv's steering gates (qs, qsb, edges of about 1.1 ns) send its current either to the pair or to a dump device sized like the pair, so the legs' drains barely move and the tail reaches its current within about a nanosecond of quench rising. The ramp is a current added to the DAC reference, so every leg rises by the same fraction (about 14%) over the window. It comes from a capacitor charged from iref and a degenerated converter whose starting point is set by a replica, so the threshold voltage drops out.

The synchroniser sets the code. At enable it waits 0.5 us, searches offset[7:0] with the quench idle for the code at which half of the decisions read one and adds ten steps (1.5 mV at the detector), then searches gain[8:0] toward a firing rate of about 20% on noise alone and backs off nine codes. The search runs windows in every second slot with an extra idle slot after every fifth, at two codes below the locked code, locks on the first detection, and tests the following slot at three codes below in the next bit.

## Results

Figures from one run of `.ci/run` (which runs `signoff run signoff/wink.toml` whole) in a clean clone of commit c1afa5b, which took 42 minutes on 8 cores. Every figure is from the schematic, with estimated wire loads and no layout. The worst value over the corners (or samples) is given.

| row | figure | limit | result | where |
|---|---|---|---|---|
| rx_typ_lock | rx_60.lock_bit | at most 4 | 2 | tt |
| rx_typ_errors | rx_60.errors | 0 | 0 | tt |
| power | rx_60.power_mw | at most 7.5 mW | 3.84 mW (0.96 nJ/bit), transistor blocks only | tt |
| rx_corner_lock | rx_55.lock_bit | at most 4 | 2 at tt and ff_cold, never at ss_hot and ss_cold (unmet) | all four |
| rx_corner_errors | rx_55.errors | 0 | 0 at tt and ff_cold, 8 at ss_hot and ss_cold (unmet) | all four |
| s11 | s11.s11_max_db | at most -8 dB | -15.0 dB | tt |
| free_running_frequency | trim.f_error_mhz | at most 50 MHz | 32.4 MHz (schematic, not extracted) | tt |
| detector_offset | offset.offset_mv | sigma at most 3 mV | 2.21 mV over 30 samples (schematic, not extracted) | tt |
| hangover | hangover.residue_pct | at most 1% | 0.001% | ss_cold |
| quench_kick | kick.margin_db | at least 0 dB | 31.3 dB over 30 samples | tt |
| baseband_phase_margin | ota_loop.phase_margin_deg | at least 60 deg | 81.5 deg | ff_cold |
| bias_startup | startup.started | 1 | 1 for 0.1 and 100 us ramps | all four |
| sync_bench | sync_tb.failures | 0 | 0 | RTL |
| sync_reset | sync_reset.unknown_outputs | 0 | 0 | RTL |

The model rows, the flow rows and the stretch row have no bench yet and stand in signoff/pending. The rx benches also print the calibration and the signal at quench end:

| bench, corner | trim code | input noise (nV/rtHz) | calibrated code | one at quench end (mV) | lock bit | errors |
|---|---|---|---|---|---|---|
| rx_60, tt | 4 | 1.31 | 19 | 374 | 2 | 0 |
| rx_55, tt | 4 | 1.31 | 19 | 515 | 2 | 0 |
| rx_55, ss_hot | 2 | 1.25 | 23 | 3.8 | never | 8 |
| rx_55, ss_cold | 2 | 1.14 | 23 | 0.9 | never | 8 |
| rx_55, ff_cold | 5 | 1.16 | 0 | 220 | 2 | 0 |

The burst sits 9 ns after quench rises, near the sensitivity peak that a core-only run found at code 20 and tt (0.2 dB above 8 ns, 2.5 dB above 11 ns). At the slow corners no code up to 31 reaches the noise onset, so the calibration stops at 31 minus the back-off of 8 and almost nothing regenerates. At ff_cold the calibration ends at code 0, with no room below.

Each figure names the run that made it. Schematic means the leaf cells as drawn in xschem, with estimated wire loads and without layout. The receiver figures come from the whole macro in ngspice with wink_sync co-simulated in Icarus through d_cosim. ngspice devices are silent in a transient, so the rx benches add a seeded input noise source sized from .noise of the front end at the start of the same run. That noise is an estimate.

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

- `make rx` builds the netlists and the synchroniser model, then runs the receiver at the typical corner and prints the lock bit, the payload errors, the codes and the power.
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
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| doc/ | design review table, design failures, runs outside CI |

The synchroniser bench (sync_tb) drives wink_sync from a stub source with a seeded firing probability (tests/sync/README.md). It does not run the real-number model yet, because that model is not built.
