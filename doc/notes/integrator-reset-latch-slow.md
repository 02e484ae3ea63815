# Both integrators latched at slow in reset

integrator_wake latched at slow (outputs and inputs near vss at 340 ns,
x1_cm_error_mv -532, xq_cm_error_mv -539), and in the whole circuit the last
integrator left reset with X_Q at 0 V for six cycles.

While the bias comes up, the sink line rises last and pulls the outputs down,
and through the reset switches the inputs follow them below the input pair's
range. The tail stops, nothing pulls the first-stage outputs down any more, and
the state holds. Moving vcm up before the bias did not help.

Two changes remove it. The fixed part of the first-stage loads now follows the
tail's current through copies of the input devices (integrator-cmfb-offset.md),
so it stops when the tail does. And a keep sink of about 5 uA on each
first-stage output, which the fixed part carries in addition, pulls the output
stage on once both have stopped. With these, integrator_wake settled within 20
mV of vcm in 86, 138 and 79 ns after bias_en at tt, slow and fast, and the
first integrator integrates after release at -7.19, -5.98 and -8.67 V/us
(schematic, ideal bias). The keep sinks' width (3.8 um at L = 1 um) was set so
that the output common mode in loop_last stays within 10 mV of vcm, because
the narrow device carries less than its width ratio.
