# Design failures

Each entry is a failure met while designing, with its symptom, cause and fix. Figures marked core-only come from design runs of the tank, pair, detector, LNA and quench_drv with ideal bias currents, which are not kept in the project. The others come from the benches named.

## Tank resonated at 7.8 GHz with a Q near 3
- Symptom: in a core-only .ac run with 1.25 pF per node the coil alone peaked at 7.8 GHz, and the whole tank damped a kick within 0.2 ns.
- Cause: both coil halves were written from the outer terminal to the tap, so a differential current ran against the coupling and the differential inductance was 0.67 nH instead of 2 nH.
- Fix: the second half runs from the tap outwards (spice/coil.spice). The coil alone now peaks at 4.51 GHz with 568 ohm differential.

## Detector step far below the Bessel law
- Symptom: in a core-only run, 200 mV of tank amplitude at quench end gave 6.7 mV between env and env_ref, where about 23 mV was expected.
- Cause: 4 um by 0.5 um devices at 5 uA sat in moderate inversion, and a 0.49 pF hold behind a 0.5 um switch could not follow a peak that lasts about 1 ns.
- Fix: 8 um by 0.35 um devices at 10 uA each, a 20 uA sink, 0.1 pF hold behind a 1 um switch. The same 200 mV now gives 11 mV.

## Hold switch offset of -7 mV
- Symptom: in a core-only run, env sat 7 mV below env_ref during every hold with no input.
- Cause: channel charge and overlap feedthrough of the hold switch land on the hold capacitor when track falls, and the replica has no switch.
- Fix: a half-size dummy switch on env, driven by the inverted track, takes the charge back. The offset bench now reads -0.48 mV at tt with nominal devices.

## Free-running frequency below the trim range centre
- Symptom: the trim bench found code 1 best, with the free-running frequency stepping only 54 MHz a code.
- Cause: the tank had been tuned for small-signal resonance, and the free-running frequency at full swing sits about 110 MHz lower. The LSB pair was 41 fF.
- Fix: the fixed capacitance and the LSB were first moved to 0.81 pF and 58 fF. At ss_hot the best code was then 43.7 MHz off, because steps near the top of the range reached 100 MHz. The final bank has 0.85 pF fixed and a 46 fF LSB, and the worst best-code error over the four corners is 32.4 MHz (tt).

## d_cosim runs only once in a deck
- Symptom: after the trim search's .ac runs, the transient reported 'This VVP simulation has already run and can not be reused', and the logic outputs stayed at zero.
- Cause: every analysis starts the Icarus model, and a model that has run cannot start again.
- Fix: the rx benches parse the deck twice. The trim search and the noise estimate run with the logic outputs held idle (cosim = 0), and the packet transient runs after `alterparam cosim = 1` and `reset`, which loads a fresh model.

## Transient could not leave an operating point solved with en low
- Symptom: with en low from time zero, every transient stopped at its first breakpoint with 'Timestep too small', trouble at vdd#branch. Removing any single block did not help. With en high at time zero it ran.
- Cause: not found. The operating point with every bias off needs gmin stepping, and the transient cannot continue from it.
- Fix: the rx benches start with en high, drop it at 20 ns and raise it at 100 ns. The logic and the bias see a real enable edge, and the packet timing is unchanged.

## alterparam with an expression
- Symptom: the kick bench stopped with 'Undefined parameter [amp]' after `alterparam amp={2*sqrt(...pow(10,-65/10))}`.
- Cause: alterparam splits its value at commas.
- Fix: the burst amplitude is a fixed expression times a 0 or 1 parameter, and alterparam sets only that parameter.

## Gear integration damped the tank
- Symptom: in a core-only run, a -60 dBm burst at code 16 reached 228 mV at quench end with 5 ps steps of trapezoidal integration, but 196 mV with 5 ps of gear and 96 mV with 10 ps of gear.
- Cause: gear integration adds numerical damping, which at a 10 ps step costs several dB of regeneration.
- Fix: the RF benches use trapezoidal integration with trtol=1 and a 50 ps ceiling, which reached 220 mV in half the time of a fixed 10 ps step.

## Stepped random noise source slowed the transient fourfold
- Symptom: in the full rx deck, a seeded trrandom source held for 10 ps raised the time points of a 200 ns run from 20,000 to 89,000.
- Cause: every step of the source is a breakpoint, and the solver restarts with small steps after each.
- Fix: the input noise is 32 tones at seeded random frequencies and phases across 4.1 to 4.9 GHz, sized from the .noise density.

## Unknown logic outputs read as a lock
- Symptom: rx_55 at ff_cold showed lock rising at 1 ns, before the packet.
- Cause: the logic is unknown until en first falls at 20 ns, and the dac_bridge drives an unknown as half of vdd, which the decode takes as high.
- Fix: the bridge drives an unknown output low (out_undef=0).

## A -60 dBm one missed at tt
- Symptom: the first rx_60 run locked at bit 2 but read payload bit 3 as zero.
- Cause: with a back-off of 9 codes the calibration settled at code 20, where a -60 dBm one reached 221 mV at quench end against a threshold near 190 mV, and the burst sat 8 ns into the window while the sensitivity peaks near 9 ns at that code.
- Fix: a back-off of 8 codes and the burst at 9 ns. rx_60 then settled at code 19 with 374 mV and no error.

## Offset bench oscillated under mismatch
- Symptom: with quench held high at code 0, some mismatch samples oscillated at 0.9 V and read 229 mV of offset.
- Cause: a quench held high lets the ramp reach its top, so the lowest code passed the critical current in some samples.
- Fix: the bench runs ordinary windows and reads env against env_ref 3 to 6 ns after quench rises, while the tail carries almost no current.

## No noise onset at the slow corners
- Symptom: rx_55 at ss_hot and ss_cold calibrated to code 23 (31 minus the back-off) and a -55 dBm one left 3.8 and 0.9 mV at quench end, so nothing was received.
- Cause: the ramp current comes from the constant-gm reference, which falls by about 38% at ss_cold, and the ramp top falls with vdd at 1.08 V. The crossing of the critical current moves out of the window. Core-only runs with 1.5 and 2.5 times the ramp current moved tt to code 0 while ss stayed short, so the spread is wider than the 5-bit range.
- Fix: the tail is now a 9-bit DAC and a ramp both mirrored from iref, and the constant-gm reference is gone (see the entries below for the window bench figures).

## Window crossing 6 ns late
- Symptom: in the window bench at tt, with the ramp leg at 25 units, the tail code searched for 50 mV at quench end from a -60 dBm burst at 12.5 ns put the sensitivity peak near 20 ns, and a burst 1 ns into the slot lost 10.5 dB against it.
- Cause: the tank takes in more of the burst than the plan's budget, so about 11 dB of regeneration is enough where the plan has 20 dB. With the planned ramp slope the crossing then moves late, and the sensitivity, whose width is set by the slope, no longer covers the slot's start.
- Fix: the ramp leg is 14 units. The same bench then put the peak at 12.5 ns with a worst loss of 2.5 dB (1 ns into the slot).

## Tail DAC short of current at ss_hot
- Symptom: the window bench at ss_hot ended its search at code 511 and still fell 21 dB short of its target.
- Cause: at 1.08 V and 85 C the pair's gate-source voltage leaves the tail near 0.4 V. The steering switch dropped 83 mV and the cascode under it took the rest, so the DAC legs sat in triode.
- Fix: the cascode and its bias are gone, because the dump side already holds the DAC's output node within tens of mV, and the steering switch is 100 um wide. A core run at ss_hot then found code 451 of 511.

## Bias not settled 0.5 us after enable
- Symptom: the startup bench read every bias current at 93% of its final value 0.5 us after en at tt, where the row needs 95%.
- Cause: with the constant-gm reference gone, the PMOS gate line of 41 mirror units was pulled down from vdd by the 2.4 uA of its diode alone.
- Fix: the diode and its NMOS feed are eight units (19.2 uA). The startup bench then read 100% at ss_cold for both supply ramps.

## Quench-end amplitude compresses at -50 dBm (open)
- Symptom: the window bench at tt read 28.5, 49.7, 77.8 and 102 mV at quench end for -65, -60, -55 and -50 dBm at the sensitivity peak, 3.9 dB short of linear at -50 dBm.
- Cause: with about 11 dB of regeneration and the crossing at mid-slot, the net negative conductance at quench end is only about 7% of the tank's own. A differential pair loses a few percent of its transconductance at 100 mV, which takes away a large part of the remaining growth.
- Fix: not made. A pair with a higher overdrive (narrower devices at a higher tail current) would hold its gm further, and the model can carry the amplitude dependence (signoff/pending, transfer).
- Analysis: a DC sweep of the pair alone (scratch ngspice deck, PSP at tt, not committed) gives the fundamental transconductance at 160 mV of differential swing as 0.906 of its small-signal value for the 24 um pair at 0.8 mA, 0.978 for an 8 um pair at 1.6 mA and 0.953 for 12 um at 1.2 mA; at ss, 85 C and 1.07 V on the tank the 24 um pair at 1.0 mA gives 0.922 with its sources at 0.40 V, and a 12 um pair at the same small-signal value needs 1.6 mA and leaves its sources at 0.25 V. The narrower pair needs a larger gate-source voltage, and at ss_hot the tank sits at 1.08 V, so the overdrive that linearity asks for takes the headroom of the steering switch and the DAC legs below it.
- Attempt 1: pair 8 um (was 24), every DAC leg at twice its current (reference diode halved), window bench with signoff sim on a copy of commit 052f3bb (schematic netlists edited by hand, estimated wire loads). tt: compression 0.54 dB (met), sensitivity peak at 12.5 ns, coverage 4.8 dB; ff_cold: 1.39 dB, peak at 16 ns, coverage 6.9 dB, trim error 115 MHz (the smaller pair lowers the tank capacitance); ss_hot: no regeneration even at code 511 (-32 dB against 50 mV), because the pair's sources sat at 0.20 V and the DAC legs at 0.18 V, in triode.
- Attempt 2: pair 12 um, DAC legs 1.6 um wide (1.6 times the current at the same density), steering switch 160 um and dump 72 um, same bench and copy. Compression 2.03 dB (tt), 1.06 dB (ss_hot), 2.02 dB (ff_cold); coverage worse at every corner (6.5, 9.1 and 8.8 dB), as the burst at 1 ns lost more. Neither attempt went into the design.
- Attempt 3: a degenerated pair, which widens the linear range without a larger gate-source voltage. Analysis first: a DC sweep (scratch deck) at tt of a 96 um pair whose sources each reach the common tail through 100 ohm, at 1.2 mA, gives a small-signal value of 4.29 mS (the 24 um pair at 0.8 mA: 4.19) and 0.978 of it at 160 mV. Built on a copy of commit 728ea5c by editing the generated netlists (not drawn): pair 96 um with an ideal 100 ohm from each source to the tail, DAC legs 1.5 um wide, steering switch 150 um, dump 72 um, and the trim bank's fixed capacitors 21.3 um square (were 23.8) for the larger pair's capacitance. Window bench with signoff sim (schematic netlists edited by hand): compression 0.26 (tt), 0.17 (ss_hot), 0.99 (ss_cold) and 0.22 dB (ff_cold), met at every corner; trim errors 7 to 15 MHz; the sensitivity peak at 5 ns at every corner; coverage 5.2, 6.9, 6.7 and 3.1 dB (ss_hot and ss_cold over the 6 dB of the coverage row, ff_cold now met). Twice and 1.5 times the ramp current (the output mirror of quench_drv) left the peak at 5 ns at ss_hot and gave coverage 6.7 and 6.5 dB there. The kick bench on the same copy (30 samples at tt, its fixed codes unchanged) read quench_kick -1.9 dB in the worst sample (3 of 30 below zero) and kick_noise 1.3 dB: the four times wider pair at the larger tail kicks harder, so the kick needs work before this pair can go into the design. Not in the design: the rx benches have not been run on it, and the resistors were ideal.
- Attempt 3, drawn: the same pair drawn in a copy of xschem/sro_core.sch with rsil resistors (4 um by 54 um, about 100 ohm at tt), on a copy of commit 7680638 (the faster slicer), with signoff sim. The kick bench over 30 samples at tt read quench_kick 9.4 dB and kick_noise 4.5 dB in the worst samples (both met; the -1.9 dB above came from the ideal resistors' copy). The window bench read compression 0.18 dB and coverage 5.2 dB at tt, but at ss_hot (wcs resistors, 85 C) the tail at code 511 no longer reached regeneration (0.2 to 4 mV at quench end), and at ff_cold (bcs resistors) the window code fell to 15 with compression 1.8 dB; ss_cold read 1.8 dB and coverage 6.2 dB. The rsil corners move the degeneration with the passives and not with the pair, so the tail range that the pair needs spreads past the DAC's. Not in the design. A triode NMOS in place of each resistor was sized by a DC operating point (scratch deck, 8 um by 0.13 um, gate at the supply, source at 0.25 V, 70 mV across): 157 ohm at tt, 295 ohm at ss (85 C, 1.08 V) and 102 ohm at ff (-40 C, 1.32 V), a wider spread than rsil's in the direction that starves ss_hot, so it was not tried in the window bench.

## Bench vectors lost between runs of a control loop
- Symptom: the window and kick benches printed empty figures after a loop of transients, with 'vector is not available'.
- Cause: every tran in an ngspice control block starts a new plot, and vectors made in the previous plot go out of scope.
- Fix: results that must outlive a run are kept in control variables (set), as the trim search already did.

## XSPICE devices force trtol to 1
- Symptom: the rx decks printed 'Reducing trtol to 1 for xspice A devices' and ran at about twice the cost per window of the core benches.
- Cause: ngspice lowers trtol whenever the circuit holds XSPICE code models, here the d_cosim model and its bridges.
- Fix: none yet. The core benches, which carry no logic, use trtol=4, which a 5 ps reference run at tt placed within 0.3 dB (signoff/pending, cpu_budget).

## Offset DAC 49 mV off at mid-scale
- Symptom: the slicer bench read vth 49 mV from ref at code 128, with the range running from -177 to +272 mV.
- Cause: the half-scale sinks mirrored ith directly while the PMOS units came through a second mirror, and at 50 nA a unit the short NMOS devices mirrored badly at unequal drain voltages.
- Fix: the half-scale current comes from 32 PMOS units through its own NMOS diode, with the NMOS at l = 8 um. The bench then read -4.5 mV at code 128 at tt (-1.8 mV at ss_cold, -5.3 mV at ff_cold), which the calibration absorbs.

## Offset DAC settling after a full-scale step
- Symptom: 23 ns after a step from code 0 to 255 the threshold was still 2% short.
- Cause: about 6 ns of time constant from a 30 kohm threshold resistor with the sinks' parasitics.
- Fix: 20 kohm with units of 75 nA, and fewer gate units on the bias lines. The bench now reads about one step (1.1 to 1.7 mV) left 23 ns after a full-scale step; the binary search never steps more than 64 codes.

## Offset calibration bench read a 5.7-step residual
- Symptom: the first offset_cal deck read 8.5 mV at the slicer input between the calibration level and the level after a quiet window.
- Cause: its slicer clock was a repeated PWL that gave a single pulse, so the detector had been reset once and the amplifier was still recovering from the power-up state.
- Fix: eight slicer clocks as in the synchroniser's offset search. The deck then read 0.36 steps at tt with nominal devices.

## Synchroniser search stalled by a tracking trial
- Symptom: in sync_tb the search idled for 5 slots around a tracking trial.
- Cause: the last trial chunk holds two windows but still ran its full 8 slots.
- Fix: the last chunk returns after slot 5, so the search never idles more than 3 slots.

## Hangover read 1.4% at ss_hot
- Symptom: in the clean-clone run of commit 1877381 the hangover bench read 1.40% at ss_hot and under 0.05% at the other corners.
- Cause: the bench ran a fixed tail code of 290, which at ss_hot sits about 50 codes below the window code (341), so the -50 dBm one reached only a few mV and the figure was the next window's own start against that small peak.
- Fix: the bench runs at the top code, so the one reaches full swing at every corner before it must decay. It then read 0.003 to 0.028% over the four corners (worst ff_cold).

## Kick bench saturated under mismatch
- Symptom: in the same run the kick bench read kicks of 200 to 370 mV and printed zero for some, with margins from -18 to +9 dB.
- Cause: its tail code of 300 had been taken from the design before the ramp was made proportional, and now sat about 90 codes above the window code at tt, so every run reached full swing. A negative phasor component squared in a control expression also lost its sign to the unary minus.
- Fix: code 200 and trim code 5 (the trim search's choice at tt), and the squares are taken on vectors. The 30-sample run then gave a worst quench_kick margin of 10.0 dB and a worst kick_noise margin of -1.8 dB (one sample of 30 below zero).

## No lock at ff_cold, then at every corner (open)
- Symptom: in the clean-clone run of commit 1877381, rx_55 at ff_cold printed an input noise of 1.9e-11 nV/rtHz, a firing rate of 100% in the last calibration step, a locked tail code of 0, no lock and 4 payload errors. In the clean-clone CI run of commit e1bf28e, after the two fixes below, rx_60 and rx_55 at all four corners printed the same offset code 137 (127 plus the ten threshold codes), gain code 0, 100% firing, no lock and 4 errors.
- Cause, first part: the noise estimate took ngspice's integrated inoise_total, which came out near zero at ff_cold although the input-referred spectrum there is 1.08 nV/rtHz at every point. Fixed: the density is the rms of the spectrum (rx and kick benches).
- Cause, second part: the operating point leaves the detector's hold at 0.68 V, 320 mV above the replica, and nothing cleared it before the first slicer clock. Fixed: wink_sync clocks the slicer through the hold-off without counting those decisions, so det_rst clears the hold.
- Cause, third part (open): two nodes still settle for about a microsecond after en, with time constants near 300 ns. A 1.8 us run of rx_55 at tt on commit e1bf28e's design, saving the bias, detector, OTA and slicer nodes, showed every bias current settled by 0.3 us, but env_ref falling by 4 mV from 0.5 to 1.5 us (40 mV at the OTA output, as the OTA amplifies env minus env_ref ten times) and the bias of the slicer's offset DAC (the gates of its long sinks) moving by 22 mV over the same time, which moved the threshold at a fixed code by 8 mV. At the top-bit decision (0.73 us) the OTA output stood 2 mV above env_ref and the threshold at code 128 6.5 mV above it, so the search cleared the top bit; the output then settled 23 mV above env_ref, out of reach of codes 0 to 127, and every later decision read one.
- Fix: not made. The first candidates were a faster env_ref, a faster bias for the offset DAC's sinks, or a longer hold-off; the trials below rule out the longer hold-off and point to the slicer's mirrors.
- Trial: 2.75 us runs of rx_55 at tt, ff_cold and ss_hot on a copy of commit ef06b84 with a hold-off of 59 slots (1.5 us) put the offset search's 50% point at codes 143, 143 and 147 (threshold codes 153, 152 and 157), with the OTA output settled 24, 20 and 32 mV above env_ref.
- Second trial, whole runs: commit 052f3bb held off for 59 slots and moved every time of the rx benches 1 us later. rx_55 at four corners and rx_60 at tt ran with signoff sim in one clone, sharing the eight cores with other runs. rx_55 at ss_cold finished: offset code 157 (the search now lands), search code 165, locked code 167, 72% firing in the last calibration step, lock in bit 1, and 4 payload errors, with every payload window reading zero (a one at quench end 0.37 mV): the receiver locks but then misses every pulse, a fault that the offset failure had hidden. Reading that run: the lock came from the search window that opened at slot 0 of the first preamble bit (decision at 9601 ns, the pulse 1.5 ns into the window), the neighbour window in slot 1 read zero, and every held window at slot 0 read zero after it (strobes every 250 ns from 10101 ns), with the tank at 0.37 mV at quench end of the first payload one, 35 to 37.5 ns after the bit starts. The locked code 167 is nine codes below the 20% point (176), as BACKOFF fixes it, and the plan instead derives the back-off from the measured gain per code, so the held windows may regenerate far less than planned; but the search window at 165, lower still, did fire, so the back-off alone does not explain the run, and a held window that does not open where the bench measures it would. The run saved only data, strobe, lock, q and the codes, so which of the two it is was not determined. The other four runs had used about 105 CPU-minutes when they reached the bench's 110 minutes and were stopped, so the extra microsecond puts the rx runs over their time. The hold-off went back to 19 slots (0.5 us) afterwards; the fix has to make the two nodes settle within the plan's 0.5 us (a follower that drives each long mirror's gate line, or less gate area), so that the rx runs keep their length.
- Both slow nodes have one source. A transient of the tank-side blocks alone at tt (the window bench's circuit without the slicer, quench idle, slice_clk running, en rising at 20 ns; scratch deck, not committed) settled env_ref to 349.4 mV by 0.3 us and held it to 0.1 mV up to 2.5 us. In the receiver the slicer's ref pin is env_ref, and the offset DAC's sinks and sources draw from and feed that node, so env_ref moves while the DAC's mirror lines settle (inferred from these two runs; the tank-side blocks were not run with the slicer attached). Those lines are slow: about 300 long devices each (8 um NMOS, 4 um PMOS) on diodes carrying 1.5 to 2.3 uA. A transient of the slicer alone at tt with ith switched on at 20 ns and the code at 128 put the threshold 102 mV off at 0.5 us, 11 mV off at 1.0 us and settled (-3.6 mV) by 1.5 us. With four times the unit current (XM8 116 units, R1 a quarter) it stood 25 mV off at 0.5 us and 0.7 mV at 1.0 us; with four times the current and mirror devices of half the length (4 um and 2 um) it had settled to within 0.01 mV of its final -1.86 mV by 0.5 us. That last variant is the candidate fix; it is not in the design, and its mismatch (about 1.4 times the old per unit) must be checked against offset_cal and the slicer bench. rx_55 run to 1.75 us with signoff sim on a copy of commit eb83b4c with that slicer netlist and the 0.5 us hold-off ended the offset search at codes 159 (tt), 163 (ff_cold) and 157 (ss_hot), threshold codes like those of the 1.5 us trial, so the plan's hold-off suffices with it. On the same copy with signoff sim, the slicer bench gave a DAC step of 1.76 mV at tt and 1.71 mV at ss_cold (monotonic, smallest step 1.51 and 1.24 mV), decisions in 0.62 and 1.37 ns, and 114 uA of supply at tt (33 uA before); offset_cal over 30 samples at tt gave a worst residual of 0.35 steps and offset_range 1 in all 30. The rx runs and the rest of the benches have not been run on it.
- Whole runs with that slicer (commit 7680638, drawn in xschem/slicer.sch), rx_55 at four corners and rx_60 at tt with signoff sim in one clone, sharing the eight cores with three window-bench runs: rx_55 at ss_cold finished, with the offset search landed (offset code 165), search code 157, locked code 159, 37.5% firing in the last calibration step, lock in bit 2 (within the 4 bits of the rx_corner_lock row) and 4 payload errors. The other four runs were stopped at the bench's 110 minutes after about 102 CPU-minutes each (the runs of commit f3d053f took about 93), so the slicer went back out of the design for this landing: in that run, with the cores shared, the rx runs did not fit their time, and how much of the slowdown the slicer causes was not separated from the sharing.
- Reading the ss_cold run's slot record (slots.txt, the largest tank swing in each slot; the tank sat about 5 mV off zero differentially between windows): the search window that opened in slot 9 of the first preamble bit caught the next bit's pulse 26.5 ns into the window, with about 70 mV at quench end; the neighbour window at slot 0 of the third bit, at the check code 156, had the pulse 1.5 ns in and reached about 8 mV; every held window after that opened in slot 9 again (pulse 26.5 ns in, code 159) and reached about 20 to 23 mV, below the threshold. So the lock-then-miss is not a held window at the wrong slot: at the locked code the sensitivity peaks late in the window and a pulse 1.5 ns into a window is not regenerated. The locked code 159 is 50 codes below the code at which the window bench puts a -60 dBm burst at 50 mV at ss_cold (209), so the noise calibration lands far lower than the window bench's code, and the crossing moves late; why the 20% point sits that low (the threshold, the noise estimate or the tank's 5 mV offset) was not determined.

## Receiver runs too slow for CI
- Symptom: rx runs needed over two CPU-hours, and CI stopped them at 90 minutes.
- Cause: perf showed three quarters of the time in the PSP model's evaluation, so time points times devices set the cost. ngspice drops trtol to 1 when XSPICE models are present, and the 36 bit-buffer inverters of the tail DAC were evaluated at every point although their inputs only change between windows.
- Fix: `set xtrtol=7` in the rx deck and the buffers removed (the logic drives the switch gates). The first 2.5 us of rx_55 at tt took 2278 s at trtol=1, 1546 s at 4, 1296 s at 7, and 1150 s at 7 without the buffers (estimated from the ratio of two reltol=1e-3 runs with and without them). The window bench at tt gave window codes 208 (reltol=1e-5, trtol=4), 210 (1e-4, 4), 211 (1e-4, 7) and 226 (1e-3, 4), so reltol stays 1e-4. A whole rx run still takes over an hour, against the 30 CPU-minutes of the plan (signoff/pending, cpu_budget).
- Analysis of the solver: the first 1.5 us of the rx_55 packet at tt (commit 7680638's deck cut short, run by hand with `rusage all`, in a folder whose capitals kept the synchroniser from loading, so the logic outputs stayed low and no window opened) took 667 s of analysis, of which 569 s were device loading, 28 s matrix factoring and 9 s solving, over 102617 time points with 35428 rejected. With `.option klu` the same deck lost its noise estimate (the noise analysis gave no spectrum) and ran without noise on 30757 time points; with the density set by hand it had used 7.4 CPU-minutes without finishing when it was stopped (the run without KLU took about 11 in all). Factoring and solving are under a tenth of the time, so the sparse solver cannot buy the factor of three: the cost is device evaluations times time points, and the seeded input noise alone triples the time points of an idle receiver.

## Trim bench gave no figure at ss_hot
- Symptom: in the CI run of commit b52cf0c, free_running_frequency at ss_hot had no value: the zero-crossing measures found nothing at trim code 7.
- Cause: at ss_hot the tank with all trim capacitors switched in had not started by 26 ns (no zero crossing there at all, also when counting 30 periods), and the bench then computed with measures that had failed.
- Fix: a code with no crossings prints 0 and is not a candidate for the best code; the bench counts 30 periods, which fit the 10 ns down to 3.1 GHz. That code 7 does not start in 25 ns at ss_hot is a property of the design; the trim search chooses code 2 or 3 there. In the clean-clone CI run of commit e1bf28e (schematic) the bench chose code 2 at ss_hot with an error of 40.3 MHz, and the worst corner was ff_cold at 40.9 MHz.

## Window search stopped on its own comparison
- Symptom: in the same CI run the window bench printed "vector ! is not available" at every corner, and the coverage and transfer rows had no value.
- Cause: ngspice's control language has no `!=`; the search's secant step compared its codes with it.
- Fix: `ne`. The window bench then ran through at tt with signoff sim (window code 210), and at all four corners in the CI run of commit e1bf28e (schematic; figures in the README).

## Kick against one noise record
- Symptom: with the noise density taken from the spectrum, the kick bench read kick_noise -5.6 dB in one sample of 30 at tt, where that sample's noise at quench end came out at 0.48 mV.
- Cause: the bench compared the kick with a single noise record, whose amplitude is Rayleigh distributed, not with the rms noise that the row names.
- Fix: four records whose tone phases are turned by different irrational fractions of a turn (noise_draw in the shared noise source; record 0 is the old one), and the rms of the four. The 30-sample run with signoff sim then gave a worst margin of 6.8 dB (the same sample), and quench_kick 13.7 dB.

## Trim range short at ss devices with bcs passives
- Symptom: in `make crossings` on commit 728ea5c (schematic), the window bench at ss devices with bcs passives, 1.08 V and 85 C ended its trim search at the top code 7 with the tank at 4.554 GHz, 53.6 MHz above the carrier (the free_running_frequency limit is 50 MHz).
- Cause: the fixed tank capacitors and the trim steps are sized for the configuration's corners, where passives and devices move together; low passive capacitance with slow devices leaves the tank high with every trim capacitor in.
- Fix: the fixed capacitors went from 0.85 to 0.93 pF and the trim LSB from 46 to 43 fF, so the wcs corners now choose code 1 and the bcs corners code 6. The trim bench with signoff sim on commit 196af0e (schematic) chose these codes, with the error in MHz:

| corner | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| best code | 3 | 1 | 1 | 6 | 6 | 1 |
| error (MHz) | 24.7 | 19.6 | 15.3 | 19.8 | 18.7 | 15.8 |

  Near 4.5 GHz a code step is 70 to 80 MHz. Before the change the same bench read 42.7 MHz at ss_hot_bcs (code 7, the top) and 40.9 MHz at ff_cold (code 7). s11 then read -12.8 dB at tt and -11.6 dB at ss_cold. Codes 6 and 7 at ss_hot still do not start within 25 ns, as before. The tank at a given frequency now carries less switched capacitance, so it regenerates more at the same tail code. In the kick bench at tt on nominal devices (commit a0d3a4f, trim code 3), a -65 dBm burst reached 30.3 mV at quench end at tail code 170, where the window bench had put about 29 mV at code 210 before the change. Benches with a fixed tail or trim code (hangover, offset, kick) must be read with that in mind.


## Synchroniser not loaded in a checkout path with capitals
- Symptom: five rx runs with signoff sim in a clone under a folder named with a capital letter ran their whole transient and printed "Unable to open input file" for the compiled synchroniser, whose path had come out in lower case; no row was measured.
- Cause: ngspice lowercases netlist text, and cosim.inc named the compiled model by its absolute path from $ROOT.
- Fix: the rx benches copy the compiled model into the run folder from the control section (whose lines keep their case), and cosim.inc names it relative to the run folder. rx_55 at tt, started with signoff sim in a clone under such a folder and stopped once its packet transient had begun, loaded the model with no warning.

## Sensitivity peak at 20 ns at ff_cold (open)
- Symptom: the window bench at ff_cold puts the sensitivity peak at 20 ns and loses 7.1 dB 1 ns into the slot (coverage row, 6 dB), while tt, ss_cold and ss_hot peak at 5 to 9 ns and meet the row.
- Cause: the ramp current comes from iref and does not change with the corner, but the regeneration it has to deliver does: at ff_cold the window code is low (90) and a fixed ramp is a steep one against it, so the crossing moves late; at ss_hot it is shallow against code 342, so the crossing is early and the late phases lose.
- Analysis: the ramp mirror of quench_drv (XM19, 4 um) was scaled in hand-edited schematic netlists on a copy of commit 2197e68, window bench with signoff sim, the rest of the design unchanged. Coverage (and window code) against the ramp: ff_cold 7.1 dB at 1x (CI run of commit f3d053f), 4.0 dB at 0.75x (101), 2.2 dB at 0.5x (112); ss_cold 3.4 dB at 1x, 4.4 at 0.75x (218), 5.3 at 0.5x (227); ss_hot 5.5 dB at 1x, 6.3 at 0.75x (352), 7.1 at 0.5x (362), 4.7 at 1.19x (334), 4.5 at 1.25x (332), 3.8 at 1.5x (323). No single scale meets 6 dB with margin at both ff_cold and ss_hot, but a ramp proportional to absolute temperature (0.78x at -40 C, 1.19x at 85 C) would read about 4.0 (ff_cold), 4.3 (ss_cold), 2.5 (tt) and 4.7 dB (ss_hot) by these points. Compression moved little (2.7 to 5.2 dB). A resistor-set PTAT source also moves with the resistor corner (wcs lowers it at ss_hot, bcs raises it at ff_cold), which these points do not include.
- Fix: not made; a PTAT ramp reference in the bias block is the candidate.

## Synchroniser smoke test counted the hold-off slicer clocks
- Symptom: `make -C rtl cosim_smoke` on commit b35ea96 printed `cosim_failures = 2`, with the first slicer clock at 126 ns and 59 slicer clocks before 1.6 us where the deck expected one after 600 ns and 40.
- Cause: the logic clocks the slicer through the 19 hold-off slots so det_rst clears the detector's power-up hold, and the deck still took the first slicer clock as the first offset decision and counted every clock up to 1.6 us as one.
- Fix: the deck takes the 20th slicer clock as the first offset decision and counts the hold-off clocks and the offset decisions separately. It printed `cosim_failures = 0` on the 2 us calibration.

## Gain calibration tolerance in codes against a 2 us budget
- Symptom: with the gain search cut to 22 windows, a binary search with a few windows on each bit left the 20% code 2.3 to 3.8 dB rms from the onset in a scratch Python model of the searches (not kept, the firing curve of the stub in dB), with a 95th percentile up to 9 dB, because a wrong decision near the point cannot be undone by the bits that follow.
- Cause: a one-window or four-window step decides near the 50% point with a noise width of several dB, and the binary search keeps that error.
- Fix: five one-window coarse bits, then three tally steps of 4, 6 and 7 windows that move the code up by a share of the tail current for a quiet window and down by four shares for a firing one. sync_tb measured 1.10 to 1.12 dB rms at onsets 60, 200 and 420 over 200 seeds each. The old tolerance of -3 to +1 codes in the calibration case and the 3-code tracking moves were then of the order of the spread, so the case checks 3 dB and the tracking cases move the stub 6 codes from the calibrated code.

## Early regeneration integrated with steps at the ceiling
- Symptom: a scratch deck of the core bench body (tt, code 210, three windows 50 ns apart, input noise of 1.24 nV/rtHz gated by quench, trtol=7) read 1.9 mV at the first quench end with a 50 ps step ceiling, 1.3 mV at 20 ps, 2.1 mV at 200 ps, but 15.1 mV at 10 ps and 17.3 mV at 5 ps.
- Cause: ngspice's truncation-error control compares each capacitor's charge error against reltol times the charge plus chgtol, whose default is 1e-14 C. The tank carries microvolts on 0.63 pF (about 1e-18 C) in the first nanoseconds of a window, so the control saw no error and let the step grow to the ceiling, where four points a period damp the signal that the window then regenerates. With noise tones running in every slot the step had been held near 15 ps by the tones, which hid this; gating the tones by quench exposed it.
- Fix: `chgtol=1e-20` in the configuration's [spice] options, so the error control follows the tank down to about 10 nV. The same deck then read 15.9 mV at a 50 ps and at a 200 ps ceiling (trtol=7, 49 and 53 CPU-seconds) and 17.5 mV with trtol=4 (68 s), against 17.3 mV at a 5 ps ceiling (67 s). The rx benches keep trtol=7 and raise the ceiling to 200 ps, which the idle slots use once the tank has decayed. The window bench, which runs without noise tones, took its codes, coverage and transfer with the blind control before this change.

## Antithetic noise records read the burst's phase error as noise
- Symptom: a kick bench that took the burst and one noise record from a pair of runs, kick + burst + noise and kick + burst - noise (every tone turned by half a turn), read a burst of 12.3 mV at trtol=4 and 4.6 mV at trtol=7, where the burst alone gave 28.5 mV, and a noise record of 26 mV, where the same record without the burst gave 1.5 mV. These were hand runs with ngspice of the deck that signoff sim wrote for the kick bench at tt (nominal devices, design of commit 90ac256, tail code 170, trim code 3).
- Cause: the phase of the regenerated burst at quench end moves with the time steps, and the noise changes the steps, so the two bursts of the pair differ by tens of degrees and their difference reads as noise. With the noise alone, the pair averaged back to the kick-only phasor within 0.25 mV.
- Fix: the burst run carries no noise, and each noise record is taken against the kick-only run, as before. Each record therefore costs one run.

## Kick bench read the tank's DC offset as a kick
- Symptom: on nominal devices at tt (tail code 170, trim code 3) the kick bench read a kick of 1.06 mV, almost all of it in phase with the demodulating cosine (kick_i 5.30e-13, kick_q 2.1e-14). The deck before the window moved, run on the same design at code 200 and trim code 5, had the same signature (kick_i 5.62e-13, kick_q 9e-15).
- Cause: the tank sits about 7 mV apart differentially at DC (-7.1 to -7.6 mV in these runs), and the 1 ns record held 4.5 carrier periods, so the offset times the cosine did not integrate to zero. 7.2 mV times 2/omega is 5.1e-13, which is the whole of kick_i. The kick-only run also took 50 ps steps, because nothing else in it holds the step down, and that read the kick about 4 dB low.
- Fix: each run demodulates four whole periods (0.889 ns) ending at quench end, after taking off their mean, and every run has a 10 ps ceiling (next entry). In mismatch sample 3 at tt (hand runs of the deck that signoff sim wrote), the kick read 0.78 mV before, and with the new record 0.065 mV at a 50 ps ceiling, 0.099 mV at 20 ps and 10 ps, and 0.098 mV at 5 ps. Kick figures taken before this fix are pessimistic by the offset.

## Noise at quench end depends on the step ceiling
- Symptom: the kick bench on nominal devices at tt (tail code 170, trim code 3), hand runs of the deck that signoff sim wrote with one step ceiling for every run, read these figures:

| ceiling | kick_mv | signal_mv | noise_mv | CPU (s) |
|---|---|---|---|---|
| 50 ps | 0.43 | 28.1 | 2.30 | 33 |
| 20 ps | 0.43 | 28.3 | 4.44 | 31 |
| 10 ps | 0.46 | 30.3 | 8.41 | 51 |
| 5 ps | 0.47 | 31.5 | 7.87 | 87 |

  The 50 ps row had its kick-only run at 20 ps. With trtol=1 and a 50 ps ceiling the noise read 7.07 mV, and trtol=7 at 10 ps gave the same figures as trtol=4.
- Cause: in a noise run nothing regenerates far, so the step rises to the ceiling, and trapezoidal integration with 20 to 50 ps steps (4 to 11 points a carrier period) moves the frequencies of the tank and the input network by several percent against the tones. This is the likely reading; it was not taken further. The burst run regenerates to about 30 mV and sets its own smaller steps, so it moved less.
- Fix: every run of the kick bench has a 10 ps ceiling. The rx benches drive seeded tones with a 50 ps ceiling too, so their noise may read low in the same way, and the window bench's bursts at 50 ps may move by a fraction of a dB, as the burst here did. Neither was checked.
## Ramp start climbing in windows 50 ns apart
- Symptom: in a design run of bias, quench_drv and sro_core with the tank nodes held at vdd (tt, code 0, not kept), the ramp capacitor started its windows at 0.369, 0.563 and 0.719 V in windows 50 ns apart, and at 0.369 V again after a 250 ns pause.
- Cause: XC1 was reset to the replica node net6, one degenerated diode at 1.2 uA with about 60 kohm of impedance, so 0.3 pF settled with a time constant near 20 ns against the 12.5 ns between windows.
- Fix: the replica is sixteen copies of the converter device and resistor at 19.2 uA (about 4 kohm, the same voltage), and the reset switch XM16 is 8 um wide. A 4 um switch has only about 0.15 V of overdrive at ss_cold and 1.08 V, and with the 0.23 pF capacitor it left the train's ramp start 3.8 mV high there (1.2% of the swing), against 0.9 mV at 8 um (design run, code 209). In the same design run the ramp start of a train stayed within 0.25 mV of the paused window's at tt and 0.9 mV at ss_cold, and the tail current at quench end within 0.04%. window_train (signoff sim) read train_db 0.25 (tt), 0.07 (ss_hot), 0.49 (ss_cold) and 0.13 dB (ff_cold) on commit 801b531 with the 4 um switch, and 0.06, 0.03, 0.23 and 0.08 dB on commit 4d4dba1 with 8 um, with a largest kick of 2.08 mV.

## Noise tones below the regenerating tank
- Symptom: the first cal_code runs at tt on the design of commit 4b78f03 read an in-phase noise sigma of 1.65 mV at quench end at code 216, where a -60 dBm burst gave 62.8 mV. That is 38 sigma, above the matched-filter bound of about 22 sigma for this pulse against the .noise density of 1.19 nV/rtHz.
- Cause: with trim code 5, which the trim search picks at tt with the tail at code 0, the tank regenerates at 4.40 GHz mid-window and 4.43 GHz at quench end, at the lower edge of the 4.4 to 4.6 GHz tones. With trim code 4 the same tail code gave 7.3 sigma.
- Fix: 64 tones over 4.3 to 4.7 GHz at the old spacing, which gave 10.5 sigma at trim code 5 and tail code 216 (four draws, tt, design run on a copy of the window_train deck). The trim search still centres the small-signal resonance at code 0 rather than the regenerating tank, which was not changed.

## Threshold near 60 mV in the tank
- Symptom: cal_code puts the threshold (ten offset DAC steps, 17.5 mV at out) at 51 to 71 mV of tank amplitude at quench end over the corners, about twice the 30 mV of the plan.
- Cause: the detector and the OTA give about 18 mV at out for 60 mV in the tank (tt), in line with the detector note above. Near ss_cold's threshold the step grows more slowly than the square law.
- Fix: none here. The calibrated codes regenerate more than the plan assumed, so a -50 dBm one compresses by about 7 dB at tt and the kick sits closer to the 3 mV train row.

## Kick larger in a train than after a pause
- Symptom: at tt and code 220, window_train on the design of commit a1c4385 (ramp capacitor 0.3 pF) read a kick of 2.30 mV in the second and third windows and 1.81 mV in the window after a 250 ns pause, while a -60 dBm burst differed by only 0.24 dB.
- Cause: the DAC reference node itail (about 700 unit gates on a 20-unit diode) settles with a time constant near 8 ns after the ramp reset, and 1.4 mV of the 7 mV step is left when the next window opens (design run, tt). The quench edge also pulls itail down by about 30 mV for about 2 ns. Only the start of the window, where the kick enters, sees the difference.
- Fix: not made.

## Sensitivity peak early at the calibrated code (open)
- Symptom: at the calibrated code (220 tt, 355 ss_hot, 217 ss_cold, 100 ff_cold) the window bench on the design of commit a1c4385 (0.3 pF ramp capacitor, signoff sim) put the sensitivity peak at 5 ns at tt, ss_hot and ss_cold and at 12.5 ns at ff_cold, with edge losses of 5.0, 7.8, 5.0 and 2.5 dB.
- Cause: the ramp current is convex (43 to 46% of its rise in the first half of the window, quench_timing) because the converter runs at 1.2 uA with 1/gm near its 32 kohm degeneration, and the quench edge dips the tail for the first few nanoseconds. At ss_hot the tail current 5 ns into the window equals that at 15 ns (design run at code 349), so the crossing sits in a flat stretch and hardly moves with the ramp slope. The ramp's rise also changes with the corner (6.1 uA at tt, 4.1 at ss_hot, 4.6 at ss_cold, 9.3 at ff_cold, quench_timing on commit 4b78f03), where the peaks ask for about 9.6, 6.7, 7.3 and 9.3 uA.
- Analysis: the rise each corner asks for is estimated from a linear ramp, with the crossing at sqrt(2A/a) before quench end. A 0.23 pF ramp capacitor (commit 801b531) moved the peaks to about 7 ns (tt), 5.5 ns (ss_hot) and 16 ns (ff_cold). Running the replica and converter at four times the current density, for a more linear ramp, lifted the ramp start to 0.6 V, and at ss_cold and 1.08 V the ramp no longer reset (design run).
- Fix: not made. A converter that is linear from the start of the window within the headroom at 1.08 V, and a DAC reference that the quench edge does not disturb, are the candidates.

## Threshold reading unsteady at ss_cold (open)
- Symptom: at ss_cold the held step at out, read 12 ns after quench end, does not grow steadily with the quench-end amplitude of a -60 dBm burst. window_train on commit 4d4dba1 read 25.3 mV for 72.9 mV in the tank but 19.0 mV for 76.4 mV and 7.8 mV for 59.1 mV, and on commit 801b531 25.7 mV for 60.3 mV. The threshold came out at 73.3 and 44.9 mV in the two runs, and cal_code at 218 and 209.
- Cause: not found. At ss_cold the detector holds 1.70 ns after quench falls while the tail is off after 1.52 ns (quench_timing), so the held value is taken on a decaying tank, which is a candidate.
- Fix: not made.

## Kick bench cost set by the error control, not the ceiling
- Symptom: the kick bench at the calibrated code (commit b90d5ed, nominal devices, tt, signoff sim and hand runs of the deck it wrote) took 115.5 CPU-seconds with the 50 ps ceiling of cal_code and 116.6 s with every run at a 10 ps ceiling. Each transient took 5900 to 11400 time points (3.5 to 6.7 ps on average) and 9 to 22 CPU-seconds. Under mismatch, with up to two noise codes of three draws, the first ten samples took about 130 CPU-seconds each, against the 50 s that 30 samples in 25 CPU-minutes allow.
- Cause: with chgtol=1e-20 the truncation-error control follows the tank's microvolts and holds the step near 5 ps whatever the ceiling. The calibrated code needs a quiet run, a burst search and the noise draws before the kick and the burst can be run.
- Fix: partial. The ceiling stays at 50 ps, because the figures agreed with the 10 ps runs (code 177 in both, kick_mv 1.21 against 1.24, signal_mv 64.0 against 65.9, noise_mv 17.1 against 16.4, noise_margin_db 23.0 against 22.5). The bench starts the burst search at code 170 and the noise search 3 dB above the burst's code, runs one noise code and extrapolates from it with the burst's gain per code, and takes its noise figure from those draws instead of separate records. trtol=7 saved 18% but read the burst 0.85 dB and the kick 1.1 dB low, so it was not taken. The 30 samples on commit 59dfeb8 then took 68 CPU-minutes (136 s a sample), still over the plan.
- Second fix: the trim code, the calibrated code and the noise at quench end are computed once a corner, on nominal devices (benches/kick_cal.sp through benches/kick.sh, the sample header with the mismatch libraries and the seed stripped, cached under a hash of what it was computed from, behind flock). A first cut ran each sample's kick and burst at the nominal code, and against a full calibration in each sample (30 samples at tt, signoff sim on a scratch copy of commit 6bffea7) it read kick_noise 20.4 dB below to 10.6 dB above (sample 2: 30.5 against 20.0 dB, sample 26: 8.4 against 28.8 dB), because the kick regenerates from the quench edge and grows about 1.3 dB a code where the -65 dBm burst grows 0.8, and a die calibrates to its own code. Each sample now finds its own code from its burst at the nominal code against the nominal burst, over the burst's gain per code, and runs the kick and burst there with the nominal noise (commit 6bffea7). Over 30 samples at tt (signoff sim, commit 58ced84) the figures sit 10.2 dB below to 0.5 dB above the full calibration's (worst margin_db 26.28 against 28.39, worst noise_margin_db 12.59 against 14.90), because the four shared noise draws put the codes about 4 high, and the bench took 20.7 CPU-minutes against 79.2.

## Noise at quench end scatters by several dB between codes
- Symptom: on nominal devices at tt, the four-draw noise at quench end read -1.16 dB against T/5.07 at code 169 and +0.24 dB at 171 (window_train), but -2.81 dB at 173 (kick bench). Three draws at 169 read -5.68 dB, because the fourth draw carries about three quarters of the power there. The calibrated code came out at 171 in window_train, 178 in the kick bench with one noise code of four draws, and 177 with three draws.
- Cause: only a few of the 64 tones fall in a window's bandwidth, so each record follows their beat, and four draws leave an estimate that is not monotonic in the code. The code found then depends on the codes the search happens to visit.
- Fix: not made. The kick bench keeps the four draws of the window benches. Its code, like every bench's calibrated code, is uncertain by about five codes at tt, and a higher code gives a larger kick against the same noise.

## Mirror ratio lost between unit widths
- Symptom: in a scratch netlist of the PMOS ramp converter (tt), the replica sink was one 16 um by 1 um NMOS against the 2 um iramp diode, meant to pass 38.4 uA. The replica copies and the converter came out at about 17 uA each instead of 9.6 uA.
- Cause: the PSP models give wide devices a lower threshold. With 4.8 uA in a 2u/1u diode at tt, one 16u/1u device passed 67.5 uA and eight 2u/1u units 39.8 uA at the same gate voltage (DC operating point, scratch deck, not committed). In weak and moderate inversion that threshold shift is a large current ratio.
- Fix: every mirror of the ramp in quench_drv is built from one 0.5 um by 1 um unit (four in the iramp diode, 32 in the replica sink, one in the discharge sink).

## Tail current flat for the first ten nanoseconds of a window (open)
- Symptom: in design runs of bias, quench_drv and sro_core with the tank (scratch decks, tt, code 150, a 1u/0.5u probe device on itail), the tail current dipped by about 40% for 1 ns at quench rise, came back 2 to 3% above its rest value at 3 ns, and stayed within 1% of that until about 12 ns, although the ramp current was already rising linearly. After that it followed the ramp about 4.5 ns late. The old convex converter showed the same flat stretch.
- Cause: itail, about 700 unit gates on a 20-unit diode, settles with a time constant near 4.5 ns. The quench edge pulls the DAC output (dac) down to about 0.07 V, which couples into itail, and the charge that itail recovers during the dip comes back as an overshoot when dac rises. The overshoot decays while the lagging ramp rises, so the two cancel.
- Fix: not made. A slower fall of qsb (XM7 0.3 um by 0.5 um), for make-before-break steering, made the burst 1 ns into the slot smaller (window bench at ff_cold on a hand-edited copy of the netlist: 30.1 against 32.2 mV, edge loss 8.09 against 7.57 dB). A faster itail (more diode current) or a small step added to the ramp at quench rise are the candidates.

## Coverage at ss_hot and ff_cold not met by one ramp size
- Symptom: with the linear converter (commit 001cd63) the window bench puts the sensitivity peak at 12.5 ns at tt, but at 5 ns at ss_hot and 16 ns at ff_cold. Scaling the ramp moves the two corners in opposite directions:

| ramp | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.2 pF, converter body on vdd (netlist copy) | 4.43 dB, 12.5 ns | 5.78 dB, 5 ns | 7.57 dB, 16 ns |
| 0.25 pF, same copy | | 6.27 dB, 5 ns | 5.64 dB, 16 ns |
| 0.25 pF, body on source (commit 001cd63) | 4.25 dB, 12.5 ns | 5.82 dB, 5 ns | 7.15 dB, 16 ns |

- Cause: the ramp current is set by the discharge current from iref over the capacitor and the degeneration, so it follows the passive corners. quench_timing on commit 001cd63 gives a rise of 11.2 uA at tt, and the wcs passives make it smaller at ss_hot while the bcs passives make it larger at ff_cold. The pair needs the opposite, because at ss_hot it runs at a higher overdrive, where its gm grows more slowly with current, and at ff_cold nearer weak inversion. Interpolating the rows above, a ramp between the two sizes would leave both corners near 6.1 dB. The burst 1 ns into the slot also loses about 2.3 dB at tt against a parabola fitted to the other phases, because the tail is still turning on.
- Analysis: the ramp was moved onto the code legs alone, so that its share of the tail grows with the calibrated code. On a copy of commit 001cd63 with hand-edited netlists (not drawn), bias got a second 38.4 uA output (ileg), sro_core a second 20-unit diode on ileg that drives the nine code legs while the 180 base units stay on itail, quench_drv's ramp output went to ileg with its discharge current doubled (XM14 two units, 2.4 uA), and benches/core.inc was rewired to match. The window bench with signoff sim read:

| corner | cal_code | peak phase | edge_loss_db | compression_db |
|---|---|---|---|---|
| tt | 141 | 12.5 ns | 2.97 | 5.66 |
| ss_hot | 226 | 5 ns | 4.93 | 6.82 |
| ff_cold | 80 | 12.5 ns | 3.16 | 6.18 |

  ss_cold and window_train were not run on it. The second reference costs 38.4 uA. ss_hot still peaks early, so it would take a larger share still.
- Fix: the split reference is drawn (commit 83209f0). bias has a second 38.4 uA output (ileg), sro_core a 20-unit code-leg diode beside the base diode, and quench_drv's ramp goes to ileg with two discharge units. The window bench with signoff sim on that commit read:

| corner | cal_code | T | peak phase | edge_loss_db | compression_db |
|---|---|---|---|---|---|
| tt | 141 | 60.9 mV | 12.5 ns | 2.95 | 5.64 |
| ss_hot | 227 | 70.5 mV | 5 ns | 5.15 | 7.20 |
| ss_cold | 168 | 46.6 mV | 5 ns | 4.00 | 7.75 |
| ff_cold | 80 | 54.1 mV | 12.5 ns | 3.16 | 6.17 |

  Coverage is met at every corner. The slow corners still peak at 5 ns, so the early side of the slot is favoured there.

## A -55 dBm one missed at the slot boundary at ss_hot
- Symptom: rx_55 at ss_hot (burst 1.5 ns into slot 0 of each bit), three whole runs with signoff sim on the repaired design. With the windows opened 1.13 ns after the clock edge (d_cosim's 1 ns output delay) the receiver never locked and made 8 errors (the quench_drv of commit a1c4385 with the trim bank of commit 196af0e, 36 CPU-minutes). With a 0.3 ns delay (commit fb11858) it locked in bit 1 and made 2 errors. With the linear ramp converter (commit b51f3ff) it locked in bit 1 and made 1 error. ss_cold and ff_cold met both rows in the second set of runs, and tt, ss_cold and ff_cold in the third.
- Cause: the receiver locks on slot 9, whose window sees the burst 26.5 ns after it opens, on the late side of a sensitivity that peaks at 5 ns at ss_hot; the neighbour check 3 dB lower does not move it to slot 0. The slot record of the third run shows the payload ones at 54 to 82 mV at quench end against a threshold near 60 mV, and the one at 54 mV was read as zero.
- Fourth run, with the ramp on the code legs alone (commit 38e63af, clean-clone CI): lock in bit 1 and 2 errors, search code 211, locked code 215. The same design run again with signoff sim (commit 18f55c0) gave the same: the held slot 9 read the payload ones at 52 to 75 mV in the slot record. A window bench copy with finer phases at ss_hot (scratch deck, cal_code 227, -60 dBm) read 71, 103, 121, 127, 123, 119, 113, 102, 86, 68, 54 and 48 mV at 0.5, 1.2, 2, 3, 5, 9, 12.5, 16, 20, 24, 26.5 and 28 ns: the window reaching into the next slot sees a pulse 1.5 ns into it 7.4 dB below the peak, where the next window sees it 1.9 dB below.
- Fifth run, with the drops as shares of the code plus 40 (next note; commit 9a9ddc9, signoff sim): lock in bit 1 and 1 error, search code 215, locked code 219. The search window of slot 9 fired on the first preamble one at 70.5 mV, the check of slot 0 at code 214 reached 57.6 mV and stayed quiet, and the held slot 9 read the payload ones at 59 to 88 mV, one of them (67 mV) as zero. tt, ss_cold and ff_cold met both rows in the same set of runs.
- Fix: none made on the schematic. The held window is the one that reaches into the next slot, and at ss_hot its late side is 5.5 dB weaker than the next window's start.
- Sixth run, on the drawn core (clean-clone CI of commits 5ddd5c9 and 135d909, sro_core extracted, the same figures in both): lock in bit 1 and no error, search code 216, locked code 220, the held slot 9 reading the payload ones at 61 to 76 mV. The row is met at every corner there and has left signoff/pending; its margin at ss_hot is still that of the late side of the held window.

## Drops worth 11 to 15 dB after the ramp moved onto the code legs
- Symptom: on commit 18f55c0, rx_60 at tt (signoff sim) searched at code 133 and never locked (8 errors), with the search windows of slot 0 reaching 28 to 36 mV against a threshold near 61 mV; the window bench puts the calibrated code at 141. It took 31 CPU-minutes, because the search never ended.
- Cause: the logic took the back-off and the drops as 512ths of the whole tail (180 + code), which holds them in dB while a code adds a fixed current. With the ramp on the code legs alone a code adds regeneration as well, and the burst at -60 dBm 12 codes below the calibrated code grew 0.84, 0.54, 0.63 and 1.19 dB a code at tt, ss_hot, ss_cold and ff_cold (window bench copies, signoff sim on commit 18f55c0). The 24/512 back-off was then about 13.1, 10.7, 10.7 and 14.9 dB instead of 9.4.
- Fix: the shares are taken of the weight 40 + code, at which a dB is 0.62% to 0.72% of the weight over the four corners, with a back-off of 30/512, a search drop of 7/512 and a check drop of 10/512, and the tally steps in the same weight (first step divided by 256, the others by 1024), commit 9a9ddc9. sync_tb passes with its stub at 0.66% a dB. rx runs with signoff sim on that commit: rx_60 at tt locked in bit 2 with no error (locked code 139, a one at 61.7 mV at quench end), rx_55 locked in bit 1 at every corner with no error at tt, ss_cold and ff_cold and one at ss_hot.

## Windows opened a nanosecond late against the bit frame
- Symptom: rx_55 at ss_hot (the quench_drv of commit a1c4385 with the trim bank of commit 196af0e and the bench of commit 724325b) never locked, while a copy of window_train with the burst 1.5 ns into the third and fourth windows (scratch deck, ss_hot, cal_code 283) read a -60 dBm burst at 112 and 103 mV against a 70 mV threshold. The synchroniser's quench and slice_clk came 1.13 ns after the clock edge in the cosim smoke run, so a burst 1.5 ns into its slot reached the window 0.37 ns after quench rose, before the tail was on.
- Cause: d_cosim has an output delay parameter (`devhelp d_cosim` lists it as delay), whose default, about 1 ns by the 1.13 ns measured, is a bench artefact far above a flip-flop's clock-to-output delay.
- Fix: `delay=300p` on the d_cosim model in benches/cosim.inc. rx_55 at ss_hot then locked in bit 1 (2 errors, commit fb11858).

## Every DAC leg on one net in the first LVS of the drawn core
- Symptom: LVS of the first complete sro_core layout found the nine code legs, the base mirror and both sides of every bit switch on one net.
- Cause: the layout script opened the cell with `load sro_core`, which read a sro_core.mag saved earlier in the same folder, so the new drawing lay over an older one whose trunks sat 0.6 um to the side.
- Fix: the script clears the cell after loading it, and the Makefile runs Magic in build/layout after removing any .mag there. LVS then matched the legs one by one.

## Dummies counted as devices by LVS
- Symptom: LVS reported extra gates on tp, tn, ileg and idet and two extra devices on vdd.
- Cause: the end dummies had drain and source on one net but their gates on a strap of the row (the pair's gate straps, the replica's gate, idet), and LVS kept such a device. Once all three terminals met it dropped them.
- Fix: each dummy's gate contact is tied on metal1 to the diffusion node beside it, so the pair's dummies sit on tail, the detector row's on vdd and the sink row's on ds. The LSB finger now ends the last DAC row by its own drain, with no dummy after it.

## Inverter source tied only through the substrate
- Symptom: LVS refused M71, whose source reached vss only through its own tap and the substrate.
- Fix: the tap is joined on metal4 to the bottom plate of the reference capacitor, which is on the guard ring.

## Resistors lost from the extraction
- Symptom: Magic's extraction of the written GDS had no rhigh device, while signoff's own extraction of the same layout had all three.
- Cause: the resistors and capacitors were cells of their own in the GDS, and Magic read no well under the resistor cells, so their bodies were not devices. Flattening them with their labels would have joined gp and gn, because both coupling capacitors carry a label C2.
- Fix: the layout script flattens the cell with the subcells' labels left out and labels the ports after that, so the GDS is one cell.

## Operating point singular on resistor bodies
- Symptom: trim at tt on the extracted core stopped at the operating point, with ngspice reporting a singular matrix at a node of the extraction.
- Cause: Magic gives each rhigh body a node that only capacitors reach (three nodes, 13.5 fF in all).
- Fix: layout/extract.tcl splits each such capacitor between the resistor's two ends. The trim bench then read 22.9 MHz at tt.

## Nine hundred fingers in the extracted core
- Symptom: signoff's flat extraction of the core holds 951 MOS instances against 45 in the schematic, which would have made every receiver run several times slower.
- Fix: the project's own extraction (layout/extract.tcl, the `extracted` key of both configurations) merges parallel fingers into one instance with m, 42 MOS instances in all (first with Magic's own merge, then with its own, next note). The kit scales mismatch with m*w*l, so a merged device keeps the area of its fingers. It gives the fingers of one device a single width draw, which overstates the width mismatch of narrow fingers; that errs on the pessimistic side.

## Tail junction counted four times over by Magic's merge
- Symptom: the window bench on the extracted core (clean baseline of the fault run on commit 1682ffd) lost 6.04 dB at the slot edge at ss_hot, over the 6 dB of coverage, where the schematic had lost 5.15 dB. Two copies of the extraction in the same bench at ss_hot did not explain it: with the schematic's estimated tank loads put back the loss was 6.22 dB, and with the ileg wiring cut to its 40 fF estimate 6.01 dB.
- Cause: Magic puts the whole diffusion area of a node on one of its devices, and its merge kept that device's areas and multiplied them by m. The four tied dummies of the pair carried all of the tail's diffusion, 22.2 um2 and 186 um of perimeter each, so the tail junction was counted four times over (about 67 um2 too much).
- Fix: layout/extract.tcl takes Magic's netlist unmerged and merges the fingers itself, with the mean of each group's areas and perimeters, so every node keeps its drawn junction. With the kit's post-layout device terms also set (next note, commit dbbffba) the window bench with signoff sim lost 3.78, 3.95, 3.25 and 2.98 dB at tt, ss_hot, ss_cold and ff_cold.

## -60 dBm at the threshold with the kit's post-layout device terms
- Symptom: with pre_layout=0 on every extracted device (the setting that signoff gives its own Magic extraction), rx_60 at tt (signoff sim on commit dbbffba) locked at code 153 and read the payload ones at 42 to 53 mV; the one at 41.9 mV was read as zero (1 error). The window bench put the calibrated code at 164 there. A copy of the same extraction without its capacitors under 0.1 fF (4 fF of 1660) locked at 155 and made no error, so the run sat at the threshold.
- Cause: pre_layout=0 takes out the kit's estimate of the coupling from each gate to the contacts and metal beside it (a 9 nm shorter overlap and a 20 nm shorter charge length), and Magic's extraction has no such lateral coupling to put back: its rules couple poly to metal only where one lies over the other's edge. The pair and the tank lost capacitance, the trim code at tt moved from 3 to 4 and the window bench's calibrated code from 143 to 164, and the receiver calibrated about 11 codes below the bench.
- Fix: the extraction keeps the kit's pre-layout terms. The same extraction with them on (a copy of that commit's netlist, signoff sim) locked rx_60 at tt at code 141 with no error, the first one at 56.9 mV, and the window bench's calibrated code was 143. The true coupling lies between the two settings; no field-solver extraction is run here to settle it. The clean-clone CI run of commit 5ddd5c9 then met every receiver row at every corner, rx_60 at tt with its payload ones at 52 to 61 mV.

## Extraction order changed from build to build
- Symptom: two builds of the same GDS gave netlists whose capacitors (and merged devices) came in a different order, with other names, although the elements were the same.
- Cause: Magic writes nodes and capacitors in an order that changes from run to run, and ngspice's numerics follow the order of the netlist, so a marginal receiver decision could move between CI runs of one commit.
- Fix: layout/extract.tcl writes devices and capacitors sorted, with the merged devices and the capacitors renumbered in that order. Two builds in one folder then gave the same file byte for byte (the next note covers builds in different folders).

## Capacitor nodes swapped between checkouts
- Symptom: the extraction built in the working checkout and the one built in a clean clone of the same commit (187a022) differed. Their 456 capacitors were the same, but some had their two nodes the other way round, so the sorted list and its numbering differed. rx_60_edge gave the same lock bit and errors on both but took 23 CPU-minutes on one and 31 on the other.
- Cause: Magic writes a capacitor's two nodes in an order that changed with the folder the build ran in. Two fresh builds in one folder agreed.
- Fix: layout/extract.tcl sorts each capacitor's two nodes before it sorts the list. Builds in the two folders then gave the same file.

## -60 dBm missed away from mid-slot at tt (open)
- Symptom: with the -60 dBm burst 3 ns into its slot, as rx_60_edge now runs it, the receiver locked in bit 4 and read one payload one as zero at tt (rx_60 with `signoff sim --at phase=3n` on commit b5b5276, extracted core; offset code 169, search code 138, locked code 141, input noise 1.23 nV/rtHz, 4.91 mW). The same bench at 22 ns did the same (lock in bit 4, one error). rx_60 at 12.5 ns locks in bit 2 with no error.
- Cause: too little signal against noise at quench end for a slot's edges. The window bench at tt on the same design reads a -60 dBm burst at 54.3, 76.6, 76.0, 77.0, 75.4, 69.9 and 59.2 mV at 1, 5, 9, 12.5, 16, 20 and 24 ns into the slot, against a threshold T of 66.2 mV with the in-phase noise at T/5.07 (13.1 mV) by the code rule. At 3 and 22 ns the burst lands near 70 and 65 mV (interpolated between those phases), within half a sigma of T in a held window, and a search window, 2 dB lower, leaves it about a sigma under T. A one read with 99% probability needs about T + 2.3 sigma, 96 mV (estimated for a Gaussian in-phase noise, not simulated over seeds), so the edges are 2.7 to 3.4 dB short. A .noise run of the front end at tt (scratch deck, tail on at code 0) put 55% of the noise power in the source, 16% in the loss of Lg (Q 10), 10% in the tank coil, 7% each in the LNA's input device and the pair, and 3% in the cascode.
- Attempt 1, lower noise: the LNA's bias diode XM1 0.53 um wide (was 0.8 um), so XM2 carries 4.0 mA, with Lg 4.73 nH and Ls 0.42 nH (were 5.2 and 0.8 nH), the best point of a scratch sweep of .noise and S11 over XM2 widths of 50 to 300 um and 2.6 to 4 mA, in which wider devices were noisier. Input noise 1.15 nV/rtHz (0.56 dB better), S11 -11.0, -10.6, -10.8 and -9.5 dB at tt, ss_hot, ss_cold and ff_cold in the scratch deck, 6.52 mW in rx_60. With signoff sim on a copy of commit b5b5276 (attempts 1 and 2; attempt 3 and the next run on a copy of commit f455d99, whose circuits are the same): rx_60 at 3 ns locked in bit 5 with one error, at 22 ns in bit 2 with none.
- Attempt 2, attempt 1 with the search windows at the held code (SEARCH_DROP 0): at 3 ns lock in bit 1 and one error, at 22 ns lock in bit 2 and none. At 3 ns the search window of slot 9, which sees the burst 28 ns after it opens, fired first, the neighbour check of slot 0 three dB lower stayed quiet, and the held slot 9 missed a one.
- Attempt 3, attempt 2 with the neighbour check at the held code too (CHECK_DROP 0): rx_60 locked in bit 1 at 3 ns, bit 2 at 12.5 ns and bit 2 at 22 ns, with no error in any. rx_55 made no error at tt, ss_cold and ff_cold but four at ss_hot: the check at the held code fired on slot 0, whose window sees the burst 1.5 ns after it opens while the tail is still turning on, and the held slot 0 then reached only 45 to 54 mV in the slot record for the payload ones (the start-edge case of design review R6). sync_tb failed its tracking case in search with the stub's noise 6 codes (about 3 dB) above the calibration, because search windows at the held code locked on that noise. Both are rows that hold now, so the attempt is not in the design.
- The two drops at the held code without the LNA change: at 3 ns lock in bit 2 and no error, at 22 ns lock in bit 4 and one error.
- Each of these rx runs took 19 to 26 CPU-minutes by its file times.
- Fix: none. The search and check drops guard the start-edge band and the search's margin against noise, and the LNA gives about 0.6 dB for a third more power. -60 dBm at tt is received near mid-slot and fails near the slot edges (signoff/pending, rx_edge_errors).
