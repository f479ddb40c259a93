# WINK

WINK is a 4.5 GHz super-regenerative receiver macro for on-off-keyed impulse-radio UWB pulses at 4 Mb/s, built from the 1.2 V sg13_lv MOS devices of IHP SG13G2. A cascode LNA injects the antenna current into a differential LC tank. A cross-coupled NMOS pair with a ramped tail makes the tank regenerate for half a 25 ns slot, a subthreshold detector holds the amplitude at quench end against a gate-tied replica, and a Miller OTA and a StrongARM slicer decide the bit. The synchroniser (wink_sync, SystemVerilog) calibrates the regeneration against the noise, searches the ten slots of a bit for the pulse, locks on it and retimes the data. Its main figure is energy per received bit.

```
 rf_in - Lg - pad -+- lna --> tp +------- coil (2 nH, Q 10, tap on vdd) -------+ tn <-- dummy cascode
                   Ls            |                                              |
                                 +- trim_bank (trim[2:0]) ----------------------+
                                 +- sro_core: pair + tail DAC <- quench_drv <- quench, gain[4:0]
                                 +- sro_core: detector / replica -> env, env_ref
 env, env_ref -> bb_ota (x10) -> slicer <- slice_clk       iref -> bias -> every block
 slicer q -> wink_sync (40 MHz) -> quench, gain[4:0], slice_clk, data, lock, strobe
```

## Results

RESULTS_TABLE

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

- `make rx` builds the netlists and the synchroniser model, then runs the receiver at the typical corner and prints the lock bit, the payload errors and the power.
- `make test` builds everything, runs the Python tests, runs `signoff run signoff/wink.toml` whole and prints signoff/pending. `.ci/run` calls it.

`signoff` judges every row of the specification at its corners. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, so the project is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: lna, sro_core, trim_bank, quench_drv, bias, bb_ota, slicer |
| spice/ | levels above: wink_rx (the macro), the coil and the package |
| rtl/ | wink_sync and its d_cosim wrapper |
| benches/ | one ngspice deck per row, and the synchroniser benches |
| python/wink/ | measurements: envelope, bit decode, S11 |
| tests/ | pytest tests, the synchroniser benches and their test inputs |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| doc/ | design review table, design failures |
| tools/ | spice2sch.py, which placed the first version of each leaf schematic from a device list |

The synchroniser bench (sync_tb) drives wink_sync from a stub source that reads one for a pulse in a window or for a gain code at or above a set onset. It does not run the real-number model yet, because that model is not built.
