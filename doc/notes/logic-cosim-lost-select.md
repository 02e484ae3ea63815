# A DAC select lost in d_cosim (dc_negative at fast)

In dc_negative at fast the thermometer code fell from two ones to none at
4.047 us, t1 and t0 crossing the bridge threshold 23 ps apart. The logic's
code said -2, but the select of one element stayed on for the remaining 34
cycles, so DAC1 fed -1 while the quantizer said -2, the first integrator wound
up and X_Q reached -1.08 V. The row read 10.9 %, and the three mismatch
samples up to 48 %.

The two bridge events reached d_cosim inside one analog step (steps of 9.8 and
11.8 ps around them). d_cosim runs Icarus only once a step is accepted, so it
replayed both inputs in one call and got two batches of output, each within
its `delay` (1 ns by default) of the step's end, so both went out at once. The
second batch marks as unchanged every output bit that changed only in the
first one, while its own record says that the bit was sent: that change is
never scheduled, and the node keeps its old value until the bit changes again.
With the selects drawn combinationally from the thermometer code, the first
comparator's decision moved one select and the second another, so one select
was lost. With `delay=10p` the same run met the row, but that only narrows
the window: in the `selects` bench with the old logic, `delay=10p` still lost
selects.

## Fix

The logic now registers the selects, the output code and the DWA pointer on
the falling edge, when the thermometer code has been still since the
comparators decided. Each select leaves a flip-flop and changes at most once a
period, which is also why it is glitch-free in silicon: the comparators
resolve one after another within 2 ns of the rising edge, and the selects do
not follow them. DAC1 switches on the falling edge after the flip-flop's
clock-to-output time (100 ps, the `delay` now set on the d_cosim model)
instead of on the latch's opening, half a percent of a period later.

The `selects` bench drives the logic through d_cosim with two thermometer
bits 10 ps apart from one crossing. With the old logic it gave 13 select
errors at every corner, and with the new one none (runs of `signoff sim
signoff/praxel.toml selects`). The planted fault
tests/faults/combinational_selects.patch puts the combinational selects back
and must be caught by the row select_path. Every whole-circuit bench now
prints `select_errors`, the cycles whose retimed DAC1 select does not hold
code + 2 ones.
