# Quantizer: threshold errors from kick-back

When clkq rises, the tail of every StrongARM falls and the input devices couple it into their gates.
The device on the higher input is further in inversion and couples more, so X_Q (about 1 kOhm and 0.3 pF, shared by four comparators) is pulled toward zero by about 8 mV at -0.1 V within 0.3 ns.
The taps sit on large MIM capacitors and barely move, so the thresholds spread outwards (about ±0.12 V and beyond ±0.33 V at tt).

Each comparator now takes its taps through its own 1 kOhm and 75 fF, so its kick scales the reference roughly as it scales X_Q.
An inverter on each comparator output feeds a set/reset latch, so the comparator load no longer depends on the stored bit.

| Corner | threshold_error_mv | hysteresis_mv | decision_ns |
| --- | --- | --- | --- |
| tt | 21 | 1 | 0.65 |
| slow | 6 | 2 | 1.19 |
| fast | window missed | window missed | failed |

Not fixed yet. The match only holds for one X_Q impedance and the other three comparators still kick X_Q, so tt and fast stay out of the ±15 mV target.
The next things to try are smaller input devices and a local capacitor on X_Q in the quantizer.
Run: `signoff sim signoff/praxel.toml quantizer --corner CORNER --out build/signoff/sim_quant2`.

The two-pair comparators were later replaced by the subtractor front end of quantizer-threshold-compression.md, which takes the taps and X_Q through the same arms.
