# Last integrator layout: the extracted block cost a fifth more CPU

With the extracted last integrator, dc_positive took about a fifth more ngspice analysis time than on the schematic.
The two were run at once, each on one thread, from copies of their run decks with `rusage all` (first-pass arrays, reset switches already resized):

| dc_positive, tt | Schematic | Extracted, finger by finger |
| --- | --- | --- |
| analysis time | 448.9 s | 542.7 s |
| matrix load time | 407.4 s | 490.1 s |
| transient iterations | 92131 | 91979 |
| time points (accepted, rejected) | 21934 (18209, 3725) | 21949 (18200, 3749) |
| circuit equations | 2861 | 3549 |

The time points and iterations are the same, so the extra time is all in evaluating devices.
Magic extracts every finger as a transistor of its own, so the block had 203 PSP instances where the schematic has 45 with m (the output stage alone 72 against 2, the sinks 36 against 2, and 14 dummies), each with its internal nodes.
The 539 wiring capacitors and the 46 rppd bars cost little beside them.

Drawing the arrays as few wide fingers does not help, for two reasons.
The extraction still gives one transistor for each finger, and a finger that is wider than the schematic's device moves the mirrors' currents (doc/notes/layout-finger-width.md).

What was changed:

- Fingers are drawn at the schematic devices' widths.
- `make extract` runs `signoff extract` and then `scripts/merge_fingers.py`, which merges every group of parallel fingers (the same four nets, W and L) into one instance with m and drops the dummies with all four terminals on one net. The wiring capacitors stay, except those on the rppd bodies, which Magic leaves as nets of their own with no DC path. With those in, the merged netlist stopped on a time step at 4.70 us.
- `extracted` in the last_integrator cell of `signoff/praxel.toml` makes the models configuration simulate the merged netlist, which signoff matches against the schematic.

The merged block has 45 transistors. On an earlier draw, g1_path at tt gave the same g1_gain to six digits from the merged and from the finger-by-finger netlist (0.949967).
Note that merged fingers share one mismatch draw, as the schematic's m does.

After the change the same comparison on the final draw gave 344.8 s against 336.7 s on the schematic (2.4 % more), with 92126 against 92131 transient iterations and 21871 against 21934 time points. The other figures are in doc/design.rst, Layout of the last integrator.
