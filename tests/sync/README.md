# Synchroniser tests

The synchroniser (rtl/wink_sync.sv) is checked by a self-checking testbench in Verilator, a reset test in Icarus and a d_cosim smoke test in ngspice. sync_tb drives a stub slicer, a few lines of behavioural code in place of the receiver model, so it checks the logic and not the receiver.

## Operation

After en rises the logic holds off for 19 slots. It clocks the slicer in every slot of the hold-off, so det_rst clears whatever the detector held at power-up, but it counts none of those decisions; its first counted offset decision comes at least 0.5 us after en. It then runs the offset search, the gain search, one idle bit and the slot search.

| phase | windows | decisions | length |
|---|---|---|---|
| offset calibration | none | every slot, 8 steps of 5 slots, the first slot of a step is dropped | 40 slots (1.0 us) |
| gain calibration, bits 8 to 3 | 4 a step, on odd slots of a 10-slot step | fires on 3 or more ones | 60 slots |
| gain calibration, bits 2 to 0 | 32 a step, on odd slots of a 66-slot step | fires on 7 or more ones | 198 slots |
| idle bit | none | none | 10 slots |
| search | slots 0, 2, 4, 6, 8, 11, 13, 15, 17, 19 of a 22-slot cycle | first one locks | |

Calibration from the first slicer clock to the last gain decision takes 7.45 us (1.0 us offset, 6.45 us gain). The slot counter is a Johnson counter that is held for one extra slot after slot 9 while searching, so each run of five windows is 11 slots long and the window parity flips every run.

A detection in slot k raises lock and strobes a one. One bit and one slot later (at k+11) a neighbour window runs at the check code, and the held slot moves to k+1 if it reads one. Every held decision strobes its value, and lock falls on the 16th zero decision in a row, counting the neighbour decision.

| window | gain code |
|---|---|
| search | 20% code - BACKOFF - SEARCH_DROP |
| neighbour check | 20% code - BACKOFF - CHECK_DROP |
| held | 20% code - BACKOFF |
| trial | 20% code |

A trial is 32 windows at the 20% code in chunks of three. A chunk is eight slots: the code changes in its first slot, windows open in slots 1, 3 and 5, and the code returns in slot 7 (slot 5 on the last chunk, which holds two). While locked a chunk starts two slots after each held window, and a trial starts at most every 640 clocks. While searching a chunk takes the place of the extra slot after every second run, a trial starts at most every TRIAL_PERIOD clocks, and the last search decision arrives before the first trial window opens, so a detection cancels the chunk. After 32 windows the 20% code steps down on 10 or more ones and up on 3 or fewer. The new code is applied at the next pair of slots without a window.

The gain code changes only at a clock edge where neither the slot before nor the new slot holds a window. A search window whose code is not yet in place is skipped, which only happens right after lock falls.

## Stub slicer

- A window reads one when a pulse is placed in its slot, or in the first 5 ns of the next slot.
- Otherwise noise fires it with probability exp(-ln5 x 1.434^(onset - code)), which is 20% at the stub's onset code and moves from 7% to 93% over 10 codes. The tail below the onset is that of a Rayleigh envelope, so search and held windows almost never fire on noise.
- The draws come from a xorshift generator seeded per case, and a case can force the outcome of a given window.
- In the hold-off the stub answers at random, and the testbench checks that no window opens and the offset stays at mid-scale.
- In the offset calibration the stub answers one when offset is below its 50% code, and answers the wrong way in the first slot after each code change.
- q changes 2 ns after slice_clk rises.

The testbench keeps its own model of both searches and of the trials, fed with the stub's answers, and checks every code the logic applies against it.

## Cases

Slots are counted in a frame whose bit 0 begins with the first search window.

| case | stimulus | checked |
|---|---|---|
| votes | forced outcomes: 2 and 3 ones of 4 at bits 8 and 7, 6 and 7 ones of 32 at bits 2 and 1 | bit 8 kept (next code 384), bit 7 cleared (320), bit 2 kept, bit 1 cleared, search code |
| calibration | stub onset 200, 120, 60, 300, 450 with 50% offset codes 100, 0, 1, 250, 256 | hold-off, every offset and gain code, offset result + 10 saturating at 255, 20% code within -3 to +1 of the onset |
| acquire | pulse in every bit from bit 0, phases 0 to 9, 12 ns and 2 ns into the slot | detecting window within 21 slots of the search start, codes of the search, neighbour and held windows, held slot equal to the pulse phase |
| packet | idle bit 0, preamble 1111 in bits 1 to 4, payload 10110010, phases 0 to 9, 12 ns into the slot | lock by preamble bit 3, every payload bit strobed once with the sent value |
| neighbour | pulses in slots 4 and 5 of every bit | detection in slot 4, neighbour reads one, held slot 5 |
| trial before packet | packet placed one bit after a trial falls due (1 ms after calibration), phases 0 to 9 | trial windows before the lock, lock inside the preamble, payload decoded |
| stray one | one forced one in slot 4 of search bit 2 | lock rises, falls after 16 zero decisions, code kept, search resumes within 3 slots |
| disable | en falls in the payload | every output cleared at once and held clear, hold-off and calibration run again |
| tracking locked | 300 ones in slot 3, stub onset moved by +3 and -3 after calibration | no held bit missed, trials at least 640 clocks apart, every step toward the new onset |
| tracking search | no input for 1.05 ms, stub onset moved by +3 and -3 | one trial, 1 ms or more after calibration, no lock, one step toward the onset, no idle gap longer than 3 slots |

Every case also checks that windows never adjoin, that quench is high for exactly 37.5 ns, that quench and slice_clk move only on clock edges, that slice_clk follows each window by two slots, that strobe is one clock long and comes with lock (or with its falling edge on the 16th zero), and that gain never moves next to a window. The last line is `failures = N`, and a failing case stays in the count.

## Results

| figure | value |
|---|---|
| failures | 0 |
| offset calibration | 1.00 us |
| gain calibration | 6.45 us |
| slowest lock, pulse train from the search start | 22 slots after the first search window (phase 9, detected in slot 19) |
| latest lock, packet after the idle bit | preamble bit 3 (phase 0) |
| latest lock, packet right after a trial falls due | preamble bit 3 (phases 0 and 2) |
| stray one | lock fell 160 slots after it rose, search resumed 2 slots later |

A coarse four-window step can still miss with this stub. In a trial run with seed 90 (not kept as a case) onset 200 calibrated to 208, because a window at code 208 fires with 91% probability and two of four fell short, and the locked trials then walked the code down one step at a time.

## Reset test

sync_reset runs two copies of the logic in Icarus, each with en low from time zero. One has its clock running from the start, the other has its clock stopped for 400 ns. Each then raises en and runs for 22 us through both calibrations, the search, a neighbour check and lock (a stub reads one in slot 3 of every bit and settles the offset search at 100), and drops en again. Every output bit is sampled four times per clock period from 1 ns on, and the test prints `unknown_outputs = N`, the number of output bits seen as x or z in either copy. The last run printed 182 windows, one lock and 54 strobes in each copy, and `unknown_outputs = 0`.

## Co-simulation

cosim_smoke.sp runs the Icarus model of wink_sync_cosim in ngspice for 9 us with q held low. With q low the offset search clears every bit and settles at 10, the gain search keeps every bit and settles at 511, and the search runs at 500. The deck checks the first slicer clock (after 600 ns, en rises at 100 ns), the 40 offset decisions, the first window (1 us after the first slicer clock), both codes, at least 125 windows, and lock and strobe low, then prints `cosim_failures = N` and exits with 1 when N is not 0. The last run printed a first slicer clock at 601 ns, a first window at 1626 ns, 133 windows and `cosim_failures = 0`.

The model path is the parameter vvp_file, relative to the run folder, and `ngspice -D vvp=PATH` replaces it. A missing model file makes ngspice wait forever, so the make target runs it under a timeout.

## Commands

```
make -C rtl sync_tb        # Verilator, prints failures = N
make -C rtl sync_reset     # Icarus, prints unknown_outputs = N
make -C rtl cosim_smoke    # builds build/rtl/wink_sync_cosim.vvp and runs the deck
make -C rtl synth          # yosys generic synthesis, statistics in build/rtl/synth_stat.txt
```

The build folder is BUILD, by default build/rtl under the project root. Generic synthesis gives 834 cells, of which 107 are flip-flops and one is the latch of the slicer clock gate.
