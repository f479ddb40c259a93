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

## No noise onset at the slow corners (open)
- Symptom: rx_55 at ss_hot and ss_cold calibrated to code 23 (31 minus the back-off) and a -55 dBm one left 3.8 and 0.9 mV at quench end, so nothing was received.
- Cause: the ramp current comes from the constant-gm reference, which falls by about 38% at ss_cold, and the ramp top falls with vdd at 1.08 V. The crossing of the critical current moves out of the window. Core-only runs with 1.5 and 2.5 times the ramp current moved tt to code 0 while ss stayed short, so the spread is wider than the 5-bit range.
- Fix: not made yet. The ramp needs a current that holds at the slow corners and the DAC a wider range (signoff/pending).
