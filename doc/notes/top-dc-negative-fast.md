# DC input of -0.3 V at fast loses the loop

In the `make test` run (dc_negative at fast) the modulator woke and converted,
but its codes toggled between 0 and -1 instead of settling on a mean of -1.
The first integrator integrated the difference, X_Q fell to -1 V near 4 us
and the code stayed at -2, so the 128-cycle average is 10.9 % off. The same
bench passes at tt and slow, and dc_positive passes at every corner.

The cause was neither the quantizer nor the retiming latches. One DAC select
stayed on while the code was -2: d_cosim dropped the select's change when two
thermometer bits reached it within one analog step. The mechanism and the fix
(selects registered on the falling edge) are in logic-cosim-lost-select.md.
