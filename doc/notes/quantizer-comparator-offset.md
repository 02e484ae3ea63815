# Quantizer: comparator offset with mismatch

The subtractor halves X_Q before the comparator pair, so every offset of the pair and of the regenerative latch counts twice at X_Q.
The first mismatch samples at tt gave worst-comparator errors of 26.1 mV (sample 1) and 13.4 mV (sample 2) against about 1 mV without mismatch. In sample 3 the +0.3 V comparator lay more than 33.5 mV above its ladder value at vcm and vcm + 60 mV, outside the search range, so that run was void. Sample 4 gave 21.0 mV. The comparator_offset row (sigma at most 15 mV) is therefore missed.

Two sources stand out.
The kit gives each rppd instance 1.5 % of sheet mismatch whatever its area, plus 0.01 um of width, which is 2 % of a 0.5 um arm.
At a +-0.3 V threshold 0.3 V lies across the two arms of each gate, so the arms alone give about 7 mV sigma at X_Q for the outer comparators, and they also make the threshold follow the X_Q common mode (9 mV over 120 mV in sample 1).
The regenerative NMOS pair is 1 x 0.13 um, about 15 mV sigma between the two devices, and only the gain of the 3 x 1 um input pair during integration divides it.

Not fixed yet. The next things to try are arms of several wider units in series (the sheet term falls as the square root of their number), a longer regenerative pair, and a larger input pair, each checked against the lag that the extra capacitance adds at the gates.
Run: `signoff sim signoff/praxel.toml quantizer --corner tt --samples 4 -j 2` (schematic).

With DAC3's switch drivers in the sampler (the latches now see one small
inverter) the `make test` run on a clean clone gave 13.6 mV sigma over the four
samples at tt, within the 15 mV row, with little margin.

In the clean-clone `.ci/run` of commit d74cc3f, two extra devices ahead of the comparators in the quantizer's netlist (a span capacitor, since removed) gave every later device a new mismatch draw, and the row read 16.2 mV. The row's figure is the signed error of the worst of the four comparators in each sample, so it runs above the spread of a single comparator: the sixteen thresholds of that run lay 9.7 mV RMS from their ladder values. With the capacitor removed again, the clean-clone run of commit d9758f4 read 9.6 mV on the row. A row that moves this much with the draw has little margin, so the fixes listed above are still to be made.
