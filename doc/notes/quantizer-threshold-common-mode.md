# Quantizer: thresholds follow the common mode of the ladder taps

Each comparator has X_Q on one side and a tap pair on the other, so near the ±0.3 V thresholds the devices that face each other sit 0.3 V apart.
Any difference between the common mode of the taps and that of X_Q then shifts the threshold by roughly the same amount, because the gm of the high and low devices differ by a factor of two to three.
With the first top and sink currents 4 % apart the tap pairs sat 3 to 12 mV below the middle, and the middle itself was 9 mV below vcm from drain-induced offset in the common-mode amplifier.

We measured 117.7 uA at the top and 122.5 uA in the sink with 24 fingers each, so the sink now has 23 fingers of the same 5 uA unit. We also offset the amplifier by sizing the middle-side input 7.1 um against 8 um, which puts the middle within 0.3 mV of vcm at tt.
The fix is systematic only, so the X_Q common mode from the last op-amp must equal vcm within a few mV.
Run: private transient at tt, taps and middle read at 400 ns.
