# Last integrator layout: wiring that couples into the virtual grounds

The first drawn last integrator passed DRC and LVS, but its extraction put 91 fF between `vgp` and `x1p` and 68 fF between `vgp` and `xqp`.
Both sit in parallel with the integrator's own capacitors, so they raise C_ff (0.167 pF) by 55 % and C_F (0.25 pF) by 27 %, which moves the loop coefficients K2 and KH and the G1 gain C_g/C_F.

The cause was the layout script's column region.
Every net that leaves its row runs up a Metal4 column at the block's edge, and the columns stood 0.3 um apart.
`vgp`, `x1p` and `xqp` reach from the resistor rows at the bottom to the switch rows at the top, about 330 um side by side, and Magic's sidewall term for Metal4 is about 0.16 fF/um at that space.

What was changed:

- Columns are 1.2 um apart, and `vgp`, `gp` (and the n side) each run between two grounded Metal4 shields tied to the guard ring at both ends. Their coupling became ground capacitance, which the virtual ground tolerates.
- In every row channel `vgp` and `vgn` keep three empty tracks on each side and `gp` and `gn` one, so their Metal3 tracks no longer run beside `xqp` or `x1p` at 0.5 um.

| Layout | vgp-x1p | vgp-xqp | gp-vgp | vgp to ground |
| --- | --- | --- | --- | --- |
| first cut | 91 fF | 68 fF | 9 fF | 50 fF |
| shields, one free track | 9.0 fF | 8.4 fF | 3.8 fF | 85 fF |
| shields, three free tracks | 5.8 fF | 6.0 fF | 3.5 fF | 96 fF |
| second pass | 3.6 fF | 3.5 fF | 4.4 fF | 47 fF |

About 3.5 fF of the remaining `vgp-xqp` comes from the MIM units themselves (Magic finds 0.7 fF between the plates of a lone 7.4 um unit, outside the device) and from the TopMetal1 tabs and Metal5 landings next to each C_F unit.

The rest still costs the G1 path its margin. With the extracted last integrator, g1_path at tt gives a gain of 0.932 and a pole of 0.167 (0.921 with one free track), against 0.956 on the schematic, while g1_network stays at 0.967.
The integrator loses 3.6 % between gp and X_Q, about 2 % more than on the schematic, which is roughly what 6 fF more on C_F explains.
The second pass found two more paths.
The awake switch is closed while the integrator runs, so resetp is xqp then, and what runs beside vgp from resetp adds to C_F as well (2.8 fF in the first pass).
The reset switches sat in the middle of rows much narrower than the block, so `vgp`, `resetp` and `xqp` ran side by side on tracks some 60 um long to the column region, and R1's `vgp` end ran the width of its row beside `x1p`.

What was changed in the second pass:

- The reset switch and its awake switch are one two-finger device with `vgp` on its outer strip, at the top of its row and at the row's far end (a fill unit takes the row out to the block's width), so the three nets reach their columns within a few um. `vgp` to `resetp` fell to 1.0 fF.
- R1 has its `vgp` end outermost. The capacitor rows face each other with the `xqp` plates of C_F, and C_g and C_ff take both plates out on the far side, so no channel there holds both `vgp` and `xqp`.
- The PMOS rows sit right above the input pair, so `vgp` ends there, and its column is 150 um long instead of 437 um.

All of the remaining 3.5 fF from `vgp` to `xqp` is within the three C_F units and their tabs (with the C_F units drawn as dummies, none was left), and about as much sits between `gp` and `vgp` in each C_g unit, so the ratio C_g/C_F keeps it.
With the second pass, g1_path gives a gain of 0.954 at tt, 0.967 at slow and 0.961 at fast on the extracted netlist, against 0.955 on the schematic at tt.

Runs: `signoff sim signoff/praxel.toml g1_path --corner CORNER --samples 0` (extracted last integrator), `signoff extract signoff/last_integrator.toml last_integrator`.
