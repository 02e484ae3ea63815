# Quantizer: ladder span followed the bias mirrors and the DAC3 code

The first ladder took 8 I_ref from a PMOS mirror of `ib` at the top and 8 I_ref from an NMOS mirror at the bottom, with a follower holding the middle at vcm.
The span was therefore the sum of two mirror ratios times I_ref, and in the whole circuit at slow it settled 8.7 % low.
The mirrors were not the only cause. Held at vcm, `ibq` from `feedback_dac` itself came out 1.4 % high at tt, 1.0 % low at slow and 3.8 % high at fast against vref/R_ref, and it moves by about 12 % per volt of drain voltage (private DC sweep of `feedback_dac` alone, schematic).
DAC3's inverters also pass 0 to 4.8 uA from vqh to vql, depending on the code, which took up to 4 % of a 120 uA ladder.

The ladder current is now set from vref directly, so no mirror ratio enters the span.
A divider of two equal rppd halves vref, and a two-stage amplifier holds vref/2 across three ladder units below an NMOS follower under vql.
The whole ladder carries that current, about 480 uA, so the span is 8/3 x vref/2 = 4 vref/3, a ratio of identical units.
The source at the top is a 29 I_ref mirror of `ib` plus a trim device, and a low-gain amplifier on the trim device holds the middle at vcm.
The ladder's capacitance integrates the difference between the source and the sink, so the common-mode loop needs little gain of its own.
The units are 50 um wide and 20 um long, so the contact resistance stays near 1 % of a unit and does not move the ratio over the corners.

At 480 uA the DAC3 load moves the span by 1 %, from code +-2 (no load) to code 0 (4.8 uA).
The sense resistor has a 44 kOhm unit in parallel, which raises the current by 0.7 % and centers the span over that range and the comparators' tap currents.
Once DAC3 draws no DC, the span will sit about 0.6 % high.

Two traps were met on the way.
The second stage of the sink amplifier must run at the current density of the first stage's mirror, or their gate voltages differ and the offset shows directly in the span (4 mV there gave 0.3 mV of offset, 0.2 % of span).
A 1 um wide switch under the vref divider dropped 1.8 mV and lifted vref/2 by 0.6 %, so it is now 10 um wide.

| Corner | span, code 0 | middle - vcm | common-mode loop | sink loop |
| --- | --- | --- | --- | --- |
| tt | -0.49 % | -3 mV | 68 deg | 56 deg |
| slow | -0.55 % | -17 mV | 63 deg | 60 deg |
| fast | -0.37 % | +18 mV | 79 deg | 52 deg |

Run: private ngspice operating point and AC of the quantizer with `feedback_dac` and `enhancement_sampler`, code 0 held static (schematic).

The quantizer bench then gave the worst span error over the start-up, the static codes and the codes changing every cycle, and the time to 1 % from bias_en:

| Corner | span_error_pct | ladder_settle_ns | ladder_pm_deg | sink_pm_deg |
| --- | --- | --- | --- | --- |
| tt | 0.85 | 155 | 68 | 56 |
| slow | 0.69 | 203 | 63 | 60 |
| fast | 0.78 | 128 | 80 | 52 |

At every corner the worst reading is the dip read 2 ns after the clock edge, just after DAC3 switches, while the code changes every cycle.
Run: `signoff sim signoff/praxel.toml quantizer --corner CORNER --samples 0` (schematic).
