# G1 path: network too slow and short of its gain on transistors

The g1_path bench holds X_Q at the sampler's input, steps the DAC3 code and fits the change of X_Q per period to gain (1 - p) p^m.
With the first-cut sizes (R_g = 4 x 166.8 kOhm, C_S = 2 pF, drive gates 3/6 um at L = 0.5 um) it gave, at tt:

| g1_gain | g1_pole | g1_first | rp_settled |
| --- | --- | --- | --- |
| 0.895 | 0.317 | 0.624 | 0.748 |

The plan expects a gain of 1 and a pole of 0.14, from R_g C_S C_g/(C_S + C_g) = 9.3 ns.
Two things were missing from that sum.

Capacitance at rp. The four R_g units are 0.5 x 328 um each, and the kit's rppd model puts about 16 fF at each end of a unit, so rp carried 62 fF from the units alone, plus the bank parasitics and the channel of the drive gates (L = 0.5 um gates hold about 30 fF of channel each). The network's time constant was about 20 ns instead of 9 ns.

Charge taken from the G1 state at each bank swap. When a bank starts to drive, its bottom plate comes from vcm and joins gp, which holds the G1 state. The junctions and channel on that plate (about 70 fF at first) must be charged to the state, and that charge comes out of C_g or, through C_S, out of the held sample. Either way the state falls short of its target by roughly C_b/C_S, which is the gain deficit. A variant that joined the bottom plate 5 ns after the top plate moved the charge onto C_S instead and gained only 0.3 %.

What was changed:

- R_g units are 0.5 x 123 um (62.6 kOhm, R_g = 15.6 kOhm), so R_g C_g is Ts/8. The units' own capacitance drops with their length.
- The drive gate on the rp side is 4/8 um at L = 0.2 um. The gate on the gp side is 3/6 um at L = 0.13 um, since its channel charge is taken from the state.
- The bottom plates are shorted to each other during track, with small gates to vcm, which halves the junctions on each plate (see sampler-hold-settling.md).

| Corner | g1_gain | g1_pole | g1_first | rp_settled | g1_network |
| --- | --- | --- | --- | --- | --- |
| tt | 0.961 | 0.164 | 0.804 | 0.985 | 0.975 |
| slow | 0.966 | 0.211 | 0.766 | 0.938 | 0.984 |
| fast | 0.967 | 0.160 | 0.813 | 0.992 | 0.981 |

g1_network is the change of gp - gn over the level change. The last 1.5 % between it and g1_gain is lost in the last integrator.

The R_g choice was checked with the time-stepped loop of model/loop.py, with G1's drive scaled by the measured gain (2^14 samples, -3 dBFS, ideal 5-level quantizer): 77.0 dB with R_g C_g = Ts/3 (gain 0.918, pole 0.313 at tt on these switches), 78.5 dB at Ts/4 (0.941, 0.243) and 79.5 dB at Ts/8 (0.961, 0.164), against 79.9 dB for the plan's gain of 1 and pole of 0.14.

Note that the shorter R_g units raise DAC3's rail current (see sampler-dac3-rail-current.md).
Run: `signoff sim signoff/praxel.toml g1_path --corner CORNER` (schematic).
