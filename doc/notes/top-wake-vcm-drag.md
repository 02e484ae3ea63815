# Last integrator latched during the whole-circuit wake-up

The first whole-circuit runs at tt (sine, dc_positive) woke, but the sine
missed its row with a 5.1 % amplitude error and X_Q sat at 1.2 V for about
600 ns after reset release. Probing the last op-amp showed both outputs near
0 V from cycle 6 to cycle 14: it had latched, although its block bench
(integrator_wake) woke cleanly.

Three things combined. The sample-and-hold banks kept switching during
wake-up, and a bank that still held 0 V from power-down was switched onto X_Q.
Once both banks were held tracking until run, they hung 8 pF between X_Q and
vcm, and vcm (12 kOhm and 0.94 pF) then followed the op-amps' common mode
down when their bias arrived, taking the CMFB target with it. And nothing held
the last op-amp's inputs while reset was high.

The fixes are in the cells: the banks track and do not drive until run
(clocking), the last integrator's virtual grounds sit at the common mode of x1
while reset is high (last_integrator), and vcm comes from about 1 kOhm with
10 pF (feedback_dac). With them the sine at tt gives a 1.18 % amplitude error,
X_Q peaks at 0.48 V and the virtual-ground common mode is 0.4 mV from vdd/2
(signoff sim sine and dc_positive at tt in a copy of this tree).
