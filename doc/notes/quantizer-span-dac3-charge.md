# Quantizer: the span dipped 2 % each time DAC3 switched at fast

With the codes swinging every cycle, the quantizer bench at fast read the span 1.32 % low, against 0.72 % high when settled. The brief dip right after DAC3 switches was the cause, not the average draw. Over the cycles with the code between -2 and +2 the span averaged 0.12 % low, but 2 ns after each edge it sat 1.3 to 2 % low and took about 8 ns to come back (private copy of the quantizer bench cut at 1.3 us, fast, schematic).

At a swing from -2 to +2, d3p takes the G1 network's charge from vqh while d3n pushes the same charge into vql. Both rails are high-impedance nodes (the ladder source above and the follower's drain below), so for the span the charge sees the ladder's 833 Ohm and the two 19.8 pF rail capacitors in series, 9.9 pF, which gives the 8 ns.

A capacitor from vqh to vql takes that charge as a whole, so it holds the span four times better than the same area split to vss. We added 19.8 pF across the span and kept the rail capacitors for the common-mode loop:

| Variant (fast) | settled | worst while swinging | pm_ladder |
| --- | --- | --- | --- |
| before | 0.72 % | -1.30 % | 78 deg |
| 19.8 pF across the span, rail capacitors kept | 0.70 % | -0.33 % | |
| same, rail capacitors halved (same area as before) | 0.71 % | -0.40 % | |

The variant with halved rail capacitors needed no extra area, but it raised the common-mode loop's crossover from 4.8 to 7 MHz at slow, and pm_ladder fell to 55 degrees there, or 49 with the series capacitor of quantizer-middle-offset.md. The rail capacitors therefore stay whole.

With both changes, `signoff sim signoff/praxel.toml quantizer --samples 0` gave span_error_pct = 0.58 % at slow and 0.60 % at fast, both limited by the static codes (schematic). DAC3's average draw still moves the span, by about 0.8 % between the static codes and the -2/+2 swing at fast, and the 0.7 % trim of the sense resistor still centres it.

## Removed again: ngspice stopped on a time step

With the 19.8 pF capacitor across the span, three whole-circuit transients stopped with "timestep too small" about 1 ns after a rising clock edge, where the comparators fire: dc_negative at fast with mismatch sample 1 in the clean-clone CI run (at 0.80 us), dc_negative at ss with bcs passives, 1.08 V, 0 C (4.2 us) and duty_cycle at fast (5.4 us), all at ngspice's default reltol and a 100 fC charge tolerance. The first of them ran through without the capacitor, and also with the default 10 fC charge tolerance (at twice the iterations), on a 1 us cut of the same deck. No whole-circuit run without the capacitor stopped at the default tolerances, in this session or in the last full run, so the capacitor is removed and the span's dip at fast is open again (ladder_settled). A capacitor that holds the span without this, or a ladder with a lower impedance, is the next step.
