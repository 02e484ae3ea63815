# Output sinks on the tail bias line

With the output sinks biased from the same NMOS diode as the tail, loop_first at slow showed a common-mode loop with a sharp peak near 1.3 MHz and its phase rising through 180 deg there, which points to a right-half-plane pole pair in the plant.

The 22 sink gates put about 10 pF on that line, so its pole fell to a few megahertz, and the output common mode reached the tail through the sinks' gate-drain capacitance. Output common mode then moved the tail current, a second common-mode path with the opposite sign.

The sinks now have their own diode (ns), fed by a separate 20 uA mirror of ib. The common-mode loop of the first integrator has a plain shape again and a margin of 75 deg at all three corners.
