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

## Third attempt: the span capacitor behind 21 Ohm

Before this attempt the full quantizer bench gave span_error_pct = 1.387 % at fast, a little above the 1.32 % recorded above, with ladder_pm_deg = 64.4 and sink_pm_deg = 51.9 (`signoff sim signoff/praxel.toml quantizer --corner fast --samples 0`, schematic, commit 8ed1638, 960 CPU-s).

We went back to the first stop and reproduced it on a private copy of the dc_negative deck that `signoff sim` writes for fast with mismatch sample 1, cut at 0.85 or 1.2 us. With the MIM straight across the span and without the 1 TOhm shunts (as in the CI run that stopped), it stopped at 0.7977 us, 0.87 ns after the rising edge at 796.9 ns. clkq had nearly risen and the four StrongARMs were regenerating, their diffl and diffr the fastest nodes at the last accepted point. ngspice named no node ("cause unrecorded"). The step had been cut by 8 at each failure down to 1.25e-21 s, so Newton failed however small the step was. The sparse solver in place of KLU and 100 iterations per step in place of 10 stopped at the same instant. With the shunts of the present decks the same cut ran through.

Every kit device takes its own mismatch draw in netlist order, so adding or removing one changes the draw of every device after it. To compare like with like, each variant below keeps one cap_cmim where the span capacitor sits, and the other elements are ideal ones, which draw nothing (same deck, no shunts, KLU):

| Variant across the span | Result | CPU |
| --- | --- | --- |
| MIM 115 x 115 um | stopped at 0.7977 us | 37 s |
| same, sparse solver | stopped at 0.7977 us | 46 s |
| same, 100 iterations per step | stopped at 0.7977 us | 37 s |
| MIM 7 x 7 um (73 fF) | ran through | 38 s |
| ideal 19.8 pF beside a 7 x 7 um MIM | ran through | 34 s |
| MIM behind an ideal 200 Ohm | ran through | 38 s |
| MIM behind an ideal 20 Ohm | ran through | 39 s |

The capacitance itself is harmless. The stop goes with the MIM model's internal node, which the model ties to the top plate through only 55 mOhm. To vss, as for the rail capacitors, that node gives no trouble, but between vqh and vql it stopped the run, and any resistor well above 55 mOhm in series removes the stop in this case.

The series resistor has to be small, though. DAC3 switches about 1.5 ns after the edge, and at fast the span falls by 10 mV in the next 1.2 ns (the swing from +2 to -2 in cycle 32). That is about 100 fC from each rail, of which R_g can carry only about 30 fC in that time. The rest is the charge of d3p, d3n and the level switches, so most of it has left the rails by the reading at 2 ns. Behind 200 Ohm the capacitor takes over with a time constant of 1.3 ns (with the rail capacitors in series), too late for that reading. A private copy of the quantizer bench cut at 1.3 us (fast, schematic) gave:

| Span capacitor | span_static_pct | span_toggle_pct | CPU |
| --- | --- | --- | --- |
| none | 0.615 | 1.387 | 177 s |
| 19.8 pF behind rppd 4 x 3 um, 200 Ohm | 0.537 | 1.374 | 187 s |
| 19.8 pF behind rppd 16 x 3 um, 50 Ohm | 0.539 | 1.034 | 182 s |
| 19.8 pF behind rppd 40 x 3 um, 21 Ohm | 0.540 | 0.737 | 206 s |

The quantizer now has the 19.8 pF MIM (115 x 115 um) behind the 40 x 3 um rppd, which is 21 Ohm with its contacts at tt (19 Ohm at bcs) and 0.14 ns with the series rail capacitors. It adds 0.013 mm2 of MIM and draws no current. Both devices take mismatch draws of their own and shift the draws of every device after them, so the mismatch samples of CI are new draws. Smaller DAC3 switches, a lower-impedance ladder and larger rail capacitors were not needed and were not tried.

With the change, `signoff sim signoff/praxel.toml BENCH --corner CORNER --samples 0` (schematic, last integrator extracted in g1_path and the whole-circuit benches, working copy of branch ladder3) gave:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| span_error_pct | 0.498 | 0.516 | 0.737 |
| ladder_pm_deg | 61.3 | 58.8 | 64.6 |
| sink_pm_deg | 57.2 | 61.3 | 52.7 |
| ladder_settle_ns | 186 | 250 | 150 |
| g1_gain | 0.954 | 0.964 | 0.962 |
| g1_pole | 0.166 | 0.207 | 0.165 |
| error_mv (hold_error) | 4.33 | 7.00 | 7.39 |
| dac3_rail_ua | 0.001 | 0.000 | 0.019 |
| quantizer bench CPU | 1167 s | 1103 s | 1148 s |

The sampler and g1_path benches took 347 CPU-s together for the three corners. At fast the worst span reading is still the one 2 ns after a swing from +2 to -2 (0.74 % low), against 0.54 % for the static codes. The capacitor slows the ladder's start-up a little (ladder_settle_ns was 139 at fast before), but 437.5 ns after bias_en the span is within 0.49 % at every corner.

The whole circuit ran through in every run made with the change:

| Run | Result | CPU |
| --- | --- | --- |
| dc_negative, fast, mismatch sample 1, cut at 1.2 us, without the shunts | ran through | 68 s |
| same with the shunts | ran through | 76 s |
| same, full 5.22 us, figures from scripts/bitstream.py | ran through, error_pct 1.17 %, no select or code errors | 473 s |
| dc_negative, fast (signoff sim) | ran through, error_pct 0.39 % | 438 s |
| dc_positive, fast (signoff sim) | ran through, error_pct 0.39 % | 494 s |
| dc_negative, ss with bcs passives, 1.08 V, 0 C (signoff sim on crossings/outside_ci.toml) | ran through, error_pct 0.00 % | 473 s |
| duty_cycle, fast (signoff sim) | ran through, error_pct 0.78 %, second wake-up 797 ns | 597 s |

These include all three cases that stopped with the MIM straight across. A handful of runs that went through does not show that none will stop, so the whole-circuit runs of CI and of make crossings stay the check. Before the change g1_path at tt gave a gain of 0.9537 and a pole of 0.1661 (114 CPU-s), so the capacitor leaves the G1 path as it was.

## Removed a second time: two mismatch samples still stopped

In the clean-clone `.ci/run` of commit d74cc3f (the capacitor behind 21 Ohm), dc_negative with mismatch sample 2 stopped with "timestep too small" at slow (1.924 us) and at fast (3.517 us), both 1 to 2 ns after a rising edge while the comparators regenerate. The other 25 whole-circuit transients ran through. Copies of the two decks reproduced both stops exactly, and the following variants of the slow one, cut at 2.0 us, tell the cause apart (each keeps the same number of MIM instances, so every device draws the same mismatch):

| Variant (dc_negative, slow, sample 2) | Result | CPU |
| --- | --- | --- |
| as in CI | stopped at 1.924 us | 198 s |
| ideal 19.8 pF behind the 21 Ohm, a 7 x 7 um MIM from spanmid to vss | ran through | 205 s |
| no span capacitor, a 7 x 7 um MIM from spanmid to vss | ran through | 191 s |
| as in CI with the default 10 fC charge tolerance | ran through | 333 s |

The fast deck, cut at 3.6 us, stopped as in CI (360 s) and ran through with the ideal capacitor (370 s). So the stop still goes with the kit's MIM across the span, whatever the resistor, and it goes away at the default charge tolerance at 1.7 times the CPU, which the budget does not allow. The capacitor is removed again and ladder_settled is open at fast, as before the third attempt. Three ways that keep the MIM off the span remain untried: smaller DAC3 switches (less charge per edge), a lower-impedance ladder, and larger rail capacitors to vss.
