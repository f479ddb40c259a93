# Synchroniser tests

The synchroniser (rtl/wink_sync.sv) is checked by two benches and a co-simulation smoke test. Note that sync_tb drives a stub source, a few lines of behavioural code that stand in for the slicer. It does not run the receiver model yet.

## Stub source

Every window reads one when a pulse or a stray one is placed in its slot, or when the window's gain code is at or above the stub's onset code. The answer appears on q 1 ns after slice_clk rises and is held until the next decision, as the slicer's SR latch does. The bench counts slots from the first window after enable, which is slot 1 of bit 2.

## Cases

| case | stimulus | checked |
|---|---|---|
| a | pulse in slot 0 to 9 (sweep), one idle odd search bit, preamble 1111, payload 10110010 | lock by the decision of the third preamble bit, never on a single detection, every payload bit strobed once with the sent value |
| b | a single stray one in slot 3 or slot 9 of a search bit | lock stays low, the next bit holds only the confirmation window before its slot, search resumes |
| c | onsets 20, 0, 5, 31 and none (32), and onset 20 with a stray one in a failing step | hold-off of 500 ns, windows in slots 1, 3, 5 and 7 of bits 2 to 6, the exact code of each step, operating code onset - 8 |
| d | en falls in the payload, then rises again | lock, data, strobe and both gated clocks clear at once, hold-off and calibration run again |
| e | zeros after a packet locked in slot 3 | lock holds after 15 zeros and falls on the 16th, search resumes in the same bit at the same code |
| f | a second packet whose preamble starts in the bit where lock falls, slots 0 to 9 except 3 | lock rises again by the decision of its fourth preamble bit, payload decoded |
| g | onset moved up by 3 and down by 3 after calibration | operating code follows within 64 bits and stays, trial bits at least 8 bits apart |

Every case also checks that slice_clk follows each window by one slot and that neither gated clock is high while clk is low. The last line is `failures = N`.

For onset 20 the calibration tries 15, 23, 19, 21 and 20 and settles at 12.

## Reset test

sync_reset runs in Icarus with the clock starting high, so the clock gates are checked before their latches have ever opened. en falls at 1 ns, stays low for 10 clocks and then rises. Every output bit is sampled twice per clock phase for 120 clocks after the release, and the test prints `unknown_outputs = N`, the number of output bits seen as x or z.

## Co-simulation

cosim_smoke.sp runs the Icarus model of wink_sync_cosim in ngspice for 3 us with q held low. The model path is the parameter vvp_file, relative to the run folder, and `ngspice -D vvp=PATH` replaces it. The deck prints the first window time, the number of windows, the final gain code and the highest lock level, and exits with 1 when one of them is wrong (window before 600 ns, fewer than 20 windows, code other than 22, lock high).

A missing model file makes ngspice wait forever, so `make -C rtl cosim_smoke` runs it under a timeout.

## Commands

```
make -C rtl sync_tb        # Verilator, prints failures = N
make -C rtl sync_reset     # Icarus, prints unknown_outputs = N
make -C rtl cosim_smoke    # builds build/rtl/wink_sync_cosim.vvp and runs the deck
make -C rtl synth          # yosys generic synthesis, statistics in build/rtl/synth_stat.txt
```

The build folder is BUILD, by default build/rtl under the project root.
