# Quantizer: saturated input pairs pulled the thresholds inward

The first comparators had two NMOS pairs on one StrongARM tail, X_Q on one pair and a tap pair on the other.
Each 1.5/1 um pair had about 0.1 V of overdrive, so it was fully steered near +-0.14 V, and at the +-0.3 V thresholds two saturated pairs were compared.
Fitted from the codes of the whole loop at tt, the thresholds sat at +-0.22 and +-0.08 V, and at slow X_Q reached 0.63 V before the +0.3 V comparator fired.
The old bench drove X_Q through an ideal 1 kOhm with the taps at their nominal common mode, and it showed only 21 mV of error at tt.

Each comparator now subtracts its threshold before a single input pair.
Each gate sits at the midpoint of two 120 kOhm arms, one from an X_Q side and one from the opposite tap, so the pair sees (X_Q - threshold)/2 and is balanced at the threshold whatever the threshold is.
100 fF across each arm takes up the kick-back, which reaches X_Q only through that capacitor.
The arms draw a few uA from X_Q and the taps; the ladder is sized for this at X_Q = vcm.

Note that the gate and the resistors' own capacitance are not compensated.
About a fifth of a step of X_Q reaches the pair at once and the rest follows with about 15 ns, which acts in the loop like a lag of about 3 ns.
After a 0.7 V step the input is still about 10 mV off half a cycle later, so the bench lets a threshold settle for a cycle after each large jump.

| Corner | threshold_error_mv | hysteresis_mv | decision_ns | offset_mv |
| --- | --- | --- | --- | --- |
| tt | 1.0 | 1 | 0.68 | 0.27 |
| slow | 0.8 | 1 | 1.37 | 0.14 |
| fast | 1.4 | 1 | 0.48 | 0.67 |

Run: `signoff sim signoff/praxel.toml quantizer --corner CORNER --samples 0` (schematic, thresholds at vcm and vcm +- 60 mV).
