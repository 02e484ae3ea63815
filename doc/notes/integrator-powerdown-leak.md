# Power-down current through the output devices

With every NMOS source cut by its switch, the power-down current of one first integrator was still 8.7 uA at tt (operating point with bias_en low).

The first-stage outputs floated to about 0.9 V, and the wide output PMOS conducted in weak inversion. Its current does not need the sink switch, because it leaves through the output into the reset switch, R_in and the input source. A shared source switch for the tail and the sinks made it worse, since the two groups were then joined through that node.

ib is now pulled to vdd in power-down (every PMOS mirror off), the first-stage outputs are pulled to vdd by two small PMOS switches, and the tail and the sinks have separate source switches. Both integrators together draw 0.55 uA at fast in power-down (transient, before bias_en rises), against the 1.5 uA budget.
