# Operating point at slow fell back to power-down

At slow, the reference testbench's operating point failed gmin and source stepping. ngspice then ran its transient operating point, which takes the bias_en waveform at time zero (low), so the AC and noise analyses ran on a powered-down circuit and printed offset_mv = -300 with no phase margin. The log says so only in a note.

The testbench now sets `.option itl1=1000 rshunt=1e12` and gives node sets for the gate lines. With both, the slow operating point converges with bias_en high. The whole-circuit decks start in power-down and do not depend on this.
