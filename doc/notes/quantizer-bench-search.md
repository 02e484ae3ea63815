# Quantizer bench: wrong decisions at the default reltol, and a search that did not fit

At Gear's default reltol (1e-3) a two-comparator scratch deck at fast gave wrong decisions 7 mV past the threshold at the pair (about 14 mV at X_Q), in three of about sixty cycles near the threshold, while the neighbouring cycles were right.
The node voltages are only resolved to about 1 mV there, which is the size of the input the StrongARM integrates.
With reltol = 1e-4 the same deck gave no wrong decision, so the bench sets it.

The first rewrite of the bench searched each threshold with a ramp of 2 mV steps through a 40 mV window, up and down, at three common modes: 576 cycles.
With the bias block, the sampler and the quantizer in one transient, each time point costs about 6 ms and each cycle about 350 points, so that run would have taken about 40 CPU-minutes a corner.
We replaced the ramps by a successive-approximation search driven from the comparator under test (seven decisions, steps of 16, 8, 4, 2, 2, 1 and 0.5 mV, so a decision disturbed by up to 1.5 mV is corrected).
Only the vcm searches are followed by a short ramp for the hysteresis. The whole schedule is 220 cycles.

The bench is still far above the 60 s aim: 545, 508 and 511 CPU-seconds at tt, slow and fast (`/usr/bin/time` around `signoff sim`). Most of the cost is the decision edges at the tighter reltol and the transistors of `feedback_dac`, which the bench keeps whole.
At reltol = 1e-3 the same bench took 294 s at tt and 269 s at fast, and its figures agreed within one search step (1 mV on one threshold at fast), but the scratch deck's wrong decisions keep us at 1e-4 for now.
