# Wake-up latch with the reset switches closed (open, no fix in the cells)

A transient from power-down with reset held high (bias_en rising at 100 ns, an ideal 10 uA sink on ib) ended with both outputs of both integrators near 0 V at tt and slow, and the last integrator's outputs near 0 V at fast. The loop benches do not show it, because their operating point starts from the balanced state.

The reset switches tie each virtual ground to its output. If the outputs fall at wake-up, the inputs follow, the input pair starves, the first-stage loads pull the first stage to vdd and the output devices turn off while the sinks hold the outputs low. That state is stable.

We tried three fixes in the run folder, and none is in the cell yet:

| Change | Result |
|---|---|
| sinks biased from the CMFB diode | first integrator wakes, last still low at tt and slow, and the last op-amp's supply current moves from 0.84 to 1.57 mA over the corners |
| CMFB reference halves pulling on both first-stage outputs, loads mostly from the CMFB | both wake at tt and fast, last takes 450 ns at slow, common-mode margin of the last falls to 23 to 28 deg (Tian probe at the sense gates) |
| PMOS from each first-stage output to the source switch, gate on the opposite input | both wake at fast only |

The second change removes the latch by construction and is the most promising. Its common-mode loop needs to be slowed (smaller sense gm or a larger CMFB current with a smaller mirror ratio) and measured with a probe at the sense gates, because vcm then no longer enters the loop where the outputs do.

## Block bench and further attempts

benches/integrator_wake.spice reproduces the latch with the cells as they are (first integrator into the last, vcm through 30 ns from 0 V, bias_en at 100 ns, reset released at 350 ns, 0.3 V differential input, no DAC). Output common mode minus vcm at 340 ns:

| Corner | x1_cm_error_mv | xq_cm_error_mv | x1_slope_v_per_us |
|---|---|---|---|
| tt | -590 | -599 | -6.2 |
| slow | -532 | -539 | -8.0 |
| fast | -647 | -659 | -6.6 |

Two more changes were tried in the run folder, and neither went in:

| Change | Result |
|---|---|
| reset shorts vgp to vgn and x1p to x1n | the op-amp is open-loop in reset, so the 7.5 uA input current across the virtual-ground short (tens of mV) drives x1 to the rails (0.45 and 1.12 V at tt) and C1 is not cleared |
| CMFB reference halves on the first-stage outputs, sense 4 um (first) and 1 um x 1 um (last) | first integrator common-mode margin 59, 68 and 56 deg at tt, slow and fast with under 9 mV of error, but the last integrator still latches at tt and slow and the first at slow |

With the reference halves on the first-stage outputs, the latch can be broken only if the CMFB carries more than the fixed loads, so in weak inversion its loop transconductance is at least that of the input pair. The last op-amp has a Miller capacitor of only 0.25 pF and a feedback factor near 0.3, so its common-mode loop then crosses well above its differential one. A cross-coupled reset has the open-loop problem above in both integrators.

The common-mode loop gain of the benches (T = H/(1 - H)) was checked against a Tian probe at the sense gates on a copy of each cell. They agreed within 1 deg for the present CMFB and for the reference-halves version.

## Cause and fix taken

Probing both op-amps in the integrator_wake bench showed three things. The
NMOS bias lines floated up to vdd in power-down, so at wake-up the CMFB tails
turned on hard and shut the output stage off. With the lines parked at vss
instead, the tail line (about 11 pF of 40 um x 4 um devices fed by 20 uA) took
some 150 ns to come up, and the sinks won the race and pulled the outputs
down. And the last integrator's virtual grounds had no path to a sane level in
power-down, so they rested near vss, below the input pair's range.

We now park both bias lines at vss in power-down, use 10 um x 1 um tail
devices so the tail line comes up well before the sink line, and tie the last
integrator's virtual grounds to x1 (at the input level) while bias_en is low.
The benches that show it also leave the signal nodes at their power-down
operating point instead of forcing them to 0 V, as a long power-down does.

| Corner | x1_cm_error_mv | xq_cm_error_mv | x1_slope_v_per_us |
|---|---|---|---|
| tt | 30 | 14 | -7.19 |
| slow | -532 | -539 | 0.04 |
| fast | 63 | 82 | -8.68 |

Both integrators now wake at tt and fast. At slow they still latch, and that
case is open in signoff/pending. The loop figures after the change are
pm_deg 74.3/78.7/70.0 and cm_pm_deg 75.6/75.7/75.2 (loop_first) and
pm_deg 67.8/68.5/67.1 and cm_pm_deg 49.0/44.6/51.4 (loop_last) at tt, slow
and fast.
