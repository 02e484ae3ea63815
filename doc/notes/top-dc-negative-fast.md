# DC input of -0.3 V at fast loses the loop

In the `make test` run (dc_negative at fast) the modulator woke and converted,
but its codes toggled between 0 and -1 instead of settling on a mean of -1.
The first integrator integrated the difference, X_Q fell to -1 V near 4 us
and the code stayed at -2, so the 128-cycle average is 10.9 % off. The same
bench passes at tt and slow, and dc_positive passes at every corner.

The quantizer bench also fails at fast, where one threshold lies outside its
search window, and the DAC retiming runs on latches whose timing margin is
smallest at fast. Which of the two gives a DAC1 output that does not follow
the code is not found yet. The row stays open in signoff/pending.
