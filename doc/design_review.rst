Design review
=============

The plan was read against the specification by reviewers with no part in it, who worked concrete cases by hand. A second reading after the first landing added cases 10 to 15, and the plan was revised for them (windows that span their slot, a tail DAC mirrored from iref, an offset DAC, a 9-bit gain code). A reading of the revised plan added cases R1 to R6, and a review of the windows work, with short transients on the landed netlists, added R7 to R14. Each row gives the failing case as found, its severity, what we changed, and the test or run that covers it now. A case marked open is also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A window in slot 9 of an odd search bit is sliced late, and its hold reset lands on the slot 0 window of the next bit, so a pulse in slot 0 is erased or credited to slot 9.
     - serious
     - The slicer decides at the end of the window's own slot, and det_rst makes the detector hold switch track again after slice_clk. The quench_timing bench measured det_rst starting 1.3 ns after slice_clk and lasting 3.9 ns at tt (1.0 and 3.1 ns at ff_cold, 2.0 and 5.2 ns at ss_cold), schematic.
     - rx_60 and rx_55 (burst in slot 0, first search bit odd); sync_tb case (a) and its sweep over all ten slots.
   * - 2
     - Open-loop regeneration spreads about 20 dB over the corners, so ff_cold reads noise as ones and ss_hot misses -55 dBm.
     - serious
     - wink_sync calibrates the tail DAC against the noise at enable (onset code, then a fixed back-off).
     - rx_55 at all four corners, which prints the calibrated code; sync_tb case (c). model_false_ones is open until the model exists.
   * - 3
     - The injected amplitude was budgeted about 10 dB low, so 30 dB of regeneration would drive -50 dBm far out of the linear range.
     - serious
     - The injection is budgeted as current times overlap over 2C, and the calibration sets the operating regeneration, not a fixed design value.
     - rx benches print the quench-end amplitude of a one. model_agreement is open until the model and the drawn core exist.
   * - 4
     - Lock rose on one detection, so one stray one during search blinded the receiver for 16 bits, and the search started before the bias settled.
     - serious
     - Lock needs a second detection in the same slot one bit later, and no window opens for 0.5 us after en.
     - sync_tb case (b); rx benches (one idle bit before the preamble); startup; kick.
   * - 5
     - A window captures a pulse only within about 2 to 3 ns of its sensitivity peak, so most pulse phases within a slot are never acquired.
     - serious
     - None within a 25 ns slot grid and a 4-bit preamble. The rx benches place the burst near the sensitivity peak and print that phase (9 ns after quench rises).
     - Open (case 10 below).
   * - 6
     - The noise was budgeted without the source noise through the LNA, about 6 times the coil's own.
     - serious
     - The rx benches size their input noise from .noise of the whole front end, source included, and label it an estimate.
     - rx benches print input_noise_nv. model_ber is open until the model exists.
   * - 7
     - The detector step is about 17 mV at 100 mV, not 40 mV, so a fixed threshold sits close to the allowed offset.
     - moderate
     - The threshold is taken through the same detector and replica by the calibration. In the drawn core the detector halves and the replica share one row of fingers, A C B D D B C A between tied dummies, so each half and the replica have the row's centroid, and their current sinks share a row A B B A A B B A.
     - offset (30 fixed-seed samples, extracted core); core_detector_offset (the extracted core alone, 30 samples); rx_60. The remaining risk is case 11.
   * - 8
     - The window follows the clock's high time, so a 45% duty cycle costs about 11 dB of regeneration.
     - moderate
     - The duty range is stated on the clk pin and the calibration absorbs it.
     - Open: rx_55 at 45% and 55% duty has not been run (case 15).
   * - 9
     - The synchroniser draws no current in ngspice, so the power row leaves out the logic.
     - moderate
     - power_mw counts the transistor blocks and says so. The flow's power report is open with the flow.
     - power row (transistors).
   * - 10
     - A pulse far from the sensitivity peak of its slot is never acquired, and the rx benches avoid such phases.
     - serious
     - Each window is a slow tail ramp from the start of its slot to the middle of the next (37.5 ns), with the crossing of the critical conductance near mid-slot, so every phase of the slot sits within a few dB of the peak.
     - window bench (edge_loss_db, project row coverage, every corner); rx_55 at 1.5 ns into the slot at every corner.
   * - 11
     - The summed detector, OTA and slicer offset can exceed the slicer threshold referred to the detector (about 10 mV), so an empty window reads one, the calibration ends at the lowest code and zeros read as ones.
     - serious
     - The slicer has an 8-bit offset DAC of 1.5 mV steps at its input (0.15 mV at the detector). wink_sync searches it with the quench idle before the gain search and adds a threshold of ten steps.
     - offset_cal bench (rows offset_cal and offset_range, 30 samples); sync_tb offset cases; the offset code that every rx run prints.
   * - 12
     - A kick that passes its row by a few dB still stands well above the noise at quench end and pulls the calibrated onset down.
     - serious
     - The tail is steered, not switched, so the DAC's legs never collapse, and its steering gates have edges of about 1.1 ns. A project row holds the kick below the noise at quench end. In the drawn core the pair is two rows of fingers, A A B B over B B A A, with a tied dummy at each end, so its halves share a centroid in both directions, and the steering switches sit between the pair and the DAC array.
     - kick bench (noise_margin_db, row kick_noise, 30 samples at tt, extracted core).
   * - 13
     - A receiver that searches for a long time never recalibrates, so a duty or gm drift after enable leaves it deaf.
     - serious
     - Trials of 32 windows track the 20% code: while locked in free slots at most once every 64 bits, while searching at most once a millisecond and never while a detection is pending.
     - sync_tb tracking cases. A transistor run that changes the duty after calibration is not run yet (duty_runs in signoff/pending).
   * - 14
     - Recalibration after lock falls takes about four bits and swallows the next preamble.
     - serious
     - When lock falls the code is kept and the search resumes at once. The code moves only through trials.
     - sync_tb case (f).
   * - 15
     - The tail DAC may not reach the noise onset at 45% duty at a slow corner, so the calibration ends at the top code and the back-off leaves too little regeneration.
     - serious
     - The tail DAC and the ramp are mirrored from iref, with 9 bits of 1.92 uA over a base of 0.29 mA. The window bench's tail code shows the margin at each corner at 50% duty.
     - window bench (window_code, every corner); rx_55 at every corner. The 45% and 55% duty runs are not run yet (duty_runs in signoff/pending).
   * - R1
     - Four windows a code cannot place the threshold, because the vote moves from 7% to 93% over about five codes.
     - serious
     - The first six steps of the gain search use four windows and a three-of-four vote, the last three steps 32 windows against 7 ones (about 20%), then a back-off of nine codes.
     - sync_tb vote cases (two and three ones of four, 6 and 7 of 32); the firing rate that every rx run prints. The many-seed study needs the model.
   * - R2
     - A 10 mV detector step drives -50 dBm out of the linear range.
     - serious
     - The threshold is ten offset steps, 1.5 mV at the detector, about 28 mV of tank amplitude.
     - window bench (compression_db, row transfer). Open: 3.9 dB at tt, because the pair's gm falls by a few percent at 100 mV while the slow ramp leaves only about 7% of net growth at quench end.
   * - R3
     - With lock on a second detection, the worst alignment leaves no preamble margin.
     - serious
     - Lock rises on the first detection, with the false-one rate held by the calibration, and search trials wait while a detection is pending.
     - sync_tb worst-alignment and trial-before-preamble cases; rx_55 and rx_60 (pulse in slot 0, first tested in the third preamble bit).
   * - R4
     - The search can lock on the slot before the pulse, through the window's reach into the next slot.
     - serious
     - After a detection at slot k the next bit tests slot k+1 at three codes below the locked code, and the held slot moves there if it reads one.
     - sync_tb neighbour case. The transistor phase sweep is not run yet (phase_sweep in signoff/pending).
   * - R5
     - -60 dBm holds only near the sensitivity peak.
     - serious, physical
     - None within the slot grid. rx_60 stays at the sensitivity peak (12.5 ns) and says so.
     - rx_60 at 12.5 ns; rx_60_edge at 3 ns (rx_edge_errors, open: one error at tt); the phase sweep (doc/runs.md). Search and check windows at the held code met both edges but broke rx_55 at ss_hot. The datasheet's capture plot is not built yet.
   * - R6
     - A window's start edge can win the lock for a pulse within about 1 ns of a slot boundary.
     - serious
     - Steering gate edges of about 1.1 ns (quench_timing bench, tt), search windows two codes and the neighbour check three codes below the locked code.
     - sync_tb search and neighbour cases; rx_55 at 1.5 ns, just outside the band. The transistor phase sweep is not run yet.
   * - R7
     - A window's regeneration depends on how long ago the last one closed: the ramp capacitor of quench_drv reset through a weak replica node, so in windows 50 ns apart the ramp started higher each time and the kick alone reached 58 to 253 mV at quench end from the third window on (tt, code 210), and the calibration fired on it.
     - serious
     - The ramp capacitor resets to a stiff replica of its converter (four copies at 38.4 uA) through a transmission gate, so it starts alike after 12.5 ns or 212.5 ns.
     - window_train at every corner (rows train_kick and train_regeneration); the codes and firing rate that every rx run prints.
   * - R8
     - -60 dBm sits at the edge of what the window can read, and the slot edges lose up to 7.1 dB at the corners whose crossing is off centre.
     - serious, physical
     - The window benches run at the calibrated code and print the sensitivity peak. The ramp converter is a degenerated PMOS that stands at about 11 uA, so the ramp is linear from the window start. The ramp is added to the code legs' reference alone, so its share of the tail grows with the calibrated code, and the peak sits at 12.5 ns at tt and ff_cold and at 5 ns at the slow corners, with coverage met at every corner (2.95 to 5.15 dB, window bench on commit 83209f0, schematic; 2.29 to 5.94 dB on the extracted core in the clean-clone CI run of commit 135d909). The windows open 0.3 ns after the clock edge, the delay of a flip-flop, where the bench had used d_cosim's 1 ns default. The transient error control was found blind to the tank's first microvolts (doc/failures.md), which had understated the regeneration of every weak signal; it now follows them.
     - rx_60 at 12.5 ns and rx_55 at 1.5 ns at every corner; window (coverage, peak_phase_ns); the phase sweep (doc/runs.md).
   * - R9
     - Thirty-two noise tones over 800 MHz put only one to three in a window's 50 MHz, so the quench-end amplitude follows their beat and not a Rayleigh law.
     - serious
     - 64 tones over 4.3 to 4.7 GHz, about eight in a window's band. The band is wider than the plan's 4.4 to 4.6 GHz because the regenerating tank sits 70 to 100 MHz below 4.5 GHz at tt. The tones are applied while quench is high.
     - cal_code's noise draws in the window, window_train and kick benches; the rx firing rates.
   * - R10
     - An rx run cost 93 CPU-minutes, so CI took 95 minutes on 8 cores and could not finish on 2.
     - serious
     - Calibration within 2 us, the noise confined to the windows, and a 200 ps step ceiling, which the idle slots reach once the tank has decayed below the error control's charge floor.
     - The CPU minutes of every bench in the README; cpu_budget in signoff/pending while the whole run is over 200 CPU-minutes.
   * - R11
     - The slicer's offset DAC settled for about a microsecond after enable, so the offset search ended at code 137 and every window fired.
     - serious
     - Four times the DAC unit current and half-length mirror devices.
     - offset_cal (30 samples at tt) and offset_cal_corners (nominal devices at the other corners); the offset code that every rx run prints.
   * - R12
     - Gain offsets fixed in codes are worth about twice as many dB at ff_cold as at ss_hot.
     - serious
     - The back-off, search drop and check drop are 30, 37 and 40 512ths of the weight (40 + code) at the 20% code, computed with shifts and adds (about 8.9, 11.0 and 11.8 dB below the 20% point at every code). The weight was the whole tail (180 + code) until the ramp moved onto the code legs, after which the same shares were worth 10.7 to 14.9 dB over the corners (doc/failures.md).
     - sync_tb range cases at 20% codes 60 and 420; the codes that every rx run prints.
   * - R13
     - A calibration of about 23 windows places the 20% point to 1.1 dB rms at best, more than the 0.45 dB between the threshold and 4.8 sigma.
     - serious
     - Five one-window coarse bits, then three tally steps of 4, 6 and 7 windows, measured at 1.24 to 1.30 dB rms over 200 seeds of the stub in sync_tb. The tracking trials narrow the point while the receiver runs.
     - sync_tb spread cases; the firing rate of the last step that every rx run prints. The many-seed study on the real-number model is not built yet (model_false_ones in signoff/pending).
   * - R14
     - Block benches ran at codes the receiver never runs (the window bench 2.7 dB above the calibration's regeneration, the kick bench at code 200).
     - serious
     - One code rule (benches/cal_code.inc): the code at which the in-phase noise at quench end is the threshold over 5.07, from four noise draws and the held detector step, printed as cal_code beside the rx runs' locked code.
     - window (coverage, transfer) and window_train, each printing cal_code, and the kick bench, which calibrates once a corner on nominal devices and moves each mismatch sample to its own code. In the clean-clone CI run of commit dd4dc04 (schematic) cal_code was 141, 227, 168 and 80 at tt, ss_hot, ss_cold and ff_cold against locked codes 139, 219, 164 and 81 in rx_55; in that of commit 135d909 (extracted core) 143, 230, 173 and 82 against 141, 220, 165 and 82.
