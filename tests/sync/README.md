# Synchroniser tests

The synchroniser (rtl/wink_sync.sv) is checked by a self-checking testbench in Verilator, a reset test in Icarus and a d_cosim smoke test in ngspice. sync_tb drives a stub slicer, a few lines of behavioural code in place of the receiver model, so it checks the logic and not the receiver.

## Operation

After en rises the logic holds off for 19 slots. It clocks the slicer in every slot of the hold-off, so det_rst clears whatever the detector held at power-up, but it counts none of those decisions; its first counted offset decision comes at least 0.5 us after en. It then runs the offset search, the gain search, one idle bit and the slot search.

| phase | windows | decisions | length |
|---|---|---|---|
| offset calibration, bits 7 to 3 | none | 2-slot steps, the first slot dropped, the bit is kept on a one | 10 slots |
| offset calibration, bits 2 to 0 | none | 3-slot steps, the first slot dropped, the bit is kept on one or two ones | 9 slots |
| gain calibration, bits 8 to 4 | 1 a step, in slot 1 of a 4-slot step | the bit is cleared on a one | 20 slots |
| gain calibration, tracking steps | 4, 6 and 7, on odd slots of 10, 14 and 16-slot steps | tally | 40 slots |
| idle bit | none | none | 10 slots |
| search | slots 0, 2, 4, 6, 8, 11, 13, 15, 17, 19 of a 22-slot cycle | first one locks | |

The first slot of every offset step is dropped because the DAC settles after the code change. One counted decision is enough on the upper bits, since a wrong one can only happen near the 50% point and then leaves the result next to it.

The coarse gain bits settle near the 50% point, which lies about 2.3 dB above the 20% point. Bit 3 is then set, so the tracking steps start from the middle of the remaining 16 codes. In each tracking step a window that stays quiet adds the weight (40 + code) to a tally and a window that fires subtracts four times that, so the tally has no drift where one window in five fires. At the end of the step the code moves by the tally divided by 256 in the first step and by 1024 in the other two, rounded, and is held within 0 to 511. One quiet window moves the code by about 0.6 dB in the first step and 0.15 dB in the others, and a firing window by four times that.

Calibration from the first counted offset decision to the last gain decision takes 79 slots (1.975 us): 19 slots of offset search and 60 of gain search with 22 windows. The slot counter is a Johnson counter that is held for one extra slot after slot 9 while searching, so each run of five windows is 11 slots long and the window parity flips every run.

A detection in slot k raises lock and strobes a one. One bit and one slot later (at k+11) a neighbour window runs at the check code, and the held slot moves to k+1 if it reads one. Every held decision strobes its value, and lock falls on the 16th zero decision in a row, counting the neighbour decision.

The gain offsets are fractions of the weight (40 + code) at the 20% code, in 512ths, rounded to a code. The ramp rides on the code legs alone, so the regeneration per code falls as 1/(40 + code) rather than as 1/(180 + code): a burst at -60 dBm run 12 codes below and at the window bench's calibrated code gave 0.84, 0.54, 0.63 and 1.19 dB a code at tt, ss_hot, ss_cold and ff_cold (copies of the window bench run with signoff sim on commit 18f55c0, schematic), which puts a dB at 0.62% to 0.72% of the weight near the 20% code. A dB is taken as 0.66% of the weight, so each offset keeps its size in dB whatever the code. By those slopes the back-off comes to 8.1 to 9.5 dB over the four corners (ss_cold lowest).

| window | gain code | default | dB |
|---|---|---|---|
| search | 20% code - (BACKOFF + SEARCH_DROP) x weight / 512 | 37/512 | 11.0 |
| neighbour check | 20% code - (BACKOFF + CHECK_DROP) x weight / 512 | 40/512 | 11.8 |
| held | 20% code - BACKOFF x weight / 512 | 30/512 | 8.9 |
| trial | 20% code | | |

A trial is 32 windows at the 20% code in chunks of three. A chunk is eight slots: the code changes in its first slot, windows open in slots 1, 3 and 5, and the code returns in slot 7 (slot 5 on the last chunk, which holds two). While locked a chunk starts two slots after each held window, and a trial starts at most every 640 clocks. While searching a chunk takes the place of the extra slot after every second run, a trial starts at most every TRIAL_PERIOD clocks, and the last search decision arrives before the first trial window opens, so a detection cancels the chunk. After 32 windows the 20% code steps down on 10 or more ones and up on 3 or fewer. The new code is applied at the next pair of slots without a window.

The gain code changes only at a clock edge where neither the slot before nor the new slot holds a window. A search window whose code is not yet in place is skipped, which only happens right after lock falls.

## Stub slicer

- A window reads one when a pulse is placed in its slot, or in the first 5 ns of the next slot.
- Otherwise noise fires it with probability exp(-ln5 x 1.434^-x), where x is the code's distance above the stub's onset in dB, a dB being 0.66% of the weight at the onset (0.66 codes at onset 60, 1.6 at 200, 3 at 420). The rate is 20% at the onset and moves from 7% to 93% over 10 dB. The tail below the onset is that of a Rayleigh envelope, so search and held windows almost never fire on noise.
- The draws come from a xorshift generator seeded per case, and a case can force the outcome of a given window.
- In the hold-off the stub answers at random, and the testbench checks that no window opens and the offset stays at mid-scale.
- In the offset calibration the stub answers one when offset is below its 50% code, and answers the wrong way in the first slot of each step.
- q changes 2 ns after slice_clk rises.

The testbench keeps its own model of both searches and of the trials, fed with the stub's answers, and checks every code the logic applies against it.

## Cases

Slots are counted in a frame whose bit 0 begins with the first search window.

| case | stimulus | checked |
|---|---|---|
| votes | forced outcomes 1, 0, 0, 1, 1 on the coarse bits, then 0 of 4, 6 of 6 and 1 of 7 | step codes 256, 128, 192, 224, 208, 200, 204, 198, 20% code 198, search code 181 |
| calibration | stub onset 200, 120, 60, 300, 450 with 50% offset codes 100, 0, 1, 250, 256 | hold-off, every offset and gain code, offset result + 10 saturating at 255, 20% code within 3 dB of the onset, calibration within 80 slots of the hold-off |
| range | stub onset 60 and 420, pulse train in slot 3 | search, neighbour and held codes equal to the 20% code less 37, 40 and 30 512ths of the weight, each within 0.5 dB of 11.0, 11.8 and 8.9 dB |
| spread | 200 calibrations each at stub onsets 60, 200 and 420, seeds 1000 to 1199 | mean error of the 20% code within 0.5 dB, rms within 1.5 dB |
| acquire | pulse in every bit from bit 0, phases 0 to 9, 12 ns and 2 ns into the slot | detecting window within 21 slots of the search start, codes of the search, neighbour and held windows, held slot equal to the pulse phase |
| packet | idle bit 0, preamble 1111 in bits 1 to 4, payload 10110010, phases 0 to 9, 12 ns into the slot | lock by preamble bit 3, every payload bit strobed once with the sent value |
| neighbour | pulses in slots 4 and 5 of every bit | detection in slot 4, neighbour reads one, held slot 5 |
| trial before packet | packet placed one bit after a trial falls due (1 ms after calibration), phases 0 to 9 | trial windows before the lock, lock inside the preamble, payload decoded |
| stray one | one forced one in slot 4 of search bit 2 | lock rises, falls after 16 zero decisions, code kept, search resumes within 3 slots |
| disable | en falls in the payload | every output cleared at once and held clear, hold-off and calibration run again |
| tracking locked | 300 ones in slot 3, stub onset moved 6 codes (about 3 dB) above and below the calibrated code | no held bit missed, trials at least 640 clocks apart, every step toward the new onset |
| tracking search | no input for 1.05 ms, stub onset moved 6 codes above and below the calibrated code | one trial, 1 ms or more after calibration, no lock, one step toward the onset, no idle gap longer than 3 slots |

The tracking cases move the stub from the calibrated code and not from the stub's first onset, because the calibration spread is about as large as a 3-code move.

Every case also checks that windows never adjoin, that quench is high for exactly 37.5 ns, that quench and slice_clk move only on clock edges, that slice_clk follows each window by two slots, that strobe is one clock long and comes with lock (or with its falling edge on the 16th zero), and that gain never moves next to a window. The last line is `failures = N`, and a failing case stays in the count.

## Results

| figure | value |
|---|---|
| failures | 0 |
| offset calibration | 0.475 us |
| gain calibration | 1.500 us (first window to last decision) |
| calibration after the hold-off | 1.975 us |
| 20% code error, onset 60 | mean -0.13 dB, rms 1.30 dB, worst 4.6 dB over 200 seeds |
| 20% code error, onset 200 | mean -0.36 dB, rms 1.24 dB, worst 4.4 dB over 200 seeds |
| 20% code error, onset 420 | mean -0.47 dB, rms 1.26 dB, worst 6.3 dB over 200 seeds |
| gain offsets, onset 60 | held 9.18, search 10.71, check 12.24 dB down |
| gain offsets, onset 420 | held 8.97, search 10.96, check 11.96 dB down |
| slowest lock, pulse train from the search start | 22 slots after the first search window (phase 9, detected in slot 19) |
| latest lock, packet after the idle bit | preamble bit 3 (phase 0) |
| latest lock, packet right after a trial falls due | preamble bit 3 (phases 0 and 2) |
| stray one | lock fell 160 slots after it rose, search resumed 2 slots later |

The spread is close to the best that 22 windows allow (near 20% one window carries about 2.6/Np^2 of information, about 1.2 dB rms for 22 windows). It is the stub's spread, so it holds for the receiver only as far as the firing curve of the receiver matches the stub. The tracking trials narrow the spread while the receiver runs.

## Reset test

sync_reset runs two copies of the logic in Icarus, each with en low from time zero. One has its clock running from the start, the other has its clock stopped for 400 ns. Each then raises en and runs for 22 us through both calibrations, the search, a neighbour check and lock (a stub reads one in slot 3 of every bit and settles the offset search at 100), and drops en again. Every output bit is sampled four times per clock period from 1 ns on, and the test prints `unknown_outputs = N`, the number of output bits seen as x or z in either copy. The last run printed 134 windows, one lock and 77 strobes in each copy, and `unknown_outputs = 0`.

## Co-simulation

cosim_smoke.sp runs the Icarus model of wink_sync_cosim in ngspice for 9 us with q held low. With q low the offset search clears every bit and settles at 10, the gain search climbs to 511, and the search runs at 472. The deck checks the 19 hold-off slicer clocks, the first offset decision (the 20th slicer clock, after 600 ns, en rises at 100 ns), the 19 offset decisions, the first window (475 ns after the first offset decision), both codes, at least 125 windows, and lock and strobe low, then prints `cosim_failures = N` and exits with 1 when N is not 0. The last run printed a first offset decision at 601 ns, a first window at 1101 ns, about 135 windows and `cosim_failures = 0`. Before this change the deck counted the hold-off slicer clocks as offset decisions and failed two of its checks.

The model path is the parameter vvp_file, relative to the run folder, and `ngspice -D vvp=PATH` replaces it. A missing model file makes ngspice wait forever, so the make target runs it under a timeout.

## Commands

```
make -C rtl sync_tb        # Verilator, prints failures = N
make -C rtl sync_reset     # Icarus, prints unknown_outputs = N
make -C rtl cosim_smoke    # builds build/rtl/wink_sync_cosim.vvp and runs the deck
make -C rtl synth          # yosys generic synthesis, statistics in build/rtl/synth_stat.txt
```

The build folder is BUILD, by default build/rtl under the project root. Generic synthesis (`make -C rtl synth`, commit 9a9ddc9) gives 1501 cells, of which 125 are flip-flops and one is the latch of the slicer clock gate.
