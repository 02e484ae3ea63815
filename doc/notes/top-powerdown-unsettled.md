# Power-down current measured before power-down had settled

dc_positive printed a power-down current of -0.36 uA at tt and -0.21 uA at
slow: current flowed back into vdd. With the input sources' own current
printed, the inputs supplied 4.3 and 2.3 uA into vinp and vinn over the same
250 to 390 ns window, falling all the while.

The operating point was not the power-down state. d_cosim starts every output
at 0, so at the operating point the logic said "out of reset". At the first
time step the logic's reset rose, the reset and anchor switches closed, and
x1, both virtual grounds, X_Q and the 8 pF of tracking banks charged from the
input through R_in, with a time constant of some 200 ns. The figure was that
charging current, not a leak.

The logic now drives reset_n, so every one of its outputs is low in
power-down and the operating point is the power-down state. A second path
remained once settled: the switch that shorts the last op-amp's inputs in
reset joined the two sides, so the 0.3 V input drove 0.23 uA through R_in, R1
and the reset switches. That short now also needs bias_en. In the dc_positive
run at tt after both changes (signoff sim, schematic) the supply current in
power-down was 1.13 uA and the input's sense node gave 0.01 uA.

The new quantizer then reopened it. Each comparator joins X_Q to the ladder
taps through rppd arms, so with X_Q held at the input level in power-down a
0.3 V input drove 7 to 9 uA through the arms and the ladder from xqp to xqn.
The last integrator's reset switches now also need bias_en, so X_Q and the
ladder float together in power-down. dc_positive at fast then gave 0.13 uA
from the input's sense node, just over the 0.1 uA row, which stays open.

A short power-down run at fast (the first 390 ns of dc_positive) found where
that current went: both input sides fed about 0.11 uA into vg1, across the
first integrator's reset switches into x1, and from there into the leakage of
the first op-amp's output stage, DAC2 and the last integrator's devices. With
the first integrator's reset switches removed the input gave 0.018 uA. Those
switches now also pass a second pair on bias_en, as in the last integrator, so
x1 floats in power-down.
