# Runs outside CI

These runs are too long for CI. Each is a make target, and its results are recorded here with the commit and the command that made them. A run that has not been made is listed as such and stands in signoff/pending.

| target | what it runs | status |
|---|---|---|
| `make phase-sweep` | rx_60 and rx_55 at tt with the burst at 0.5 ns (inside the boundary band), 2.5 ns and 23 ns (2 ns either side of it), 4 and 7 ns, and 12.5 ns (the sensitivity peak) | not run |
| `make duty-runs` | rx_55 at ss_hot and ff_cold with a 45% and a 55% clock, and rx_55 at ss_hot with the clock going from 50% to 45% at 8.5 us, after calibration | not run |
| `make crossings` | the short benches (startup, ota_loop, slicer, offset, quench_timing, hangover, s11, window) at ss_cold, and at ff with 85 C and 1.08 V | not run |

Each rx run with noise took about 95 CPU-minutes in the clean-clone CI run of commit e1bf28e (see the README), so the phase sweep is about 19 CPU-hours and the duty runs about 8. None is worth making before the receiver locks (doc/failures.md). The crossings of passives against transistors (ss devices with bcs passives, ff devices with wcs passives) need corners that the configuration does not define, and signoff sim can set only vdd, temperature and deck parameters, so they are not run either.
