# Comparators decided inside the track switches' kick

The sampler bench showed a 64 to 107 mV differential kick on X_Q for under a
nanosecond after a bank stops tracking (sampler-track-kick.md), and the
clocking bench showed clkq rising only 262 ps after the track phase ended at tt,
so the comparators would have decided on a disturbed X_Q.

clkq now passes through sg13g2_dlygate4sd3_1 after the AND with run, and the
clocking bench puts its rising edge 518 ps (tt) and 794 ps (slow) after the end
of the track phase. The cost is a later code: clkq rises 1.03 ns (tt) and
1.56 ns (slow) after the clock edge, so the excess delay that the model must
carry grows from the plan's 2 ns to about 1.6 ns plus the comparator decision.
