# Sink-line amplifier offset set the NMOS current

With R_hold in place, any offset between d and vcm becomes an error current of offset/R_hold in the NMOS reference. The first sink-line amplifier used a PMOS mirror with L = 0.5 um. Its diode node and the output (vbn, about 0.49 V) sat 0.16 V apart, and the mirror's output conductance left d 8 mV below vcm at tt. The wake-up deck at tt showed a common-mode current of 88 nA in i1p and i1n at code 0, so the sinks were 1.2 % stronger than the sources.

Lengthening the mirror to L = 2 um brought the offset to 0.7 mV at tt (4.5 mV at slow, -6.8 mV at fast in the same deck). The residual follows vdd, because the mirror's diode voltage does not track vbn. A P-to-N mismatch changes the DAC1 full scale by half its value and leaves a constant common-mode current, so it shows in i1_cm_ua (-0.008, 0.041 and -0.089 uA at tt, slow and fast in benches/dac.spice).
