# Quantizer: the ladder's middle sat 15 mV off vcm at slow and fast

The ladder's common-mode loop trims the top source so that the middle sits at vcm. Its amplifier has low gain on purpose (the 99 kOhm across its mirror), because the ladder's capacitance already integrates the loop. The trim current it has to supply follows the corner: at the operating point it was 61, 49 and 36 uA at slow, tt and fast, since ibq from the reference and the sense current of the ladder's own units do not track (13.6 against 441 uA at slow, 17.2 against 529 uA at fast). With the loop's low gain that left the middle -15.4, -2.4 and +14.4 mV off vcm (quantizer bench, middle_mv, schematic).

More gain at every frequency would have raised the crossover into the amplifier's output pole. Instead a 2 pF MIM in series with the 99 kOhm gives the amplifier its full gain below 0.8 MHz and leaves it as it was around the crossover. The middle is now within 2 mV of vcm at every corner:

| Corner | middle_mv before | middle_mv | pm_ladder before | pm_ladder |
| --- | --- | --- | --- | --- |
| tt | -2.4 | -0.3 | 68.7 | 61.2 |
| slow | -15.4 | -2.0 | 64.1 | 58.7 |
| fast | 14.4 | 1.9 | 78.0 | 64.5 |

Run: `signoff sim signoff/praxel.toml quantizer --corner CORNER --samples 0` (schematic), with the span capacitor of quantizer-span-dac3-charge.md in both columns of pm_ladder after.

The capacitor is charged far from its final value while the ladder starts up, and it then settles with about 115 ns. At fast the middle overshoots to +78 mV 250 ns after bias_en and is still +17.6 mV off vcm at reset release (integrator_wake, 437.5 ns after bias_en), against +14 mV before. At tt it is +8.9 mV there and at slow +2.5 mV (before -2.8 and -15.2 mV). At fast it comes within 2 mV of vcm about 750 ns after bias_en, near data_valid (private copy of the quantizer bench cut at 1.3 us). A 1 pF capacitor settles faster but rings more at start-up, so the span was 1.6 % low at reset release at fast.

## X_Q's common mode at release does not follow the middle

integrator_wake at slow still gives xq_cm_error_mv = 22.8 mV, the same as before, although the middle moved from -15.2 to +2.5 mV at reset release. At fast X_Q's common mode stays at +8.8 mV while the middle falls from +61 to +18 mV. While reset is high, X_Q is shorted to the last op-amp's virtual grounds, and those sit 25.6 mV below vcm at slow (x1's common mode is 8 mV below), so X_Q's common mode at release is set inside the last integrator, not by the comparators' arms. Run: private copies of the integrator_wake deck at each corner with the ladder's middle and the virtual grounds saved (schematic). The short between the virtual grounds and their switches to x1 were then removed (top-g1-before-release.md), and X_Q's common mode at release is now 1.3, 2.2 and 9.1 mV off vcm at tt, slow and fast (integrator_wake, schematic).

In the whole circuit the middle averaged -2.2 mV against vcm over the 128 cycles at slow (a private copy of the dc_positive deck with the middle saved). last_output_cm there was 14.1 mV, against 11.5 mV with the previous design in the same bench. X_Q's common mode moves by up to 30 mV from one cycle to the next while converting, so its average follows neither the middle nor the reset condition closely. Run: `signoff sim signoff/praxel.toml dc_positive --corner slow --samples 0` on both designs (schematic).
