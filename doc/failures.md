# Design failures

Each entry is a failure met while designing, with its symptom, cause and fix.

## Tank resonated at 7.8 GHz with a Q near 3
- Symptom: with 1.25 pF per node the coil alone peaked at 7.8 GHz, and the whole tank damped a kick within 0.2 ns.
- Cause: both coil halves were written from the outer terminal to the tap, so a differential current ran against the coupling and the differential inductance was 0.67 nH instead of 2 nH.
- Fix: the second half runs from the tap outwards (spice/coil.spice). The coil alone now peaks at 4.51 GHz with 568 ohm differential.

## Detector step far below the Bessel law
- Symptom: 200 mV of tank amplitude at quench end gave 6.7 mV between env and env_ref, where about 23 mV was expected.
- Cause: 4 um by 0.5 um devices at 5 uA sat in moderate inversion, and a 0.49 pF hold behind a 0.5 um switch could not follow a peak that lasts about 1 ns.
- Fix: 8 um by 0.35 um devices at 10 uA each, a 20 uA sink, 0.1 pF hold behind a 1 um switch. The same 200 mV now gives 11 mV.

## Hold switch offset of -7 mV
- Symptom: env sat 7 mV below env_ref during every hold with no input.
- Cause: channel charge and overlap feedthrough of the hold switch land on the hold capacitor when track falls, and the replica has no switch.
- Fix: a half-size dummy switch on env, driven by the inverted track, takes the charge back. The offset with no input is now -0.4 mV at tt.

## Free-running frequency below the trim range centre
- Symptom: the trim bench found code 1 best, with the free-running frequency stepping only 54 MHz a code.
- Cause: the tank had been tuned for small-signal resonance, and the free-running frequency at full swing sits about 110 MHz lower. The LSB pair was 41 fF.
- Fix: fixed capacitance 0.81 pF per node and LSB pairs of 58 fF, so the mid codes sit at 4.44 and 4.53 GHz.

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
