Design review
=============

The plan was read against the specification by reviewers with no part in it, who worked concrete cases by hand. A second reading added cases 10 to 15. Each row gives the failing case as found, its severity, what we changed, and the test or run that covers it now. A case marked open is also listed in signoff/pending.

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
     - The threshold is taken through the same detector and replica by the calibration.
     - offset (30 fixed-seed samples); rx_60. The remaining risk is case 11.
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
     - Open. A window that holds near critical conductance across its slot needs a new quench shape.
     - Listed in signoff/pending.
   * - 11
     - The summed detector, OTA and slicer offset can exceed the slicer threshold referred to the detector (about 10 mV), so an empty window reads one, the calibration ends at the lowest code and zeros read as ones.
     - serious
     - Open. A threshold DAC calibrated with the quench idle is not built.
     - Listed in signoff/pending.
   * - 12
     - A kick that passes its row by a few dB still stands well above the noise at quench end and pulls the calibrated onset down.
     - serious
     - Open. A row holding the kick below the noise at quench end is not written yet.
     - Listed in signoff/pending.
   * - 13
     - A receiver that searches for a long time never recalibrates, so a duty or gm drift after enable leaves it deaf.
     - serious
     - While searching, wink_sync runs a single-bit trial (four windows) at least every eight bits and tracks the onset one code at a time. A trial never interrupts a confirmation.
     - sync_tb case (g). A transistor bench that changes the duty after calibration has not been run.
   * - 14
     - Recalibration after lock falls takes about four bits and swallows the next preamble.
     - serious
     - When lock falls the code is kept and the search resumes at once. The code moves only through trials.
     - sync_tb case (f).
   * - 15
     - The tail DAC may not reach the noise onset at 45% duty at a slow corner, so the calibration ends at the top code and the back-off leaves too little regeneration.
     - serious
     - Open. The DAC range against both duty limits has not been simulated.
     - Listed in signoff/pending.
