# Last op-amp: phase margin in reset with the banks on X_Q

loop_last loaded X_Q with lumps: 20 fF for the comparators and the tracking bank as 2 pF behind 1 kOhm, and it measured the integrating loop only.
Loaded instead with what the top level hangs on X_Q (the `enhancement_sampler` with both banks, four `quantizer_comparator` instances with their clock low, and the wires of `cells/praxel.spice`), the extracted last integrator gave:

| State | tt | slow | fast |
| --- | --- | --- | --- |
| reset, both banks tracking | 12.1 deg | 35.7 deg | 3.4 deg |
| integrating, bank B tracking | 55.9 deg | 64.6 deg | 53.4 deg |
| integrating, bank B idle | 64.2 deg | 66.0 deg | 63.7 deg |

A bank's C_S (1.5 pF a side) sits on X_Q behind a track gate of 0.15 to 0.6 kOhm, so at the crossover the whole capacitor loads the output stage.
The lumps put a zero near 80 MHz in front of it, and the comparators' input arms carry more than 20 fF.
In reset the switches across C_F made the op-amp a follower, with a feedback factor near one instead of about 0.3, while both banks tracked.
The loop then crossed near 100 MHz above the output pole, and in the whole circuit at fast X_Q rang in reset after each wake.

What was changed, on the extracted block:

- 50 kOhm of rppd in series with the reset switches (four units a side, between the awake switch and X_Q). Above about 5 MHz C_F alone closes the loop in reset, as while integrating. With the old compensation, 20, 50 and 100 kOhm gave 27.6, 36.4 and 40.2 deg in reset at fast on the schematic. Past some 50 kOhm what is left is the load, and a larger resistor only turns a current into the virtual ground into more offset on X_Q.
- The Miller capacitor from 14 um to 21 um and the nulling resistor from 2 um to 12 um of 1 um rppd, which puts its zero in the left half-plane. In reset the gate of C_g floats, so the feedback factor is still higher than while integrating, and two banks load X_Q. Miller sides of 14 to 23 um and nulling lengths of 2 to 14 um were swept on the schematic at tt, slow, fast, ss at 1.08 V and 100 C, and ff at 1.32 V and 0 C. 21 and 12 um gave the widest margin in reset without lowering the integrating loop's crossover.
- The Miller capacitors moved to a row of their own at the top of the layout. In the tail row their height left the middle devices 22 um from a substrate tie (LU.b).

In dc_negative at fast (extracted, no mismatch) X_Q had rung at about 90 MHz for some 150 ns once the op-amp woke in reset, 130 ns after pd release. It now makes one swing of -0.13 V there and is settled within 35 ns, well before reset release.

loop_last on the extracted block now gives 68.7, 82.4 and 62.7 deg in reset and at least 79 deg integrating at tt, slow and fast, and 62.1 deg in reset at ff, 1.32 V, 0 C, the worst of the crossings.

A current into a virtual ground in reset now moves X_Q by 50 mV a microampere a side.
integrator_wake had left the DAC unclocked, so DAC2b kept its start-up state and drove 1.2 uA into the last virtual grounds, which gave 0.22 V on X_Q with 100 kOhm.
In the loop the DAC is clocked from pd release and DAC2b follows DAC2a, so the bench now clocks it, and X_Q in reset is held within 9, 14 and 8 mV at tt, slow and fast.

The larger Miller capacitor slows the integrator's answer to each G1 charge step.
On the extracted block g1_path gives a gain of 0.951, 0.961 and 0.959 (was 0.954, 0.964, 0.962) and a pole of 0.174, 0.239 and 0.169 (was 0.166, 0.207, 0.165), inside the rows' 0.95 and 0.24 with little to spare.
Ten tail units instead of eight gave 0.210 at slow on the schematic (0.219 with eight), but 2.6 deg less in reset at ff, 1.32 V, 0 C, and 48 uW more, so they were not taken.

## A time-step stop in the first clean-clone run

In the clean-clone `.ci/run` of commit b7f1e48, dc_positive at tt with mismatch sample 3 stopped with "timestep too small" at 673 ns, as the comparators fired for the first time in reset. The other 26 whole-circuit transients ran through. A copy of the deck stopped at the same time point with charge tolerances of 10, 50, 100 and 200 fC, with maxord=2 and with itl4=50, and ran through with abstol=1e-13 or with gmin=1e-11.
Over the whole record, abstol=1e-13 gave the same figures as the default at tt (error 0.39 %, wake-up 803.6 ns, power 3.732 mW against 3.732 mW) in 461 CPU-s against 461 CPU-s, and 0.39 % with no code error for sample 3 (438 CPU-s; 455 CPU-s with gmin=1e-11 instead), so the whole-circuit decks set it.

The next clean-clone run (commit 4241bb1) ran all 27 whole-circuit transients through. In `make crossings` on the same commit, dc_negative at ff, 1.32 V, 0 C stopped on a time step at 4.079 us, again about 1 ns after a rising edge. A copy of the deck, cut at 4.2 us, stopped at the same point with the default 10 fC charge tolerance and ran through with gmin=1e-11 as well (393 CPU-s against 380 CPU-s to the stop). The power-down currents of both copies with gmin=1e-11 agree with those without it to seven digits. The earlier circuit had run that crossing through. The whole-circuit decks now set gmin=1e-11 with abstol=1e-13.

## The sine row in the second clean-clone run

In the clean-clone `.ci/run` of commit 4241bb1 the sine bench at tt gave a fitted amplitude error of 1.28 %, where the run of d9758f4 gave 0.25 %. A copy of the earlier circuit run again gave 0.25 %. The fit takes the raw codes of 128 cycles, whose residual after the fit is 0.153 V rms before the change and 0.157 V after it, which leaves the fitted amplitude a standard error of about 0.02 V (4.6 % of 0.425 V) if the residual were white. Both figures are inside that scatter, so the change of the row says little about the loop's gain. The peak of X_Q after reset release in that record, with the sine near its crest, went from 0.64 V to 0.69 V.
