# Op-amp gain short of target with short NMOS

The first sizing used an L = 1 um input pair and L = 0.5 um output sinks. Its loaded gain in loop_first was 48 dB at tt, only 3 dB over the 45 dB target and below the 50 dB that the last integrator needs.

The cause is the NMOS output conductance in this kit. At low current density the lv NMOS reaches an intrinsic gain (gm/gds) of only 22 at L = 0.5 um and about 33 at L = 2 um, while the PMOS reaches 135 to 230. The input pair and the sinks set the gain of both stages.

We moved the input pair to L = 2 um (first op-amp), the sinks to L = 2 um, and doubled the PMOS unit width to 8 um so the output device runs at a higher gm/Id. The loaded gain is now 56 dB (first) and 54 dB (last) at every corner, from the loop_first and loop_last benches.
