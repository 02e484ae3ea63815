# X_Q held away from zero in reset

Read from the whole-circuit benches: X_Q sat at +0.29 V at tt during reset,
long before the quantizer clock started, and the integrator_wake bench at slow
showed +0.27 V just before release with the input at 0.3 V. The last
integrator left reset with that charge on C_F, and the loop absorbed it (peak
|X_Q| after release 0.46 to 0.52 V over the corners, within the 0.55 V row).

The cause was the common-mode anchor. In reset a switch joined x1p to vgp and
x1n to vgn, and a second one shorted vgp to vgn, so that x1's difference did
not reach the inputs. With the inputs shorted the op-amp had no differential
feedback at all: its outputs drove each other through the two reset switches
in series, and X_Q settled wherever its offset, its gain and the switches'
resistance put it. At slow the 0.5/1 um reset switches have some 50 kOhm at
mid-rail, which let X_Q go furthest.

The anchor and the short are removed, since the op-amp no longer latches in
reset (its keep sinks break the latch), and the reset switches are now
2/0.5 um and 4/0.5 um transmission gates. In integrator_wake X_Q is 11, 19 and
9 mV from zero just before release at tt, slow and fast, and its common mode
is 1.3, 2.2 and 9.1 mV from vcm (it was 22.8 mV at slow). A row of our own
(wake_last_reset) bounds the difference at 50 mV.

The banks also drove the G1 network from cycle 8, while both integrators were
still in reset. They now track until reset_n rises and only then start to
drive, so no G1 charge reaches C_F in reset.
